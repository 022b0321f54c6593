"""Kit DRC and LVS on every cell and the arrangements (docs/spec.md section 6); the cut rule of
docs/spec.md section 5 recorded for every cell. The damaged copies each check must reject:
tests/test_faults_signoff.py."""
import pytest

from idring import cells
from conftest import by_check

ALL = cells.names()
WITH_DEVICES = [n for n in ALL if cells.get(n).has_devices]
TAPLESS = [n for n in ALL if cells.get(n).tap == "tapless"]


@pytest.mark.parametrize("name", ALL)
def test_drc_clean(signoff_results, name):
    r = by_check(signoff_results, "drc", name)
    assert r["items"] == 0, r["detail"]


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_lvs_match(signoff_results, name):
    r = by_check(signoff_results, "lvs", name)
    assert r["status"] == "Match" and r["ok"], r["detail"]


@pytest.mark.parametrize("name", TAPLESS)
def test_tapless_between_taps_drc_clean(signoff_results, name):
    r = by_check(signoff_results, "drc", f"{name}_between_taps")
    assert r["items"] == 0, r["detail"]


def test_abutment_arrays_drc_clean(signoff_results):
    arrays = [r for r in signoff_results["checks"] if r["check"] == "drc" and r["target"].startswith("abutment_array")]
    assert arrays, "no abutment array was checked"
    for r in arrays:
        assert r["items"] == 0, (r["target"], r["detail"])


def test_abutment_arrays_hold_every_ordered_pair():
    """Rows 0 and 2 (upright) of the arrays hold every ordered pair side by side; every cell
    sits in every row (upright under VCC, flipped, upright over VEE) of some array; each
    flipped row is as long as the rows it shares VCC and VEE with; each array is under the
    emitter budget."""
    from idring import tech
    from idring.signoff import arrays as arr
    pairs, rows_of = set(), {n: set() for n in ALL}
    for ly in arr.abutment_arrays(ALL):
        rows = {0: [], 1: [], 2: []}
        for i in ly.top_cell().each_inst():
            t = i.dcplx_trans
            r = 1 if t.is_mirror() else round(t.disp.y / tech.CELL_HEIGHT)
            rows[r].append((t.disp.x, i.cell.name))
            rows_of[i.cell.name].add(r)
        for r in (0, 2):
            row = sorted(rows[r])
            pairs |= {(a[1], b[1]) for a, b in zip(row, row[1:])}
        width = {r: sum(arr.cell_width(n) for _, n in v) for r, v in rows.items()}
        assert width[0] == width[1] <= width[2], width
        assert sum(arr.emitters(i.cell.name) for i in ly.top_cell().each_inst()) <= arr.EMITTERS_PER_ARRAY
    assert pairs == {(a, b) for a in ALL for b in ALL}
    assert all(r == {0, 1, 2} for r in rows_of.values()), rows_of


def test_drc_sheet_has_nothing_between_cells(signoff_results):
    from idring.signoff import sheet
    r = by_check(signoff_results, "drc", sheet.BETWEEN)
    assert r["items"] == 0 and r["ok"], r["detail"]


def test_sheet_attributes_each_item_to_the_cell_it_lies_on(tmp_path):
    """Attribution by position: an item on the second member goes to it, one in the gap to
    nobody (and so fails the sheet), whatever the order of the report."""
    import klayout.db as db
    import klayout.rdb as rdb
    from idring.signoff import sheet
    members = []
    for n in ("cml_tap", "cml_fill"):
        ly = db.Layout()
        c = ly.create_cell(n)
        c.shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 2, 2))
        members.append((n, ly, n))
    sh = sheet.build(members)
    x_fill = sh.regions["cml_fill"].center()
    r = rdb.ReportDatabase("drc")
    cell = r.create_cell(sheet.TOP)
    cat = r.create_category("M1.b")
    for pt in (x_fill, db.DPoint(sh.regions["cml_tap"].right + sheet.GAP / 2, 1)):
        item = r.create_item(cell.rdb_id(), cat.rdb_id())
        item.add_value(db.DBox(pt.x - 0.1, pt.y - 0.1, pt.x + 0.1, pt.y + 0.1))
    f = tmp_path / "probe.lyrdb"
    r.save(str(f))
    got = sheet.attribute([f], sh)
    assert got["cml_fill"] == {"M1.b": 1} and got["cml_tap"] == {}
    assert got[sheet.BETWEEN] == {"M1.b": 1}


def test_only_cut_is_the_only_cut():
    """cuts.single_cuts finds a lone cut and passes over a doubled one (a node with two cuts
    survives losing one): the inner-node fault (tests/faults/damage_layout.head_cuts_removed)
    uses it to show the tail's resistor head hangs on no single cut."""
    import klayout.db as db
    from idring.signoff import cuts
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("probe")
    m1, m2, v1 = ly.layer(8, 0), ly.layer(10, 0), ly.layer(19, 0)
    for x in (0, 10):                         # two nodes: Metal1 and Metal2 overlapping
        c.shapes(m1).insert(db.DBox(x, 0, x + 2, 1))
        c.shapes(m2).insert(db.DBox(x, 0, x + 2, 1))
    c.shapes(v1).insert(db.DBox(0.2, 0.2, 0.39, 0.39))                 # node 1: one cut
    c.shapes(v1).insert(db.DBox(10.2, 0.2, 10.39, 0.39))               # node 2: two cuts
    c.shapes(v1).insert(db.DBox(11.2, 0.2, 11.39, 0.39))
    found = cuts.single_cuts(ly, "probe")
    assert [(k, round(b.left, 3)) for k, b in found] == [("Via1", 0.2)]


@pytest.mark.parametrize("name", ALL)
def test_cut_rule_is_recorded_for_every_cell(signoff_results, name):
    """The sign-off judges docs/spec.md section 5 on every cell and writes the verdict where the
    list of figures not yet met reads it (a failing record, never a missing one)."""
    r = by_check(signoff_results, "cuts", name)
    assert isinstance(r["ok"], bool) and r["detail"], r
    if not r["ok"]:
        assert "short" in r["detail"], r


@pytest.mark.parametrize("name", ALL)
def test_template_and_not_a_kit_cell(signoff_results, name):
    assert by_check(signoff_results, "template", name)["ok"]
    assert by_check(signoff_results, "kit-xor", name)["ok"]


def test_signoff_runs_no_damaged_copy(signoff_results):
    """The sign-off judges the library and its arrangements only: every target is a cell, a
    cell between taps, an abutment array or the sheet; the damaged copies are the tests' own."""
    from idring.signoff import sheet
    allowed = set(ALL) | {f"{n}_between_taps" for n in TAPLESS} | {sheet.BETWEEN, sheet.TOP}
    odd = [(r["check"], r["target"]) for r in signoff_results["checks"]
           if r["target"] not in allowed and not r["target"].startswith("abutment_array")]
    assert not odd, odd
    assert {r["check"] for r in signoff_results["checks"]} <= {"drc", "lvs", "template", "kit-xor", "cuts"}


def test_row_2_is_as_wide_as_row_0_when_its_cells_hold_more_emitters_per_um(monkeypatch):
    """Synthetic cells (no layout) holding different emitters per um, so that a row 2 runs out of
    the emitter budget before it is as wide as its row 0 (the library with its tie cells did so).
    Row 0 is then shortened until row 2 reaches its width; every ordered pair still abuts once."""
    from idring.signoff import arrays as arr
    em = {"sparse": 5, "dense": 10, "mid": 40}         # the generator before this test: the last row 2
    wd = {"sparse": 40.0, "dense": 20.0, "mid": 40.0}  # ran out of emitters at 80 um under a 120 um row 0
    monkeypatch.setattr(arr, "emitters", lambda n: em[n])
    monkeypatch.setattr(arr, "cell_width", lambda n: wd[n])
    monkeypatch.setattr(arr, "EMITTERS_PER_ARRAY", 200)
    monkeypatch.setattr(arr, "abutment_array", lambda a, b, top="": (list(a), list(b)))
    names = ["sparse", "dense", "mid"]
    out = arr.abutment_arrays(names)
    pairs = set()
    for a, b in out:
        width = [sum(wd[n] for n in r) for r in (a, b)]
        assert width[0] <= width[1], (a, b)
        assert 2 * sum(em[n] for n in a) + sum(em[n] for n in b) <= 200, (a, b)
        for r in (a, b):
            pairs |= set(zip(r, r[1:]))
    assert pairs == {(x, y) for x in names for y in names}
