"""docs/spec.md against the code: every constant that carries a stated value reads it from the
specification, the template's kit rule values are the kit deck's, and the reader of the
document refuses a garbled or missing one. (The Liberty headers and every SDC file are compared
with the specification in tests/test_edges_views.py; unmet's "stated in" column in
tests/test_edges_unmet.py.)"""
import json
import math

import pytest

from idring import design, kit, spec, tech


# --- the reader ------------------------------------------------------------------------------
GOOD = """# x
| key | value | unit | what | why |
|---|---|---|---|---|
| a.b | 1.5 | V | a | b |
| a.list | -40, 27 | C | | |
| a.word | typ, slow | | | |
| a.bar | 1 | um | \\|x\\| at most | |

| corner | npn13G2 | rppd/rsil | MOS | extraction |
|---|---|---|---|---|
| typ | hbt_typ | res_typ | mos_tt | one |
"""


def test_the_reader_takes_numbers_lists_words_and_escaped_bars():
    v, u, c = spec.parse(GOOD)
    assert v == {"a.b": 1.5, "a.list": (-40, 27), "a.word": ("typ", "slow"), "a.bar": 1}
    assert u["a.b"] == "V" and c["typ"]["npn13G2"] == "hbt_typ"


@pytest.mark.parametrize("damage", [
    ("| a.b | 1.5 | V | a | b |\n", "| a.b | 1.5 | V | a | b |\n| a.b | 2 | V | a | b |\n"),   # stated twice
    ("| a.b | 1.5 | V | a | b |", "| a.b | | V | a | b |"),                                   # no value
    ("| a.b | 1.5 | V | a | b |", "| A B | 1.5 | V | a | b |"),                                # not a key
    ("| a.b | 1.5 | V | a | b |", "| a.b | 1.5 | V | a |"),                                    # a cell short
    ("| a.list | -40, 27 |", "| a.list | -40, warm |"),                                        # numbers and words
])
def test_a_garbled_specification_is_refused(damage):
    with pytest.raises(spec.SpecError):
        spec.parse(GOOD.replace(*damage))


def test_a_missing_specification_or_one_without_tables_is_refused(tmp_path):
    with pytest.raises(spec.SpecError):
        spec.load(tmp_path / "spec.md")
    (tmp_path / "spec.md").write_text("# spec\n\nprose only\n")
    with pytest.raises(spec.SpecError):
        spec.load(tmp_path / "spec.md")


def test_a_key_the_document_does_not_state_is_an_error():
    with pytest.raises(spec.SpecError):
        spec.get("no.such_key")
    with pytest.raises(spec.SpecError):
        spec.corner_sections("nokit")


# --- the code reads the document -------------------------------------------------------------
def _code_values():
    from idring import unmet
    from idring.charact import ngspice, rctarget, report, ring
    from idring.place import router
    from idring.views import textcmp
    from conftest import CORNERS, TEMPS
    return [
        ("supply.vcc", tech.VCC), ("supply.vee", tech.VEE), ("supply.vdd", tech.VDD),
        ("swing.design", design.SWING), ("swing.band_vt", design.BAND_VT),
        ("conditions.input_slew", design.SLEW_PS), ("conditions.fanout", design.FANOUT),
        ("conditions.nldm_slews", design.NLDM_SLEWS_PS), ("conditions.nldm_loads", design.NLDM_LOADS_FF),
        ("conditions.nldm_loads_cmos", design.NLDM_LOADS_CMOS_FF),
        ("conditions.input_slew_cmos", design.SLEW_CMOS_PS), ("conditions.nldm_slews_cmos", design.NLDM_SLEWS_CMOS_PS),
        ("conditions.ci_corners", CORNERS), ("conditions.ci_temps", TEMPS),
        ("conditions.ci_corners", report.CI_CORNERS), ("conditions.ci_temps", report.CI_TEMPS),
        ("conditions.library_corners", report.LIBRARY_CORNERS), ("conditions.library_temps", report.LIBRARY_TEMPS),
        ("conditions.hot_corners", report.HOT_CORNERS), ("conditions.hot_temps", report.HOT_TEMPS),
        ("vce.max", report.VCE_MAX), ("ring.margin", ring.MARGIN), ("ring.stages", ring.STAGES),
        ("bias.max_spread", design.BIAS_MAX_SPREAD), ("bias.gates_per_cell", design.BIAS_GATES_PER_CELL),
        ("views.compare_rel", textcmp.REL), ("views.compare_abs", textcmp.ABS),
        ("rc.area_growth", rctarget.AREA_GROWTH), ("rc.delay_growth", rctarget.DELAY_GROWTH),
        ("place.pair_spacing", router.PAIR_SPACING / 1000), ("place.length_tolerance", router.LENGTH_TOLERANCE / 1000),
        ("ci.cores", unmet.CI_CORES),
    ] + [(None, (c, ngspice.CORNERS[c], spec.corner_sections(c))) for c in spec.CORNERS]


def _same(a, b) -> bool:
    if isinstance(a, (tuple, list)) or isinstance(b, (tuple, list)):
        a = list(a) if isinstance(a, (tuple, list)) else [a]
        b = list(b) if isinstance(b, (tuple, list)) else [b]
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, str) or isinstance(b, str):
        return a == b
    return math.isclose(float(a), float(b), rel_tol=1e-12, abs_tol=1e-12)


@pytest.mark.parametrize("key,value", _code_values(), ids=lambda x: str(x)[:40])
def test_every_constant_that_carries_a_stated_value_equals_the_specification(key, value):
    if key is None:                                    # the corner table: .lib sections per corner
        corner, code, doc = value
        assert tuple(code) == tuple(doc), corner
        return
    assert _same(spec.get(key), value), f"{key}: code {value!r}, docs/spec.md {spec.get(key)!r}"


def test_the_comparison_tells_a_changed_value():
    assert not _same((6.0, 12.0), (6.0, 12.5)) and not _same(1.6, 1.59) and not _same(["typ"], ["typ", "slow"])
    assert _same((6, 12), [6.0, 12.0])


def test_the_derived_band_in_mv_is_what_the_document_prints():
    text = spec.DOC.read_text()
    for t in (-40, 27, 125, 150):
        lo, hi = design.band_mv(t)
        assert f"{t} C {lo}-{hi}" in text.replace("\n", " "), (t, lo, hi)


def test_every_corner_the_conditions_name_has_its_sections():
    for key in ("conditions.ci_corners", "conditions.library_corners", "conditions.hot_corners"):
        for c in spec.words(key):
            assert len(spec.corner_sections(c)) == 3


# --- the template's rule values are the kit's ------------------------------------------------
# tech.Rules field -> the kit's rule name in run_drc.py's rule values (sg13g2_tech_default.json)
KIT_RULE = {"cont": "Cnt_a", "cont_space": "Cnt_b", "cont_activ_enc": "Cnt_c", "m1_width": "M1_a",
            "m1_space": "M1_b", "m1_cont_enc": "M1_c1", "mx_width": "Mn_a", "mx_space": "Mn_b",
            "via": "V1_a", "via_space": "V1_b", "via_enc": "V1_c1", "psd_activ_enc": "pSD_c1",
            "activ_space": "Act_b", "psd_space": "pSD_b"}
# Via1..Via4 share one value each in tech.Rules (the kit states Via1 and Vn = Via2..Via4 apart);
# Metal2..Metal5 are the kit's Mn rules
SAME_AS = {"via": ("Vn_a",), "via_space": ("Vn_b",), "via_enc": ("Vn_c1",)}


def kit_rules() -> dict:
    p = kit.kit_path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    return json.loads(p.read_text())["drc_rules"]


def rule_differences(rules, kit_values: dict) -> list:
    out = []
    for f, k in KIT_RULE.items():
        for name in (k, *SAME_AS.get(f, ())):
            if name not in kit_values:
                out.append(f"{f}: the kit deck has no {name}")
            elif not math.isclose(getattr(rules, f), float(kit_values[name]), abs_tol=1e-9):
                out.append(f"{f} = {getattr(rules, f)} but the kit's {name} = {kit_values[name]}")
    return out


def test_every_rule_value_the_template_draws_to_is_the_kit_decks():
    import dataclasses
    assert set(KIT_RULE) == {f.name for f in dataclasses.fields(tech.Rules)}, "a tech.Rules field with no kit rule"
    assert rule_differences(tech.RULES, kit_rules()) == []
    assert math.isclose(tech.MFG_GRID, float(kit_rules()["grid"]))


def test_a_rule_value_off_by_one_grid_step_or_a_rule_missing_is_told():
    import dataclasses
    bad = dataclasses.replace(tech.RULES, m1_space=tech.RULES.m1_space - tech.MFG_GRID)
    assert any("m1_space" in d for d in rule_differences(bad, kit_rules()))
    k = dict(kit_rules())
    del k["V1_b"]
    assert any("no V1_b" in d for d in rule_differences(tech.RULES, k))
