"""The views' checks at their edges (docs/spec.md sections 3, 6, 6.1 and 9): LEF pin on its GDS
shape, committed equals regenerated (views/textcmp.py), a Liberty cell block that never closes, the
Liberty writer's refusal of an incomplete record and its leakage, the reductions written to a view
(Verilog specify, datasheet, clock arcs), the block's SDC, and the Liberty headers.

Every case here is a synthetic record or a damaged copy that the test makes; nothing in idring/
knows about it. No simulation runs. (The Liberty against a simulation: the independent bench,
tests/test_indep_liberty.py and tests/test_edges_indep.py.)"""
import re
import shutil
import subprocess

import pytest

from idring import cells, design, paths, spec, tech
from idring.verdict import CannotJudge
from idring.views import datasheet, lef, libcheck, liberty, sdc, textcmp, verilog

GRID = tech.MFG_GRID
HAIR = 1e-6          # relative step "just past" a limit: far above float error, far below a digit


# --- LEF pin on its GDS shape (docs/spec.md section 6, lef.pin_tolerance) -----------------------
def _rect_line(box) -> str:
    return "RECT " + " ".join(f"{v:.3f}" for v in box) + " ;"


def _damage_pin(text: str, pin: str, move) -> str:
    """Deliberate test damage (lef.check_pins must name `pin`, unless `move` keeps the box): the
    LEF text with the first rectangle of `pin` replaced by move(x1, y1, x2, y2)."""
    layer, box = lef.read_pins(text)[pin][0]
    start = text.index(f"  PIN {pin}\n")
    end = text.index(f"  END {pin}\n", start)
    block = text[start:end]
    assert _rect_line(box) in block
    moved = block.replace(_rect_line(box), _rect_line(move(*box)), 1)
    return text[:start] + moved + text[end:]


STEPS = {
    "left": lambda a, b, c, d: (a - GRID, b, c - GRID, d),
    "right": lambda a, b, c, d: (a + GRID, b, c + GRID, d),
    "down": lambda a, b, c, d: (a, b - GRID, c, d - GRID),
    "up": lambda a, b, c, d: (a, b + GRID, c, d + GRID),
    "grown": lambda a, b, c, d: (a - GRID, b - GRID, c + GRID, d + GRID),
    "grown_right_edge": lambda a, b, c, d: (a, b, c + GRID, d),
    "grown_top_edge": lambda a, b, c, d: (a, b, c, d + GRID),
    "shrunk": lambda a, b, c, d: (a + GRID, b + GRID, c - GRID, d - GRID),
}


def test_lef_pin_exactly_on_its_shape_passes():
    text = lef.path("cml_buf_x1").read_text()
    assert lef.check_pins("cml_buf_x1", _damage_pin(text, "A_P", lambda *b: b)) == []


@pytest.mark.parametrize("way", sorted(STEPS))
def test_lef_pin_one_grid_step_off_its_shape_fails(way):
    text = lef.path("cml_buf_x1").read_text()
    probs = lef.check_pins("cml_buf_x1", _damage_pin(text, "A_P", STEPS[way]))
    assert probs and all(".A_P:" in p for p in probs), probs


@pytest.mark.parametrize("way", ["left", "up", "grown"])
def test_one_pin_off_among_the_many_pins_of_a_cell_names_only_that_pin(way):
    name = "cml_nor6_x1"                       # 17 pins
    text = lef.path(name).read_text()
    pins = lef.read_pins(text)
    assert len(pins) >= 15
    probs = lef.check_pins(name, _damage_pin(text, "D_N", STEPS[way]))
    assert probs and {p.split(":")[0] for p in probs} == {f"{name}.D_N"}, probs


def test_pin_tolerance_edge_inside_and_just_past():
    """The same function with a tolerance of one grid step: one step off passes, two fail."""
    gds = {"A": [("Metal2", (1.0, 2.0, 1.2, 3.0))]}
    one = {"A": [("Metal2", (1.0 - GRID, 2.0, 1.2, 3.0 + GRID))]}
    two = {"A": [("Metal2", (1.0 - 2 * GRID, 2.0, 1.2, 3.0))]}
    assert lef.pin_problems(one, gds, ["A"], tol=GRID) == []
    assert lef.pin_problems(two, gds, ["A"], tol=GRID)
    assert lef.pin_problems(one, gds, ["A"], tol=lef.PIN_TOLERANCE)          # the stated 0 um
    assert lef.pin_problems(gds, gds, ["A"], tol=lef.PIN_TOLERANCE) == []


def test_lef_pin_on_another_layer_or_with_a_rectangle_more_fails():
    gds = {"A": [("Metal2", (1.0, 2.0, 1.2, 3.0))]}
    assert lef.pin_problems({"A": [("Metal3", (1.0, 2.0, 1.2, 3.0))]}, gds, ["A"])
    assert lef.pin_problems({"A": gds["A"] + [("Metal2", (5.0, 2.0, 5.2, 3.0))]}, gds, ["A"])


def test_lef_missing_a_pin_fails_naming_it():
    text = lef.path("cml_buf_x1").read_text()
    start = text.index("  PIN A_N\n")
    cut = text[:start] + text[text.index("  END A_N\n", start) + len("  END A_N\n"):]
    probs = lef.check_pins("cml_buf_x1", cut)
    assert probs == ["cml_buf_x1.A_N: no pin in the LEF"], probs


def test_a_pin_the_cell_states_but_neither_view_has_fails():
    gds = {"A": [("Metal2", (1.0, 2.0, 1.2, 3.0))]}
    probs = lef.pin_problems(gds, gds, ["A", "B"], cell="c")
    assert probs == ["c.B: no pin shape in the GDS", "c.B: no pin in the LEF"]


# Deliberate test damage: each garbled LEF must make lef.check_pins raise CannotJudge.
@pytest.mark.parametrize("garble", [
    lambda t: "",                                                        # empty
    lambda t: "VERSION 5.8 ;\nEND LIBRARY\n",                            # no PIN at all
    lambda t: re.sub(r"(RECT [-0-9.]+ [-0-9.]+ [-0-9.]+) [-0-9.]+ ;", r"\1 ;", t, count=1),   # three numbers
    lambda t: re.sub(r"RECT [-0-9.]+", "RECT x0.1", t, count=1),          # not a number
    lambda t: t[:t.index("  END A_P\n")],                                # PIN never closed
    lambda t: t.replace("      LAYER Metal", "      LYR Metal", 1),       # RECT before any LAYER
], ids=["empty", "no_pin", "three_numbers", "not_a_number", "unclosed_pin", "rect_without_layer"])
def test_an_empty_or_garbled_lef_cannot_be_judged(garble):
    text = lef.path("cml_buf_x1").read_text()
    with pytest.raises(CannotJudge):
        lef.check_pins("cml_buf_x1", garble(text))


def test_a_missing_lef_file_cannot_be_judged(tmp_path, monkeypatch):
    monkeypatch.setattr(lef, "LEF", tmp_path)
    with pytest.raises(CannotJudge):
        lef.check_pins("cml_buf_x1")


# --- committed equals regenerated (docs/spec.md section 6, views.compare_rel / _abs) ------------
def _line(v: float) -> str:
    return f'          values ("{v!r}, 2.5");'


def _agree(u: float, v: float) -> bool:
    return textcmp.differences(_line(u), _line(v)) == []


def test_a_large_number_moved_by_exactly_rel_passes_and_by_a_hair_more_fails():
    big = 10 * textcmp.ABS / textcmp.REL            # the relative term is the larger one here
    rel, past = textcmp.REL, textcmp.REL * (1 + HAIR)
    for u in (big, -big):
        # |u - v| = REL x max(|u|, |v|): v the larger (u / (1 - REL)) or the smaller (u (1 - REL))
        for at, beyond in ((u / (1 - rel), u / (1 - past)), (u * (1 - rel), u * (1 - past))):
            assert _agree(u, at) and _agree(at, u), (u, at)
            assert not _agree(u, beyond) and not _agree(beyond, u), (u, beyond)


def test_a_number_near_zero_moved_by_exactly_abs_passes_and_by_a_hair_more_fails():
    small = textcmp.ABS / textcmp.REL / 4           # the absolute term is the larger one here
    for u in (small, 0.0, -small):
        for sign in (1, -1):
            assert _agree(u, u + sign * textcmp.ABS), u
            assert not _agree(u, u + sign * textcmp.ABS * (1 + HAIR)), u
    assert _agree(textcmp.ABS / 2, -textcmp.ABS / 2)          # across zero


def test_the_number_comparison_itself_at_both_terms():
    assert textcmp.numbers_agree(1000.0, 999.0) and not textcmp.numbers_agree(1000.0, 998.999)
    assert textcmp.numbers_agree(0.5, 0.501) and not textcmp.numbers_agree(0.5, 0.5011)


TEXT = "library (x) {\n  a : 1.5;\n\n  b : 2.25;\n}\n"


@pytest.mark.parametrize("fresh", [
    TEXT.replace("  b : 2.25;\n", ""),                         # a line removed
    TEXT.replace("  b :", "  c : 3;\n  b :"),                  # a line added
    TEXT + "\n",                                               # a blank line added at the end
    TEXT.replace("\n\n", "\n"),                                # a blank line removed
    TEXT.replace("a : 1.5", "a : 1.5 "),                       # a character outside numbers
    TEXT.replace("a : 1.5", "a : 1.5, 1.5"),                   # a number more
], ids=["line_removed", "line_added", "blank_line_added_at_end", "blank_line_removed", "text_changed",
        "number_added"])
def test_a_line_or_character_added_or_removed_is_a_difference(fresh):
    assert textcmp.differences(TEXT, TEXT) == []
    assert textcmp.differences(TEXT, fresh)
    assert textcmp.differences(fresh, TEXT)


@pytest.mark.parametrize("committed,fresh", [(TEXT, ""), (TEXT, "\n \n"), (TEXT, None), ("", TEXT), ("", "")],
                         ids=["regenerated_empty", "regenerated_blank", "regenerated_missing", "committed_empty",
                              "both_empty"])
def test_an_empty_text_cannot_be_compared(committed, fresh):
    with pytest.raises(CannotJudge):
        textcmp.differences(committed, fresh)


# --- a Liberty cell block (libcheck.cell_block, read by liborder) ------------------------------
@pytest.fixture(scope="module")
def typ27():
    return (paths.ROOT / "views" / "lib" / f"{liberty.lib_name('typ', 27.0)}.lib").read_text()


def test_a_liberty_cell_whose_braces_never_close_cannot_be_read(typ27):
    name = "cml_buf_x1"
    block = libcheck.cell_block(typ27, name)          # from after the cell's `{` to its closing `}`
    assert block.count("}") == block.count("{") + 1 and "area :" in block
    with pytest.raises(CannotJudge):
        libcheck.cell_block(typ27[:typ27.index(f"cell ({name})") + 200], name)


# --- the Liberty writer: an incomplete record is refused; leakage = max -----------------------
def _table(base: float) -> list:
    return [[round(base + 10 * i + j, 3) for j in range(len(design.NLDM_LOADS_FF))]
            for i in range(len(design.NLDM_SLEWS_PS))]


ALL_TABLES = liberty.EDGE_TABLES + liberty.N_TABLES
RISING = ("cell_rise", "rise_transition", "n_fall_transition")       # what a rising Z_P edge carries
FALLING = ("cell_fall", "fall_transition", "n_rise_transition")


def _arc(x, sense="positive", tables=ALL_TABLES, base=10.0):
    a = {"from": x, "to": "Z", "sense": sense, "index_1": list(design.NLDM_SLEWS_PS),
         "index_2": list(design.NLDM_LOADS_FF)}
    for k, t in enumerate(ALL_TABLES):
        a[t] = _table(base + k) if t in tables else [[None] * 3 for _ in range(3)]
    return a


def _record(name="cml_buf_x1"):
    rec = {"cell": name, "tail_uA": 400.0, "tail_uA_max": 410.0, "vdd_uA": 100.0, "vdd_uA_max": 120.0,
           "setup_ps": 3.0, "hold_ps": -2.0,
           "pins_fF": {**{f"{x}_{p}": 5.0 for x in ("A", "B", "D", "CK") for p in "PN"}, "A": 19.0}}
    if name == "cml_latch_x1":
        rec["arcs"] = [_arc("D"), _arc("CK", "positive", RISING), _arc("CK", "negative", FALLING)]
    elif name == "cml_div2_x1":
        rec["arcs"] = [_arc("CK", "positive", RISING), _arc("CK", "negative", FALLING)]
    else:
        rec["arcs"] = [_arc("A")]
    return rec


def _leakage_line(text: str) -> float:
    return float(re.search(r"cell_leakage_power : ([0-9.e+-]+);", text).group(1))


@pytest.mark.parametrize("name", ["cml_buf_x1", "cml_latch_x1", "cml_div2_x1", "cml2cmos_x1", "cmos2cml_x1"])
def test_a_complete_synthetic_record_is_written(name):
    text = "\n".join(liberty.cell_text(name, _record(name)))
    assert f"cell ({name})" in text and "values (" in text


def test_a_cmos_input_is_one_pin_on_vdd_with_its_own_template():
    """cmos2cml_x1: pin A single-ended, related to VDD, its capacitance; Z_P = A, Z_N its
    complement, each with one arc from A (no A_N); the CMOS-input template only in a library that
    holds such a cell; a record without A's capacitance is refused."""
    name = "cmos2cml_x1"
    text = "\n".join(liberty.cell_text(name, _record(name)))
    a = re.search(r"pin \(A\) \{(.*?)\n    \}", text, re.S).group(1)
    assert "direction : input;" in a and "related_power_pin : VDD;" in a and "capacitance : 19;" in a
    assert "A_P" not in text and "A_N" not in text
    assert 'function : "A";' in text and 'function : "!(A)";' in text
    assert text.count('related_pin : "A";') == 2 and text.count(f"({liberty.CMOS_IN_TEMPLATE})") == 8
    assert re.search(r'pin \(Z_N\) \{.*?timing_sense : negative_unate;', text, re.S)
    with_cell = liberty.library_text("typ", 27.0, {name: _record(name)})
    without = liberty.library_text("typ", 27.0, {"cml_buf_x1": _record()})
    assert f"lu_table_template ({liberty.CMOS_IN_TEMPLATE})" in with_cell
    assert liberty.CMOS_IN_TEMPLATE not in without
    rec = _record(name)
    del rec["pins_fF"]["A"]
    with pytest.raises(liberty.IncompleteRecord, match="pins_fF"):
        liberty.cell_text(name, rec)


def test_leakage_is_vcc_times_the_largest_current_not_the_mean():
    text = "\n".join(liberty.cell_text("cml_buf_x1", _record()))
    assert _leakage_line(text) == float(liberty._n(tech.VCC * 410.0e-3))
    text = "\n".join(liberty.cell_text("cml2cmos_x1", _record("cml2cmos_x1")))
    assert _leakage_line(text) == float(liberty._n(tech.VCC * 410.0e-3 + tech.VDD * 120.0e-3))


@pytest.mark.parametrize("name,field", [("cml_buf_x1", "tail_uA_max"), ("cml2cmos_x1", "tail_uA_max"),
                                        ("cml2cmos_x1", "vdd_uA_max")])
def test_a_record_without_the_largest_current_is_refused(name, field):
    rec = _record(name)
    del rec[field]
    with pytest.raises(liberty.IncompleteRecord, match=f"{name}.*{field}"):
        liberty.cell_text(name, rec)
    rec[field] = None
    with pytest.raises(liberty.IncompleteRecord):
        liberty.cell_text(name, rec)


@pytest.mark.parametrize("table", ALL_TABLES)
@pytest.mark.parametrize("damage", ["none_point", "nan_point", "missing", "short_row"])
def test_an_incomplete_table_is_refused_naming_cell_arc_and_table(table, damage):
    rec = _record("cml_and2_x1")
    rec["arcs"] = [_arc("A"), _arc("B")]
    a = rec["arcs"][1]
    if damage == "none_point":
        a[table][2][1] = None
    elif damage == "nan_point":
        a[table][0][2] = float("nan")
    elif damage == "missing":
        del a[table]
    else:
        a[table][1] = a[table][1][:-1]
    pin = "Z_N" if table in liberty.N_TABLES else "Z_P"          # the first pin that reads it
    with pytest.raises(liberty.IncompleteRecord, match=rf"cml_and2_x1 arc B->{pin} .*{table}"):
        liberty.cell_text("cml_and2_x1", rec)


def test_a_record_with_no_arc_from_one_input_is_refused_naming_it():
    rec = _record("cml_and2_x1")
    rec["arcs"] = [_arc("A"), _arc("B")]
    assert "cell (cml_and2_x1)" in "\n".join(liberty.cell_text("cml_and2_x1", rec))
    rec["arcs"] = [_arc("A")]
    with pytest.raises(liberty.IncompleteRecord, match="cml_and2_x1: .* from B"):
        liberty.cell_text("cml_and2_x1", rec)


@pytest.mark.parametrize("damage", ["no_pin_cap", "no_setup", "no_hold", "no_arcs", "no_ck_arc"])
def test_a_record_missing_a_field_is_refused(damage):
    rec = _record("cml_latch_x1")
    if damage == "no_pin_cap":
        del rec["pins_fF"]["D_N"]
    elif damage == "no_setup":
        del rec["setup_ps"]
    elif damage == "no_hold":
        rec["hold_ps"] = None
    elif damage == "no_arcs":
        rec["arcs"] = []
    else:
        rec["arcs"] = [a for a in rec["arcs"] if a["from"] != "CK"]
    with pytest.raises(liberty.IncompleteRecord, match="cml_latch_x1"):
        liberty.cell_text("cml_latch_x1", rec)


def test_an_incomplete_record_writes_no_file(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "LIB", tmp_path)
    good = liberty.write("typ", 27.0, {"cml_buf_x1": _record()})
    before = good.read_text()
    rec = _record()
    rec["arcs"][0]["cell_fall"][1][1] = None
    with pytest.raises(liberty.IncompleteRecord):
        liberty.write("typ", 27.0, {"cml_buf_x1": rec})
    assert good.read_text() == before and sorted(p.name for p in tmp_path.iterdir()) == [good.name]


def test_clock_arcs_merge_to_the_pointwise_largest_in_either_order():
    a, b = _arc("CK", "positive", base=10.0), _arc("CK", "negative", base=50.0)
    b["cell_rise"][0][0] = 1.0                       # one point where the first arc is the larger
    for arcs in ([a, b], [b, a]):
        m = liberty.merge_edge_arcs(arcs, "c")
        assert m["cell_rise"][0][0] == a["cell_rise"][0][0] and m["cell_rise"][2][2] == b["cell_rise"][2][2], arcs


@pytest.mark.parametrize("table", ["fall_transition", "n_rise_transition"])
def test_a_clock_arc_with_a_partial_table_or_an_edge_no_arc_carries_is_refused(table):
    a, b = _arc("CK", "positive", RISING), _arc("CK", "negative", FALLING)
    tables = liberty.edge_tables(cells.get("cml_div2_x1"))
    assert set(liberty.merge_edge_arcs([a, b], "c", tables)) == set(ALL_TABLES)
    with pytest.raises(liberty.IncompleteRecord, match=table):
        liberty.merge_edge_arcs([a, {**b, table: None}], "c", tables)
    b["cell_fall"][1][0] = None
    with pytest.raises(liberty.IncompleteRecord, match="negative arc.*cell_fall"):
        liberty.merge_edge_arcs([a, b], "c", tables)


def _pin_table(text: str, pin: str, table: str) -> str:
    """The values of `table` in the first timing group of output `pin` (Liberty text of one cell)."""
    body = re.search(r"pin \(" + pin + r"\) \{(.*?)\n    \}", text, re.S).group(1)
    return re.search(table + r" \(\w+\) \{\s*values \((.*?)\);", body, re.S).group(1)


def test_the_complementary_rail_carries_its_own_transitions_not_the_true_rails_exchanged():
    """Z_N's rise_transition is Z_N's own rising edge (n_rise_transition), its delays Z_P's
    exchanged (one differential crossing); every table distinct so a mix-up shows."""
    rec = _record()
    text = "\n".join(liberty.cell_text("cml_buf_x1", rec))
    a = rec["arcs"][0]
    row = lambda t: '"' + ", ".join(liberty._n(v) for v in t[0]) + '"'
    for pin, table, key in [("Z_N", "rise_transition", "n_rise_transition"), ("Z_N", "fall_transition", "n_fall_transition"),
                            ("Z_N", "cell_rise", "cell_fall"), ("Z_N", "cell_fall", "cell_rise"),
                            ("Z_P", "rise_transition", "rise_transition"), ("Z_P", "fall_transition", "fall_transition")]:
        assert _pin_table(text, pin, table).startswith(row(a[key])), (pin, table, key)


def test_the_bias_cell_is_written_with_its_power_and_vb_as_an_output():
    text = "\n".join(liberty.cell_text("cml_bias", {"tail_uA_max": 1850.0}))
    assert _leakage_line(text) == float(liberty._n(tech.VCC * 1850.0e-3))
    assert re.search(r"pin \(VB\) \{ direction : output;", text)
    with pytest.raises(liberty.IncompleteRecord, match="cml_bias"):
        liberty.cell_text("cml_bias", {"tail_uA": 1850.0})


# --- reductions written to a view, each in both orders -----------------------------------------
def _delay_arc(x, rise, fall):
    t = lambda v: [[None] * 3, [None, v, None], [None] * 3]          # only the grid point (1, 1)
    return {"from": x, "cell_rise": t(rise), "cell_fall": t(fall), "index_1": [5, 15, 45], "index_2": [3, 10, 40]}


def test_verilog_specify_takes_the_largest_rise_and_fall_in_either_order():
    a1, a2 = _delay_arc("A", 10.0, 40.0), _delay_arc("A", 30.0, 20.0)
    for arcs in ([a1, a2], [a2, a1]):
        assert verilog.specify_delays({"arcs": arcs + [_delay_arc("B", 99.0, 99.0)]}, "A") == (30.0, 40.0), arcs


def test_verilog_of_a_cmos_input_is_one_pin_with_its_paths_and_its_truth_table():
    """cmos2cml_x1: input A single-ended; a path from A to each output rail (Z_N's rise and fall
    exchanged); its truth table by Icarus: Z_P = A, Z_N = ~A."""
    text = verilog.module_text("cmos2cml_x1", {"arcs": [_delay_arc("A", 30.0, 20.0)]})
    assert "module cmos2cml_x1 (A, Z_P, Z_N\n" in text and "input A;" in text and "A_P" not in text
    assert "(A => Z_P) = (30.00, 20.00);" in text and "(A => Z_N) = (20.00, 30.00);" in text
    assert verilog.truth_table("cmos2cml_x1") == {(0,): {"Z_P": 0, "Z_N": 1}, (1,): {"Z_P": 1, "Z_N": 0}}


@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
def test_verilog_specify_refuses_an_input_with_an_edge_unmeasured(edge):
    a = _delay_arc("A", 10.0, 40.0)
    a[edge][1][1] = None
    with pytest.raises(ValueError, match=edge):
        verilog.specify_delays({"cell": "c", "arcs": [a]}, "A")


def test_datasheet_worst_delay_is_the_largest_in_either_order():
    a1, a2 = _delay_arc("A", 10.0, 40.0), _delay_arc("B", 45.0, 20.0)
    for arcs in ([a1, a2], [a2, a1]):
        assert datasheet.worst_delay({"arcs": arcs}) == 45.0


def test_datasheet_fo1_and_ranges_in_either_order():
    f1, f2 = {"delay_ps": 12.0}, {"delay_ps": 30.0}
    for arcs in ([f1, f2], [f2, f1]):
        assert datasheet.worst_fo1({"arcs_fo1": arcs}) == 30.0
    for vals in ([3.0, 9.0, 5.0], [9.0, 5.0, 3.0]):
        assert datasheet.span(vals) == (3.0, 9.0)


def test_kit_cell_delay_is_the_largest_table_value_in_either_order():
    def lib(first, second):
        tab = lambda k, v: (f'      {k} (t) {{ index_1 ("0.015"); index_2 ("0.01"); values ("{v}"); }}\n')
        return ('library (k) { leakage_power_unit : "1nW";\n  cell (c) {\n    area : 5;\n'
                f'    cell_leakage_power : 1;\n    pin (Y) {{ timing () {{\n{tab("cell_rise", first)}'
                f'{tab("cell_fall", second)}    }} }}\n  }}\n}}\n')
    for a, b in ((0.020, 0.050), (0.050, 0.020)):
        assert datasheet.kit_cell("c", lib(a, b))["delay_ps"] == pytest.approx(50.0)


# --- the block's SDC (docs/spec.md section 9, section 3) --------------------------------------
SDC_FILES = sorted(p for d in ("views", "tests") for p in (paths.ROOT / d).rglob("*.sdc"))


def test_committed_sdc_equals_regenerated():
    assert sdc.path() in SDC_FILES
    assert sdc.path().read_text() == sdc.sdc_text(), "run `python -m idring.views.sdc`"


@pytest.mark.parametrize("f", SDC_FILES, ids=lambda p: str(p.relative_to(paths.ROOT)))
def test_every_sdc_states_the_specification(f):
    assert sdc.problems(f.read_text(), str(f.relative_to(paths.ROOT))) == []


ROWS = [k for k, _ in sdc.commands_stated()]


def _sdc_line(key: str) -> str:
    t = dict(sdc.commands_stated())[key]
    return t.replace(sdc.VALUE, sdc._number(spec.get(key)))


@pytest.mark.parametrize("key", ROWS)
@pytest.mark.parametrize("side", [1, -1])
def test_an_sdc_with_one_value_off_fails_naming_it(key, side):
    # deliberate test damage: one value 0.001 off; sdc.problems must name its key alone
    text, line = sdc.sdc_text(), _sdc_line(key)
    off = float(spec.get(key)) + side * 0.001
    damaged = text.replace(line + "\n", line.replace(f" {sdc._number(spec.get(key))}", f" {off!r}", 1) + "\n")
    assert damaged != text
    probs = sdc.problems(damaged)
    assert len(probs) == 1 and key in probs[0], probs


@pytest.mark.parametrize("key", ROWS)
def test_an_sdc_missing_a_command_or_stating_it_twice_fails(key):
    text, line = sdc.sdc_text(), _sdc_line(key) + "\n"
    assert sdc.problems(text.replace(line, "")) == [f"SDC: no command for {key} (docs/spec.md)"]
    assert len(sdc.problems(text + line)) == 1


@pytest.mark.parametrize("extra", ["set_load 10 [get_ports Q_P]", "set_false_path -from [all_inputs]",
                                   "create_clock -name CK -period 100 [get_ports CK_N]"])
def test_an_sdc_command_the_specification_does_not_state_fails(extra):
    assert sdc.problems(sdc.sdc_text() + extra + "\n")


# Deliberate test damage: each garbled SDC must make sdc.problems raise CannotJudge.
@pytest.mark.parametrize("garble", [
    lambda t: "", lambda t: "# only a comment\n",
    lambda t: t.replace("[all_outputs]", "[all_outputs", 1),
    lambda t: t.replace("set_load 10", "set_load ten"),
    lambda t: t + "set_load 10 \\\n",
], ids=["empty", "comment_only", "unclosed_bracket", "not_a_number", "ends_in_continuation"])
def test_an_empty_or_garbled_sdc_cannot_be_judged(garble):
    with pytest.raises(CannotJudge):
        sdc.problems(garble(sdc.sdc_text()))


def test_the_sdc_reader_joins_continued_lines_and_splits_on_semicolons():
    text = sdc.sdc_text().replace("set_load 10 [all_outputs]\n", "set_load \\\n  10 [all_outputs]; # c\n")
    assert sdc.problems(text) == []


def test_opensta_reads_the_committed_sdc_on_a_two_cell_block(tmp_path):
    """OpenSTA reads every command (a misspelt one is an Error line, exit code 0 all the same)."""
    (tmp_path / "blk.v").write_text(
        f"module {sdc.BLOCK} (CK_P, CK_N, D_P, D_N, Q_P, Q_N);\n  input CK_P, CK_N, D_P, D_N;\n"
        "  output Q_P, Q_N;\n  wire m_p, m_n;\n"
        "  cml_latch_x1 u1 (.CK_P(CK_P), .CK_N(CK_N), .D_P(D_P), .D_N(D_N), .Q_P(m_p), .Q_N(m_n));\n"
        "  cml_buf_x1 u2 (.A_P(m_p), .A_N(m_n), .Z_P(Q_P), .Z_N(Q_N));\nendmodule\n")
    lib = paths.ROOT / "views" / "lib" / f"{liberty.lib_name('typ', 27.0)}.lib"

    def run(sdc_file):
        (tmp_path / "run.tcl").write_text(f"read_liberty {lib}\nread_verilog {tmp_path / 'blk.v'}\n"
                                          f"link_design {sdc.BLOCK}\nread_sdc {sdc_file}\nreport_checks\n")
        p = subprocess.run([shutil.which("sta"), "-no_init", "-exit", str(tmp_path / "run.tcl")],
                           capture_output=True, text=True)
        return p.returncode, p.stdout + p.stderr
    rc, out = run(sdc.path())
    assert rc == 0 and not re.search(r"Error|Warning", out) and "slack (MET)" in out, out[-2000:]
    bad = tmp_path / "bad.sdc"                  # deliberate test damage: OpenSTA must report an Error
    bad.write_text(sdc.sdc_text().replace("all_inputs -no_clocks", "all_inputz"))
    assert "Error" in run(bad)[1]


# --- Liberty headers (docs/spec.md sections 1, 3, 6.1) -------------------------------------------
LIBS = sorted((paths.ROOT / "views" / "lib").glob("*.lib"))


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_every_committed_liberty_header_states_the_specification(lib):
    assert libcheck.header_problems(lib.read_text(), lib.name) == []


def test_the_writers_header_states_the_specification():
    assert libcheck.header_problems(liberty.library_text("typ", 27.0, {})) == []


def _attr_line(attr: str, value) -> str:
    if attr.startswith("voltage_map "):
        return f"  voltage_map ({attr.split()[1]}, {value});"
    return f"  {attr} : {value};"


def _committed_value(text: str, attr: str) -> str:
    return libcheck.header_attributes_read(text)[attr][0]


@pytest.mark.parametrize("attr", sorted(libcheck.header_stated()))
def test_a_liberty_copy_with_one_header_value_changed_fails_naming_it(typ27, attr):
    # deliberate test damage: one attribute changed, removed or doubled; header_problems must name it
    old = _committed_value(typ27, attr)
    line = _attr_line(attr, old)
    assert typ27.count(line) == 1, line
    for new in (float(old) + 1, float(old) - 0.5):
        probs = libcheck.header_problems(typ27.replace(line, _attr_line(attr, f"{new:g}")))
        assert len(probs) == 1 and attr in probs[0], probs
    probs = libcheck.header_problems(typ27.replace(line + "\n", ""))
    assert len(probs) == 1 and "missing" in probs[0], probs
    probs = libcheck.header_problems(typ27.replace(line, line + "\n" + line))
    assert len(probs) == 1 and "2 times" in probs[0], probs


def test_a_threshold_inside_a_cell_does_not_count_for_the_library(typ27):
    line = "  input_threshold_pct_rise : 50;\n"
    moved = typ27.replace(line, "").replace("  cell (cml_buf_x1) {\n", "  cell (cml_buf_x1) {\n" + line)
    assert libcheck.header_problems(moved) == [
        "Liberty: input_threshold_pct_rise missing (docs/spec.md liberty.input_threshold_pct = 50)"]


# Deliberate test damage: each garbled Liberty must make libcheck.header_problems raise CannotJudge.
@pytest.mark.parametrize("garble", [lambda t: "", lambda t: t.replace("library (", "libary ("),
                                    lambda t: t.replace("input_threshold_pct_rise : 50", "input_threshold_pct_rise : fifty")],
                         ids=["empty", "no_library_group", "not_a_number"])
def test_an_empty_or_garbled_liberty_header_cannot_be_judged(typ27, garble):
    with pytest.raises(CannotJudge):
        libcheck.header_problems(garble(typ27))


# --- the order of a rail's edges (views/liborder.py) ---------------------------------------------
def _cell_with_transitions(name, rise, fall, pin="Z_N"):
    """A synthetic Liberty cell whose one output timing group carries these transition tables."""
    row = lambda t: ", ".join('"' + ", ".join(f"{v:g}" for v in r) + '"' for r in t)
    return "\n".join([f"library (x) {{", f"  cell ({name}) {{", f"    pin ({pin}) {{", "      direction : output;",
                      "      timing () {", '        related_pin : "A_P";',
                      f"        rise_transition (idring_3x3) {{\n          values ({row(rise)});\n        }}",
                      f"        fall_transition (idring_3x3) {{\n          values ({row(fall)});\n        }}",
                      "      }", "    }", "  }", "}"])


SLOW, FAST = [[20.0, 25.0, 40.0]] * 3, [[10.0, 15.0, 30.0]] * 3


@pytest.mark.parametrize("i,j", [(0, 0), (1, 2), (2, 1)])
def test_a_cml_rail_rising_faster_than_it_falls_at_one_point_is_caught(i, j):
    from idring.views import liborder
    assert liborder.problems(_cell_with_transitions("cml_buf_x1", SLOW, FAST), ["cml_buf_x1"]) == []
    rise = [list(r) for r in SLOW]
    rise[i][j] = FAST[i][j] - 0.01                     # one point a hair faster than its fall
    probs = liborder.problems(_cell_with_transitions("cml_buf_x1", rise, FAST), ["cml_buf_x1"])
    assert len(probs) == 1 and f"({i}, {j})" in probs[0]
    equal = [list(r) for r in SLOW]
    equal[i][j] = FAST[i][j]                           # equal edges: not faster, passes
    assert liborder.problems(_cell_with_transitions("cml_buf_x1", equal, FAST), ["cml_buf_x1"]) == []


def test_an_ecl_rail_is_judged_with_the_fastest_input_into_the_largest_load():
    from idring.views import liborder
    rise, fall = [[8.0, 9.0, 12.0]] * 3, [[7.0, 11.0, 33.0]] * 3      # as ecl_buf_x1 typ 27 C
    assert liborder.problems(_cell_with_transitions("ecl_buf_x1", rise, fall), ["ecl_buf_x1"]) == []
    assert liborder.problems(_cell_with_transitions("ecl_buf_x1", fall, rise), ["ecl_buf_x1"])     # exchanged
    late = [list(r) for r in rise]
    late[2][2] = fall[2][2] + 1.0          # a slow input's edges, either way: not judged
    assert liborder.problems(_cell_with_transitions("ecl_buf_x1", late, fall), ["ecl_buf_x1"]) == []
    equal = [list(r) for r in rise]
    equal[0][2] = fall[0][2]               # the judged point: equal passes, a hair slower rise fails
    assert liborder.problems(_cell_with_transitions("ecl_buf_x1", equal, fall), ["ecl_buf_x1"]) == []
    equal[0][2] = fall[0][2] + 0.01
    assert liborder.problems(_cell_with_transitions("ecl_buf_x1", equal, fall), ["ecl_buf_x1"])


def test_the_edge_order_check_cannot_judge_a_missing_cell_or_table():
    from idring.views import liborder
    text = _cell_with_transitions("cml_buf_x1", SLOW, FAST)
    with pytest.raises(CannotJudge):
        liborder.problems(text, ["cml_and2_x1"])
    with pytest.raises(CannotJudge):
        liborder.problems(text.replace("fall_transition", "fall_trans"), ["cml_buf_x1"])
    with pytest.raises(CannotJudge):
        liborder.problems(text.replace("25", "2.5.1"), ["cml_buf_x1"])


def _ports(text: str, name: str, powered: bool) -> list:
    """The port list of module `name` as the preprocessor leaves it, with or without
    USE_POWER_PINS (the `ifdef lines kept or dropped)."""
    head = text[text.index(f"module {name} ("):]
    head = head[len(f"module {name} ("):head.index(");")]
    keep, out = True, []
    for ln in head.splitlines():
        s = ln.strip()
        if s.startswith("`ifdef"):
            keep = powered
        elif s.startswith("`endif"):
            keep = True
        elif keep:
            out.append(s)
    return [x.strip() for x in " ".join(out).split(",") if x.strip()]


@pytest.mark.parametrize("name", [n for n in cells.names() if verilog.path(n).exists()])
def test_verilog_ports_are_the_cells_pin_order_with_and_without_power_pins(name, tmp_path):
    """The committed model: without USE_POWER_PINS its signal pins, with it every pin of the
    cell's one order (CellSpec.pins: VB, VCC, VEE and the cell's own supplies after the signals),
    so a powered netlist connecting by position meets the schematic's .SUBCKT order; both
    forms compile (Icarus)."""
    import shutil
    import subprocess
    s = cells.get(name)
    text = verilog.path(name).read_text()
    assert _ports(text, name, False) == s.signal_pins
    assert _ports(text, name, True) == s.pins
    iv = shutil.which("iverilog")
    assert iv, "iverilog is not on PATH"
    for flags in ([], ["-DUSE_POWER_PINS"]):
        r = subprocess.run([iv, *flags, "-o", str(tmp_path / "m.vvp"), str(verilog.path(name))],
                           capture_output=True, text=True)
        assert r.returncode == 0, (flags, r.stderr)


def test_the_port_reader_tells_a_reordered_rail():
    """The reader above is shown to catch VCC and VEE exchanged in a powered header."""
    text = verilog.module_text("cml_buf_x1")
    assert _ports(text, "cml_buf_x1", True) == cells.get("cml_buf_x1").pins
    bad = text.replace("  , VB, VCC, VEE\n", "  , VB, VEE, VCC\n")
    assert bad != text and _ports(bad, "cml_buf_x1", True) != cells.get("cml_buf_x1").pins
