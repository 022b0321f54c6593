"""The fixed list of faults (docs/faults.md) against what plants them: every patch and damage
function is listed, says in its first lines that it is a deliberate test bug, and applies to
this tree; the product carries none of the switches that used to plant faults."""
import ast
import re
import subprocess
from pathlib import Path

import pytest

from faults import tree
from idring import unmet

ROOT = tree.ROOT
FAULTS = tree.HERE
PACKAGE = ROOT / "idring"


def rows() -> list:
    """(fault, planted by, rejected by, test) of every row of docs/faults.md's table, read by the
    list of figures' own reader (unmet.fault_rows)."""
    out = [tuple(r[c] for c in unmet.FAULT_COLUMNS) for r in unmet.fault_rows()]
    assert out, "docs/faults.md lists no fault"
    return out


def test_every_row_names_a_planting_file_and_a_test_that_exist():
    for fault, planted, _, test in rows():
        assert (ROOT / planted).is_file(), (fault, planted)
        path, _, name = test.partition("::")
        assert (ROOT / path).is_file() and re.search(rf"^def {re.escape(name.split('[')[0])}\(",
                                                     (ROOT / path).read_text(), re.M), (fault, test)
    names = [r[0] for r in rows()]
    assert len(names) == len(set(names)), "a fault is listed twice"


def test_every_patch_is_listed_and_says_what_it_is():
    listed = {r[1] for r in rows()}
    for p in sorted(FAULTS.glob("*.patch")):
        assert str(p.relative_to(ROOT)) in listed, f"{p.name} plants a fault docs/faults.md does not list"
        head = p.read_text().splitlines()[:4]
        assert head[0].startswith("# Deliberate test bug:"), p.name
        assert any(ln.startswith("# Must be rejected by:") for ln in head), p.name


@pytest.mark.parametrize("patch", sorted(p.stem for p in FAULTS.glob("*.patch")))
def test_every_patch_applies_to_this_tree(patch, tmp_path):
    """A patch that no longer applies (the product moved under it) fails here, before its own
    test spends a simulation on it."""
    root = tree.copy_tree(tmp_path)
    r = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--fuzz=0", "-d", str(root), "-i",
                        str(FAULTS / f"{patch}.patch")], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


def test_every_damage_function_says_it_is_a_deliberate_test_bug():
    for f in sorted(FAULTS.glob("damage_*.py")):
        for node in ast.parse(f.read_text()).body:
            if isinstance(node, ast.FunctionDef) and not node.name.startswith("_"):
                doc = ast.get_docstring(node) or ""
                assert doc.startswith("Deliberate test bug:"), f"{f.name}:{node.name}"


# the switches that planted faults inside the product, and where they were
REMOVED = {
    r"\bstand_in\w*\b": "levels.stand_in (a damaged bench source)",
    r"\bNO_PTAT\b": "cml_bias.NO_PTAT (a bias cell without its PTAT term)",
    r"\bnx2\b": "cml_bias's nx2 generator hook",
    r"def route\([^)]*\bpair\b": "router.route(pair=False)",
    r"def build\([^)]*\bpair\b": "flow.build(pair=)",
    r"def simulate\([^)]*\b(dut|bias|model)\b": "sim.simulate(dut=, bias=, model=) for damaged copies",
    r"(?m)^[ \t]*(from|import)\b[^\n]*\bfaults\b": "a fault module imported by the package",
}


@pytest.mark.parametrize("pattern", sorted(REMOVED))
def test_no_fault_switch_is_left_in_the_package(pattern):
    hits = []
    for f in sorted(PACKAGE.rglob("*.py")):
        text = f.read_text()
        hits += [f"{f.relative_to(ROOT)}: {m.group(0)[:60]!r}" for m in re.finditer(pattern, text, re.S)]
    assert not hits, f"{REMOVED[pattern]}: {hits}"


def test_no_fault_module_in_the_package():
    assert not list(PACKAGE.rglob("faults.py")), "a faults module is in idring/"


# each pattern against the line that carried its switch in the product before (git history)
OLD = {
    r"\bstand_in\w*\b": "def stand_in(fn):",
    r"\bNO_PTAT\b": 'NO_PTAT = replace(SPEC, name="cml_bias_noptat", params={"nx2": design.BIAS_NX1})',
    r"\bnx2\b": 'return stack.draw(spec, circuit(spec.params.get("nx2", design.BIAS_NX2)))',
    r"def route\([^)]*\bpair\b": "def route(case: Case, p: Placement, ly: db.Layout, pair: bool = True,\n"
                                 "          deterministic_time: float = DETERMINISTIC_TIME) -> Result:",
    r"def build\([^)]*\bpair\b": "def build(path, pair: bool = True, out: Path | None = None, log=print) -> Built:",
    r"def simulate\([^)]*\b(dut|bias|model)\b": 'def simulate(name, corners, temps, tag="lib", dut=None, bias=None):',
    r"(?m)^[ \t]*(from|import)\b[^\n]*\bfaults\b": "from . import arrays, cutcount, drc, faults, kitxor, lvs, sheet, template",
}


@pytest.mark.parametrize("pattern", sorted(REMOVED))
def test_the_grep_finds_each_switch_where_it_was(pattern):
    assert set(OLD) == set(REMOVED)
    assert re.search(pattern, OLD[pattern], re.S), OLD[pattern]
