"""Behavioural Verilog per cell, generated from the cell definition, and its truth table
by Icarus Verilog: the model the extracted simulation is compared against.

Differential pins: X_P is the true rail, X_N its complement; a pair that is not
complementary is an invalid input and drives the outputs to x.
"""
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import paths
from ..cells import get

VERILOG = paths.ROOT / "views" / "verilog"


SPECIFY_CONDITION = ("typ", 27.0)     # the table entry the specify delays come from
SPECIFY_POINT = (1, 1)                 # NLDM grid point: middle input transition, middle load


def module_text(name: str, rec: dict | None = None) -> str:
    """The model; with `rec` (the cell's table record at SPECIFY_CONDITION) it carries a specify
    block of its delays."""
    return _module(name, rec) + ("\n" + swapped_alias(name, ALIASES[name]) if name in ALIASES else "")


def specify_delays(rec: dict, x: str, point=SPECIFY_POINT) -> tuple:
    """(rise, fall) ps of input x's path to the true output: the largest cell_rise and the largest
    cell_fall over x's arcs at the grid point (a path delay is an upper bound for a simulator's
    timing). An input with no measured rise or no measured fall is refused, never filled from
    the other edge."""
    i, j = point

    def largest(table):
        vals = [a[table][i][j] for a in rec["arcs"] if a["from"] == x and a.get(table) and a[table][i][j] is not None]
        if not vals:
            raise ValueError(f"{rec.get('cell', '?')}: no {table} from {x} at grid point {point}: "
                             "the specify block would miss it")
        return max(vals)
    return largest("cell_rise"), largest("cell_fall")


def _specify(s, rec) -> list:
    """Path delays per input (both rails) to each output: specify_delays at the grid point
    SPECIFY_POINT; the complementary output swaps rise and fall."""
    i, j = SPECIFY_POINT
    a0 = rec["arcs"][0]
    lines = [f"  // delays (ps) from the table at {SPECIFY_CONDITION[0]} {SPECIFY_CONDITION[1]:g} C, input transition "
             f"{a0['index_1'][i]:g} ps, load {a0['index_2'][j]:g} fF (idring table)", "  specify"]
    outs = [(f"{z}_P", False) for z in s.outputs] + [(f"{z}_N", True) for z in s.outputs] \
        + [(z, False) for z in s.cmos_outputs]
    for x in s.inputs + s.cmos_inputs:
        rise, fall = specify_delays(rec, x)
        for o, inv in outs:
            r, f = (fall, rise) if inv else (rise, fall)
            for src in ((x,) if x in s.cmos_inputs else (f"{x}_P", f"{x}_N")):   # a CMOS input: one pin
                lines.append(f"    ({src} => {o}) = ({r:.2f}, {f:.2f});")
    lines.append("  endspecify")
    return lines


POWER_DEFINE = "USE_POWER_PINS"     # the define powered netlists (and the kits' models) use


def _header(name: str, signals: list) -> list:
    """The module line: the signal pins, then with USE_POWER_PINS defined the bias and supply
    pins, all in the cell's one pin order (CellSpec.pins), so a netlist that connects by
    position lines up with the schematic and the LEF. VB is an input (the tail bias from
    cml_bias), VCC, VEE and VDD inout (supplies); the function does not read them."""
    s = get(name)
    rails = s.pins[len(s.signal_pins):]
    assert s.pins[:len(s.signal_pins)] == signals, (name, signals)
    sup = [r for r in rails if r != "VB"]
    return ([f"module {name} ({', '.join(signals)}", f"`ifdef {POWER_DEFINE}", f"  , {', '.join(rails)}", "`endif",
             "  );", f"`ifdef {POWER_DEFINE}"]
            + (["  input VB;"] if "VB" in rails else []) + [f"  inout {', '.join(sup)};", "`endif"])


def _module(name: str, rec: dict | None = None) -> str:
    s = get(name)
    ins = list(s.cmos_inputs) + [f"{x}_{p}" for x in s.inputs for p in ("P", "N")]
    outs = [f"{z}_{p}" for z in s.outputs for p in ("P", "N")] + list(s.cmos_outputs)
    lines = [f"// {name}: {s.function}, generated from the idring cell definition (idring/cells).",
             "// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.",
             "`timescale 1ps/1fs"]
    lines += _header(name, ins + outs)
    if ins:
        lines.append(f"  input {', '.join(ins)};")
    if outs:
        lines.append(f"  output {', '.join(outs)};")
    for x in s.inputs:
        lines.append(f"  wire {x} = ({x}_P ^ {x}_N) ? {x}_P : 1'bx;")
    if s.sequential == "latch":           # transparent while CK is high, holds while low
        lines += ["  reg q;", "  always @* if (CK === 1'b1) q = D;", "  else if (CK !== 1'b0) q = 1'bx;"]
    elif s.sequential == "div2":          # toggles on every rising CK edge
        lines += ["  reg q;", "  initial q = 1'b0;   // the silicon starts in either state: compare after the first edge",
                  "  always @(posedge CK) q <= ~q;"]
    for z in s.outputs:
        lines.append(f"  assign {z}_P = {'q' if s.sequential else s.logic};")
        lines.append(f"  assign {z}_N = ~{z}_P;")
    for z in s.cmos_outputs:                # single-ended 1.2 V CMOS
        lines.append(f"  assign {z} = {s.logic};")
    if s.function == "tie":      # a constant: no input, so no path for a delay to stand on
        lines += ["  // a constant has no path: no input reaches Z_P or Z_N, so the specify block holds no delay",
                  "  specify", "  endspecify"]
    elif rec is not None:
        lines += _specify(s, rec)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def swapped_alias(name: str, alias: str) -> str:
    """A module `alias` that is cell `name` with its output rails exchanged (NAND2 from AND2)."""
    s = get(name)
    ins = [f"{x}_{p}" for x in s.inputs for p in ("P", "N")]
    outs = [f"{z}_{p}" for z in s.outputs for p in ("P", "N")]
    conns = [f".{i}({i})" for i in ins]
    for z in s.outputs:
        conns += [f".{z}_P({z}_N)", f".{z}_N({z}_P)"]
    return "\n".join([f"// {alias}: {name} with {', '.join(s.outputs)}_P and _N exchanged (no cell of its own).",
                      f"module {alias} ({', '.join(ins + outs)});",
                      f"  input {', '.join(ins)};", f"  output {', '.join(outs)};",
                      f"  {name} u ({', '.join(conns)});", "endmodule"]) + "\n"


ALIASES = {"cml_and2_x1": "cml_nand2_x1", "cml_and2_x2": "cml_nand2_x2"}


def path(name: str) -> Path:
    return VERILOG / f"{name}.v"


def write(name: str, rec: dict | None = None) -> Path:
    p = path(name)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(module_text(name, rec))
    return p


def truth_table(name: str, module: str | None = None) -> dict:
    """{(input bits in spec order): {output pin: 0/1/'x'}} for every input combination,
    evaluated by Icarus Verilog on the committed model."""
    s = get(name)
    model = path(name)
    if not model.exists():
        raise FileNotFoundError(f"no Verilog model {model}: run `idring views verilog`")
    ins = list(s.cmos_inputs) + list(s.inputs)     # the cell's input order (CellSpec.pins)
    if not ins and not s.outputs:     # a tie's outputs are constants: one row, no input
        return {}
    iv = shutil.which("iverilog")
    if iv is None:
        raise FileNotFoundError("iverilog is not on PATH")
    outs = [f"{z}_{p}" for z in s.outputs for p in ("P", "N")] + list(s.cmos_outputs)
    n = len(ins)
    tb = ["`timescale 1ps/1fs", "module tb;"]
    tb += [f"  reg {x};" for x in s.cmos_inputs] + [f"  reg {x}_P, {x}_N;" for x in s.inputs]
    tb += [f"  wire {o};" for o in outs]
    conns = [f".{x}({x})" for x in s.cmos_inputs] + [f".{x}_{p}({x}_{p})" for x in s.inputs for p in "PN"] \
        + [f".{o}({o})" for o in outs]
    tb.append(f"  {module or name} dut ({', '.join(conns)});")
    tb.append("  integer k;")
    tb.append("  initial begin")
    tb.append(f"    for (k = 0; k < {2 ** n}; k = k + 1) begin")
    for i, x in enumerate(ins):
        tb.append(f"      {x} = k[{n - 1 - i}];" if x in s.cmos_inputs else f"      {x}_P = k[{n - 1 - i}]; {x}_N = ~k[{n - 1 - i}];")
    tb.append("      #1000;")
    tb.append(f"      $display(\"%0d {' '.join(['%b'] * len(outs))}\", k, {', '.join(outs)});")
    tb += ["    end", "  end", "endmodule"]
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "tb.v").write_text("\n".join(tb) + "\n")
        exe = Path(d) / "tb.vvp"
        c = subprocess.run([iv, "-g2012", "-o", str(exe), str(model), str(Path(d) / "tb.v")],
                           capture_output=True, text=True)
        if c.returncode:
            raise RuntimeError(f"iverilog rejected {model}: {c.stderr.strip()}")
        r = subprocess.run([shutil.which("vvp"), str(exe)], capture_output=True, text=True)
    table = {}
    for ln in r.stdout.splitlines():
        tok = ln.split()
        if len(tok) == 1 + len(outs) and tok[0].isdigit():
            k = int(tok[0])
            bits = tuple((k >> (n - 1 - i)) & 1 for i in range(n))
            table[bits] = {o: (int(v) if v in "01" else v) for o, v in zip(outs, tok[1:])}
    if len(table) != 2 ** n:
        raise RuntimeError(f"Verilog model of {name} gave {len(table)} of {2 ** n} rows")
    return table
