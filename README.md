# idring

Series-gated SiGe CML/ECL cells on IHP SG13G2, signed off in the kit's own DRC and LVS,
and (as the issues land) their extracted simulations, views and a shuttle die of ring
oscillators. The question it answers: should a radar synthesiser's phase accumulator be
built in series-gated CML on SG13G2?

## The specification

docs/spec.md holds every limit the project judges, the corners and temperatures, the corner-RC
pairs, derates, the Liberty header values and the block's SDC values, in tables that the code
reads (idring/spec.py); no number stated there is written again in the code or in this README.
docs/edges.md lists every gate with the cases that test it at its edges (just inside and just
past each side, one item failing among many, its input removed or garbled, its worst/least
reductions in both orders).

## Two commands

    make          # set-up on first use, builds every cell, characterises it, writes every view
    make test     # all tests: kit DRC + LVS on every cell and array, the faults of docs/faults.md, ...

Set-up (run by both through `scripts/setup.sh`): `scripts/check_tools.sh` first looks up every
tool the project runs (ngspice, iverilog/vvp, klayout, git, make, patch, taskset, nproc, python3
and OpenSTA's `sta`). Run as root where apt-get exists, it installs the missing ones that Debian
serves (`apt-get install -y -q`; the package index is refreshed only when that install fails).
For anything it cannot install it prints one line naming it and where the project expects it,
and stops: the kit at `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` (the Python, with klayout.db, that
runs the kit's `run_drc.py`/`run_lvs.py`), and OpenSTA as built with OpenROAD (Debian serves
only a 2019 snapshot, opensta 0~20191111). Then a Python 3.12 venv in `.venv`
(python3.12 from PATH, else the newest 3.12 under `pyenv root`; klayout-pex needs 3.12) with the
pinned packages of `pyproject.toml` (and `scripts/constraints.txt` for what they pull in).
Nothing is read from or written to `$HOME`: the Makefile puts pip's, matplotlib's, klayout's,
rustup's and the XDG caches in `build/cache/`, so `make`, `make test` and `.ci/run` behave the
same with HOME an empty folder. idring uses one kit, ihp-sg13g2 (the Makefile exports
`PDK=ihp-sg13g2`); run by hand, it stops with a message naming ihp-sg13g2 when `$PDK` names
another kit (export `PDK=ihp-sg13g2`, or unset it) or when `$PDK_ROOT` holds no ihp-sg13g2.
`idring unmet`, `profile`, `release` and `cells list`, which read only build/'s records, do not
look for the kit.

`make` characterises the library's three corners and rewrites exactly what is committed of its
views (`make check-clean` proves it: `make`, then `git status` must be empty). `.ci/run` runs
`make test` on two cores (the first two it may use: the budget's machine), times it, and at the
end, pass or fail, writes and prints the list of figures not yet met (reports/unmet.md).

Last measured on a fresh clone of commit 9da00e5 (2026-12-18 06:23-07:00 UTC, the same command, an
empty HOME still empty at the end, the other cores idle): 1921 passed, `make test` 36.7 min on 2
cores (71 core-min); 9da00e5 differs from f4add1e in README.md and reports/ only. Before it, on
a fresh clone of commit f4add1e (2026-12-18, `d=$(mktemp -d) && git clone -q .
"$d/idring" && ln -s "$PWD/../shared" "$d/shared" && mkdir "$d/home" && (cd "$d/idring" && time
HOME="$d/home" taskset -c 0,1 bash .ci/run)`, an empty HOME, which was still empty at the end; for
its first 14 minutes a second test run held cores 2-7, then they idled): 1921 passed, `make test`
42.5 min on 2 cores (85 core-min), .ci/run 42 min 30 s real. Limit (docs/spec.md 10) met; the
goal is not (a row of reports/unmet.md). The suite before the tie cells and cmos2cml_x1 (76412d8,
1685 tests) took 48.1 min (96 core-min) the same morning with three other engineers' runs on
cores 2-7, and 43.6 min on 76eec0e with those cores idle: per-run CPU time on this machine varies
by up to 50 % (b3a5dd4's same suite, 33.1 min), more than the new cells add: cmos2cml_x1's
characterisation took about 1.7 core-min in a run of its own (its FO1 bench 20 s and NLDM grid 80 s,
typ and slow), the ties' DC tests under half a minute. The independent bench (tests/indep/,
82 ngspice runs) took 6.3 core-min; of the faults of docs/faults.md, the copies run as idring
took 1.3 core-min. Where the time went (reports/ci.md, which `.ci/run` rewrites at its end;
`idring profile`), from the f4add1e run:

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 122 | 24.7 | 29 % |
| characterisation: NLDM grids | 115 | 26.8 | 32 % |
| characterisation: pin capacitances | 151 | 4.2 | 5 % |
| extraction (kpex) | 27 | 5.6 | 7 % |
| kit DRC: abutment arrays | 5 | 8.0 | 9 % |
| kit DRC: library sheet | 3 | 0.6 | 1 % |
| kit LVS: cells and damaged copies | 40 | 2.6 | 3 % |
| kit DRC/LVS: test structures (idring place) | 5 | 0.7 | 1 % |
| the independent bench: Liberty entries and published figures (tests/indep/) | 82 | 6.3 | 7 % |
| the tests' own simulations | 79 | 1.8 | 2 % |
| faults: damaged copies of the tree run as idring (tests/faults/) | 11 | 1.3 | 2 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 2.4 | 3 % |

What made it fit (each checked to give the same records): the clocked benches at the logic
bench's 0.5 ps step (latch records equal to 0.01 ps), the converter's benches at 10 ps (records
within 0.3 ps), KLU for the divider (45 s instead of 112 s) and for the combinational cells'
pin-capacitance decks (14 s instead of 35 s), kpex's LVS on one thread. Tried and refused
because they moved the numbers: the NLDM grid at a 2 ps step (delays 0.3-0.6 %), small coupling
capacitors grounded. Earlier figures of this machine: the suite of 781c80b (379 tests) 22.6 min on a clean
clone (19.1 to 26.2 min over runs: per-run CPU time varies by up to 30 %).

Before, run one after the other: the characterisation 47 min (2817 s), the sign-off 15 min
(885 s), the extraction test 5 min, the rest 3 min. Now both long runs start in the background
at the first test and share the cores with the tests (idring/runs.py), so the cores are busy
96 % of the wall time.

Other targets: `make signoff` (rewrites `reports/signoff.md`), `make reports` (all reports),
`make hot` (150 C, and the fast corner's function, swing and breakdown: tests,
reports/breakdown.md and reports/hot.json; not in CI), `make unmet` (reports/unmet.md from the last checks' records),
`make release` (tags v<version>; refused while reports/unmet.md holds a row or the tree is not
clean), `make check-clean`, `make clean`.

## Commands

    idring cells build --all | NAME...    # GDS to build/cells/<cell>.gds, top cell = cell name
    idring cells list                     # every cell name
    idring cells info CELL [--json]       # {"gds", "schematic", "width_um", "height_um", "pins"}
    idring signoff [CELL...] [--report] [--jobs N]
    idring sim CELL... --corner typ,slow --temp -40,125   # extracted FO1 bench, build/sim/<cell>.json
    idring bias sweep --temp -40:150:5 [--corner typ,slow,fast] [--report]
    idring check breakdown [--hot] [--report]             # worst npn13G2 Vce per cell
    idring ring [--cell C --corner K --temp T]            # extracted ring vs 1/(2 N td)
    idring report sim                                     # reports/sim.md, bias.md (+ placement rule)
    idring table [CELL...] [--corner typ,slow,fast] [--temp -40,27,125]   # characterise, then write the views
    idring views [--no-images]                            # LEF, Liberty, Verilog, datasheets, reports/table.md
    idring rc report                                      # reports/rc.md: C-only, RC before, RC after per arc
    idring rc nets CELL... [--top N]                      # each net's terminal-to-terminal resistance
    idring place CASE.yaml [--signoff] [--report]         # place, route, prove, trace (+ kit DRC/LVS)
    idring unmet [--print]                                # reports/unmet.md: figures not met, items not built
    idring release                                        # git tag v<version>, refused while unmet.md has a row

## The list of figures not yet met (idring/unmet.py, reports/unmet.md)

Every figure docs/spec.md states, with the record that measures it: the CI time and its goal
(docs/spec.md 10), the kit's DRC/LVS verdicts (6), the project's cut rule on every cell (5), the
swing band (4.1), vce_max and the converters' VDD draw (4.2), the bias cell's tail current against
its hand value (4.4), the ring oscillator's margin (4.5), the RC target (4.6: the table's typ 27 C
records against the frozen C-only baseline, idring/charact/rc_baseline.json; one slower arc or a
cell not measured is a row, a test shows it), and the structures (7: every case in tests/cases/:
z3 proof, networkx trace, kit DRC and LVS). Beside the figures:
- every item of the mission (docs/spec.md 11: each cell, command, structure, view and check, with
  the record that shows it built and what writes it): an item nothing in the tree builds yet is a
  row "not built" with its reason (today the ring per gate and drive with its enable, dividers and
  converter; ro_and3 placed; the latch shift chains with AOI logic; the delay-spread array; the
  CML-versus-ECL rings; the OpenROAD block, its merged DRC/LVS and OpenSTA; the IR drop; `idring
  die build` with pads, seal ring and the die's DRC/LVS; the CMOS-to-CML cell); a test
  shows that removing a built item's record brings its row back;
- every fault of docs/faults.md, rejected by its check (the record each fault test leaves in
  build/checks/faults/): a fault not rejected, or whose test did not run, is a row;
- the figures of `make hot` (fast corner and 150 C: function, swing band, vce) from its last
  recorded run, reports/hot.json, named by commit, command, cores and date (not in CI: the
  committed report is what the list reads).

The "stated in" column names the specification's section. `idring unmet` reads what the checks
last left in build/ (.ci/run's timing in build/ci/run.json, the table's records, the sign-off
results, the ring's record, the bias sweep in build/checks/, build/place/checks/<case>.json, the
faults' verdicts) and writes one row per figure or item that is missed, not built, not measured,
or cannot be judged (a record that is missing, garbled or incomplete); it judges with the same
functions the tests use (idring/charact/limits.py and the checks' own verdicts), and nothing else
is skipped or xfailed. `.ci/run` prints it at its end, every run, and fails when it cannot be
written; `make release` refuses while it holds a row or the tree is not clean. The tests of each
figure at its edges: docs/edges.md.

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

### Headroom per stack depth (VCC = 3.3 V)

A stack of depth d holds the tail's collector d VBE below VCC (the pair's emitters one VBE
below its base, each lower level one more); the tail's emitter sits at V_RE. So

    Vce(tail) = 3.3 - d·VBE - V_RE        (VBE at 1 mA, hbt_typ; V_RE PTAT from cml_bias)

| d | cells | -40 C | 27 C | 125 C | 150 C |
|---|---|---|---|---|---|
| 1 | (none: a one-level gate without its diode) | 2.15 V | 2.13 V | 2.11 V | 2.11 V |
| 2 | buffers (pair + diode), two-level gates, latch, divider, ECL buffer, bias followers | 1.22 V | 1.26 V | 1.32 V | 1.34 V |
| 3 | and3, or3, aoi21, oai21 (three levels), ECL and2/aoi21 (two levels below the ECL level) | 0.30 V | 0.38 V | 0.53 V | 0.57 V |
| 4 | none: 3.3 - 4·0.922 < 0 at -40 C | - | - | - | - |

d = 1 breaks the 1.6 V limit and d = 4 saturates, so every one-level gate carries a series
diode and nand4/nor6 are compound cells (a three-level stack feeding a two-level one). d = 3
leaves 0.30 V at -40 C: npn13G2 stays forward-active there (ngspice, hbt_typ, -40 C, VBE fixed
for 1 mA at Vce = 1 V: Ic falls 3 % from Vce = 1.0 V to 0.3 V, base current does not rise).
No other transistor may see more than one VBE plus a swing: a lower-level transistor whose
collector goes straight to an output rail would see k·VBE (1.84 V for k = 2), so it hangs from
the rail through k-1 series diodes ("bypass" diodes, cml_logic.py); an ECL top pair works into
cascodes with their bases on VCC; ECL input followers of a lower level draw on VCM, a diode
below VCC. `idring check breakdown` measures all of it (reports/breakdown.md).

### Headroom of the buffer, in detail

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
  verdict = number of items in the lyrdb (its exit code is 0 even with violations).
  - Every cell and each tapless cell between two `cml_tap`: one run on
    the **library sheet** (idring/signoff/sheet.py), all of them side by side 100 um apart
    (the deck's longest reach is 50 um, LBE.e), in the kit's flat mode; each item goes to the
    member whose bounding box (+5 um) holds it, an item anywhere else fails the sheet. One run
    instead of 23: run_drc.py costs about 11 s even on the 0.48 um fill cell, most of it
    start-up; flat took 20 s on the sheet where deep (the kit's default) took 73 s, with the same
    items. A test puts items on a member and in a gap of a synthetic sheet and checks where they go.
  - The abutment arrays (arrays.py): the cells in an Eulerian sequence S of the complete
    digraph with loops, so every ordered pair abuts left-right once. S is walked in stretches
    that overlap by one cell; an array takes stretch A for row 0 (upright) and, reversed and
    flipped, for row 1 (sharing VCC with row 0), and the next stretch B, as wide as A, for row 2
    (upright, sharing VEE with row 1); the last row 2 holds every cell once and then S again
    from its start. So the upright rows hold every ordered pair, every cell sits in every row of
    some array, and every flipped row has neighbours across both rails over its whole length:
    4 arrays under the kit's 4000-emitter budget (npn13G2.bR), 29.9 mm of rows where the old
    arrays, whose row 2 was row 0 again, needed 54.5 mm in 7 (the kit's DRC time falls with
    it). One deep run each (on the long continuous rails flat mode took up to twice as long).
  - Each run uses one thread (`--density_thr=1`, the decks' thread count): it holds one core.
- LVS: the kit's `run_lvs.py` against the hand-written `schematics/<cell>.cdl`; verdict read
  from the lvsdb: Match, equal non-zero device counts, and every port paired with the port of
  the same name (KLayout pairs ports by topology: a schematic with A_P/A_N exchanged "matches"
  a symmetric cell unless the names are checked); and every library cell's .SUBCKT line lists
  the cell definition's pins in its order (CellSpec.pins, the one order every netlist writer
  and view uses: KLayout pairs ports by net, never by place, so a header with A_P and B_P
  exchanged "matches" while a netlist instantiating the cell by position would be wired
  wrong). Device parameters are compared by the kit's deck with KLayout's default relative
  tolerance of 1e-6 (docs/spec.md 6, lvs.tolerance): one 0.005 um grid step on a resistor's w
  or l or an HBT's le or we, or one more emitter, is a mismatch.
- The sign-off runs on the library only; every check is shown to fail by the faults of
  docs/faults.md, each a test on a damaged copy (tests/faults/): a Metal1 square one grid step
  short of M1.b (found on a small sheet between clean cells, attributed to the damaged member
  alone), the schematic with A_P/A_N exchanged, a device's w, l, le, we one step off and Nx + 1
  (the kit LVS alone), two ports exchanged in a .SUBCKT line (the pin-order term alone), the
  Via2 from the VB track to the tail removed on cml_buf_x1 and on cml_and2_x1 (only QT's of
  its three VB-biased transistors), the cuts of an inner node removed (cml_buf_x1, the Via1
  cuts from the tail emitter's strap to RE's head; idring/signoff/cuts.py confirms that none
  of them alone joins the node), cml_aoi21_x1's A1/B1 labels exchanged and an inner node cut.
  The template and kit-XOR checks' own faults (a renamed kit cell, a moved VB track, a pin off
  the column grid, a device-less cell) are in tests/test_checks_fail.py.
- No idring cell equals a kit cell: XOR of Activ, GatPoly, Metal1 against every cell of
  sg13g2_stdcell.gds.

Result and run times: reports/signoff.md.

## The library (idring/cells/, one definition per cell)

| cell | function | levels | notes |
|---|---|---|---|
| cml_buf_x1/x2/x4 | Z = A | 1 (+diode) | drive = tail current 1/2/4 mA, Nx = drive |
| cml_and2_x1/x2 | Z = A & B | 2 | NAND2 = the same cell with Z_P/Z_N exchanged (Verilog module cml_nand2_x1) |
| cml_and3_x1 | Z = A & B & C | 3 | a genuine three-level stack |
| cml_or3_x1 | Z = A \| B \| C | 3 | De Morgan on the same stack |
| cml_aoi21_x1, cml_oai21_x1 | ~((A1&A2)\|B1), ~((A1\|A2)&B1) | 3 | |
| cml_aoi22_x1 | ~((A1&A2)\|(B1&B2)) | 2 + 3 | compound |
| cml_nand4_x1 | ~(A&B&C&D) | 3 + 2 | compound |
| cml_nor6_x1 | ~(A\|...\|F) | 3 + 3 + 2 | compound |
| ecl_buf_x1, ecl_and2_x1, ecl_aoi21_x1 | as CML | ECL pins | emitter-follower outputs, pins one VBE below VCC |
| cml_latch_x1 | Q follows D while CK is high | 2 | thesis fig. 3.31 |
| cml_div2_x1 | Q toggles on CK rising | 2 | master-slave latches, shared clock followers |
| cml2cmos_x1 | Z = A, 0/1.2 V | - | npn pair, pmosHV mirrors, clamped nmosHV, 1.2 V keeper and inverters; VDD pin |
| cmos2cml_x1 | Z = A, A 0/1.2 V | CML outputs | cml_buf_x1's circuit, its pair's bases pulled up from VCC by rppd and down by two nmosHV gated by A's inverse and A's double inverse (two 1.2 V inverters on VDD: the first one's threshold is VIL/VIH); VDD pin; docs/spec.md 4.8 |
| cml_tie_x1, ecl_tie_x1 | Z_P = 1, Z_N = 0 | CML / ECL pins | cml_buf_x1 / ecl_buf_x1 with the inputs held (true on VCC / an ECL-high follower of VCC, false on the own Z_N), the high side sized for the receivers' base currents (a quarter-RL load / two output followers in parallel); docs/spec.md 4.8 |
| cml_bias | VB | - | see "The bias cell" |
| cml_tap, cml_fill | - | - | substrate tie (ptap1), filler |

Pin levels: CML pins high = VCC, low = VCC - swing; ECL pins one VBE lower. A second level of
a stack takes its input through an emitter-follower chain (EF, series diode, current source
on VB): the EF's emitter is one VBE down, the diode's two.

Layout: `idring/cells/stack.py` turns a cell's circuit (HBTs and tail resistors in row order,
loads, resistors above the row) into its layout: supplies, emitter straps, bridges from an
emitter strap into the next HBT's collector or base, loads over their collectors, and a Metal3
channel with Metal2/Metal1 verticals for whatever is left. The converters' MOS parts are placed
by hand (`cml2cmos.py`, `cmos2cml.py`) and routed on Metal4 columns and Metal5 tracks by
`mospart.py` (cmos2cml_x1 with two cuts on every via of a drain's or source's path: its two
nmosHV under one ThickGateOx, each with its pull-up rppd beside it from the VCC rail, then the
two inverters, pmos in one NWell on VDD, nmos below).

The wiring's resistance is paid for in the generator, for every cell at once: a via cut is
about 9 ohm and a 0.20 um Metal3 track 0.44 ohm per um, against the 250 ohm loads and the 30-90
ohm an emitter follower drives from. The rule (docs/spec.md 5, checked on every cell by
signoff/cutcount.py) is two cuts on every via of a current path; the generator draws them on
bridges, diode ties, collector accesses and emitters to VEE (`bjt.CUTS`), a resistor's head as
many as fit along it (five on a x1 tail's RE), a pin a row of 1 + 2·Nx (`bjt.pin_cuts_for`: the path
from one cell's collector into the next one's base); a channel net gets a track two slots tall
(0.38 um, under the 0.39 um above which Metal3 wants 0.24 um of space, rule Mn.e) with two Via2
cuts side by side at every vertical where the channel has room, the shortest nets going back
to one slot first when it has not. The cells' rows put each level shifter beside the pair it
drives and each output follower beside the collector it follows (and3/or3: C's shifters right
of the stack; aoi21/oai21: B1's; aoi22, nand4 and nor6: the stack that feeds another beside it).
Where it does not yet meet the rule (16 cells with ecl_tie_x1: a current source's emitter strap into a resistor
head that fits one Via1, narrow channel tracks with one Via2, the bias cell's tabs and VB loop,
the converter's MOS half), the sign-off records it and reports/unmet.md lists it (layout-cuts).
The bias cell keeps every current of its core off vias and shared rails where a drop would move
VB: QX's emitter strap runs into Q3's collector, R2 and R1 sit on their collectors by Metal1
risers, Q1 drops to VEE beside R3's foot (its extracted VB moved 29 mV from the C-only value
before, 4.4 mV after). `idring rc nets CELL` prints each net's terminal-to-terminal resistance.

Stated DC tests of the cells without logic: cml_tap ties the substrate to VEE through its one
ptap1 (1 mA into the substrate raises it by the model's 262.8 ohm); cml_bias sets VB and a tail
current that rises with temperature (reports/bias.md); cml_fill has no device and continuous
rails and VB (template check). The tie cells (idring/charact/tiebench.py): the extracted tie holding
tie.fanout (8) inputs of its family's buffer on each rail, DC at every corner and temperature, each rail
against that buffer's own level (levels.match, idring/charact/levelmatch.py), and its operating point
from the opposite state (a nodeset) coming to the same levels; reports/table.md (Tie cells) holds the
levels, `idring table` rewrites it. Both rails are within levels.match at every corner and
temperature (tests/test_tie.py; the list's row tie-levels judges the same records).

Bias placement rule (measured, reports/bias.md; its limits in docs/spec.md 4.4): one cml_bias
feeds at most bias.gates_per_cell x1 tails on its VB track, placed in their middle (every tail
within bias.max_spread of a tail alone on its bias cell at typ and slow, -40 and 125 C). A
chain's current source counts 0.3 per drive, a x2 tail 2.

## Views (idring/views/) and the table

`idring table` characterises every cell after extraction at the library's corners, typ, slow
and fast, -40, 27 and 125 C (what `make` runs; `--corner`/`--temp` for fewer): the FO1 bench
(swing, current, function, Vce, delays; setup/hold, toggle rate, converter rate), an NLDM grid
(one extracted copy per grid point, 3 input transitions x 3 loads; each output rail's own
transitions; each input rail's charge over its switching edges, the large-signal capacitance),
the small-signal input pin capacitances (1 GHz), both with the other inputs where the pin
controls the output, and the bias cell's own supply current. Records in build/table/; from them,
with `idring views`:

- **Liberty** views/lib/idring_<corner>_3p30V_<T>C.lib: voltage_map VCC/VEE/VDD, pg_pins,
  area, cell_leakage_power = VCC x I (CML's static power; no internal-power model; cml_bias is
  a cell with its own power and VB as an output), differential inputs X_P with
  complementary_pin X_N (arcs from X_N carry the same tables with the opposite sense), input
  capacitance large-signal (the charge an input edge moves over the swing: a driver's NLDM load
  axis is a linear capacitor, so this is what OpenSTA must sum on a net; about 1.6 times the
  small-signal figure on a top pair's input), NLDM cell_rise/fall and each output rail's own
  transitions (Z_N's rise is Z_N rising, slower than its fall on a CML rail) on idring_3x3 (input transition 5,
  15, 45 ps: the library's own output transitions run 5-45 ps; load 3, 10, 40 fF per rail: an
  x1 input rail is about 5 fF; the converter's CMOS output 10, 40, 120 fF; cmos2cml_x1's
  single-ended CMOS input A, related to VDD, its capacitance the charge an edge moves over VDD,
  on idring_cmosin_3x3: input transition 20, 60, 200 ps, docs/spec.md 4.8), latch/ff groups,
  setup/hold, rising_edge arcs. NAND2 = cml_and2 with Z_P/Z_N exchanged, said in the cell's
  entry. Normalisation for the committed-equals-regenerated check (idring/views/textcmp.py,
  also for the Verilog specify blocks): no date in the file, every character outside numbers
  equal, and each number within 0.1 % or 0.001 (the records' rounding step) of the committed
  one. ngspice is deterministic on one machine, but another CPU's libm may move a rounded
  last digit; a real change moves numbers further, and a test shows that a value moved by
  1 % is reported. LEF is compared byte for byte (geometry from a deterministic GDS: written
  without timestamps).
- **LEF** views/lef/<cell>.lef (CLASS CORE, SITE idring_cml from views/lef/idring_cml_site.lef,
  0.48 x 12.60 um, SYMMETRY X; pins on their GDS pin shapes: VCC/VEE Metal1 (ABUTMENT), VB
  Metal3 (USE ANALOG), signals Metal2; every other piece of metal as OBS).
- **Verilog** views/verilog/<cell>.v: the behavioural model the extracted simulation is
  compared against, with a specify block of the table's delays (typ 27 C, 15 ps, 10 fF);
  cml_nand2_x1/x2 modules are cml_and2 with the outputs exchanged. With `USE_POWER_PINS` defined
  (the define powered netlists use), each module also has VB (input), VCC, VEE and, on the
  converters, VDD (inout) after its signal pins, in the cell's one pin order (the schematic's
  .SUBCKT line, the LEF); the function does not read them. A tie's module is a constant with an
  empty specify block (no input, no path).
- **Datasheets** docs/cells/<cell>.md: function, pins with capacitance (large- and small-signal), the schematic, a PNG of
  the layout and of the extracted waveforms, the table at every corner, power, area, and the
  kit's nearest CMOS cell (area, delay, leakage from its typical Liberty).
- **reports/table.md**: every cell at typ 27 C beside its kit cell, and the measured ranges
  behind the NLDM grid.

`make` rewrites exactly what is committed of these, byte for byte (`make check-clean` runs it
and fails on any difference in `git status`). Checks in `make test`, which characterises typ and
slow: committed LEF, Liberty and Verilog equal what the code regenerates; every datasheet and
reports/table.md equal what the code regenerates but for the fast corner's rows (the only rows
CI does not measure; a test shows nothing else is left out); the layout PNG equals the regenerated
one byte for byte; the waveform PNG carries its data (the typ 27 C transient at 700 times, in a
compressed text chunk), is byte for byte the drawing of that data, and that data equals a fresh
run under the same normalisation as the numbers (a picture drawn from other data than it carries,
and a trace 1 % off, are caught). Why not the waveform PNG's bytes: two extractions of one GDS
differ in their last capacitances (KLayout numbers a layout's unnamed nets in no fixed order,
"they may even change between runs", KLayout issue #2068, and kpex's capacitance distribution
follows the names: cml_nand4_x1's four capacitors by up to 0.5 aF), which moves a waveform by
parts per million and redrew CI's PNG; naming the nets by labels would make them pins in kpex's
LVS. `make` keeps a committed waveform PNG whose data a fresh run reproduces so; the committed Liberty files, datasheet rows and table rows are exactly the
library's corners and temperatures; LEF pin rectangles equal the GDS pin shapes (a pin moved by
one column is caught); OpenSTA reads every Liberty file and reports every cell's arcs; every
cell's Liberty entries of every type (delays and each output rail's transitions, timing sense,
large-signal input capacitance, leakage, area; the latch's CK->Q and setup/hold, the divider's
CK->Q, the converter's arc, cml_bias's power) and the figures reports/ and the datasheets publish
(FO1 delay, rise, fall, swing, current, power, area) agree, at typ 27 C and slow 125 C, with an
independent bench written apart from idring/charact (tests/indep/: its own decks and
measurement on the same extracted netlists; tolerances docs/spec.md 6.2), and damaged Liberty
copies are caught by it (docs/faults.md); no CML output rail rises faster than it falls
(idring/views/liborder.py).

## Test structures (idring/place/)

A structure is a YAML file in tests/cases/ (the schema: idring/place/case.py); `idring place
tests/cases/chain8.yaml --signoff --report` takes it to a signed-off GDS in build/place/chain8/
(`make` runs it for every case and rewrites reports/place_<name>.md and docs/place/<name>.png):

    name: chain8                 # top cell
    rows: 2                      # odd rows flipped
    inputs: [IN]                 # ports IN_P/IN_N
    outputs: [OUT]
    cells: {u0: cml_buf_x1, u1: cml_buf_x2, ..., g0: cml_and2_x1}
    nets:                        # net: [driver, load, ...], pins by pair name
      IN: [u0.A]
      n1: [u1.Z, u2.A, u3.A]     # a fan-out of two
      OUT: [u6.Z]

1. **Schema** (case.py): an unknown key, a wrong type, an unknown cell or pin, a pin on two
   nets, two drivers, an unconnected input or a cell the rules place (bias, tap, fill) stops
   with the file, the key and what is allowed, before anything is written (an output on no net
   gets a net of its own, <inst>_<pin>, drawn and in the netlist); a later failure
   removes build/place/<name>.partial/, so build/ never holds half a structure.
2. **Netlist** (netlist.py): the library's hand-written CDLs and one line per instance, written
   from the YAML alone, with the bias cells the rule asks for: one cml_bias per
   bias.gates_per_cell x1 tails (docs/spec.md 4.4, reports/bias.md). A cell's tails are read from its schematic:
   every npn13G2 on VB draws (V_RE + VT ln(Nx I_UNIT / I)) / R from its emitter rppd (bias.py:
   buf_x1 1.0, buf_x2 2.0, and2_x1 1.6, nor6_x1 6.0).
3. **Placement** (placer.py, CP-SAT, seed 1, one worker, a deterministic-time limit): cells as
   slices on the 0.48 um column pitch in rows of the template, rows abutting, odd rows
   mirrored about x (shared rails; HBTs never rotated); every row flush with both ends so that
   cml_fill, which has no tap, only fills gaps between self-tapped cells (no cml_tap: beside
   self-tapped cells its ptap1 would have both ends on VEE, and the kit's LVS drops it); each
   cml_bias in the middle of the tails it feeds (the tail weight on its two sides differs by at
   most one cell's); a pair's P pin never on the column of its own N pin in another row.
   Objective: area + 0.84 um^2 per um of pair (two tracks) x half-perimeter wire length. It
   prints status, objective, bound and time (chain8: OPTIMAL, 178.08 x 25.2 um).
4. **Routing** (router.py): Metal4 (columns) and Metal5 (tracks) are free above every cell but
   cml2cmos_x1 (not allowed in a case yet). Each pin takes a Via2, a 0.20 x 0.72 um Metal3 pad
   where the cell and its neighbours leave the kit's spacings, a Via3 and a Metal4 stub; each
   pair runs on two adjacent Metal5 tracks, place.pair_spacing apart (docs/spec.md 7), both
   trunks over the same span, so P and N run side by side over their whole trunk; each stub
   reaches the pair's farther track, so P and N are drawn equally long (within
   place.length_tolerance; chain8: 0 um on every pair). CP-SAT chooses the tracks (no two trunks on one track
   overlapping, no two stubs of different nets on one column overlapping, least stub length).
   VB: a Metal4 strap over the bias cell, on a column no pin uses, with a Via3 onto each row's
   VB track (every cell's VB pin is on that track). Rails: VEE rails into the left margin and
   VCC rails into the right, joined by 2 um Metal2 straps with Via1 arrays; VCC/VEE port labels.
5. **z3 proof** (proof.py, reads the router's shapes, not its reasoning): every net one piece,
   no two nets (routes, pins, the cells' own metal nearby) closer than the kit's spacing on any
   layer, every pair at its spacing over its whole trunk and never closer, lengths within the
   tolerance; `unsat` is the proof of each, a resource-limited query that gives up fails it.
6. **networkx trace** (trace.py, shares no code with the router): reads only the GDS (merged
   polygons per metal, cuts as edges between layers, the cells' and the ports' labels as
   terminals, instance names from GDS property 1) and the generator's CDL: every intended net
   one component, no two merged.
7. **Sign-off**: kit run_drc.py --no_density with zero items (flat: 20 s where deep took 26-32
   s, same items); kit run_lvs.py in its deep mode (the structure's circuit against the
   generator's netlist, each cell's circuit against its schematic; ports paired by name, devices
   counted through the hierarchy: chain8 78 = 78, mix3 174 = 174).

Faults, each a test on a damaged copy (tests/test_place.py): the Via3 joining row 1's VB track
(and every tail on it) to the bias cell removed: the trace finds VB open and LVS fails; the pair
constraint dropped (tests/faults/router_pair_dropped.patch, on a copy of the tree) on chain8,
where it matters (n2's, n3's and n4's wires then take tracks apart, each wire its own shortest
stubs): the copy's `idring place` fails its proof on those pairs; every kind of bad YAML above: its message, and nothing in build/. tests/test_place_proof.py and
tests/test_place_trace.py show each property of the proof and of the trace fail on its own fault.
Two runs write the same GDS, CDL and routes, byte for byte.

![chain8](docs/place/chain8.png)

## Dependencies

klayout, numpy, ortools, z3-solver, networkx, pytest, PyYAML, klayout-pex, pinned in
pyproject.toml, all served by PyPI; scripts/constraints.txt pins every package they pull in
(matplotlib and pillow, which draw the datasheets' waveform PNGs, come with klayout-pex), so a
fresh venv redraws the committed PNGs byte for byte. Kit tools (run_drc.py, run_lvs.py) run with
`$PYTHON_EXE`; ngspice, iverilog, klayout, git, make, patch and taskset come from Debian (set-up
installs them as root); OpenSTA (`sta`) from the OpenROAD build; OpenROAD is not run yet.

## Ring oscillator (stated before the first run: docs/spec.md 4.5)

The extracted ring of cml_buf_x1 (ring.stages stages, one pair crossed for the odd inversion,
started by an initial condition) must oscillate at typ 27 C, and its frequency must agree with
1/(2·N·td), td the bench delay of cml_buf_x1 (FO1, library slew), within ring.margin; the
specification says why that margin.
Measured (reports/sim.md, `idring ring`, RC netlists): 33.2 GHz against 32.2 GHz from td = 3.11
ps, +3.3 %; 254 mV amplitude (C-only, before: 35.2 GHz against 33.7 GHz, +4.7 %).

## Extraction and simulation (idring/charact/)

- Extraction (extract.py, kpex.py): klayout-pex, `kpex extract --pdk ihp-sg13g2 --2.5D --mode RC
  --reduce ticer --reduce-tau 0.1p` (its LVS inside), to build/pex/<cell>/<cell>.pex.spice,
  re-run only when the GDS, the schematic or the technology changes: every device line of the
  LVS netlist (npn13G2 with Nx, le, we; rppd with w, l; the MOSFETs: a test compares them with
  the schematic), the wiring's resistor network on every net, rails VCC, VEE and VB included
  (a test), and its capacitances on the network's nodes. kpex 0.6.12's RC mode stops on any
  npn13G2 ("can't model emwind_drw 33/0"): its IHP technology file lacks the emitter window,
  through which its LVS deck joins the emitter to Metal1. The window is inside the device, whose
  model holds its resistance, so idring gives kpex its own technology file plus EmWind as a layer
  outside the wiring (the kind kpex gives pin layers), written to build/pex/tech/ from the
  installed kpex's at run time; kpex then puts each HBT terminal where it overlaps its net's
  Metal1 (the PCell's bars and emitter metal), where the model's terminals are, and a test
  shows nothing else of the technology differs. kpex has no option for another technology
  file, so `python -m idring.charact.kpex TECH kpex-args` runs its command line with it (and
  with KLayout's LVS inside kpex on one thread: kpex sets 22, where each run holds one core).
  TICER (kpex's netlist reduction, Sheehan, ICCAD 1999) eliminates the nodes whose time
  constant is under 0.1 ps and folds their R and C into their neighbours, keeping every
  terminal, the DC resistances between them and the total capacitance: unreduced, nodes joined
  by 0.01 ohm made an aoi21 bench run past 12 minutes; 0.02 ps instead of 0.1 ps moved no arc
  of cml_aoi21_x1 by more than 0.6 %. Per net, the rppd heads' poly contacts are counted twice
  (kpex extracts 1.3 ohm per 2 um head, the model's end resistance holds them too): 0.5 % of
  a load, in the same direction on RL and RE, so the swing (I·RL = V_RE·RL/RE) is untouched.
  The CC netlist (capacitance only: what the library was first characterised with) is kept
  beside it (build/pex/<cell>/cc/): with every wiring resistor shorted (extract.shorted), the
  RC netlists of cml_buf_x1, cml_aoi21_x1 and ecl_and2_x1 and of the bias cell give the CC
  netlists' delays, swing and current within 0.1 % (tests/test_rc.py; the same RC netlist
  without its largest signal capacitance does not).
- Bench (bench.py): the extracted cell drives an extracted copy of itself (FO1); VB comes from
  the extracted cml_bias; the source is differential, between the levels the library's own
  cells put out at that corner and temperature (levels.py: the extracted reference buffer,
  cml_buf_x1 for CML pins, ecl_buf_x1 for ECL, driven by a copy of itself and loaded by one,
  its output's high level and swing measured at DC), with a 9 ps 10-90 % slew (the mean of
  cml_buf_x1's own FO1 rise and fall). Before, the source was the nominal swing scaled by T
  (331 mV at 125 C, where the cells swing about 305 mV). The NLDM grid, the pin capacitances,
  the clocked benches and the converter use the same levels; the DC temperature sweeps (bias
  sweep, placement rule) drive their buffer from a copy of it. The records keep the levels
  each bench used (source_mV); a test shows they are exactly the measured levels, and that the
  reference buffer driven by them puts out what it puts out driven by a copy of itself (its
  smaller swing of the two input states, within 0.5 mV); a PTAT source is caught (22 mV off at
  typ 125 C): that fault is a patch on a copy of the tree (tests/faults/ptat_bench_source.patch),
  run in its own process and build folder, so it never reaches the session's characterisation.
One ngspice session per corner and temperature, run in parallel on the cores
  the process may use (kit's .spiceinit beside the deck, PDK=ihp-sg13g2,
  `.lib cornerHBT.lib hbt_typ|hbt_wcs|hbt_bcs`, `.lib cornerRES.lib res_typ|res_wcs|res_bcs`
  for typ|slow|fast). Per temperature: the DC state of every input combination (function
  against the Verilog model run in Icarus, swing = smallest |Z_P - Z_N|, tail current, Vce),
  and a transient toggling each input where it controls the output (delay from input to
  output differential zero crossing, rise/fall 10-90 % of Z_P, Vce): a rise and a fall 300 ps
  apart per input, its sensitizing context set 300 ps before the rise only where it differs
  from the inputs' state, the run ending 300 ps after the last fall (nor6, whose six contexts
  are all the operating point's, runs 3.9 ns instead of 6 ns; every edge still follows a full
  300 ps settle). The DC states come from
  one DC sweep that walks the combinations in Gray-code order, each input moving in 1/8 steps,
  so every point starts from its neighbour's solution: nor6's 64 states in 10 s instead of
  40 s of separate operating points, with the same records (swing, current, Vce, function)
  for every logic cell at typ/slow, -40/27/125 C.
- The CMOS input (cmosin.py, cmos2cml_x1): A from an ideal source between 0 and VDD with the
  CMOS input slew (60 ps, docs/spec.md 4.8), VDD on its own source, Z_P/Z_N on the input of one
  extracted cml_buf_x1 (its CML fan-out of one), VB from the extracted cml_bias. A DC sweep of A
  in 5 mV steps gives the two DC states (function, swing, levels, currents, Vce) and VIL/VIH:
  the highest A with Z_P - Z_N at most minus the swing band's low edge, the lowest with it at
  least plus that edge (interpolated between sweep points; limits cmos_in.vil/vih of VDD); each
  state's rails are set against cml_buf_x1's levels at the same condition (levelmatch,
  levels.match); A's small-signal capacitance at 1 GHz in each state. One transient, A up and
  down 800 ps apart: delay from A's VDD/2 crossing to Z_P - Z_N crossing zero, each rail's own
  10-90 %. Its NLDM grid (20, 60, 200 ps x 3, 10, 40 fF per rail) puts each of its nine copies on
  a cml_bias of its own, as the FO1 and independent benches have one cell on it: the pair's bases
  are pulled down by nmos and up by resistors, so their common level moves as they cross, and
  nine copies switching at once on one bias cell moved every tail through VB (typ 27 C, 60 ps,
  3 fF: Z_N's rise_transition 28.6 ps against 27.8 ps, 3 %; delays within 0.05 %).
- Solver: a deck that stops on "timestep too small" is run again, first with
  `.option noopiter` (the operating point starts from gmin stepping instead of a direct Newton
  try: cml_nor6_x1's pin-capacitance operating point at slow 125 C failed on one CI machine;
  over every cell's pin-capacitance deck at typ -40/125 and slow 125 C, each at six VB values
  0.7 mV apart, 3 of 324 failed as written and 2 of 324 with noopiter, never the same deck,
  and the capacitances agree to 7 digits where both converge), then, for a transient that dies on a PWL breakpoint (the
  latch's setup sweep at typ -40 C, and at 125 C on this machine), with the maximum step at
  0.8, then 0.7 of the print step. A transient that died after its operating point had
  converged skips the noopiter attempt (the same operating point by another path dies the same
  way: it cost the latch two wasted runs per corner). The NLDM decks (nine extracted copies of a
  cell) and the logic benches run with `.option klu` (KLU's sparse factorisation:
  cml_nor6_x1's NLDM deck at typ 27 C 41 s -> 25 s on the CC netlist, its bench a quarter
  faster); a KLU deck that fails is run again with the kit's default solver and that deck's own
  retries. On the RC netlists KLU's operating point fails on some cells (singular pivots in its
  gmin stepping; 2 of 18 benches at typ 27 C, for 1 and 5 s), so the retry costs little. The
  converter's decks (bench and NLDM) run with the default solver and their own two tries
  (ngspice.converter_attempts): its RC netlist's operating point from scratch diverged (NaN
  at the first Newton step) at typ -40 C in every retry above and with KLU, but converges with
  1e10 ohm from every node instead of 1e12 (0.33 nA at 3.3 V), which in turn fails at fast 27 C,
  where 1e12 converges; so each deck is tried with 1e10, then as written. Its NLDM deck (nine
  copies of the converter) first tries both with KLU: as written at typ 27 C (95 s), with 1e10
  at typ -40 C, where as written fails (123 s with KLU, 300 s without, the same numbers). The kit's .spiceinit warns that KLU does not work for every simulation: a latch
  pin-capacitance operating point failed with it, and the latch's setup sweep died on more
  breakpoints (17 runs for 9 conditions instead of 12), so the clocked cells' pin-capacitance
  decks and the latch keep the default (the other cells' pin-capacitance decks run with KLU:
  cml_nor6_x1 typ 27 C 14 s instead of 35 s, the same capacitances to 8 digits); the divider's bench (a sine clock) runs with KLU on the RC netlists
  (typ 27 C: 45 s instead of 112 s, every record the same to the last digit). Every deck saves only the vectors it writes (a
  `save` line; the written files are byte for byte the same, 2-15 % faster). The circuit, the
  sources, the tolerances and the print grid stay the same.
- Steps (the print step, 0.9 of it the maximum step, ngspice.tran): logic, latch and divider
  benches 0.5 ps, NLDM 1 ps, converter bench and NLDM 10 ps. The clocked benches ran at 0.2 ps
  (coarser steps stalled the latch's setup sweep on the C-only netlists); on the RC netlists
  0.5 ps gives the latch's CK->Q and D->Q to 0.01 ps, rise/fall within 0.08 ps, the same
  setup/hold, swing and Vce at typ 27/125 C and slow -40 C, without the stall typ 125 C had at
  0.2 ps, and the divider's CK->Q within 0.01 ps and the same toggle steps, in 40 % of the time.
  The converter's output edges take 100-300 ps, where the error control picks a finer step
  itself: 2 ps before, against which A->Z moved 0.2 ps of 665, NLDM delays 0.2 ps, transitions
  0.8 ps, the transient Vce peak read 1.318 V instead of 1.335 V (limit 1.6 V), and 5 and 10 ps
  gave the same records; a sixth of the run time. These decks were half of the
  characterisation's time on the RC netlists (NLDM at 2 ps instead of 1 moved logic delays by
  0.3-0.6 %: kept at 1 ps).
- Cores: every ngspice, kpex and kit DRC/LVS run holds a core slot (idring/runs.py): one heavy
  process per core the process may use, however many threads ask. Every cell and condition is
  in flight at once and waits for a slot; a free core goes to a foreground run first (a test's
  own simulation), then to the largest waiting run (extraction first: every simulation of its
  cell waits for it), so both cores stay busy and a run does not end on one long deck.
- Pin capacitance of clocked cells: a closed latch is bistable, and an operating point from
  scratch landed on either state or on the metastable point between (Q_P = Q_N), which moved
  D_N's capacitance by 2 %. Each stored state is now set as the circuit sets it: a current
  pushes Q_P up (1) or down (0) and is released in a DC sweep to zero; the capacitance run
  holds Q_P at the rest value through 1 ohm and 1 H (no DC current: checked below 10 nA, and
  a test shows a Q_P held 10 mV off rest draws 40 uA; 6 Gohm at 1 GHz). The larger value over
  both states is kept. The divider's CK is measured at CK low only: at CK high its master
  latch holds a state that holding Q_P cannot reach (385 uA through the holding source).
- Latch setup/hold: D moves at an offset from the closing CK edge, -15 to +15 ps in 1 ps
  steps; the boundary between windows that capture and windows that keep the old value lies
  within 1 ps of the edge at every corner and temperature (setup = -hold = +-0.5 ps: which
  side of zero is below this resolution). If it ever left the sweep, no pair of windows would
  bracket it and the test fails.
- Records: build/sim/<cell>.json, a list of {cell, corner, temp_C, netlist: "pex", swing_mV,
  band_mV, tail_uA, arcs: [{from, to, delay_ps, rise_ps, fall_ps}], max_vce_V, function_ok,
  source_mV: {high, swing}}.

### The wiring's resistance (reports/rc.md)

Target (docs/spec.md 4.6): with R and C extracted, every arc of every cell at typ 27 C no
slower than the C-only figure published before (FO1 delay per arc, and NLDM cell_rise/fall at
the table's point, 15 ps / 10 fF), area +5 % at most. `idring rc report` writes, per cell and
arc, the C-only figure (commit 41e3f6b), RC before the layout change (that commit's layouts,
RC-extracted, these benches) and RC after. Extremes against C-only, RC before: +33 % (cml_nor6_x1
B>Z, NLDM rise), median +13 %; RC after: from -52 % (cml_nor6_x1 A>Z, FO1: its x stack now
abuts the stack it feeds) to +12 % (cml_nor6_x1 F>Z, NLDM fall), median -4 %. 88 of the 129
figures meet the target; no cell grew (-2.4 % to 0 %). The 41 that do not, and why (their rows
stand in reports/unmet.md):
- the top-level arcs of the small cells (cml_buf_x1/x2/x4 up to +3/+4/+8 %, cml_and2_x1/x2 A,
  cml_and3 A, cml_or3 A +2-4 %): the signal crosses the driver's collector-to-pin vias and the receiver's
  pin-to-base vias (1 + 2·Nx cuts each, 1-3 ohm) in series with a load the C-only figure saw
  through no resistance at all; the pins are Metal2 columns by the template, and the drive's
  larger capacitance makes x4 the worst;
- level shifters still 20-40 um from the pair they drive: cml_nand4_x1 D (+9-11 %), cml_nor6_x1
  F and D (+8-12 %, +1-2 %), cml_or3_x1 C (+4 %, NLDM rise), cml_and2_x2 B (+4-8 %),
  ecl_aoi21_x1 B1 (+4-8 %) and A2 (+1 %, NLDM fall), ecl_and2_x1 B (+3 %, NLDM rise);
- cml2cmos_x1 (+2-3 %): its MOS half's wiring, which the generator's cut rules do not cover.

### The swing band (stated before any run)

The band, in units of VT at the simulated temperature, its reasons (the criterion of the ROM-less
DDS thesis, section 3.6.1) and its values in mV per temperature: docs/spec.md 4.1.

### The bias cell and the hand value

cml_bias is an all-npn bandgap-type (Widlar) core: Q1 (Nx=1) and Q2 (Nx=8) fed from node vq
through R1 and R2, R3 in Q2's emitter, Q3 closing the loop; the feed RF enters one diode (QX)
above vq and an emitter follower (QB) puts VB on the track one VBE lower, so the tails' base
currents come from a 1 mA follower and not from the core. QB's load is a replica of a x1 tail:

    VB ~ vq = VBE(Q3) + (R2/R3)·ln(A2/A1)·VT   (thesis eq. 6.25-6.27, gamma = R2/R3·ln 8)
    I_tail = (VB - VBE(tail))/RE  ->  hand value VT·ln(A2/A1)/R,  R = RE·R3/R2 = 52.9 ohm

Measured (reports/bias.md, RC-extracted, typ): 828 uA at -40 C (hand 789, +5 %), 975 uA at 20 C
(hand 992, -2 %), 1220 uA at 125 C (hand 1348, -9 %). Why they differ: (1) the hand value
assumes VBE(Q3) + VBE(QX) - VBE(QB) = VBE(tail); Q3 runs at about half a milliamp, and its share
of the fixed feed current falls as I1 + I2 rise with T, so its VBE falls behind the tail's by a
growing VT·ln(J3/Jtail); (2) the ΔVBE term is VT·ln(A2/A1·I1/I2) with I1 not equal to I2;
(3) rppd contact resistance has a -950 ppm/K coefficient and is a larger part of the short R3
than of R2; (4) base currents and self-heating. The swing, I·RL = V_RE·RL/RE with RL and RE
both rppd, is what matters: 10.4 VT at -40 C and 9.04 VT at 125 C at typ (8.8-10.5 VT over
typ/slow/fast, -40..150 C), inside the swing band everywhere. The tail current itself misses the
specification's hand-value band (docs/spec.md 4.4): a row of reports/unmet.md.
The damaged copy with A2 = A1 (no PTAT term) gives 160 mV = 4.7 VT at 125 C (typ and slow):
out of the band, and the test that checks the band fails on it (tests/test_extracted.py).

### Breakdown

Every npn13G2 of every cell (and of the bias cell in each bench) stays under the model's
vce_max (docs/spec.md 4.2) over all DC input states and the transient: reports/breakdown.md (RC netlists).
The worst device is cml_aoi22_x1's QXT, 1.46 V at fast 150 C in the transient (1.53 V, cml_oai21_x1's
QA1T, with the CC netlists and the PTAT source before); a buffer's tail (QT) sees 1.26-1.31 V there,
and the series diode QD is what keeps it there (3.3 V - 2·VBE - V_RE instead of 3.3 V - VBE -
V_RE ≈ 2.1-2.4 V). `make test` runs typ and slow
at -40 and 125 C; `make hot` adds fast and 150 C (the model is validated to 125 C; 150 C is
extrapolation).
