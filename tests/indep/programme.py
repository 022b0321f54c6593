"""What the independent bench drives, per kind of cell: the input programme of one transient and
the edges it measures. Logic read from the cell's Verilog expression (idring.cells spec.logic)
by a small evaluator of its own."""
import itertools
import re
from dataclasses import dataclass

from idring import spec
from idring.verdict import CannotJudge

from .deck import Programme

# The grid point compared (docs/spec.md section 2 grids): the smallest input transition, the
# largest load, away from the table's centre and off its diagonal, so a transposed table moves.
SLEW_INDEX, LOAD_INDEX = 0, 2
START_PS = 150.0


def grid_point(cell) -> tuple:
    """(slew ps, load fF per output) of the compared grid point."""
    loads = spec.floats("conditions.nldm_loads_cmos" if cell.cmos_outputs else "conditions.nldm_loads")
    # a CMOS input (cmos2cml) has its own input transitions (docs/spec.md 4.8)
    slews = spec.floats("conditions.nldm_slews_cmos" if cell.cmos_inputs else "conditions.nldm_slews")
    return slews[SLEW_INDEX], loads[LOAD_INDEX]


def logic(expr: str, values: dict) -> bool:
    """The value of a Verilog expression of ~ & | and parentheses over named inputs."""
    py = re.sub(r"[A-Za-z_]\w*", lambda m: f"v[{m.group(0)!r}]", expr)
    py = py.replace("~", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(py, {"__builtins__": {}}, {"v": {k: bool(b) for k, b in values.items()}}))


def controlling_context(cell, x: str) -> dict:
    """The other inputs' values in which toggling x toggles the output: the first such combination
    counting in binary over the inputs in the cell's order (first input most significant)."""
    others = [i for i in cell.cmos_inputs + cell.inputs if i != x]
    for bits in itertools.product((0, 1), repeat=len(others)):
        ctx = dict(zip(others, bits))
        if logic(cell.logic, {**ctx, x: 0}) != logic(cell.logic, {**ctx, x: 1}):
            return ctx
    raise CannotJudge(f"{cell.name}: no context in which {x} controls the output")


@dataclass
class Event:
    """One input edge measured: the input whose crossing is the reference, its mid-point, the end
    of its window (the next edge of any input, less a margin), and what it stands for."""
    pin: str
    mid: float
    end: float
    role: str


def timed_input(cell) -> str:
    """The arc's input: a gate's LAST input; a latch's D (its CK arcs are events of their own)."""
    return "D" if cell.sequential == "latch" else (cell.cmos_inputs + cell.inputs)[-1]


def _events(prog: Programme, marks: list, margin: float) -> list:
    """Events for (pin, mid, role) marks, each window ending `margin` before the next edge of any
    input starts to move (its mid-point less half its ramp)."""
    all_mids = sorted(m for es in prog.edges.values() for m, _ in es)
    out = []
    for pin, mid, role in marks:
        later = [m - prog.ramp() / 2 for m in all_mids if m > mid]
        out.append(Event(pin, mid, (later[0] if later else prog.stop_ps) - margin, role))
    return out


def gate(cell, width: float = 250.0) -> tuple:
    """A combinational cell (and the converter, with its own width): the timed input rises then
    falls in its controlling context. Print step 0.25 ps (against 0.1 ps: delays within 0.01 ps,
    transitions within 0.05 ps); the converter's 3 ns windows at 2 ps (against 1 ps at slow
    125 C: delays and transitions within 0.1 ps, pin capacitance within 0.1 %; 5 ps moved it 1.3 %)."""
    slew, _ = grid_point(cell)
    x = timed_input(cell)
    t1, t2 = START_PS, START_PS + width
    prog = Programme(slew, t2 + width, {**controlling_context(cell, x), x: 0},
                     {x: [(t1, 1), (t2, 0)]}, probed=(x,), step_ps=0.25 if width < 1000 else 2.0)
    return prog, _events(prog, [(x, t1, "arc"), (x, t2, "arc")], 10.0)


def latch(cell, width: float = 250.0) -> tuple:
    """The latch: D rises and falls while CK is high (D->Q); then twice CK closes, D moves to the
    opposite of Q, CK opens (the opening edges change Q: CK->Q both edges of Q)."""
    slew, _ = grid_point(cell)
    t = [START_PS + k * width for k in range(6)]
    d = [(t[0], 1), (t[1], 0), (t[2] + width / 2, 1), (t[4] + width / 2, 0)]
    ck = [(t[2], 0), (t[3], 1), (t[4], 0), (t[5], 1)]
    prog = Programme(slew, t[5] + width, {"D": 0, "CK": 1}, {"D": d, "CK": ck}, probed=("D", "CK"))
    marks = [("D", t[0], "arc"), ("D", t[1], "arc"), ("CK", t[3], "clock"), ("CK", t[5], "clock")]
    return prog, _events(prog, marks, 10.0)


def divider(cell, width: float = 250.0, rises: int = 6, measured: int = 2) -> tuple:
    """The divider: a clock of period 2 x width; its last `measured` rising edges measured (each
    changes Q; the first ones let the state the operating point found resolve)."""
    slew, _ = grid_point(cell)
    ck = []
    for k in range(rises):
        ck += [(START_PS + 2 * k * width, 1), (START_PS + (2 * k + 1) * width, 0)]
    prog = Programme(slew, START_PS + 2 * rises * width, {"CK": 0}, {"CK": ck}, probed=("CK",))
    marks = [("CK", START_PS + 2 * k * width, "clock") for k in range(rises - measured, rises)]
    return prog, _events(prog, marks, 10.0)


def for_cell(cell) -> tuple:
    if cell.sequential == "latch":
        return latch(cell)
    if cell.sequential == "div2":
        return divider(cell)
    if cell.cmos_outputs:
        return gate(cell, width=3000.0)
    if cell.cmos_inputs:
        # cmos2cml: a pair base rises through its pull-up resistor (a rail's slower edge up to
        # 120 ps at slow 125 C), so its rails settle well after a CML cell's 250 ps window
        return gate(cell, width=800.0)
    return gate(cell)


# The latch's setup/hold sweep: D moves at an offset (D mid-point minus the closing CK mid-point)
# from -SWEEP_PS to +SWEEP_PS in SWEEP_STEP_PS steps, each offset in a window of its own, D rising
# and D falling; a quarter of the Liberty's 1 ps resolution.
SWEEP_PS, SWEEP_STEP_PS = 3.0, 0.25
OPEN_PS, SAMPLE_PS, RESTORE_PS, GAP_PS = 100.0, 100.0, 120.0, 140.0


@dataclass
class Window:
    new: int            # the value D moves to (1: D rising)
    offset: float       # ps, D mid-point minus the closing CK mid-point
    close: float        # the closing CK edge's mid-point
    sample: float       # when Q is read (CK still low)


def setup_sweep(cell) -> tuple:
    """(programme, windows): per window CK opens with D at the old value, closes, D moves to the
    new value at the window's offset, Q is read while CK is low, D goes back, the next window
    opens. Slew: the library's input transition (conditions.input_slew, what the scalar stands for)."""
    n = int(round(SWEEP_PS / SWEEP_STEP_PS))
    offsets = [k * SWEEP_STEP_PS for k in range(-n, n + 1)]
    t, d, ck, wins = START_PS, [], [], []
    start = {"D": 0, "CK": 0}
    for new in (1, 0):
        for off in offsets:
            old = 1 - new
            d.append((t - 30.0, old))                  # D at the old value before CK opens
            close = t + OPEN_PS
            ck += [(t, 1), (close, 0)]
            d += [(close + off, new), (close + RESTORE_PS, old)]
            wins.append(Window(new, off, close, close + SAMPLE_PS))
            t = close + GAP_PS
    prog = Programme(spec.get("conditions.input_slew"), t + 50.0, start, {"D": d, "CK": ck})
    return prog, wins
