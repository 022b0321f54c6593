"""The sign-off's checks at their edges: kit DRC (its verdict on synthetic reports, and one kit run
of a sheet of damaged copies on both sides of M1.b and V1.b), the LVS verdict term by term, the
template check one manufacturing-grid step either side, the kit XOR, and the cut rule of
docs/spec.md section 5. Every damaged copy here is made by the test on a copy; nothing in idring/
knows of it."""
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from faults import damage_layout
from idring import cells, tech
from idring.cells import build as cbuild, stack
from idring.signoff import cutcount, cuts, drc, kitxor, lvs, run, sheet, template
from idring.verdict import CannotJudge

GRID = tech.MFG_GRID

# ---------------------------------------------------------------- kit DRC: the verdict on a run
GDS, TOP = Path("probe.gds"), "probe"
LOG_PASSED = f"INFO | {drc.PASSED}: No DRC violations detected in the layout."
LOG_FAILED = f"ERROR | {drc.VIOLATED} in the layout."


def _report(path: Path, items=(), rules=None, top: str = TOP) -> Path:
    """A report database as run_drc.py merges it: every rule of the decks a category, `items`
    [(rule, DBox)] in cell `top`."""
    r = rdb.ReportDatabase("drc")
    r.top_cell_name = top
    cell = r.create_cell(top)
    cats = {n: r.create_category(n) for n in sorted(drc.expected_rules() if rules is None else rules)}
    for rule, box in items:
        r.create_item(cell.rdb_id(), cats[rule].rdb_id()).add_value(box)
    path.parent.mkdir(parents=True, exist_ok=True)
    r.save(str(path))
    return path


def _full(run_dir: Path, top: str = TOP) -> Path:
    return drc.report_path(run_dir, GDS, top)


def test_drc_clean_run_passes(tmp_path):
    """A run that ends as run_drc.py ends a clean one: exit 0, its "Passed" line, an empty report."""
    _report(_full(tmp_path))
    by_rule, dbs = drc.judge(0, LOG_PASSED, tmp_path, GDS, TOP)
    assert by_rule == {} and dbs == [_full(tmp_path)]


def test_drc_run_with_items_counts_them(tmp_path):
    _report(_full(tmp_path), [("M1.b", db.DBox(0, 0, 1, 1)), ("V1.b", db.DBox(2, 0, 3, 1)),
                              ("M1.b", db.DBox(4, 0, 5, 1))])
    r = drc.result_of(GDS, TOP, 1, LOG_FAILED, tmp_path)
    assert (r.items, r.by_rule, r.clean) == (3, {"M1.b": 2, "V1.b": 1}, False)


def _drop_section(section):
    def damage(p: Path):
        tree = ET.parse(p)
        tree.getroot().remove(tree.getroot().find(section))
        tree.write(p)
    return damage


def _truncate(p: Path):
    p.write_bytes(p.read_bytes()[: p.stat().st_size // 2])


def _rename_partial(p: Path):
    p.rename(p.with_name(f"{GDS.stem}_{TOP}_main.lyrdb"))


def _add_partial(p: Path):
    _report(p.with_name(f"{GDS.stem}_{TOP}_sg13g2_maximal.lyrdb"))


# (case, exit code, log, damage done to the written report or None)
CANNOT = [
    ("exit 1 and no item (a crash)", 1, LOG_FAILED, None),
    ("exit 2", 2, LOG_PASSED, None),
    ("killed (exit -9)", -9, "", None),
    ("exit 0 without its verdict line", 0, "Traceback (most recent call last):", None),
    ("report removed", 0, LOG_PASSED, lambda p: p.unlink()),
    ("report empty", 0, LOG_PASSED, lambda p: p.write_bytes(b"")),
    ("report garbled (cut in half)", 0, LOG_PASSED, _truncate),
    ("report garbled (not XML)", 0, LOG_PASSED, lambda p: p.write_text("M1.b 0 items\n")),
    ("report not a report database", 0, LOG_PASSED, lambda p: p.write_text("<?xml version='1.0'?><html/>")),
    ("report lacks its items section", 0, LOG_PASSED, _drop_section("items")),
    ("report lacks its categories section", 0, LOG_PASSED, _drop_section("categories")),
    ("report lacks its cells section", 0, LOG_PASSED, _drop_section("cells")),
    ("report lacks the maximal deck's rules", 0, LOG_PASSED,
     lambda p: _report(p, rules=drc.MAIN_DECK_RULES)),
    ("only a partial report (no merge)", 1, LOG_FAILED, _rename_partial),
    ("a partial report left beside the merged one", 0, LOG_PASSED, _add_partial),
]


@pytest.mark.parametrize("case,code,log,damage", CANNOT, ids=[c[0] for c in CANNOT])
def test_drc_run_that_cannot_be_judged(tmp_path, case, code, log, damage):
    p = _report(_full(tmp_path))
    if damage:
        damage(p)
    with pytest.raises(CannotJudge):
        drc.judge(code, log, tmp_path, GDS, TOP)


def test_drc_exit_0_with_items_cannot_be_judged(tmp_path):
    """The kit said passed and its report holds an item: never a pass."""
    _report(_full(tmp_path), [("M1.b", db.DBox(0, 0, 1, 1))])
    with pytest.raises(CannotJudge):
        drc.judge(0, LOG_PASSED, tmp_path, GDS, TOP)


# ------------------------------------------------- kit DRC: one item among many members or arrays
def _probe_sheet(n: int) -> sheet.Sheet:
    members = []
    for k in range(n):
        ly = db.Layout()
        c = ly.create_cell(f"member{k}")
        c.shapes(ly.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(0, 0, 2, 2))
        members.append((f"member{k}", ly, f"member{k}"))
    return sheet.build(members)


@pytest.mark.parametrize("bad", range(4))
def test_sheet_one_member_of_four_with_an_item_fails_alone(tmp_path, bad):
    """The sign-off's own path (judge, attribute, sheet_checks) on a report with one item on
    member `bad`: that member fails, the other three and the space between them pass."""
    sh = _probe_sheet(4)
    c = sh.regions[f"member{bad}"].center()
    _report(_full(tmp_path, sheet.TOP), [("M1.b", db.DBox(c.x - 0.1, c.y - 0.1, c.x + 0.1, c.y + 0.1))], top=sheet.TOP)
    r = drc.result_of(GDS, sheet.TOP, 1, LOG_FAILED, tmp_path)
    checks = {c["target"]: c for c in run.sheet_checks(sheet.attribute(r.lyrdbs, sh), 0.0)}
    assert {t for t, c in checks.items() if not c["ok"]} == {f"member{bad}"}
    assert checks[f"member{bad}"]["items"] == 1 and checks[sheet.BETWEEN]["ok"]


@pytest.mark.parametrize("dx,owner", [(sheet.MARGIN - 0.01, "member0"), (sheet.MARGIN + 0.01, sheet.BETWEEN)])
def test_sheet_attribution_margin_edge(tmp_path, dx, owner):
    """An item just inside MARGIN of a member's box is that member's; just outside it lies
    between members (and fails the sheet as such)."""
    sh = _probe_sheet(2)
    reg = sh.regions["member0"]
    x, y = reg.right + dx, reg.center().y
    _report(_full(tmp_path, sheet.TOP), [("M1.b", db.DBox(x - 0.005, y - 0.005, x + 0.005, y + 0.005))], top=sheet.TOP)
    found = sheet.attribute([_full(tmp_path, sheet.TOP)], sh)
    assert found[owner] == {"M1.b": 1} and sum(sum(v.values()) for v in found.values()) == 1


@pytest.mark.parametrize("extra,ok", [(0, True), (1, False)])
def test_sheet_emitter_budget_edge(extra, ok):
    """A sheet (one kit DRC run, one chip for npn13G2.bR) takes EMITTERS_PER_ARRAY emitters
    and refuses one more."""
    from idring.signoff import arrays
    members = []
    for k, n in enumerate((arrays.EMITTERS_PER_ARRAY // 2, arrays.EMITTERS_PER_ARRAY - arrays.EMITTERS_PER_ARRAY // 2
                           + extra)):
        ly = db.Layout()
        c = ly.create_cell(f"m{k}")
        li = ly.layer(*tech.LAYERS["EmWind"])
        for i in range(n):
            c.shapes(li).insert(db.DBox(i * 0.2, 0, i * 0.2 + 0.07, 0.9))
        members.append((f"m{k}", ly, f"m{k}"))
    if ok:
        sheet.build(members)
    else:
        with pytest.raises(ValueError):
            sheet.build(members)


@pytest.mark.parametrize("rule", ["M1.b", "V1.b", None])
def test_sheet_member_verdict_names_the_rule_of_its_item(tmp_path, rule):
    """A member with one item fails and its verdict names that item's rule (what a fault test
    reads to tell M1.b from another rule); with none it passes. The other member passes."""
    sh = _probe_sheet(2)
    c = sh.regions["member1"].center()
    items = [(rule, db.DBox(c.x - 0.1, c.y - 0.1, c.x + 0.1, c.y + 0.1))] if rule else []
    _report(_full(tmp_path, sheet.TOP), items, top=sheet.TOP)
    r = drc.result_of(GDS, sheet.TOP, 1 if items else 0, LOG_FAILED if items else LOG_PASSED, tmp_path)
    got = {c["target"]: c for c in run.sheet_checks(sheet.attribute(r.lyrdbs, sh), 0)}
    assert got["member0"]["ok"] and got["member1"]["ok"] is (rule is None), got
    assert got["member1"]["detail"] == (f"{rule}:1" if rule else "clean"), got["member1"]


@pytest.mark.parametrize("bad", range(4))
def test_one_abutment_array_of_four_with_an_item_fails_alone(tmp_path, bad):
    """Four array runs as the sign-off judges them (drc.result_of, run.drc_check), one item in
    array `bad`'s report: only that array fails."""
    out = []
    for k in range(4):
        top = f"idring_abut_{k}"
        d = tmp_path / top
        items = [("V1.b", db.DBox(0, 0, 0.2, 0.2))] if k == bad else []
        _report(drc.report_path(d, Path(f"{top}.gds"), top), items, top=top)
        r = drc.result_of(Path(f"{top}.gds"), top, 1 if items else 0, LOG_FAILED if items else LOG_PASSED, d)
        out.append(run.drc_check(f"abutment_array_{k}", r, "deep"))
    assert [c["ok"] for c in out] == [k != bad for k in range(4)]
    assert out[bad]["items"] == 1 and "V1.b:1" in out[bad]["detail"]


def test_sheet_run_that_cannot_be_judged_is_recorded_as_failed(tmp_path):
    """The sign-off's sheet verdict on a run whose report is garbled: one failing record
    (run.guarded), never a member passing and never a crash that loses the other results."""
    sh = _probe_sheet(2)
    _truncate(_report(_full(tmp_path, sheet.TOP), top=sheet.TOP))
    got = run.guarded("drc", sheet.TOP, lambda: run.sheet_checks(
        sheet.attribute(drc.result_of(GDS, sheet.TOP, 0, LOG_PASSED, tmp_path).lyrdbs, sh), 0.0))
    assert [(c["target"], c["ok"]) for c in got] == [(sheet.TOP, False)] and "cannot judge" in got[0]["detail"]


# --------------------------------------------------- kit DRC: damaged copies on a sheet, one kit run
BASE = "cml_buf_x1"
M1_SPACE = tech.RULES.m1_space        # the kit's M1.b and V1.b (tests/test_spec.py compares them with its deck)
V1_SPACE = tech.RULES.via_space


def test_kit_drc_edges_on_one_sheet(tmp_path):
    """One flat kit run of a sheet holding each edge copy: M1.b at 0.175 um fails (M1.b, on that
    member only), at 0.18 um the member is clean; V1.b at 0.215 um fails, at 0.22 um clean.
    Nothing lies between the members."""
    below, at = round(M1_SPACE - GRID, 3), M1_SPACE
    vbelow, vat = round(V1_SPACE - GRID, 3), V1_SPACE
    members = [("m1b_below", damage_layout.m1_spacing(BASE, below)), ("m1b_at", damage_layout.m1_spacing(BASE, at)),
               ("v1b_below", damage_layout.v1_spacing(BASE, vbelow)), ("v1b_at", damage_layout.v1_spacing(BASE, vat))]
    sh = sheet.build([(n, ly, BASE) for n, ly in members])
    gds = sheet.write(sh, tmp_path / f"{sheet.TOP}.gds")
    r = drc.run_drc(gds, sheet.TOP, tmp_path / "drc", mode="flat")
    found = sheet.attribute(r.lyrdbs, sh)
    assert set(found["m1b_below"]) == {"M1.b"}, found
    assert set(found["v1b_below"]) == {"V1.b"}, found
    assert found["m1b_at"] == {} and found["v1b_at"] == {} and found[sheet.BETWEEN] == {}, found
    checks = run.sheet_checks(found, r.seconds)
    assert {c["target"] for c in checks if not c["ok"]} == {"m1b_below", "v1b_below"}, checks
    # the same run's real report, cut short or emptied: the verdict refuses it
    for damage in (_truncate, lambda p: p.write_bytes(b"")):
        d = tmp_path / "drc"
        damage(r.lyrdb)
        with pytest.raises(CannotJudge):
            drc.judge(1, LOG_FAILED, d, gds, sheet.TOP)


# ------------------------------------------------------------------------ LVS: each term alone
PORTS = [("A_P", "A_P"), ("A_N", "A_N"), ("VCC", "VCC"), ("VEE", "VEE")]
LVS_CASES = [
    # (case, status, layout devices, schematic devices, ports, the term that must fail or None)
    ("all terms hold", "Match", 7, 7, PORTS, None),
    ("port names differ in case only", "Match", 7, 7, [("a_p", "A_P")] + PORTS[1:], None),
    ("status NoMatch", "NoMatch", 7, 7, PORTS, "status"),
    ("status Mismatch", "Mismatch", 7, 7, PORTS, "status"),
    ("status MatchWithWarning", "MatchWithWarning", 7, 7, PORTS, "status"),
    ("status Skipped", "Skipped", 7, 7, PORTS, "status"),
    ("one more device in the layout", "Match", 8, 7, PORTS, "devices"),
    ("one more device in the schematic", "Match", 7, 8, PORTS, "devices"),
    ("one device on each side (the least non-zero)", "Match", 1, 1, PORTS, None),
    ("no devices on either side", "Match", 0, 0, PORTS, "no devices"),
    ("two ports paired crosswise", "Match", 7, 7, [("A_P", "A_N"), ("A_N", "A_P")] + PORTS[2:], "port"),
    ("a layout port unpaired", "Match", 7, 7, [("A_P", None)] + PORTS[1:], "port"),
    ("a schematic port unpaired", "Match", 7, 7, [(None, "A_P")] + PORTS[1:], "port"),
    ("no port pairs at all", "Match", 7, 7, [], "no port pairs"),
]


@pytest.mark.parametrize("case,status,na,nb,ports,term", LVS_CASES, ids=[c[0] for c in LVS_CASES])
def test_lvs_verdict_each_term_alone(case, status, na, nb, ports, term):
    got = lvs.failed_terms(status, na, nb, ports)
    if term is None:
        assert got == []
    else:
        assert got and all(g.startswith(term) for g in got), got


def test_lvs_label_moved_fails_on_the_port_term_alone(tmp_path):
    """One kit LVS run of a damaged copy: status Match, devices equal and non-zero, two ports
    unpaired by name; the verdict fails on the port term only. The same run's lvsdb, cut short
    or removed, cannot be judged."""
    gds = damage_layout.label_moved(tmp_path / "cml_buf_x1.gds")
    r = lvs.run_lvs(gds, cells.get("cml_buf_x1").schematic, "cml_buf_x1", tmp_path / "lvs")
    assert r.layout_devices == r.schematic_devices > 0, r
    assert not r.match and r.problems and all(p.startswith("port") for p in r.problems), r.problems
    assert r.status.startswith("PortMismatch"), r.status
    (db_file,) = (tmp_path / "lvs").glob("*.lvsdb")
    _truncate(db_file)
    with pytest.raises(CannotJudge):
        lvs.judge(0, tmp_path / "lvs", "cml_buf_x1")
    db_file.unlink()
    with pytest.raises(CannotJudge):
        lvs.judge(0, tmp_path / "lvs", "cml_buf_x1")


def test_lvs_run_that_exits_non_zero_cannot_be_judged(tmp_path):
    (tmp_path / "probe.lvsdb").write_text("#%lvsdb-klayout\n")
    with pytest.raises(CannotJudge):
        lvs.judge(1, tmp_path, "probe")


LVSDB_CASES = [
    ("no lvsdb", {}),
    ("empty lvsdb", {"probe.lvsdb": ""}),
    ("garbled lvsdb", {"probe.lvsdb": "Comparison mode: PASS (netlists match).\n"}),
    ("lvsdb with its header only", {"probe.lvsdb": "#%lvsdb-klayout\n"}),
    ("two lvsdbs", {"probe.lvsdb": "#%lvsdb-klayout\n", "other.lvsdb": "#%lvsdb-klayout\n"}),
]


@pytest.mark.parametrize("case,files", LVSDB_CASES, ids=[c[0] for c in LVSDB_CASES])
def test_lvs_database_that_cannot_be_judged(tmp_path, case, files):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    with pytest.raises(CannotJudge):
        lvs.judge(0, tmp_path, "probe")


# ------------------------------------------------------- LVS: the schematic's pin order, its edges
ORDER_CELL = "cml_and2_x1"


def _header(pins: list, name: str = ORDER_CELL) -> str:
    """A schematic text of `name` with this .SUBCKT line and the committed devices."""
    devices = "\n".join(" ".join(t) for t in cells.get(ORDER_CELL).subckt()[1])
    return f"* probe\n.SUBCKT {name} {' '.join(pins)}\n{devices}\n.ENDS\n"


def _swapped(pins: list, a: str, b: str) -> list:
    return [b if p == a else a if p == b else p for p in pins]


DEF_PINS = cells.get(ORDER_CELL).pins
ORDER_CASES = [
    # (case, .SUBCKT pins, fails)
    ("the definition's order", DEF_PINS, False),
    ("one pair swapped (A_P, B_P)", _swapped(DEF_PINS, "A_P", "B_P"), True),
    ("neighbours swapped (VCC, VEE)", _swapped(DEF_PINS, "VCC", "VEE"), True),
    ("the last pin missing", DEF_PINS[:-1], True),
    ("a signal pin missing", [p for p in DEF_PINS if p != "B_N"], True),
    ("an extra pin", DEF_PINS + ["VDD"], True),
]


@pytest.mark.parametrize("case,pins,fails", ORDER_CASES, ids=[c[0] for c in ORDER_CASES])
def test_lvs_pin_order_term_at_its_edges(case, pins, fails):
    """The verdict's pin-order term: the schematic's .SUBCKT line equal to the cell definition's
    pins passes; any pair swapped, a pin missing or one extra fails with one term naming both
    orders."""
    got = lvs.pin_order_terms(_header(pins), ORDER_CELL)
    if not fails:
        assert got == []
    else:
        assert len(got) == 1 and got[0].startswith(f"pin order of {ORDER_CELL}"), got
        assert " ".join(pins) in got[0] and " ".join(DEF_PINS) in got[0], got


def test_lvs_pin_order_term_holds_every_library_cell_of_a_structure():
    """A structure's netlist holds its cells' schematics and its own top: each library cell's
    header is held to its definition, the top (no library cell) to nothing."""
    top = ".SUBCKT probe_top X Y VB VCC VEE\nXa X Y X Y Y X VB VCC VEE cml_and2_x1\n.ENDS\n"
    assert lvs.pin_order_terms(_header(DEF_PINS) + top, "probe_top") == []
    bad = lvs.pin_order_terms(_header(_swapped(DEF_PINS, "Z_P", "Z_N")) + top, "probe_top")
    assert len(bad) == 1 and bad[0].startswith(f"pin order of {ORDER_CELL}"), bad


def test_every_committed_schematic_lists_its_definition_pins():
    for n in cells.names():
        assert lvs.pin_order_terms(cells.get(n).schematic.read_text(), n) == [], n


def test_structure_netlist_lists_instance_nets_in_the_definition_order():
    """The structure netlist's instance lines (place/netlist.py) follow CellSpec.pins, the order
    the pin-order term holds every schematic header to; what it writes passes that term."""
    from idring.place import case as pcase, netlist
    c = pcase.load(Path(__file__).parent / "cases" / "mix3.yaml")
    text = netlist.cdl(c)
    lines = {ln.split()[0]: ln.split() for ln in text.splitlines() if ln.startswith("X")}
    for inst, cell in netlist.instances(c):
        nets = netlist.pin_nets(c, inst)
        assert lines[f"X{inst}"][1:-1] == [nets[p] for p in cells.get(cell).pins], inst
    assert lvs.pin_order_terms(text, c.name) == []


UNREADABLE = [
    ("no .SUBCKT of the cell", _header(DEF_PINS, "cml_and2_x2")),
    ("no .ENDS", _header(DEF_PINS).replace(".ENDS\n", "")),
    ("a parameter among the pins", _header(DEF_PINS + ["m=1"])),
    ("a pin listed twice", _header(DEF_PINS + ["VB"])),
    ("the cell defined twice", _header(DEF_PINS) + _header(DEF_PINS)),
    (".SUBCKT without a name", ".SUBCKT\n.ENDS\n"),
    ("an empty file", ""),
]


@pytest.mark.parametrize("case,text", UNREADABLE, ids=[c[0] for c in UNREADABLE])
def test_lvs_pin_order_of_an_unreadable_header_cannot_be_judged(case, text):
    with pytest.raises(CannotJudge):
        lvs.pin_order_terms(text, ORDER_CELL)


def test_lvs_of_a_missing_schematic_cannot_be_judged(tmp_path):
    with pytest.raises(CannotJudge):
        lvs.run_lvs(cbuild.gds_path(ORDER_CELL), tmp_path / "absent.cdl", ORDER_CELL, tmp_path / "lvs")


# -------------------------------------------------------------------- template: one grid step
TEMPLATE_CELL = "cml_buf_x1"


def _move(ly: db.Layout, top: db.Cell, lnames, box: db.DBox, d: db.DVector) -> int:
    """Move the shapes equal to `box` on the given layers (and the labels inside it) by d."""
    n = 0
    for lname in lnames:
        li = ly.find_layer(*tech.LAYERS[lname])
        for s in list(top.shapes(li).each()):
            on_box = box.contains(s.text.position().to_dtype(ly.dbu)) if s.is_text() else s.dbbox() == box
            if on_box:
                s.transform(db.DTrans(d))
                n += 1
    return n


def _template_copy():
    ly = cbuild.read(TEMPLATE_CELL)
    return ly, ly.cell(TEMPLATE_CELL)


def test_template_exact_cell_conforms():
    assert template.check(TEMPLATE_CELL, _template_copy()[0]) == []


SUPPLY_BOXES = {
    "VB": ("Metal3", lambda w: db.DBox(0, tech.VB_Y - tech.VB_WIDTH / 2, w, tech.VB_Y + tech.VB_WIDTH / 2)),
    "VEE": ("Metal1", lambda w: db.DBox(0, -tech.RAIL_WIDTH / 2, w, tech.RAIL_WIDTH / 2)),
    "VCC": ("Metal1", lambda w: db.DBox(0, tech.CELL_HEIGHT - tech.RAIL_WIDTH / 2,
                                        w, tech.CELL_HEIGHT + tech.RAIL_WIDTH / 2)),
}


@pytest.mark.parametrize("net", list(SUPPLY_BOXES))
@pytest.mark.parametrize("dy", [GRID, -GRID])
def test_template_supply_moved_one_grid_step_fails(net, dy):
    ly, top = _template_copy()
    lname, box_of = SUPPLY_BOXES[net]
    box = box_of(cbuild.info(TEMPLATE_CELL)["width_um"])
    assert _move(ly, top, (lname, f"{lname}.pin", f"{lname}.text"), box, db.DVector(0, dy)) == 3
    probs = template.check(TEMPLATE_CELL, ly)
    assert [p for p in probs if p.startswith(f"{net}:")], probs


@pytest.mark.parametrize("dx", [GRID, -GRID])
def test_template_pin_off_the_column_grid_by_one_step_fails(dx):
    ly, top = _template_copy()
    (lname, box), = cbuild.pin_shapes(ly, top)["A_P"]
    assert _move(ly, top, (lname, f"{lname}.pin", f"{lname}.text"), box, db.DVector(dx, 0)) == 3
    probs = template.check(TEMPLATE_CELL, ly)
    assert [p for p in probs if p.startswith("pin A_P") and "grid" in p], probs


@pytest.mark.parametrize("dw", [GRID, -GRID])
def test_template_width_not_a_column_multiple_fails(dw):
    ly, top = _template_copy()
    li = ly.layer(*tech.LAYERS["prBoundary"])
    (s,) = list(top.shapes(li).each())
    b = s.dbbox()
    s.dbox = db.DBox(b.left, b.bottom, b.right + dw, b.top)
    assert any(p.startswith("width") for p in template.check(TEMPLATE_CELL, ly))


def test_template_missing_pin_fails():
    ly, top = _template_copy()
    (lname, box), = cbuild.pin_shapes(ly, top)["A_N"]
    for ln in (f"{lname}.pin", f"{lname}.text"):
        li = ly.find_layer(*tech.LAYERS[ln])
        for s in list(top.shapes(li).each()):
            if (s.is_text() and box.contains(s.text.position().to_dtype(ly.dbu))) or s.dbbox() == box:
                top.shapes(li).erase(s)
    assert "pin A_N missing" in template.check(TEMPLATE_CELL, ly)


def test_template_without_a_boundary_fails():
    ly, top = _template_copy()
    top.shapes(ly.layer(*tech.LAYERS["prBoundary"])).clear()
    assert template.check(TEMPLATE_CELL, ly) == ["no prBoundary"]


def test_template_absent_cell_cannot_be_judged():
    with pytest.raises(CannotJudge):
        template.check(TEMPLATE_CELL, db.Layout())


# ------------------------------------------------------------------------------------- kit XOR
def _one_cell_gds(path: Path, cell: str, shapes: bool) -> Path:
    ly = db.Layout()
    c = ly.create_cell(cell)
    if shapes:
        c.shapes(ly.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    ly.write(str(path))
    return path


@pytest.mark.parametrize("case", ["missing", "empty file", "garbled", "no cells with the layers"])
def test_kit_xor_without_a_kit_gds_cannot_be_judged(tmp_path, case):
    kit = tmp_path / "kit.gds"
    if case == "empty file":
        kit.write_bytes(b"")
    elif case == "garbled":
        kit.write_bytes(kitxor.kit_stdcell_gds().read_bytes()[:4096])
    elif case == "no cells with the layers":
        _one_cell_gds(kit, "logo", shapes=False)
    with pytest.raises(CannotJudge):
        kitxor.equal_to_kit(cbuild.gds_path("cml_buf_x1"), "cml_buf_x1", kit)


def test_kit_xor_of_an_absent_or_empty_cell_cannot_be_judged(tmp_path):
    with pytest.raises(CannotJudge):
        kitxor.equal_to_kit(cbuild.gds_path("cml_buf_x1"), "no_such_cell")
    with pytest.raises(CannotJudge):
        kitxor.equal_to_kit(_one_cell_gds(tmp_path / "e.gds", "empty", shapes=False), "empty")


def test_kit_xor_finds_a_kit_cell_copied_elsewhere(tmp_path):
    """A kit cell copied and moved (its prBoundary with it) is still found: cells are compared
    from their boundary's origin."""
    ly = db.Layout()
    ly.read(str(kitxor.kit_stdcell_gds()))
    out = db.Layout()
    out.dbu = ly.dbu
    c = out.create_cell("cml_copied")
    c.copy_tree(ly.cell("sg13g2_nand2_1"))
    c.transform(db.DCplxTrans(db.DVector(9.6, 3.78)))
    p = tmp_path / "copied.gds"
    out.write(str(p))
    assert "sg13g2_nand2_1" in kitxor.equal_to_kit(p, "cml_copied")


# ------------------------------------------------------------- cut rule (docs/spec.md section 5)
AOI = "cml_aoi21_x1"


def _judged_at(ly, name, layer, x, y):
    """The judged via of `layer` whose cuts lie around (x, y) (within a cut pitch)."""
    near = db.DBox(x, y, x, y).enlarged(db.DVector(tech.RULES.via, tech.RULES.via))
    hit = [j for j in cutcount.judge(ly, name) if j.via.layer == layer and j.via.box.overlaps(near)]
    assert len(hit) == 1, f"{len(hit)} judged {layer} vias around ({x}, {y})"
    return hit[0]


def _bridge_via(ly):
    """The Via1 pair joining the emitter strap of QA2t/QA2f (net e2) to QA1t's collector, in
    QA1t's left column (stack.py, bridges)."""
    x_q = stack.row_spans(stack.circuit_of(cells.get(AOI)))["QA1t"][0]
    from idring.cells import bjt
    return _judged_at(ly, AOI, "Via1", x_q - 1.44, bjt.DEVICE_Y)


def test_cut_rule_bridge_with_both_cuts_passes():
    j = _bridge_via(cbuild.read(AOI))
    assert j.rule == "current path" and len(j.via.cuts) == cutcount.CUTS_CURRENT_PATH and j.ok, j.text()


@pytest.mark.parametrize("which", [0, 1])
def test_cut_rule_bridge_with_one_cut_removed_fails(which):
    """DELIBERATE TEST DAMAGE (the cut rule must fire): one of the two Via1 cuts joining
    cml_aoi21_x1's emitter strap to its bridge is removed. Exactly that via is added to the
    cell's problems."""
    ly = cbuild.read(AOI)
    before = set(cutcount.check(AOI, ly))
    cut = sorted(_bridge_via(ly).via.cuts, key=lambda b: (b.left, b.bottom))[which]
    assert cuts.remove(ly, AOI, "Via1", cut) == 1
    j = _bridge_via(ly)
    assert not j.ok and len(j.via.cuts) == cutcount.CUTS_CURRENT_PATH - 1
    new = set(cutcount.check(AOI, ly)) - before
    assert new == {j.text()}, new


@pytest.mark.parametrize("cell,nx", [("cml_buf_x1", 1), ("cml_buf_x2", 2)])
def test_cut_rule_pin_at_one_plus_2nx_passes_and_one_fewer_fails(cell, nx):
    """An input pin's via row: 1 + 2 Nx cuts pass; with one removed (2 Nx) the pin fails."""
    ly = cbuild.read(cell)
    pins = [j for j in cutcount.judge(ly, cell) if j.rule == "pin A_P"]
    assert len(pins) == 1 and pins[0].ok and pins[0].need == cutcount.pin_cuts_needed(nx) == 1 + 2 * nx
    cut = pins[0].via.cuts[0]
    assert cuts.remove(ly, cell, "Via1", cut) == 1
    (after,) = [j for j in cutcount.judge(ly, cell) if j.rule == "pin A_P"]
    assert len(after.via.cuts) == 2 * nx and not after.ok


def test_cut_rule_pin_with_every_cut_removed_fails():
    """DELIBERATE TEST DAMAGE (the pin rule must not pass a pin it cannot reach): every cut of
    cml_buf_x1's A_P via row removed; the pin meets no HBT terminal and the cell fails."""
    ly = cbuild.read("cml_buf_x1")
    (pin,) = [j for j in cutcount.judge(ly, "cml_buf_x1") if j.rule == "pin A_P"]
    for c in pin.via.cuts:
        assert cuts.remove(ly, "cml_buf_x1", "Via1", c) == 1
    assert cutcount.check("cml_buf_x1", ly) == ["pin A_P: no HBT terminal on its metal or one via from it"]


def test_cut_rule_on_an_absent_cell_or_a_stripped_device_cannot_be_judged():
    with pytest.raises(CannotJudge):
        cutcount.check("cml_buf_x1", db.Layout())
    ly = cbuild.read("cml_buf_x1")
    hbt = next(c for c in ly.each_cell() if c.name.startswith("npn13G2"))
    li = ly.find_layer(tech.LAYERS["Metal2"][0], 2)       # the PCell's E pin shape
    hbt.shapes(li).clear()
    with pytest.raises(CannotJudge):
        cutcount.check("cml_buf_x1", ly)


def test_cut_rule_pin_need_is_set_by_the_greatest_nx():
    """Reduction: a pin via with HBT terminals of Nx 1 and 4 on its other side needs 1 + 2 x 4
    cuts, whichever terminal comes first."""
    one = cutcount.Terminal("Q1", "B", "Metal1", db.DBox(0, 0, 1, 1), nx=1)
    four = cutcount.Terminal("Q4", "B", "Metal1", db.DBox(0, 0, 1, 1), nx=4)
    for order in ([one, four], [four, one]):
        need, t = cutcount.pin_need(order)
        assert (need, t.device) == (cutcount.pin_cuts_needed(4), "Q4") == (9, "Q4")


def test_cut_rule_leaves_a_base_only_via_alone():
    """Inside the rule's scope: cml_buf_x1's VB tap (one Via2 cut from the VB track to the tail's
    base: base current only) is judged by no rule, and the cell meets section 5."""
    from idring.cells import bjt
    ly = cbuild.read("cml_buf_x1")
    judged = cutcount.judge(ly, "cml_buf_x1")
    on_vb = [j for j in judged if j.via.layer == "Via2" and abs(j.via.box.center().y - tech.VB_Y) < tech.VB_WIDTH]
    assert on_vb == [] and cutcount.check("cml_buf_x1", ly) == []
    assert {j.rule for j in judged} == {"current path", "pin A_P", "pin A_N", "pin Z_P", "pin Z_N"}


@pytest.mark.parametrize("layer", ["Via1", "Via2"])
def test_cut_rule_one_via_of_many_with_one_cut_removed_fails_alone(layer):
    """DELIBERATE TEST DAMAGE (the cut rule must fire on each via layer the row cells double):
    the first two-cut current-path via of `layer` in cml_aoi21_x1 loses one cut; it alone is
    added to the cell's problems, every other via keeps its verdict."""
    ly = cbuild.read(AOI)
    before = {j.via.where(): j.ok for j in cutcount.judge(ly, AOI)}
    target = next(j for j in cutcount.judge(ly, AOI)
                  if j.rule == "current path" and j.via.layer == layer and len(j.via.cuts) == 2)
    assert target.ok
    assert cuts.remove(ly, AOI, layer, target.via.cuts[0]) == 1
    after = cutcount.judge(ly, AOI)
    changed = [j for j in after if before.get(j.via.where(), True) != j.ok or j.via.where() not in before]
    assert len(changed) == 1 and not changed[0].ok and changed[0].via.layer == layer, [j.text() for j in changed]


def test_cut_rule_flags_single_cuts_on_via3_and_via4():
    """The past side on the upper via layers, from the library as drawn: cml2cmos_x1's MOS part
    joins drains and sources to their tracks through one Via3 and one Via4 cut (a finding the
    sign-off records; docs/spec.md section 5 is not loosened for it)."""
    bad = {j.via.layer for j in cutcount.judge(cbuild.read("cml2cmos_x1"), "cml2cmos_x1")
           if not j.ok and j.rule == "current path"}
    assert {"Via3", "Via4"} <= bad


# cmos2cml_x1: 1.2 V pmos strips are current-path ends, and its CMOS input has no Nx
C2C = "cmos2cml_x1"


def _mos_strips(ly, name, kind):
    """{device position: [strip boxes]} of the `kind` MOSFETs the cut rule sees in cell `name`."""
    out = {}
    for t in cutcount.terminals(ly, ly.cell(name)):
        if t.kind == "SD" and t.device.startswith(f"{kind} at"):
            out.setdefault(t.device, []).append(t.box)
    return out


def test_cut_rule_sees_every_strip_of_each_mosfet():
    """The kit's 1.2 V pmos PCell draws no pin shapes and its nmos one per terminal: the cut rule
    takes each device's own Metal1 strips, ng + 1 of them (cmos2cml_x1: MP1 ng 1, MN1 ng 1,
    the nmosHV MH1/MH2 ng 2), so a via on a pmos strip's path is judged like any other: MP1's
    drain strips carry a Via1 each (its source strips run on Metal1 to the VDD strap)."""
    from idring.cells import cmos2cml
    ly = cbuild.read(C2C)
    want = {k: sorted(s[3] + 1 for n, s in cmos2cml.SIZES.items() if s[0] == k) for k in ("pmos", "nmos", "nmosHV")}
    for kind in ("pmos", "nmos", "nmosHV"):
        assert sorted(len(v) for v in _mos_strips(ly, C2C, kind).values()) == want[kind], kind
    strips = [b for v in _mos_strips(ly, C2C, "pmos").values() for b in v]
    on_pmos = [j for j in cutcount.judge(ly, C2C) if j.via.layer == "Via1" and any(j.via.box.overlaps(b) for b in strips)]
    drains = sum((s[3] + 1) // 2 for s in cmos2cml.SIZES.values() if s[0] == "pmos")
    assert len(on_pmos) == drains and all(j.ok and len(j.via.cuts) == 2 for j in on_pmos)


def test_cut_rule_cmos_input_is_no_pin_via_and_the_cell_meets_it():
    """cmos2cml_x1's input A lands on MOSFET gates only: no HBT, no Nx; the pin rule judges no
    via of it and does not list it as unreachable, its Z_P/Z_N pins are judged as every
    collector pin, and the cell meets section 5."""
    ly = cbuild.read(C2C)
    rules = {j.rule for j in cutcount.judge(ly, C2C)}
    assert rules == {"current path", "pin Z_P", "pin Z_N"}
    assert cutcount.pins_without_cut(ly, C2C) == [] and cutcount.check(C2C, ly) == []


@pytest.mark.parametrize("which", [0, -1])
def test_cut_rule_pmos_strip_via_with_one_cut_removed_fails_alone(which):
    """DELIBERATE TEST DAMAGE (the cut rule must fire on a 1.2 V pmos, which the kit draws
    without pin shapes): the first / last of the two Via1 cuts on the pmos drain strip of
    cmos2cml_x1 (MP1, ng 1: one strip carries a via) is removed; that via alone is added to
    the cell's problems."""
    ly = cbuild.read(C2C)
    strips = [b for v in _mos_strips(ly, C2C, "pmos").values() for b in v]
    target = next(j for j in cutcount.judge(ly, C2C) if j.via.layer == "Via1" and any(j.via.box.overlaps(b) for b in strips))
    assert target.ok and len(target.via.cuts) == 2
    assert cuts.remove(ly, C2C, "Via1", sorted(target.via.cuts, key=lambda c: (c.bottom, c.left))[which]) == 1
    problems = cutcount.check(C2C, ly)
    assert len(problems) == 1 and problems[0].startswith("Via1 at") and "1 cuts" in problems[0], problems
