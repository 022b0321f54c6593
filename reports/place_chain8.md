# Structure chain8

buffer chain with a fan-out of two into an AND2, two rows

Written by `idring place tests/cases/chain8.yaml --signoff --report` (idring/place/report.py).

- size: 178.08 x 25.2 um (4488 um^2), 2 rows, 9 cells and 3 fill slices
- placement (CP-SAT, seed 1, one worker, deterministic limit): OPTIMAL, objective 4627.5 um^2 (area + 2 x 0.42 um x pair length), bound 4627.5, half-perimeter pair wire 678.96 um
- routing (CP-SAT track assignment): OPTIMAL, stub length 247.0 um, bound 247.0; 211 shapes, 9 pairs

## Rows

| row | orientation | cells, left to right (column) |
|---|---|---|
| 0 | upright | u0 cml_buf_x1 (6), u3 cml_buf_x1 (63), bias0 cml_bias (120), u4 cml_buf_x1 (251), u5 cml_buf_x1 (308) |
| 1 | flipped | u1 cml_buf_x2 (6), u2 cml_buf_x1 (83), g0 cml_and2_x1 (140), u6 cml_buf_x1 (308) |

## Pairs

Metal5 trunks on adjacent tracks (0.42 um pitch, 0.22 um apart), lengths = every drawn wire of the net (trunk and stubs).

| pair | track P | track N | length P um | length N um | mismatch um | tolerance um |
|---|---|---|---|---|---|---|
| IN | 1 | 2 | 6.19 | 6.19 | 0.0 | 1.0 |
| n0 | 57 | 58 | 29.775 | 29.775 | 0.0 | 1.0 |
| n1 | 50 | 51 | 63.08 | 63.08 | 0.0 | 1.0 |
| n2 | 55 | 56 | 54.415 | 54.415 | 0.0 | 1.0 |
| n3 | 57 | 58 | 114.255 | 114.255 | 0.0 | 1.0 |
| n4 | 2 | 3 | 57.135 | 57.135 | 0.0 | 1.0 |
| n5 | 7 | 8 | 34.255 | 34.255 | 0.0 | 1.0 |
| n6 | 10 | 11 | 29.775 | 29.775 | 0.0 | 1.0 |
| OUT | 50 | 51 | 6.19 | 6.19 | 0.0 | 1.0 |

## Checks

| check | verdict | detail |
|---|---|---|
| z3 proof | pass | 66 of 66 queries unsat |
| networkx trace | pass | ok, 21 nets, 0 open, 0 merged, 0 missing (graph 1258 nodes, 1806 edges) |
| kit DRC | pass | 0 items |
| kit LVS | pass | Match, 78 layout / 78 schematic devices |
