"""A copy of the product with one deliberate test bug patched in, run in its own process and
build folder, so the damaged code never reaches the tested tree or another test.

The copy holds what the product reads from its tree (the package, the specification, the
schematics, the committed views, the test cases); the patch is applied with GNU patch, and a
patch that does not apply (the product moved under it) stops the test: a fault that cannot be
planted is never a pass.
"""
import itertools
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from idring import paths, runs
from idring.cells import build as cbuild
from idring.charact import extract, sim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
COPIED = ("idring", "docs/spec.md", "schematics", "views", "tests/cases", "pyproject.toml")
MARK = "deliberate test bug"


class NotPlanted(RuntimeError):
    """The fault could not be made (no such patch, no header, a hunk that does not apply)."""


def patch_file(name: str) -> Path:
    p = HERE / f"{name}.patch"
    if not p.is_file():
        raise NotPlanted(f"no fault patch {p}")
    head = p.read_text().splitlines()[:3]
    if not any(MARK in ln.lower() for ln in head):
        raise NotPlanted(f"{p.name}: its first lines must say it is a {MARK}")
    return p


def copy_tree(dest: Path) -> Path:
    """The tree's sources (no build/, no .git, no caches) at `dest`."""
    dest = Path(dest)
    for rel in COPIED:
        src, out = ROOT / rel, dest / rel
        out.parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, out, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy2(src, out)
    return dest


def patched(name: str, dest: Path) -> Path:
    """A copy of the tree at `dest` with tests/faults/<name>.patch applied; every hunk must
    apply exactly (no fuzz), or NotPlanted."""
    p = patch_file(name)
    root = copy_tree(dest)
    cmd = ["patch", "-p1", "--forward", "--batch", "--fuzz=0", "--no-backup-if-mismatch", "-d", str(root), "-i", str(p)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise NotPlanted(f"{p.name} does not apply to this tree:\n{r.stdout}{r.stderr}")
    return root


_NEXT_CPU = itertools.count()


def _one_cpu() -> str:
    """One CPU of those this process may use, in turn: the copy runs on it alone, so its own
    heavy runs go one at a time (its idring sees one core) inside the one core slot its caller
    holds (idring.runs: at most one heavy run per core)."""
    cpus = sorted(os.sched_getaffinity(0))
    return str(cpus[next(_NEXT_CPU) % len(cpus)])


def run(root: Path, *args: str, build: Path, fault: str) -> subprocess.CompletedProcess:
    """`idring ARGS` of the copy at `root`, with its own build folder, on one CPU, holding a core
    slot as every heavy run of the product does (logged as "fault <fault>" in build/runs.jsonl,
    which `idring profile` sums). The copy's package is the one imported (checked in the process
    itself, before anything runs). It may exit non-zero: that is for the test to judge."""
    # its own TMPDIR: the kit's PCell library, loaded by every process that draws a cell, writes
    # and removes <TMPDIR>/<module>_pre.py, so two copies starting at once would share that file
    tmp = Path(build) / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PYTHONPATH=str(root), IDRING_BUILD=str(build), PYTHONDONTWRITEBYTECODE="1",
               TMPDIR=str(tmp))
    boot = ("import sys, idring, pathlib; "
            f"assert pathlib.Path(idring.__file__).resolve().is_relative_to({str(Path(root).resolve())!r}), "
            "'not the copy: ' + idring.__file__; "
            "from idring.cli import main; sys.exit(main(sys.argv[1:]))")
    with runs.slot(0.0, f"fault {fault}"):
        return subprocess.run(["taskset", "-c", _one_cpu(), sys.executable, "-c", boot, *args], cwd=root,
                              env=env, capture_output=True, text=True)


# --- a copy with its own build folder, seeded with this tree's layouts and extractions --------------
@dataclass
class Copy:
    """A copy of the tree (`root`: copy_tree() or patched()) with its own build folder, for the
    fault `fault` (the name its verdict is recorded under and its runs are logged as). seed()
    puts the tested tree's layouts and extractions, with their stamps, into that folder: the
    copy's `idring` takes them as its own (extract.py re-extracts only when the GDS, the
    schematic or the technology changed) and skips the layout and kpex runs."""
    fault: str
    root: Path
    build: Path

    @classmethod
    def of(cls, fault: str, where: Path, patch: str | None = None) -> "Copy":
        """A copy in the folder `where`: the tree patched with tests/faults/<patch>.patch, or
        the tree as it is (to damage a file of the copy) when `patch` is None."""
        root = patched(patch, where / "tree") if patch else copy_tree(where / "tree")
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
        """`idring ARGS` of the copy (run()). It may exit non-zero: a cell that fails its
        function check does, after writing its records; the test judges."""
        return run(self.root, *args, build=self.build, fault=self.fault)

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
