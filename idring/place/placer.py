"""CP-SAT placement of a case's cells as slices on the template's column pitch.

Rows abut; row r is flipped (mirrored about x) when r is odd, so neighbouring rows share a
VCC or VEE rail. Every cell a case may hold carries its own substrate tap; cml_fill carries
none and is signed off between tapped cells, so every row begins and ends with a cell and the
gaps between cells are filled with cml_fill: no cml_tap is needed (and one beside self-tapped
cells would be a ptap1 with both ends on VEE, which the kit's LVS drops). Two margins hold the
rail straps (router.py). The model: one column and one row per cell, no overlap within a row,
every row as wide as the widest and flush with both of its ends,
each cml_bias in the middle of the x1 tails it feeds (bias.gates_per_cell, docs/spec.md section
4.4, measured in reports/bias.md: tails weighted by bias.tail_units, the imbalance within
bias.centre_imbalance largest cell loads; the result read back by bias.rule_failures),
and the objective area + WIRE_AREA x differential wire length (half-perimeter in x of every
net's pins, plus one row height per row crossed).

Fixed seed, one worker, a deterministic time limit (CP-SAT's work count, not wall seconds):
a loaded machine gives the same placement.
"""
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .. import tech
from ..cells import build as cbuild
from . import bias, netlist, solver
from .case import Case

DETERMINISTIC_TIME = 20.0        # CP-SAT deterministic time units (work, not seconds)
MARGIN_COLS = 6                  # 2.88 um each side: the VEE (left) or VCC (right) strap
WIRE_AREA = 2 * tech.TRACK       # um^2 per um of pair: two tracks of the routing layer
SCALE = 1000                     # objective in integers


def col(um: float) -> int:
    c = um / tech.COL
    if abs(c - round(c)) > 1e-6:
        raise ValueError(f"{um} um is off the {tech.COL} um column pitch")
    return round(c)


@dataclass
class Slot:
    inst: str
    cell: str
    row: int
    x: int                       # column of the cell's left edge, from the structure's origin
    width: int                   # columns


@dataclass
class Placement:
    name: str
    rows: int
    width: int                   # columns of the whole structure, margins included
    slots: list = field(default_factory=list)      # every cell: case, bias, taps, fill
    status: str = ""
    objective: float = 0.0
    bound: float = 0.0
    seconds: float = 0.0
    deterministic_time: float = 0.0
    wirelength_um: float = 0.0

    @property
    def width_um(self) -> float:
        return round(self.width * tech.COL, 3)

    @property
    def height_um(self) -> float:
        return round(self.rows * tech.CELL_HEIGHT, 3)

    def row_of(self, r: int) -> list:
        return sorted((s for s in self.slots if s.row == r), key=lambda s: s.x)

    def slot(self, inst: str) -> Slot:
        for s in self.slots:
            if s.inst == inst:
                return s
        raise KeyError(inst)


class Infeasible(RuntimeError):
    pass


def _pin_cols(cell: str) -> dict:
    """{pin pair base name: [column of _P, column of _N]} relative to the cell's left edge."""
    pins = cbuild.info(cell)["pins"]
    out = {}
    for pin in pins:
        if pin.endswith("_P") and pin[:-2] + "_N" in pins:
            out[pin[:-2]] = [col((b[0] + b[2]) / 2) for b in (pins[pin][0]["box"], pins[pin[:-2] + "_N"][0]["box"])]
    return out


def place(case: Case, deterministic_time: float = DETERMINISTIC_TIME) -> Placement:
    movable = list(case.cells.items()) + [(i, c) for i, c in netlist.support_instances(case) if c == "cml_bias"]
    widths = {i: col(cbuild.info(c)["width_um"]) for i, c in movable}
    R = case.rows
    total = sum(widths.values())
    hi = total                                           # one row can always take everything
    m = cp_model.CpModel()
    W = m.NewIntVar(max(max(widths.values()), -(-total // R)), hi, "W")
    x, rowv, pres = {}, {}, {}
    per_row = {r: [] for r in range(R)}
    for i, _ in movable:
        x[i] = m.NewIntVar(0, hi, f"x_{i}")
        m.Add(x[i] + widths[i] <= W)
        rowv[i] = m.NewIntVar(0, R - 1, f"r_{i}")
        lits = []
        for r in range(R):
            b = m.NewBoolVar(f"in_{i}_{r}")
            m.Add(rowv[i] == r).OnlyEnforceIf(b)
            m.Add(rowv[i] != r).OnlyEnforceIf(b.Not())
            per_row[r].append(m.NewOptionalFixedSizeIntervalVar(x[i], widths[i], b, f"iv_{i}_{r}"))
            pres[i, r] = b
            lits.append(b)
        m.AddExactlyOne(lits)
    for r in range(R):
        m.AddNoOverlap(per_row[r])
        starts, ends = [], []                       # some cell at the row's left end, some at its right
        for i, _ in movable:
            a, b = m.NewBoolVar(f"first_{i}_{r}"), m.NewBoolVar(f"last_{i}_{r}")
            m.Add(x[i] == 0).OnlyEnforceIf(a)
            m.Add(x[i] + widths[i] == W).OnlyEnforceIf(b)
            m.AddImplication(a, pres[i, r])
            m.AddImplication(b, pres[i, r])
            starts.append(a)
            ends.append(b)
        m.AddBoolOr(starts)
        m.AddBoolOr(ends)

    # bias cells in the middle of their share of the tails (tail weights in x1 tails)
    units = dict(zip(case.cells, bias.weights(list(case.cells.values()))))
    biases = [i for i, c in movable if c == "cml_bias"]
    U, umax = sum(units.values()), max(units.values())
    for k, b in enumerate(biases):
        if k:
            m.Add(x[biases[k - 1]] < x[b])
        left = []
        for i, u in units.items():
            lb = m.NewBoolVar(f"left_{i}_{b}")          # cell i's centre left of the bias centre
            m.Add(2 * x[i] + widths[i] <= 2 * x[b] + widths[b]).OnlyEnforceIf(lb)
            m.Add(2 * x[i] + widths[i] > 2 * x[b] + widths[b]).OnlyEnforceIf(lb.Not())
            left.append(u * lb)
        # the tails left of bias k, against its share (k + 1/2) U / n (bias.share_window)
        lo, hi = bias.share_window(k, len(biases), U, umax)
        m.Add(2 * sum(left) <= hi)
        m.Add(2 * sum(left) >= lo)

    # differential wire length: half-perimeter of every net's pin columns, rows crossed
    pins = {c: _pin_cols(c) for c in set(case.cells.values())}
    # a pair's P pin never on the column of its N pin in another row: their stubs would have
    # to pass each other on that column to reach two adjacent tracks (router.py)
    for n in case.nets:
        ts = list(n.terminals)
        for a in ts:
            for b in ts:
                if a != b:
                    m.Add(x[a.inst] + pins[case.cells[a.inst]][a.pin][0] != x[b.inst] + pins[case.cells[b.inst]][b.pin][1])
    wl_terms = []
    for n in case.nets:
        cols, rws = [], []
        for t in n.terminals:
            for off in pins[case.cells[t.inst]][t.pin]:
                cols.append(x[t.inst] + off)
            rws.append(rowv[t.inst])
        if len(cols) < 2:
            continue
        mx, mn = m.NewIntVar(0, hi + 400, f"mx_{n.name}"), m.NewIntVar(0, hi + 400, f"mn_{n.name}")
        m.AddMaxEquality(mx, cols)
        m.AddMinEquality(mn, cols)
        rmx, rmn = m.NewIntVar(0, R - 1, f"rmx_{n.name}"), m.NewIntVar(0, R - 1, f"rmn_{n.name}")
        m.AddMaxEquality(rmx, rws)
        m.AddMinEquality(rmn, rws)
        wl_terms.append((mx - mn, rmx - rmn))
    # objective in (um^2 * SCALE): area of the rows + WIRE_AREA x (2 wires x length)
    col_area = round(tech.COL * R * tech.CELL_HEIGHT * SCALE)
    wire_x = round(WIRE_AREA * tech.COL * SCALE)
    wire_row = round(WIRE_AREA * tech.CELL_HEIGHT * SCALE)
    m.Minimize(col_area * W + sum(wire_x * dx + wire_row * dr for dx, dr in wl_terms))
    try:
        s, status, dt = solver.solve(m, deterministic_time, f"{case.name}: placement")
    except solver.NoSolution as e:
        raise Infeasible(str(e)) from None
    Wv = s.Value(W)
    slots = []
    for i, c in movable:
        slots.append(Slot(i, c, s.Value(rowv[i]), MARGIN_COLS + s.Value(x[i]), widths[i]))
    # fill in every free column between the cells
    for r in range(R):
        used = set()
        for sl in slots:
            if sl.row == r:
                used.update(range(sl.x, sl.x + sl.width))
        for c in range(MARGIN_COLS, MARGIN_COLS + Wv):
            if c not in used:
                slots.append(Slot(f"fill{r}_{c}", "cml_fill", r, c, 1))
    # the rule read back from the slots, by the check that reads a written placement
    broken = bias.rule_failures([sl.__dict__ for sl in slots])
    if broken:
        raise Infeasible(f"{case.name}: the placement breaks the bias rule: {'; '.join(broken)}")
    wl = sum(s.Value(dx) * tech.COL + s.Value(dr) * tech.CELL_HEIGHT for dx, dr in wl_terms)
    p = Placement(case.name, R, 2 * MARGIN_COLS + Wv, sorted(slots, key=lambda q: (q.row, q.x)),
                  status, s.ObjectiveValue() / SCALE, s.BestObjectiveBound() / SCALE, dt,
                  s.ResponseProto().deterministic_time, round(2 * wl, 2))
    return p
