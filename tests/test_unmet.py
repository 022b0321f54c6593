"""The list of figures not yet met: a missed or unmeasured figure is a row; release refuses."""
import json
import os
import re
import subprocess
import sys

import pytest

from idring import design, paths, spec, unmet


def _keys(build):
    return {f.key: r for f, r in unmet.rows(build)}


def _ci(build, seconds, cores=2, status=0):
    (build / "ci").mkdir(parents=True, exist_ok=True)
    (build / "ci" / "run.json").write_text(json.dumps({"seconds": seconds, "cores": cores, "status": status}))


def test_a_missed_ci_time_is_a_row_and_a_met_one_is_not(tmp_path):
    _ci(tmp_path, 45 * 60)
    rows = _keys(tmp_path)
    assert rows["ci-time-30"].met is False and "ci-time-60" not in rows
    assert "45.0 min on 2 cores" in rows["ci-time-30"].measured
    _ci(tmp_path, 20 * 60)
    assert not {"ci-time-30", "ci-time-60"} & set(_keys(tmp_path))
    _ci(tmp_path, 20 * 60, cores=8)          # not the budget's machine: not a measurement of it
    assert _keys(tmp_path)["ci-time-30"].met is None
    _ci(tmp_path, 20 * 60, status=2)         # a failed run meets no budget
    assert _keys(tmp_path)["ci-time-30"].met is False


def test_a_swing_out_of_the_band_is_a_row(tmp_path):
    """Every cell of the table at every CI condition, one record out of the band (more cases:
    tests/test_edges_unmet.py)."""
    from idring.charact import report

    def rec(cell, corner, t, mv):
        return {"cell": cell, "corner": corner, "temp_C": t, "swing_mV": mv, "max_vce_V": 1.3,
                "bias_max_vce_V": 1.2, "max_vce_device": "QT", "bias_max_vce_device": "QB1"}

    def table(mv_typ_125):
        (tmp_path / "table").mkdir(exist_ok=True)
        for cell in report.logic_cells():
            d = {c: {str(t): rec(cell, c, t, 9 * design.vt(t) * 1e3) for t in report.CI_TEMPS} for c in report.CI_CORNERS}
            if cell == "cml_buf_x1":
                d["typ"]["125.0"]["swing_mV"] = mv_typ_125
            (tmp_path / "table" / f"{cell}.json").write_text(json.dumps(d))
    table(150.0)
    row = _keys(tmp_path)["swing-band"]
    assert row.met is False and "cml_buf_x1 typ 125 C: swing 150.0 mV" in row.why
    assert "vce-max" not in _keys(tmp_path)
    table(300.0)
    assert "swing-band" not in _keys(tmp_path)


def from_the_tree():
    """The mission items whose records are committed views (read from the tree, not build/)."""
    return {k for k, row in unmet.mission_rows() if not row["value"].startswith("build/")}


def test_an_unmeasured_figure_is_a_row(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "HOT_REPORT", tmp_path / "hot.json")
    rows = _keys(tmp_path)                     # an empty build/: nothing measured, nothing built
    assert {f.key for f in unmet.FIGURES} - from_the_tree() == set(rows)
    assert all(r.met is None for r in rows.values())
    text = unmet.text(tmp_path)
    n = len(unmet.FIGURES)
    assert f"{n - len(from_the_tree())} of {n} figures, items and faults not met" in text
    assert "| rc-delay (not measured) | docs/spec.md 4.6 |" in text


def test_release_refuses_while_a_row_stands(tmp_path):
    tags = subprocess.run(["git", "-C", str(paths.ROOT), "tag", "-l"], capture_output=True, text=True).stdout
    p = subprocess.run([sys.executable, "-m", "idring.cli", "release"], capture_output=True, text=True,
                       env=dict(os.environ, IDRING_BUILD=str(tmp_path)))
    assert p.returncode != 0 and "refused" in p.stderr and "rc-delay" in p.stderr, p.stderr
    assert subprocess.run(["git", "-C", str(paths.ROOT), "tag", "-l"], capture_output=True, text=True).stdout == tags


def test_a_structure_check_that_fails_is_a_row(tmp_path):
    from idring.place import signoff as psignoff
    good = {"z3 proof": (True, "66 of 66 queries unsat"), "networkx trace": (True, "ok"),
            "kit DRC": (True, "0 items"), "kit LVS": (True, "Match")}
    for case in (paths.ROOT / "tests" / "cases").glob("*.yaml"):
        rec = psignoff.record_path(case.stem, build=tmp_path)
        rec.parent.mkdir(parents=True, exist_ok=True)
        rec.write_text(json.dumps({k: {"ok": ok, "detail": d} for k, (ok, d) in good.items()}))
    assert "structures" not in _keys(tmp_path)
    path = psignoff.record_path("chain8", build=tmp_path)
    bad = dict(good, **{"kit DRC": (False, "2 items: M4.b 2")})
    path.write_text(json.dumps({k: {"ok": ok, "detail": d} for k, (ok, d) in bad.items()}))
    row = _keys(tmp_path)["structures"]
    assert row.met is False and "chain8 kit DRC: 2 items: M4.b 2" in row.why
    path.unlink()
    assert _keys(tmp_path)["structures"].met is None


# --- the mission's items (docs/spec.md 11) -----------------------------------------------------------
def built_records(build):
    """Every build/ record of every item docs/spec.md names a writer for, written readable."""
    for _, row in unmet.mission_rows():
        if row["written by"].startswith("none") or not row["value"].startswith("build/"):
            continue
        for t in unmet.record_paths(row["value"]):
            p = unmet.record_file(t, build, paths.ROOT)
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_bytes(unmet.GDS_HEADER + bytes(4) if p.suffix == ".gds" else b'{"built": true}')


def mission_rows(build):
    return {k: r for k, r in _keys(build).items() if k.startswith(unmet.MISSION)}


def test_every_item_without_a_writer_is_a_not_built_row_with_its_reason(tmp_path):
    built_records(tmp_path)
    rows = mission_rows(tmp_path)
    unbuilt = {k: row for k, row in unmet.mission_rows() if row["written by"].startswith("none")}
    assert set(rows) == set(unbuilt)                          # everything built is off the list
    for k, row in unbuilt.items():
        assert rows[k].state == "not built" and row["written by"][len("none:"):].strip() in rows[k].measured
    text = unmet.text(tmp_path)
    assert "| mission.die_build (not built) | docs/spec.md 11 |" in text
    assert "not built: no `idring die build` command in this tree" in text


def test_every_writer_the_mission_names_is_in_the_tree():
    """"written by" names the code or test that writes an item's record: each path it names exists."""
    for key, row in unmet.mission_rows():
        if row["written by"].startswith("none"):
            continue
        named = re.findall(r"(?:idring|tests)/[\w/.]+", row["written by"])
        assert named, (key, row["written by"])
        for p in named:
            assert (paths.ROOT / p.rstrip(".")).exists(), (key, p)


def test_the_specification_names_every_item_of_the_mission():
    """The items the mission names (README) stay in docs/spec.md 11 until built (then with their
    writer); the ones this tree builds name theirs."""
    items = {k for k, _ in unmet.mission_rows()}
    unbuilt = {k for k, row in unmet.mission_rows() if row["written by"].startswith("none")}
    assert {"mission.ro_per_gate", "mission.place_ro_and3", "mission.shift_chains", "mission.delay_spread",
            "mission.cml_vs_ecl_rings", "mission.block", "mission.block_drc_lvs", "mission.block_sta",
            "mission.die_build", "mission.die_pads", "mission.die_seal_ring", "mission.cell_cmos2cml",
            "mission.cell_tie"} <= items
    built = items - unbuilt
    assert {"mission.cells_build", "mission.sim", "mission.bias_sweep", "mission.table", "mission.signoff",
            "mission.place"} <= built


@pytest.mark.parametrize("gone", ["build/signoff/results.json", "build/checks/bias_sweep.json",
                                  "build/table/cml_and3_x1.json", "build/cells/cml_tap.gds"])
def test_removing_a_built_items_record_brings_its_row_back(tmp_path, gone):
    """A copy of the records folder with every built item's records; one record removed: its item
    is a row again (not measured: its writer did not run), and only that item."""
    built_records(tmp_path)
    assert not set(mission_rows(tmp_path)) - {k for k, row in unmet.mission_rows() if row["written by"].startswith("none")}
    unmet.record_file(gone, tmp_path, paths.ROOT).unlink()
    back = {k: r for k, r in mission_rows(tmp_path).items() if r.state != "not built"}
    assert len(back) == 1, back
    (key, res), = back.items()
    assert res.state == "not measured" and gone in res.measured and "written by" in res.measured


@pytest.mark.parametrize("garble", ["not json {", "{}", "not a gds"])
def test_a_garbled_record_of_a_built_item_cannot_be_judged(tmp_path, garble):
    built_records(tmp_path)
    target = "build/cells/cml_tap.gds" if garble == "not a gds" else "build/checks/bias_sweep.json"
    unmet.record_file(target, tmp_path, paths.ROOT).write_text(garble)
    rows = mission_rows(tmp_path)
    key = "mission.cells_build" if garble == "not a gds" else "mission.bias_sweep"
    assert rows[key].state == "cannot judge"


def test_a_record_of_an_item_nothing_writes_cannot_be_judged(tmp_path):
    """A record where docs/spec.md names no writer: a stale or hand-made file, not a build."""
    built_records(tmp_path)
    p = tmp_path / "checks" / "mission" / "die_build.json"
    p.parent.mkdir(parents=True)
    p.write_text('{"built": true}')
    assert mission_rows(tmp_path)["mission.die_build"].state == "cannot judge"


def test_a_placeholder_the_specification_does_not_name_cannot_be_judged(tmp_path):
    row = {"key": "mission.x", "value": "build/x/{gate}.json", "written by": "idring/x.py"}
    res = unmet.measure(unmet.Figure("mission.x", "mission.die_build", "x", lambda b: unmet.mission_item(row, b)), tmp_path)
    assert res.state == "cannot judge" and "{gate}" in res.measured


# --- the fixed list of faults (docs/faults.md) ---------------------------------------------------------
FAULTS = ("one_rejected", "two_not_rejected", "three_without_record")


def faults_doc(tmp_path, names=FAULTS):
    doc = tmp_path / "faults.md"
    rows = "".join(f"| {n} | tests/faults/{n}.patch | idring/x.py check | tests/test_x.py::test_{n} |\n" for n in names)
    doc.write_text("# Faults\n\n| fault | planted by | must be rejected by | test |\n|---|---|---|---|\n" + rows)
    return doc


def fault_record(build, fault, rejected, **over):
    p = build / unmet.FAULT_RECORDS / f"{fault}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(dict({"fault": fault, "check": "x check", "rejected": rejected, "detail": "planted"}, **over)))


def fault_results(doc, build):
    return {f.key: unmet.measure(f, build) for f in unmet.fault_figures(doc)}


def test_each_fault_is_a_row_unless_its_record_says_rejected(tmp_path):
    doc = faults_doc(tmp_path)
    build = tmp_path / "build"
    fault_record(build, "one_rejected", True)
    fault_record(build, "two_not_rejected", False)
    res = fault_results(doc, build)
    assert res["fault one_rejected"].met is True
    assert res["fault two_not_rejected"].state == "missed" and "x check" in res["fault two_not_rejected"].measured
    assert res["fault three_without_record"].state == "not measured"
    assert "tests/test_x.py::test_three_without_record" in res["fault three_without_record"].measured
    assert {f.source for f in unmet.fault_figures(doc)} == {"docs/faults.md"}


def test_one_fault_without_its_record_among_many_is_the_only_row(tmp_path):
    names = [f"fault_{k}" for k in range(6)]
    doc, build = faults_doc(tmp_path, names), tmp_path / "build"
    for n in names:
        if n != names[3]:
            fault_record(build, n, True)
    rows = {k: r for k, r in fault_results(doc, build).items() if r.met is not True}
    assert list(rows) == [f"fault {names[3]}"] and rows[f"fault {names[3]}"].state == "not measured"


@pytest.mark.parametrize("garble", ["not json {", json.dumps({"fault": "one_rejected", "check": "x", "detail": "d"}),
                                    json.dumps({"fault": "one_rejected", "check": "x", "rejected": "yes", "detail": "d"}),
                                    json.dumps({"fault": "another", "check": "x", "rejected": True, "detail": "d"}), "[]"],
                         ids=["not-json", "no-rejected", "text-rejected", "another-fault", "a-list"])
def test_a_garbled_fault_record_cannot_be_judged(tmp_path, garble):
    doc, build = faults_doc(tmp_path), tmp_path / "build"
    fault_record(build, "one_rejected", True)
    (build / unmet.FAULT_RECORDS / "one_rejected.json").write_text(garble)
    assert fault_results(doc, build)["fault one_rejected"].state == "cannot judge"


@pytest.mark.parametrize("doc_text", [None, "# Faults\n\nno table\n",
                                      "| fault | planted by | must be rejected by | test |\n|---|---|---|---|\n| x | | y | z |\n"],
                         ids=["missing", "empty", "a-row-without-its-file"])
def test_a_fixed_list_missing_empty_or_garbled_is_a_row(tmp_path, doc_text):
    doc = tmp_path / "faults.md"
    if doc_text is not None:
        doc.write_text(doc_text)
    (fig,) = unmet.fault_figures(doc)
    assert unmet.measure(fig, tmp_path).state == "cannot judge"


def test_the_fixed_list_is_read_from_docs_faults_md():
    listed = [f.key for f in unmet.FIGURES if f.source == "docs/faults.md"]
    assert listed and set(listed) <= {f.key for f in unmet.fault_figures(paths.ROOT / "docs" / "faults.md")}


# --- make hot's figures (reports/hot.json) ----------------------------------------------------------------
HOT_KEYS = ("hot-function", "hot-swing", "hot-vce")


def hot_build(build, plant=None):
    """build/checks/hot/<cell>.json for every logic cell at every hot condition, passing;
    plant: {(cell, corner, temp): {field: value}}."""
    from idring.charact import report
    for cell in report.logic_cells():
        recs = [{"cell": cell, "corner": c, "temp_C": t, "function_ok": True, "swing_mV": 9 * design.vt(t) * 1e3,
                 "max_vce_V": 1.3, "max_vce_device": "QT", "bias_max_vce_V": 1.2, "bias_max_vce_device": "QB"}
                for c, t in unmet.hot_conditions()]
        for r in recs:
            r.update((plant or {}).get((cell, r["corner"], r["temp_C"]), {}))
        unmet.save_hot(cell, recs, build=build)


def hot_results(tmp_path, monkeypatch, plant=None, drop=None):
    monkeypatch.setattr(unmet, "HOT_REPORT", tmp_path / "hot.json")
    build = tmp_path / "build"
    hot_build(build, plant)
    if drop:
        (build / unmet.HOT_RECORDS / f"{drop}.json").unlink()
    run = {"commit": "abc1234 with uncommitted changes", "command": "make hot", "cores": "6,7",
           "date": "2026-12-17 19:00 UTC", "seconds": 300, "status": 0}
    unmet.write_hot(unmet.hot_report(run, build=build))
    figs = {f.key: f for f in unmet.FIGURES}
    return {k: unmet.measure(figs[k], tmp_path) for k in HOT_KEYS}


def test_hot_figures_of_the_last_recorded_run_name_it(tmp_path, monkeypatch):
    res = hot_results(tmp_path, monkeypatch)
    for k in HOT_KEYS:
        assert res[k].met is True, res[k]
        assert "`make hot` on abc1234 with uncommitted changes, cores 6,7, 2026-12-17 19:00 UTC" in res[k].measured


def test_a_hot_vce_or_swing_past_its_limit_is_a_missed_row(tmp_path, monkeypatch):
    vce = spec.get("vce.max")
    res = hot_results(tmp_path, monkeypatch, {("cml_and3_x1", "fast", 150.0): {"max_vce_V": vce},
                                              ("cml_buf_x1", "typ", 150.0): {"swing_mV": 100.0}})
    assert res["hot-vce"].state == "missed" and "cml_and3_x1 fast 150 C" in res["hot-vce"].why
    assert res["hot-swing"].state == "missed" and "cml_buf_x1 typ 150 C" in res["hot-swing"].why
    assert res["hot-function"].met is True


def test_a_cell_absent_from_the_hot_run_is_a_row(tmp_path, monkeypatch):
    res = hot_results(tmp_path, monkeypatch, drop="cml_nor6_x1")
    for k in HOT_KEYS:
        assert res[k].state == "not measured" and "cml_nor6_x1 fast" in res[k].measured


def test_hot_figures_without_a_report_are_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "HOT_REPORT", tmp_path / "hot.json")
    rows = _keys(tmp_path)
    for k in HOT_KEYS:
        assert rows[k].state == "not measured" and "not run" in rows[k].measured


@pytest.mark.parametrize("garble", ["{", "[]", '{"records": []}', '{"run": {}, "records": [1]}'])
def test_a_garbled_hot_report_cannot_be_judged(tmp_path, monkeypatch, garble):
    monkeypatch.setattr(unmet, "HOT_REPORT", tmp_path / "hot.json")
    (tmp_path / "hot.json").write_text(garble)
    rows = _keys(tmp_path)
    for k in HOT_KEYS:
        assert rows[k].state == "cannot judge"


def test_the_hot_run_is_named_by_its_commit_cores_and_date():
    run = unmet.hot_run("make hot", 0, 1.0)
    assert run["commit"].split(" ")[0] == subprocess.run(["git", "-C", str(paths.ROOT), "rev-parse", "--short", "HEAD"],
                                                         capture_output=True, text=True).stdout.strip()
    assert run["commit"].endswith("with uncommitted changes") == bool(unmet.tree_dirty(paths.ROOT))
    assert run["cores"] == ",".join(str(c) for c in sorted(os.sched_getaffinity(0)))
    assert run["date"].endswith(" UTC") and run["command"] == "make hot"


def test_the_hot_report_step_refuses_wrong_arguments(capsys):
    assert unmet.main(["hot", "make hot"]) == 2 and "usage" in capsys.readouterr().err
