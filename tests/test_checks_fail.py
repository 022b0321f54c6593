"""Each in-process check rejects the damaged copy it exists for."""
import klayout.db as db

from idring import tech
from idring.cells import build as cbuild
from idring.signoff import arrays, kitxor, lvs, template


def test_kit_xor_finds_a_renamed_kit_cell(tmp_path):
    ly = db.Layout()
    ly.read(str(kitxor.kit_stdcell_gds()))
    src = ly.cell("sg13g2_inv_1")
    out = db.Layout()
    out.create_cell("cml_renamed").copy_tree(src)
    p = tmp_path / "renamed.gds"
    out.write(str(p))
    assert kitxor.equal_to_kit(p, "cml_renamed") == ["sg13g2_inv_1"]


def test_template_check_rejects_a_moved_vb_track():
    cbuild.build("cml_buf_x1")
    ly = cbuild.read("cml_buf_x1")
    top = ly.cell("cml_buf_x1")
    assert template.check("cml_buf_x1", ly) == []
    for lname in ("Metal3", "Metal3.pin"):
        sh = top.shapes(ly.layer(*tech.LAYERS[lname]))
        for s in list(sh.each()):
            s.transform(db.DTrans(db.DVector(0, tech.TRACK)))
    probs = template.check("cml_buf_x1", ly)
    assert any(p.startswith("VB:") for p in probs), probs


def test_template_check_rejects_a_pin_off_the_column_grid():
    ly = cbuild.read("cml_buf_x1")
    top = ly.cell("cml_buf_x1")
    for lname in ("Metal2.pin", "Metal2.text"):
        sh = top.shapes(ly.layer(*tech.LAYERS[lname]))
        for s in list(sh.each()):
            s.transform(db.DTrans(db.DVector(0.1, 0)))
    assert any("column" in p for p in template.check("cml_buf_x1", ly))


def test_lvs_verdict_refuses_a_cell_without_devices(tmp_path):
    """KLayout drops a device-less circuit and reports nothing wrong; our verdict must not pass it."""
    from idring import cells
    cbuild.build("cml_fill")
    r = lvs.run_lvs(cbuild.gds_path("cml_fill"), cells.get("cml_fill").schematic, "cml_fill", tmp_path / "lvs")
    assert not r.match, r


def test_every_ordered_pair_abuts_once():
    names = ["a", "b", "c", "d"]
    seq = arrays.every_pair_sequence(names)
    pairs = list(zip(seq, seq[1:]))
    assert len(seq) == len(names) ** 2 + 1
    assert sorted(pairs) == sorted((x, y) for x in names for y in names)
