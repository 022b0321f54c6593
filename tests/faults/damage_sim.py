"""Damaged copies of the files the simulation checks read: the extracted netlists a copy's
benches load from its build folder, the copy's Verilog model.

A copy of the tree (Copy) has its own build folder, seeded (Copy.seed) with the tested tree's
own layouts and extractions, with their stamps: the copy's `idring` takes them as its own
(extract.py re-extracts only when the GDS, the schematic or the technology changed) and skips
the layout and kpex runs. A damage function then changes one seeded file of the copy in place,
the file the product reads.
"""
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from idring import paths
from idring.cells import build as cbuild
from idring.cells.spec import logical_lines
from idring.charact import extract, sim

OUTPUT_RAILS = {"Z_P", "Z_N"}


@dataclass
class Copy:
    """Not a damage: a copy of the tree (`root`, tree.copy_tree or tree.patched) with its own
    build folder, for the fault `fault` (the name its verdict is recorded under)."""
    fault: str
    root: Path
    build: Path

    @classmethod
    def of(cls, fault: str, where: Path, patch: str | None = None) -> "Copy":
        """A copy in the folder `where`: the tree patched with tests/faults/<patch>.patch, or
        the tree as it is (to damage a file of the copy) when `patch` is None."""
        from . import tree
        root = tree.patched(patch, where / "tree") if patch else tree.copy_tree(where / "tree")
        return cls(fault, root, where / "build")

    def seed(self, cells: list, modes: tuple = ("RC",)) -> "Copy":
        """The tested tree's GDS and extracted netlists (with their stamps) of `cells` in the
        copy's build folder, as the copy's own would be."""
        for cell in cells:
            for mode in modes:
                sim.netlist(cell, mode)                    # built and extracted here, under its lock
                src, dest = extract.extract_dir(cell, mode), self.netlist(cell, mode).parent
                dest.mkdir(parents=True, exist_ok=True)
                for f in (f"{cell}.pex.spice", "stamp"):
                    shutil.copy2(src / f, dest / f)
            gds = self.build / cbuild.gds_path(cell).relative_to(paths.BUILD)
            gds.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(cbuild.gds_path(cell), gds)
        return self

    def netlist(self, cell: str, mode: str = "RC") -> Path:
        """Where the copy keeps its extracted netlist of `cell`."""
        return self.build / extract.extract_dir(cell, mode).relative_to(paths.BUILD) / f"{cell}.pex.spice"

    def run(self, *args: str):
        """`idring ARGS` of the copy (tree.run). It may exit non-zero: a cell that fails its
        function check does, after writing its records."""
        from . import tree
        return tree.run(self.root, *args, build=self.build, fault=self.fault)

    def records(self, rel: str, *args: str):
        """The JSON record `rel` (a path in the copy's build folder) that `idring ARGS` of the
        copy wrote, or CannotJudge (with the run's error) when it wrote none."""
        from idring.verdict import CannotJudge, read_json
        p = self.run(*args)
        out = self.build / rel
        if not out.is_file():
            raise CannotJudge(f"{self.fault}: `idring {' '.join(args)}` of the copy wrote no {rel} "
                              f"(exit {p.returncode}):\n{p.stderr[-2000:]}")
        return read_json(out, f"{self.fault} record")

    def sim(self, cell: str, corner: str, temp: str) -> list:
        """The records of `idring sim CELL --corner CORNER --temp TEMP` of the copy."""
        return self.records(f"sim/{cell}.json", "sim", cell, "--corner", corner, "--temp", temp)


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
