# idring

Series-gated SiGe CML/ECL cells on IHP SG13G2, signed off in the kit's own DRC and LVS,
and (as the issues land) their extracted simulations, views and a shuttle die of ring
oscillators. The question it answers: should a radar synthesiser's phase accumulator be
built in series-gated CML on SG13G2?

## Two commands

    make          # set-up on first use, then builds every cell into build/cells/
    make test     # all tests: kit DRC + LVS on every cell, arrays and fault copies, ...

Set-up (run by both through `scripts/setup.sh`): a Python 3.12 venv in `.venv`
(`PYENV_VERSION=3.12.1 python3.12 -m venv`, because klayout-pex needs 3.12) with the pinned
packages of `pyproject.toml`. The machine must provide the kit at `$PDK_ROOT/ihp-sg13g2`
and `$PYTHON_EXE` (the Python with which the kit's `run_drc.py`/`run_lvs.py` run); set-up
stops with a clear message if either is missing. `.ci/run` calls `make test`.

Other targets: `make signoff` (same checks, rewrites `reports/signoff.md`), `make clean`.

## Commands

    idring cells build --all | NAME...    # GDS to build/cells/<cell>.gds, top cell = cell name
    idring cells list                     # every cell name
    idring cells info CELL [--json]       # {"gds", "schematic", "width_um", "height_um", "pins"}
    idring signoff [CELL...] [--report] [--jobs N]

## The template (idring/tech.py)

| item | value |
|---|---|
| cell height | 30 tracks of 0.42 um = 12.60 um |
| column pitch | 0.48 um; widths, pin columns and origin on it |
| origin / boundary | (0, 0) bottom left; prBoundary (189/4) = 0..W x 0..12.60 |
| VEE rail | Metal1, 0.84 um, centred on y = 0 (half in the cell), shared by abutment |
| VCC rail | Metal1, 0.84 um, centred on y = 12.60 |
| VB (tail bias) | Metal3, 0.30 um, centred on y = 1.26 (track 3), spans every cell: a row is one VB line |
| substrate | Activ + pSD strip under VEE (Activ 0.20 short of each side edge, pSD to the edge) |
| signal pins | Metal2 columns on the 0.48 grid: inputs below the emitter band, outputs above |
| supply | VCC = 3.3 V (the sg13g2_io IO supply), VEE = 0 V = substrate |

Rows abut left-right and flip top-bottom (shared VCC or VEE). HBTs sit in one row per cell
with their substrate rings on the VEE strip; neighbouring HBTs share a ring edge.

### Substrate, per cell

- `cml_buf_x*`: carry their own tap: the strip is contacted to VEE in every column, and the
  HBT rings lie on it. Schematic substrate node (npn13G2 `bn`, rppd body) = VEE.
- `cml_tap`: one kit `ptap1` device (labelled `sub!`, so the kit's LVS extracts it) tying the
  substrate to VEE; its strip is left uncontacted so the ptap1 is the tie. Schematic:
  `RT1 VEE sub! ptap1`.
- `cml_fill`: tapless (no strip); signed off between two tap cells.

## Design (idring/design.py)

- Tail current 1 mA per emitter finger (x1 = 1 mA, x2 = 2 mA, x4 = 4 mA, Nx = drive):
  the thesis (ch. 3.6.3) finds CML fastest at 50-70 % of the peak-fT current; npn13G2's fT
  peaks near 2.5 mA (ngspice, hbt_typ, 27 C: 390 GHz at 1.2 mA, 426 GHz at 2.4 mA).
- Loads RL and tail degeneration RE are both rppd: swing = I·RL = V_RE·RL/RE, so the
  resistor corner and TC cancel, and the swing follows V_RE, which the bias cell makes
  proportional to absolute temperature. 250 mV at 27 C (9.7 VT); V_RE = 0.30 V at 27 C.
- rppd widths 2 um per unit drive (kit limit 1.2 mA/um), lengths from the kit's own
  resistance calculator (CbResCalc).

### Headroom (one-level gate, VCC = 3.3 V)

The pair's emitters sit one VBE below the input high level (VCC); a series diode takes a
second VBE; the tail's emitter sits at V_RE. So the tail sees

    Vce(tail) = 3.3 - 2·VBE - V_RE

| T | VBE at 1 mA (hbt_typ) | V_RE (PTAT) | Vce(tail) |
|---|---|---|---|
| -40 C | 0.922 V | 0.233 V | 1.22 V |
| 27 C | 0.872 V | 0.300 V | 1.26 V |
| 125 C | 0.792 V | 0.398 V | 1.32 V |
| 150 C | 0.770 V | 0.423 V | 1.34 V |

all under the npn13G2 limit of 1.6 V, and well above saturation. Without the diode the tail
would see 3.3 - VBE - V_RE = 2.1 to 2.4 V. The pair sees VBE + swing ≈ 1.1 V. Measured
values replace these hand numbers in reports/ once extraction lands.

## Sign-off (idring/signoff/)

- DRC: the kit's `run_drc.py --no_density --mp=1` (full deck; never `--disable_extra_rules`),
  verdict = number of items in the lyrdb (its exit code is 0 even with violations). Run on
  each cell, on each tapless cell between two `cml_tap`, and on a 3-row abutment array in
  which every ordered pair of cells abuts left-right once (Eulerian sequence), row 2 flipped.
- LVS: the kit's `run_lvs.py` against the hand-written `schematics/<cell>.cdl`; verdict read
  from the lvsdb: Match, equal non-zero device counts, and every port paired with the port of
  the same name. (KLayout pairs ports by topology: a schematic with A_P/A_N exchanged
  "matches" a symmetric cell unless the names are checked.)
- Each check is shown to fail on a damaged copy: a Metal1 square 0.10 um from the VEE rail
  (M1.b), the schematic with A_P/A_N exchanged, a renamed kit cell (XOR), a moved VB track
  and a pin off the column grid (template), a device-less cell (LVS vacuity).
- No idring cell equals a kit cell: XOR of Activ, GatPoly, Metal1 against every cell of
  sg13g2_stdcell.gds.

Result and run times: reports/signoff.md.

## Dependencies

klayout, numpy, ortools, z3-solver, networkx, pytest, PyYAML, klayout-pex, pinned in
pyproject.toml, all served by PyPI. Kit tools (run_drc.py, run_lvs.py) run with
`$PYTHON_EXE`; ngspice, OpenROAD, OpenSTA come from the machine.

## Ring oscillator (stated before the first run)

The extracted 5-stage ring of cml_buf_x1 (one pair crossed for the odd inversion, started
by an initial condition) must oscillate at typ 27 C, and its frequency must agree with
1/(2·5·td), td the bench delay of cml_buf_x1 (FO1, library slew), within ±20 %. Why 20 %:
the bench drives the cell with a symmetric 9 ps source, while in the ring each stage sees
its neighbour's own asymmetric edges (about 12 ps rising, 5 ps falling), and at a period of
only ten delays the outputs may not settle fully between edges.
