"""The list of figures not yet met: a missed or unmeasured figure is a row; release refuses."""
import json
import os
import subprocess
import sys

from idring import design, paths, unmet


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


def test_an_unmeasured_figure_is_a_row(tmp_path):
    rows = _keys(tmp_path)                     # an empty build/: nothing measured
    assert {f.key for f in unmet.FIGURES} == set(rows)
    assert all(r.met is None for r in rows.values())
    text = unmet.text(tmp_path)
    assert f"{len(unmet.FIGURES)} of {len(unmet.FIGURES)} stated figures not met" in text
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
