"""A structure from its YAML to a signed-off GDS (idring/place/, docs/spec.md section 7), and
the faults each check is there to catch. The checks' edges on synthetic inputs: test_edges_place.py."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from idring import paths, tech
from idring.place import bias, case, flow, layout, netlist, placer, proof, report, router, trace
from idring.place import signoff as psignoff
from idring.signoff import lvs
from faults import record, tree

CASE = Path(__file__).parent / "cases" / "chain8.yaml"
OTHER_CASES = sorted(p for p in CASE.parent.glob("*.yaml") if p != CASE)


@pytest.fixture(scope="module")
def chain8(tmp_path_factory):
    return flow.build(CASE, out=tmp_path_factory.mktemp("place") / "chain8", log=lambda *a: None)


@pytest.fixture(scope="module")
def chain8_checks(chain8):
    res = psignoff.checks(chain8, kit=True, log=lambda *a: None)
    psignoff.save_record("chain8", res)           # for the list of figures not yet met
    return res


# --- the case file -------------------------------------------------------------------------

def _good() -> dict:
    return yaml.safe_load(CASE.read_text())


BAD = {
    "unknown key": (lambda d: d.update(colour="red"), ["colour", "unknown key", "allowed", "rows"]),
    "wrong type": (lambda d: d.update(rows="two"), ["rows", "'two'", "integer from 1 to 8"]),
    "unknown cell": (lambda d: d["cells"].update(u9="cml_buf_x3"), ["cells.u9", "cml_buf_x3", "allowed", "cml_buf_x4"]),
    "unknown pin": (lambda d: d["nets"]["n0"].append("g0.C"), ["nets.n0", "'g0.C'", "allowed: A, B, Z"]),
    "unconnected input": (lambda d: d["nets"].__setitem__("n3", ["u3.Z"]) or d.update(outputs=["OUT", "n3"]),
                          ["nets", "input g0.B", "unconnected"]),
    "two drivers": (lambda d: d["cells"].update(u7="cml_buf_x1") or d["nets"]["n5"].append("u7.Z"),
                    ["nets.n5", "two drivers", "u4.Z, u7.Z"]),
    "placer's cell": (lambda d: d["cells"].update(b1="cml_bias"), ["cells.b1", "placer"]),
    "CMOS output": (lambda d: d["cells"].update(c1="cml2cmos_x1"), ["cells.c1", "CMOS pin Z", "VDD", "differential pins only"]),
    "CMOS input": (lambda d: d["cells"].update(c1="cmos2cml_x1"), ["cells.c1", "CMOS pin A", "VDD", "differential pins only"]),
    "missing key": (lambda d: d.pop("nets"), ["nets", "missing"]),
}


@pytest.mark.parametrize("what", sorted(BAD))
def test_a_bad_case_names_the_file_the_key_and_what_is_allowed(tmp_path, what):
    d = _good()
    d["name"] = "bad_case"
    BAD[what][0](d)
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(d, sort_keys=False))
    with pytest.raises(case.CaseError) as e:
        case.load(f)
    msg = str(e.value)
    assert msg.startswith(f"{f}: "), msg
    for frag in BAD[what][1]:
        assert frag in msg, (frag, msg)


def test_an_output_on_no_net_gets_a_net_of_its_own(tmp_path):
    d = _good()
    d["outputs"] = []
    d["nets"].pop("OUT")
    c = case.parse(d, tmp_path / "x.yaml")
    own = [n for n in c.nets if n.name == "u6_Z"]
    assert len(own) == 1 and str(own[0].driver) == "u6.Z" and not own[0].loads
    assert "Xu6 n6_P n6_N u6_Z_P u6_Z_N VB VCC VEE cml_buf_x1" in netlist.cdl(c)
    d["nets"]["u6_Z"] = ["u5.Z", "u6.A"]                  # a case's net may not take that name
    d["nets"].pop("n6")
    with pytest.raises(case.CaseError, match="nets.u6_Z"):
        case.parse(d, tmp_path / "x.yaml")


def test_the_good_case_loads_and_a_file_that_is_no_yaml_is_refused(tmp_path):
    c = case.load(CASE)
    assert c.name == "chain8" and c.rows == 2 and len(c.cells) == 8
    f = tmp_path / "x.yaml"
    f.write_text("name: [unclosed\n")
    with pytest.raises(case.CaseError, match="not YAML"):
        case.load(f)
    with pytest.raises(case.CaseError, match="no such case file"):
        case.load(tmp_path / "absent.yaml")


def test_idring_place_on_a_bad_case_fails_and_writes_nothing(tmp_path):
    d = _good()
    d["colour"] = "red"
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(d, sort_keys=False))
    env = dict(os.environ, IDRING_BUILD=str(tmp_path / "build"))
    p = subprocess.run([sys.executable, "-m", "idring.cli", "place", str(f)], capture_output=True, text=True, env=env)
    assert p.returncode != 0 and "colour" in p.stderr and "unknown key" in p.stderr, p.stderr
    assert not (tmp_path / "build" / "place").exists()


def test_idring_place_without_the_kit_stops(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path), IDRING_BUILD=str(tmp_path / "build"))
    p = subprocess.run([sys.executable, "-m", "idring.cli", "place", str(CASE)], capture_output=True, text=True, env=env)
    assert p.returncode != 0 and "no ihp-sg13g2 kit" in p.stderr, p.stderr
    assert not (tmp_path / "build" / "place").exists()


def test_a_failed_step_leaves_nothing_in_build(tmp_path, monkeypatch):
    def boom(*a, **k):
        raise router.Unroutable("no tracks (a test)")
    monkeypatch.setattr(router, "route", boom)
    out = tmp_path / "place" / "chain8"
    with pytest.raises(router.Unroutable):
        flow.build(CASE, out=out, log=lambda *a: None)
    assert not out.exists() and not list((tmp_path / "place").iterdir())


# --- the netlist, the rules, the placement ---------------------------------------------------

def test_the_netlist_is_the_case_with_the_library_schematics():
    c = case.load(CASE)
    text = netlist.cdl(c)
    for cell in set(c.cells.values()) | {"cml_bias"}:
        assert f".SUBCKT {cell} " in text
    assert ".SUBCKT chain8 IN_P IN_N OUT_P OUT_N VCC VEE" in text
    assert "Xu3 n1_P n1_N n3_P n3_N VB VCC VEE cml_buf_x1" in text
    assert "Xg0 n2_P n2_N n3_P n3_N n4_P n4_N VB VCC VEE cml_and2_x1" in text
    assert text.count("cml_bias\n") == 1 and "cml_tap\n" not in text


def test_tail_units_follow_the_schematics_and_the_rule():
    assert bias.tail_units("cml_buf_x1") == pytest.approx(1.0, abs=0.01)
    assert bias.tail_units("cml_buf_x2") == pytest.approx(2.0, abs=0.01)
    assert bias.tail_units("cml_and2_x1") == pytest.approx(1.6, abs=0.01)    # tail + two 0.3 sources
    assert bias.bias_cells(16.0) == 1 and bias.bias_cells(16.01) == 2 and bias.bias_cells(0.5) == 1


def test_the_placement_keeps_the_template_and_the_bias_rule(chain8):
    p = chain8.placement
    assert p.status == "OPTIMAL" and p.objective == pytest.approx(p.bound)
    c = chain8.case
    inner = range(placer.MARGIN_COLS, p.width - placer.MARGIN_COLS)
    for r in range(p.rows):
        row = p.row_of(r)
        cols = [k for s in row for k in range(s.x, s.x + s.width)]
        assert sorted(cols) == list(inner), f"row {r} is not filled edge to edge without overlap"
        assert row[0].cell != "cml_fill" and row[-1].cell != "cml_fill"      # fill only between tapped cells
    b = p.slot("bias0")
    centre = 2 * b.x + b.width
    left = sum(bias.tail_units(cell) for i, cell in c.cells.items() if 2 * p.slot(i).x + p.slot(i).width <= centre)
    right = sum(bias.tail_units(cell) for i, cell in c.cells.items()) - left
    assert abs(left - right) <= max(bias.tail_units(x) for x in c.cells.values())
    ly = db.Layout()
    ly.read(str(chain8.gds))
    top = ly.cell("chain8")
    for inst in top.each_inst():
        s = p.slot(inst.property(layout.NAME_PROPERTY))
        assert inst.cell.name == s.cell
        assert inst.trans.is_mirror() == bool(s.row % 2) and inst.trans.angle == 0
        assert inst.dtrans.disp.x == pytest.approx(s.x * tech.COL)


def test_the_written_placement_holds_the_bias_rule_and_damaged_copies_break_it(chain8, tmp_path):
    """bias.rule_failures reads placement.json as the flow wrote it; copies with the bias cell
    removed, or moved to the far right of its row (every tail left of it), are caught."""
    slots = bias.read_slots(chain8.dir / "placement.json")
    assert bias.rule_failures(slots) == []
    tails = sum(bias.tail_units(c) for c in chain8.case.cells.values())
    right = max(s["x"] + s["width"] for s in slots)
    damaged = {"bias cell removed": [s for s in slots if s["cell"] != "cml_bias"],
               "bias cell at the right end": [dict(s, x=right) if s["cell"] == "cml_bias" else s for s in slots]}
    expect = {"bias cell removed": f"0 cml_bias for {tails:g} x1 tails",
              "bias cell at the right end": f"bias0: {tails:g} x1 tails left of its centre"}
    for what, bad in damaged.items():
        f = tmp_path / "placement.json"
        f.write_text(json.dumps({"slots": bad}))
        found = bias.rule_failures(bias.read_slots(f))
        assert len(found) == 1 and found[0].startswith(expect[what]), (what, found)


def test_the_structure_passes_proof_and_trace_without_the_kit(chain8):
    """The proof reads routes.json, the trace every pin's label: both hold on the real structure."""
    res = psignoff.checks(chain8, kit=False, log=lambda *a: None)
    assert set(res) == {"z3 proof", "networkx trace"} and all(ok for ok, _ in res.values()), res


def test_reported_pair_wire_is_the_half_perimeter_of_the_pins(chain8):
    """placement.wirelength_um (the report's "half-perimeter pair wire") recomputed from the slots:
    per net, greatest minus least pin column and row; a min and max exchanged would turn it
    negative or zero, and chain8's nets all span several columns."""
    p, c = chain8.placement, chain8.case
    total = 0.0
    for n in c.nets:
        cols = [p.slot(t.inst).x + off for t in n.terminals for off in placer._pin_cols(c.cells[t.inst])[t.pin]]
        rows = [p.slot(t.inst).row for t in n.terminals]
        assert max(cols) > min(cols), n.name
        total += (max(cols) - min(cols)) * tech.COL + (max(rows) - min(rows)) * tech.CELL_HEIGHT
    assert p.wirelength_um == pytest.approx(round(2 * total, 2))


def test_two_runs_write_the_same_bytes(chain8, tmp_path):
    again = flow.build(CASE, out=tmp_path / "chain8", log=lambda *a: None)
    assert again.gds.read_bytes() == chain8.gds.read_bytes()
    assert again.cdl.read_bytes() == chain8.cdl.read_bytes()
    assert again.routes_json.read_bytes() == chain8.routes_json.read_bytes()


# --- the checks ---------------------------------------------------------------------------

def test_the_structure_passes_every_check(chain8_checks):
    for k in ("z3 proof", "networkx trace", "kit DRC", "kit LVS"):
        ok, detail = chain8_checks[k]
        assert ok, f"{k}: {detail}"
    assert chain8_checks["kit DRC"][1].startswith("0 items")
    assert chain8_checks["kit LVS"][1].startswith("Match, 78 layout / 78 schematic")


@pytest.mark.parametrize("path", OTHER_CASES, ids=lambda p: p.stem)
def test_every_other_case_passes_every_check(path, tmp_path):
    b = flow.build(path, out=tmp_path / path.stem, log=lambda *a: None)
    res = psignoff.checks(b, kit=True, log=lambda *a: None)
    psignoff.save_record(b.case.name, res)
    assert all(ok for ok, _ in res.values()), res
    md = report.markdown(b.case, f"tests/cases/{path.name}", b.placement, b.routed, res)
    assert (paths.REPORTS / f"place_{b.case.name}.md").read_text() == md
    png = report.plan_png(b.placement, b.routed.routes, tmp_path / "plan.png")
    assert (paths.ROOT / "docs" / "place" / f"{b.case.name}.png").read_bytes() == png.read_bytes()


def test_pairs_run_side_by_side_with_equal_lengths(chain8):
    rows = report.pair_rows(chain8.routed.routes, chain8.routed.tracks)
    assert len(rows) == len(chain8.case.nets)
    for r in rows:
        assert abs(r["track_p"] - r["track_n"]) == 1
        assert r["mismatch_um"] <= r["tolerance_um"]
    # both orientations of a pair occur: outputs hold Z_N left of Z_P, inputs A_P left of A_N,
    # on upright and on flipped rows
    seen = set()
    for n in chain8.case.nets:
        for t in n.terminals:
            s = chain8.placement.slot(t.inst)
            cols = placer._pin_cols(chain8.case.cells[t.inst])[t.pin]
            seen.add((cols[0] < cols[1], s.row % 2))
    assert seen == {(True, 0), (False, 0), (True, 1), (False, 1)}


def test_fault_vb_via_removed_is_caught_by_the_trace_and_the_lvs(chain8, tmp_path):
    """The Via3 that joins the second row's VB track (and every tail on it) to the bias cell."""
    cuts = [r for r in chain8.routed.routes.shapes if r.net == "VB" and r.layer == "Via3"]
    far = max(cuts, key=lambda r: r.y1)
    ly = db.Layout()
    ly.read(str(chain8.gds))
    top = ly.top_cell()
    shapes = top.shapes(tech.layer(ly, "Via3"))
    hit = [s for s in shapes.each() if s.box == db.Box(far.x1, far.y1, far.x2, far.y2)]
    assert len(hit) == 1
    shapes.erase(hit[0])
    bad = layout.write(ly, tmp_path / "chain8.gds")
    t = trace.check(bad, chain8.cdl, "chain8")
    assert not t.ok and [o[0] for o in t.open] == ["VB"], t.text()
    v = lvs.run_lvs(bad, chain8.cdl, "chain8", tmp_path / "place_lvs", "deep")
    assert not v.match, v
    good = trace.check(chain8.gds, chain8.cdl, "chain8")
    assert good.ok, good.text()


def _metal5_track(routes, wire_net: str) -> int:
    """The Metal5 trunk's track of one wire of a routed structure (the router's pitch)."""
    ys = {w.y1 for w in routes.wires if w.net == wire_net and w.layer == "Metal5"}
    assert len(ys) == 1, (wire_net, ys)
    return round(ys.pop() / router.TRK)


def test_fault_pair_constraint_dropped_is_caught_by_the_proof(chain8, tmp_path):
    """A copy of the tree whose router drops the pair constraint (tests/faults/router_pair_dropped.patch):
    on chain8, where it matters, some pair's wires land tracks apart, `idring place` of the copy
    fails its z3 proof on that pair, and the product's proof of the copy's routes says the same.
    The undamaged routes prove (control)."""
    c = tree.Copy.of("router_pair_dropped", tmp_path, patch="router_pair_dropped")
    run = c.run("place", "tests/cases/chain8.yaml")
    loose = proof.load(c.build / "place" / "chain8" / "routes.json")
    split = [p.name for p in loose.pairs if abs(_metal5_track(loose, p.p) - _metal5_track(loose, p.n)) != 1]
    assert split, "no pair split without the constraint: the case would not show the fault"
    res = proof.prove(loose)
    failed = [name for name, verdict, _ in res.checks if verdict != "unsat"]
    caught = (run.returncode != 0 and "z3 proof failed" in run.stderr and not res.ok
              and any(split[0] in name and "pair" in name for name in failed))
    assert record.rejected("router_pair_dropped", "z3 proof (idring/place/proof.py)", caught,
                           f"split pairs {split}; failed queries {failed}; {run.stderr.strip()[-300:]}"), res.text()
    assert proof.prove(chain8.routed.routes).ok


# --- the report -------------------------------------------------------------------------------

def test_the_committed_report_and_plan_are_what_the_code_writes(chain8, chain8_checks, tmp_path):
    md = report.markdown(chain8.case, "tests/cases/chain8.yaml", chain8.placement, chain8.routed, chain8_checks)
    assert (paths.REPORTS / "place_chain8.md").read_text() == md
    png = report.plan_png(chain8.placement, chain8.routed.routes, tmp_path / "chain8.png")
    assert (paths.ROOT / "docs" / "place" / "chain8.png").read_bytes() == png.read_bytes()
