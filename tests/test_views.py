"""The views, regenerated and checked against what they describe (docs/spec.md section 6); their
checks at their edges: tests/test_edges_views.py."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from idring import cells, design, paths
from idring.charact import report, table
from idring.charact.sim import BIAS
from idring.views import datasheet, lef, liberty, liborder, textcmp, verilog
from conftest import CORNERS, TEMPS

ALL = cells.names()
TABLE_CELLS = report.logic_cells()


@pytest.mark.parametrize("name", ALL)
def test_committed_lef_equals_regenerated(name):
    assert lef.path(name).read_text() == lef.lef_text(name), f"run `idring views` ({name})"


def test_committed_site_lef_equals_regenerated():
    assert (lef.LEF / f"{lef.SITE}_site.lef").read_text() == lef.site_text()


@pytest.mark.parametrize("name", ALL)
def test_lef_pins_lie_on_their_gds_shapes(name):
    assert lef.check_pins(name) == []


def test_lef_pin_moved_off_its_shape_is_caught():
    text = lef.path("cml_buf_x1").read_text()
    pins = lef.read_pins(text)
    layer, (x1, y1, x2, y2) = pins["A_P"][0]
    moved = text.replace(f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}", f"RECT {x1 + 0.48:.3f} {y1:.3f} {x2 + 0.48:.3f} {y2:.3f}")
    assert moved != text
    assert any("A_P" in p for p in lef.check_pins("cml_buf_x1", moved))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("temp", TEMPS)
def test_committed_liberty_equals_regenerated(table_data, corner, temp, tmp_path, monkeypatch):
    recs = {n: d[corner][temp] for n, d in table_data.items()}
    recs[BIAS] = table.load(BIAS)[corner][temp]             # the bias cell's record, from the same run
    monkeypatch.setattr(liberty, "LIB", tmp_path)
    fresh = liberty.write(corner, temp, recs).read_text()
    assert liborder.problems(fresh, TABLE_CELLS) == []      # each rail's slower edge where the circuit sets it
    committed = (paths.ROOT / "views" / "lib" / f"{liberty.lib_name(corner, temp)}.lib").read_text()
    diff = textcmp.differences(committed, fresh)
    assert not diff, f"{liberty.lib_name(corner, temp)}: run `idring table`; first differences {diff[:3]}"


@pytest.mark.parametrize("lib", sorted((paths.ROOT / "views" / "lib").glob("*.lib")), ids=lambda p: p.stem)
def test_committed_liberty_transitions_keep_the_order_the_circuit_sets(lib):
    """Every committed corner (the fast one too, which CI does not regenerate): a CML rail rises
    slower than it falls, an ECL follower falls slower at the largest load (views/liborder.py)."""
    assert liborder.problems(lib.read_text(), TABLE_CELLS) == []


def test_liberty_comparison_reports_a_value_moved_by_one_percent():
    """The normalisation (idring/views/textcmp.py) lets the last digit flip, nothing more."""
    text = (paths.ROOT / "views" / "lib" / f"{liberty.lib_name('typ', 27.0)}.lib").read_text()
    assert textcmp.differences(text, text) == []
    m = re.search(r'values \("([0-9.]+)', text)
    v = float(m.group(1))
    moved = text[:m.start(1)] + liberty._n(v * 1.01) + text[m.end(1):]
    assert liberty._n(v * 1.01) != m.group(1)
    assert len(textcmp.differences(text, moved)) == 1


def _sta_report(lib: Path) -> str:
    lib_name = lib.stem
    cmds = [f"read_liberty {lib}"] + [f"report_lib_cell {lib_name}/{n}" for n in TABLE_CELLS] + ["exit"]
    script = lib.parent / f"{lib_name}.sta.tcl"
    script.write_text("\n".join(cmds) + "\n")
    p = subprocess.run([shutil.which("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True)
    script.unlink()
    assert p.returncode == 0 and "Error" not in p.stdout + p.stderr, p.stdout[-2000:] + p.stderr[-2000:]
    return p.stdout


@pytest.mark.parametrize("lib", sorted((paths.ROOT / "views" / "lib").glob("*.lib")), ids=lambda p: p.stem)
def test_opensta_reads_every_liberty_and_every_arc(lib):
    out = _sta_report(lib)
    for n in TABLE_CELLS:
        spec = cells.get(n)
        m = re.search(rf"Cell {n}\n(.*?)(?=\nCell |\Z)", out, re.S)
        assert m, f"{lib.stem}: OpenSTA does not report {n}"
        block = m.group(1)
        outs = [f"{z}_P" for z in spec.outputs] + list(spec.cmos_outputs)
        for x in spec.inputs:
            assert re.search(rf"\b{x}_P -> {outs[0]}\b", block), f"{lib.stem}/{n}: no {x}_P -> {outs[0]} arc"
        for x in spec.cmos_inputs:          # a single-ended CMOS input (cmos2cml)
            assert re.search(rf"\b{x} -> {outs[0]}\b", block), f"{lib.stem}/{n}: no {x} -> {outs[0]} arc"


@pytest.mark.parametrize("name", TABLE_CELLS)
def test_committed_verilog_equals_regenerated(table_data, name):
    corner, temp = verilog.SPECIFY_CONDITION
    diff = textcmp.differences(verilog.path(name).read_text(), verilog.module_text(name, table_data[name][corner][temp]))
    assert not diff, f"{name}: run `idring views`; first differences {diff[:3]}"


@pytest.mark.parametrize("name", TABLE_CELLS)
def test_datasheet_and_table_row(name):
    text = (datasheet.DOCS / f"{name}.md").read_text()
    for part in ("## Pins", "## Schematic", "img/", "## Characterisation", "## Beside the kit"):
        assert part in text, f"{name} datasheet lacks {part}"
    assert (datasheet.DOCS / "img" / f"{name}.png").exists()
    assert f"| {name} |" in (paths.REPORTS / "table.md").read_text()


def test_clocked_pin_capacitance_holds_the_state_the_latch_came_to_rest_in(table_data):
    """Each stored state of the latch is really held: Q_P rests a full swing apart in the two
    states while closed (CK's measurements at CK low), where D puts it whatever was stored while
    transparent (D's, measured with CK high: pincap.context), the holding source carries no
    current at rest, and held 10 mV off its rest (a damaged copy: an operating point that is not
    the free one) it carries far more than the check allows."""
    from idring.charact import pincap
    rec = table_data["cml_latch_x1"]["typ"][27.0]
    vb = {27.0: rec["vb_V"]}
    q0 = pincap.rest_values("cml_latch_x1", "typ", 27.0, vb, 0)
    q1 = pincap.rest_values("cml_latch_x1", "typ", 27.0, vb, 1)
    closed = [k for k in q0 if k.startswith("ck") and k.endswith("0")]         # CK low: holding
    transparent = [k for k in q0 if k.startswith("d")]                         # CK high: Q follows D
    assert closed and all(q1[k] - q0[k] > 0.8 * design.SWING for k in closed), (q0, q1)
    assert transparent and all(abs(q1[k] - q0[k]) < 0.01 * design.SWING for k in transparent), (q0, q1)
    _, leak = pincap.capacitances("cml_latch_x1", "typ", 27.0, vb, 0, q0)
    assert max(map(abs, leak)) < pincap.FORCE_LEAK_A
    _, leak = pincap.capacitances("cml_latch_x1", "typ", 27.0, vb, 0, {k: v + 0.010 for k, v in q0.items()},
                                    run_name="pincap_damaged")
    assert min(map(abs, leak)) > 100 * pincap.FORCE_LEAK_A, leak


# --- `make` rewrites exactly what is committed ---------------------------------------------------
# The main job characterises the library's corners (report.LIBRARY_CORNERS: typ, slow, fast) and
# writes the views; CI characterises CORNERS (typ, slow) and regenerates their part of every view:
# the rows of the other corners are left out of the comparison, never the rest.
def _corner_rows_dropped(text: str, keep) -> str:
    """The text without the table rows of corners not in `keep` (rows that start '| corner |')."""
    drop = [c for c in report.LIBRARY_CORNERS if c not in keep]
    return "\n".join(ln for ln in text.splitlines() if not any(ln.startswith(f"| {c} |") for c in drop)) + "\n"


def test_main_job_characterises_the_committed_corners():
    libs = {p.stem for p in (paths.ROOT / "views" / "lib").glob("*.lib")}
    assert libs == {liberty.lib_name(c, t) for c in report.LIBRARY_CORNERS for t in report.LIBRARY_TEMPS}
    for n in TABLE_CELLS:
        rows = re.findall(r"^\| (typ|slow|fast) \| (-?\d+) \|", (datasheet.DOCS / f"{n}.md").read_text(), re.M)
        assert sorted(rows) == sorted((c, f"{t:g}") for c in report.LIBRARY_CORNERS for t in report.LIBRARY_TEMPS), n
    ranges = re.findall(r"^\| (typ|slow|fast) \| [0-9.]+ to", (paths.REPORTS / "table.md").read_text(), re.M)
    assert ranges == sorted(report.LIBRARY_CORNERS)
    # `make` runs `idring table` with no corner or temperature given: the library's
    make = subprocess.run(["make", "-n", "-C", str(paths.ROOT), "table"], capture_output=True, text=True)
    line = [ln for ln in make.stdout.splitlines() if "idring table" in ln]
    assert line and all("--corner" not in ln and "--temp" not in ln for ln in line), make.stdout


def test_corner_rows_dropped_keeps_everything_else():
    text = "# x\n| typ | 27 | 1 |\n| fast | 27 | 2 |\n| typical | 3 |\nend\n"
    assert _corner_rows_dropped(text, ["typ", "slow"]) == "# x\n| typ | 27 | 1 |\n| typical | 3 |\nend\n"


@pytest.mark.parametrize("name", TABLE_CELLS)
def test_committed_datasheet_equals_regenerated(table_data, name):
    committed = _corner_rows_dropped((datasheet.DOCS / f"{name}.md").read_text(), CORNERS)
    diff = textcmp.differences(committed, datasheet.datasheet_text(name, table_data[name]))
    assert not diff, f"{name}: run `make`; first differences {diff[:3]}"


def test_committed_table_md_equals_regenerated(table_data):
    committed = _corner_rows_dropped((paths.REPORTS / "table.md").read_text(), CORNERS)
    diff = textcmp.differences(committed, datasheet.table_text(table_data))
    assert not diff, f"reports/table.md: run `make`; first differences {diff[:3]}"


@pytest.mark.parametrize("name", TABLE_CELLS)
def test_committed_datasheet_images_equal_regenerated(table_data, name, tmp_path):
    """The layout PNG (from the GDS) comes out byte for byte as committed; the waveform PNG is
    byte for byte the drawing of the data it carries, and that data is what the typ 27 C bench
    gives now, as every simulated number is compared (textcmp). Every package version pinned:
    scripts/constraints.txt."""
    import hashlib

    def digest(p):                 # (comparing the bytes themselves makes pytest diff 100 kB)
        return hashlib.sha256(Path(p).read_bytes()).hexdigest()
    img = datasheet.DOCS / "img"
    assert digest(datasheet.layout_png(name, tmp_path / "layout.png")) == digest(img / f"{name}.png"), \
        f"{name}: layout PNG differs from the committed one: run `make`"
    committed = img / f"{name}_wave.png"
    carried = datasheet.carried_wave(committed)
    assert carried, f"{name}: the waveform PNG carries no data: run `make`"
    assert digest(datasheet.draw_wave(name, carried, tmp_path / "wave.png")) == digest(committed), \
        f"{name}: the waveform PNG is not the drawing of the data it carries: run `make`"
    diff = textcmp.differences(carried, datasheet.wave_data(name))
    assert not diff, f"{name}: the waveform differs from the typ 27 C bench: run `make`; first differences {diff[:2]}"


def test_a_waveform_png_off_its_data_or_off_the_bench_is_caught(tmp_path):
    """Damaged copies: a picture drawn from other data than it carries, and carried data with
    one trace 1 % off."""
    name = "cml_buf_x1"
    committed = datasheet.DOCS / "img" / f"{name}_wave.png"
    data = datasheet.carried_wave(committed)
    head, *rows = data.splitlines()
    moved = "\n".join([head] + [" ".join(r.split()[:-1] + [f"{float(r.split()[-1]) * 1.01:.5f}"]) for r in rows]) + "\n"
    assert textcmp.differences(data, moved)
    other = datasheet.draw_wave(name, moved, tmp_path / "other.png")
    from PIL import Image, PngImagePlugin
    info = PngImagePlugin.PngInfo()
    info.add_text(datasheet.WAVE_KEY, data, zip=True)
    with Image.open(other) as im:
        im.save(tmp_path / "forged.png", format="PNG", pnginfo=info, compress_level=9)
    redrawn = datasheet.draw_wave(name, datasheet.carried_wave(tmp_path / "forged.png"), tmp_path / "redrawn.png")
    assert redrawn.read_bytes() != (tmp_path / "forged.png").read_bytes()
