"""Damaged copies of the files the simulation checks read: the extracted netlists a copy of the
tree (tree.Copy) loads from its seeded build folder, the copy's Verilog model. Each function
changes one file of the copy in place, the file the product reads.
"""
import re
from pathlib import Path

from idring import paths
from idring.cells.spec import logical_lines

from .tree import Copy

OUTPUT_RAILS = {"Z_P", "Z_N"}


def _seeded(copy: Copy, cell: str) -> Path:
    p = copy.netlist(cell)
    if not p.is_file():
        raise FileNotFoundError(f"{p}: not seeded (Copy.seed)")
    return p


def crossed_pair(copy: Copy, cell: str, pin: str) -> Path:
    """Deliberate test bug: the copy's RC netlist of `cell` with input pair `pin` crossed on the
    devices (every device node <pin>_P becomes <pin>_N and back; the .SUBCKT ports kept), as if
    the pair's polarity were wired the wrong way round in the cell."""
    p = _seeded(copy, cell)
    head, body = p.read_text().split("\n.SUBCKT", 1)
    sub, rest = body.split("\n", 1)
    a, b = f"{pin}_P", f"{pin}_N"
    crossed, n = re.subn(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, rest)
    if not n:
        raise ValueError(f"{p}: no node {a} or {b} to cross")
    p.write_text(head + "\n.SUBCKT" + sub + "\n" + crossed)
    return p


def lost_output_capacitance(copy: Copy, cell: str) -> Path:
    """Deliberate test bug: the copy's RC netlist of `cell` without its largest capacitor on an
    output rail (Z_P or Z_N), a capacitance the extraction lost."""
    p = _seeded(copy, cell)
    lines = logical_lines(p.read_text())
    caps = [(float(t[3].rstrip("fF")), i) for i, t in ((i, ln.split()) for i, ln in enumerate(lines))
            if t and t[0][0] in "Cc" and {t[1].split(".")[0], t[2].split(".")[0]} & OUTPUT_RAILS]
    if not caps:
        raise ValueError(f"{p}: no capacitor on {sorted(OUTPUT_RAILS)}")
    _, i = max(caps)
    p.write_text("\n".join(ln for k, ln in enumerate(lines) if k != i) + "\n")
    return p


def inverted_model(copy: Copy, cell: str) -> Path:
    """Deliberate test bug: the copy's committed Verilog model of `cell` with its first output's
    true rail inverted (assign Z_P = ~(...)): a model that no longer says what the cell does."""
    from idring.views import verilog
    p = copy.root / verilog.path(cell).relative_to(paths.ROOT)
    text = p.read_text()
    damaged = re.sub(r"assign (\w+)_P = (.*);", r"assign \1_P = ~(\2);", text, count=1)
    if damaged == text:
        raise ValueError(f"{p}: no `assign <output>_P` to invert")
    p.write_text(damaged)
    return p
