# Structure mix3

clocked, ECL and compound cells in three rows

Written by `idring place tests/cases/mix3.yaml --signoff --report` (idring/place/report.py).

- size: 295.2 x 37.8 um (11159 um^2), 3 rows, 9 cells and 17 fill slices
- placement (CP-SAT, seed 1, one worker, deterministic limit): OPTIMAL, objective 11662.9 um^2 (area + 2 x 0.42 um x pair length), bound 11662.9, half-perimeter pair wire 1720.08 um
- routing (CP-SAT track assignment): OPTIMAL, stub length 266.4 um, bound 266.4; 260 shapes, 9 pairs

## Rows

| row | orientation | cells, left to right (column) |
|---|---|---|
| 0 | upright | e0 ecl_buf_x1 (6), n0 cml_nand4_x1 (159) |
| 1 | flipped | l0 cml_latch_x1 (6), a0 cml_aoi21_x1 (187), b1 cml_buf_x4 (491) |
| 2 | upright | b0 cml_buf_x1 (6), bias0 cml_bias (63), d0 cml_div2_x1 (194), bias1 cml_bias (478) |

## Pairs

Metal5 trunks on adjacent tracks (0.42 um pitch, 0.22 um apart), lengths = every drawn wire of the net (trunk and stubs).

| pair | track P | track N | length P um | length N um | mismatch um | tolerance um |
|---|---|---|---|---|---|---|
| D | 61 | 62 | 6.19 | 6.19 | 0.0 | 1.0 |
| CK | 57 | 58 | 112.92 | 112.92 | 0.0 | 1.0 |
| x0 | 59 | 60 | 109.51 | 109.51 | 0.0 | 1.0 |
| x1 | 3 | 4 | 162.505 | 162.505 | 0.0 | 1.0 |
| x2 | 58 | 59 | 125.165 | 125.165 | 0.0 | 1.0 |
| x3 | 1 | 2 | 264.96 | 264.96 | 0.0 | 1.0 |
| Y | 9 | 10 | 53.71 | 53.71 | 0.0 | 1.0 |
| x4 | 10 | 11 | 52.335 | 52.335 | 0.0 | 1.0 |
| Q | 50 | 51 | 11.95 | 11.95 | 0.0 | 1.0 |

## Checks

| check | verdict | detail |
|---|---|---|
| z3 proof | pass | 66 of 66 queries unsat |
| networkx trace | pass | ok, 21 nets, 0 open, 0 merged, 0 missing (graph 2962 nodes, 4318 edges) |
| kit DRC | pass | 0 items |
| kit LVS | pass | Match, 174 layout / 174 schematic devices |
