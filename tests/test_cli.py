"""The commands users type, and their errors on bad input."""
import json
import subprocess
import sys

import pytest

from idring import cells


def idring(*args):
    return subprocess.run([sys.executable, "-m", "idring.cli", *args], capture_output=True, text=True)


def test_list_names_every_cell():
    p = idring("cells", "list")
    assert p.returncode == 0
    assert p.stdout.split() == cells.names()
    assert {"cml_buf_x1", "cml_buf_x2", "cml_buf_x4", "cml_tap", "cml_fill"} <= set(p.stdout.split())


def test_build_and_info_json():
    assert idring("cells", "build", "cml_buf_x2").returncode == 0
    p = idring("cells", "info", "cml_buf_x2", "--json")
    assert p.returncode == 0, p.stderr
    d = json.loads(p.stdout)
    assert set(d) == {"gds", "schematic", "width_um", "height_um", "pins"}
    assert d["height_um"] == 12.6 and d["width_um"] > 0
    assert {"A_P", "A_N", "Z_P", "Z_N", "VB", "VCC", "VEE"} == set(d["pins"])


def test_unknown_cell_is_a_clear_error_and_builds_nothing():
    p = idring("cells", "build", "cml_buf_x1", "no_such_cell")
    assert p.returncode != 0
    assert "unknown cell 'no_such_cell'" in p.stderr
    assert "->" not in p.stdout


def test_missing_kit_is_a_clear_error(tmp_path):
    import os
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "idring.cli", "cells", "build", "cml_tap"],
                       capture_output=True, text=True, env=env)
    assert p.returncode != 0 and "no ihp-sg13g2 kit" in p.stderr


def test_simulation_without_the_kit_stops(tmp_path):
    """A simulation that finds no kit (no .spiceinit, no models) stops naming the kit, it never passes."""
    import os
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "idring.cli", "sim", "cml_buf_x1", "--corner", "typ", "--temp", "27"],
                       capture_output=True, text=True, env=env)
    assert p.returncode != 0 and "no ihp-sg13g2 kit" in p.stderr, p.stderr


def test_negative_temperatures_as_users_type_them():
    from idring.cli import _negative_values
    assert _negative_values(["sim", "X", "--temp", "-40,125"]) == ["sim", "X", "--temp=-40,125"]
    assert _negative_values(["bias", "sweep", "--temp", "-40:150:5"]) == ["bias", "sweep", "--temp=-40:150:5"]
    assert _negative_values(["--corner", "typ"]) == ["--corner", "typ"]


def _in_build(build, *args):
    import os
    return subprocess.run([sys.executable, "-m", "idring.cli", *args], capture_output=True, text=True,
                          env=dict(os.environ, IDRING_BUILD=str(build)))


def test_release_refuses_a_garbled_record_and_tags_nothing(tmp_path):
    from idring import paths
    (tmp_path / "ci").mkdir()
    (tmp_path / "ci" / "run.json").write_text("{")
    tags = subprocess.run(["git", "-C", str(paths.ROOT), "tag", "-l"], capture_output=True, text=True).stdout
    p = _in_build(tmp_path, "release")
    assert p.returncode != 0 and "refused" in p.stderr and "cannot judge" in p.stderr, p.stderr
    assert subprocess.run(["git", "-C", str(paths.ROOT), "tag", "-l"], capture_output=True, text=True).stdout == tags


def test_profile_sums_the_runs_by_kind(tmp_path):
    runs = [{"label": "lvs cml_buf_x1", "background": True, "seconds": 90.0},
            {"label": "lvs cml_and2_x1", "background": True, "seconds": 30.0}]
    (tmp_path / "runs.jsonl").write_text("".join(json.dumps(r) + "\n" for r in runs))
    p = _in_build(tmp_path, "profile")
    assert p.returncode == 0 and "| kit LVS: cells and damaged copies | 2 | 2.0 |" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("log, run", [("not json\n", None), ('{"label": "lvs x", "background": true}\n', None),
                                      ("", "{"), ("", '{"seconds": 60, "cores": 2}')],
                         ids=["log-not-json", "log-no-seconds", "run-not-json", "run-no-status"])
def test_profile_of_a_garbled_record_is_an_error(tmp_path, log, run):
    (tmp_path / "runs.jsonl").write_text(log)
    if run is not None:
        (tmp_path / "ci").mkdir()
        (tmp_path / "ci" / "run.json").write_text(run)
    p = _in_build(tmp_path, "profile")
    assert p.returncode != 0 and p.stderr.startswith("idring: "), p.stderr


def _views_with_records(monkeypatch, tmp_path, have):
    """cli._views on a records folder holding records for the cells `have` only, with every
    writer replaced by a recorder (the committed views are never touched); returns the calls."""
    import argparse
    from idring import cli
    from idring.charact import table
    from idring.charact import rctarget
    from idring.views import datasheet, lef, sdc, verilog
    for n in have:
        (tmp_path / f"{n}.json").write_text(json.dumps({"typ": {"27.0": {"cell": n}}}))
    monkeypatch.setattr(table, "TABLE", tmp_path)
    calls = []
    rec = lambda kind: (lambda *a, **k: calls.append((kind, a[0] if a else None)) or [])
    for mod, fn in ((lef, "write"), (lef, "write_site"), (sdc, "write"), (verilog, "write"),
                    (table, "write_libs"), (datasheet, "table_md"), (datasheet, "datasheet"),
                    (rctarget, "measured")):
        monkeypatch.setattr(mod, fn, rec(f"{mod.__name__.split('.')[-1]}.{fn}"))
    cli._views(argparse.Namespace(no_images=True))
    return calls


def test_views_from_some_cells_records_write_nothing_of_the_library(monkeypatch, tmp_path):
    """A records folder that characterised two cells (`idring table CELL CELL` on a fresh build)
    must not rewrite the whole library's Liberty, Verilog, datasheets and table from them."""
    from idring.charact import table
    some = table.table_cells()[:2]
    with pytest.raises(SystemExit) as e:
        _views_with_records(monkeypatch, tmp_path, some)
    assert "no table records for" in str(e.value) and table.table_cells()[2] in str(e.value)
    assert some[0] not in str(e.value).split(" in ")[0]


def test_views_write_with_every_cells_records_or_none(monkeypatch, tmp_path):
    """None: LEF and Verilog without specify blocks, no Liberty; every cell: the library's
    writers all run (the records here are stand-ins, so the writers are recorders)."""
    from idring.charact import table
    calls = _views_with_records(monkeypatch, tmp_path, [])
    kinds = {k for k, _ in calls}
    assert "verilog.write" in kinds and "table.write_libs" not in kinds
    calls = _views_with_records(monkeypatch, tmp_path, table.table_cells())
    kinds = {k for k, _ in calls}
    assert {"verilog.write", "table.write_libs", "datasheet.table_md", "datasheet.datasheet"} <= kinds
