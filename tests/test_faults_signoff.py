"""The sign-off's checks on damaged copies made here (tests/faults/damage_layout.py), each one
the product's own check as `idring signoff` runs it: the kit's DRC of a small sheet judged by
the sign-off's attribution and verdict (sheet.build, drc.run_drc, sheet.attribute,
run.sheet_checks), and the kit's LVS judged by the product's verdict (lvs.run_lvs: the lvsdb's
status, devices and port pairs, and each schematic's .SUBCKT line against the cell definition's
pin order). docs/faults.md lists every fault here, the function that plants it and the check
that rejects it; each test records its verdict (tests/faults/record.py).

The kit runs of this module (one DRC of the sheet, a dozen LVS runs of a few seconds each) start
together in the module's fixture and share the cores through idring.runs' slots.
"""
import re
from pathlib import Path

import pytest

from faults import damage_layout as damage, record
from idring import cells, kit as idkit, runs, spec, tech
from idring.cells import build as cbuild
from idring.signoff import cuts, drc, lvs, run, sheet

BUF, AND2, AOI = "cml_buf_x1", "cml_and2_x1", "cml_aoi21_x1"
STEP = tech.MFG_GRID
LVS_TOLERANCE = spec.get("lvs.tolerance")        # docs/spec.md section 6
M1_FAULT = f"{BUF}_m1_spacing"
# the sheet: the damaged copy between two clean cells, whose layouts are also the ones the
# schematic-only LVS faults below are run against (so their DRC is shown clean in the same run)
SHEET = (BUF, M1_FAULT, AND2)
LVS_VERDICT = "kit LVS and its verdict (idring.signoff.lvs.run_lvs)"
DRC_VERDICT = "kit DRC of a sheet, attributed (idring.signoff: drc.run_drc, sheet.attribute, run.sheet_checks)"


def _value(cell: str, device: str, param: str) -> float:
    """A device parameter of the committed schematic (lengths in um, Nx a count)."""
    (line,) = [t for t in cells.get(cell).subckt()[1] if t[0] == device]
    raw = dict(x.split("=") for x in line if "=" in x)[param]
    return float(raw.rstrip("u"))


def _one_step_off(cell: str, device: str, param: str) -> str:
    """The parameter one step past the schematic's value, as a CDL writes it: one 0.005 um
    manufacturing-grid step for a length, one more finger for Nx."""
    v = _value(cell, device, param)
    return str(int(v) + 1) if param == "Nx" else f"{round(v + STEP, 6):g}u"


# fault -> (cell, device, parameter): each one step past the value of the schematic and layout
PARAMETER_FAULTS = {
    "rppd_w_one_step": (BUF, "RE", "w"),
    "rppd_l_one_step": (BUF, "RE", "l"),
    "npn_le_one_step": (BUF, "QT", "le"),
    "npn_we_one_step": (BUF, "QT", "we"),
    "npn_nx_plus_one": (BUF, "QT", "Nx"),
}
VB_FAULTS = {"vb_via_removed_buf": BUF, "vb_via_removed_and2": AND2}


def _plant(d: Path) -> dict:
    """{job: (gds, cdl, top)} of every LVS run of this module, the damaged copies written in
    `d` (in this thread: KLayout layouts are built before the runs start)."""
    gds = {n: cbuild.gds_path(n) for n in (BUF, AND2, AOI)}
    sch = {n: cells.get(n).schematic for n in (BUF, AND2, AOI)}
    jobs = {}
    jobs["swapped_inputs"] = (gds[BUF], damage.inputs_swapped(BUF, d / "swapped_inputs.cdl"), BUF)
    for fault, cell in VB_FAULTS.items():
        jobs[fault] = (damage.vb_via_removed(cell, d / f"{fault}.gds"), sch[cell], cell)
    head_gds, _ = damage.head_cuts_removed(BUF, d / "head_cuts_removed.gds")
    jobs["head_cuts_removed"] = (head_gds, sch[BUF], BUF)
    jobs["aoi21_a1_b1_labels_swapped"] = (damage.pin_labels_swapped(AOI, "A1", "B1", d / "aoi_labels.gds"),
                                         sch[AOI], AOI)
    jobs["aoi21_inner_node_cut"] = (damage.inner_node_cut(AOI, "QA2t", "QA2f", d / "aoi_cut.gds"), sch[AOI], AOI)
    for fault, (cell, device, param) in PARAMETER_FAULTS.items():
        cdl = damage.device_parameter(cell, device, param, _one_step_off(cell, device, param), d / f"{fault}.cdl")
        jobs[fault] = (gds[cell], cdl, cell)
    jobs["subckt_pins_swapped"] = (gds[AND2], damage.header_pins_swapped(AND2, "A_P", "B_P", d / "header.cdl"), AND2)
    return jobs


def _sheet_run(members: list, d: Path) -> dict:
    """The sign-off's DRC path on a sheet: {"found": attribution, "checks": {member: verdict}}."""
    sh = sheet.build(members)
    r = drc.run_drc(sheet.write(sh, d / f"{sheet.TOP}.gds"), sheet.TOP, d / "drc", mode="flat")
    found = sheet.attribute(r.lyrdbs, sh)
    return {"found": found, "checks": {c["target"]: c for c in run.sheet_checks(found, r.seconds)},
            "seconds": r.seconds}


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """{job: future} of every kit run of this module, all submitted at once (each waits for a
    core slot in the product's own run functions)."""
    d = tmp_path_factory.mktemp("faults_signoff")
    jobs = _plant(d)
    members = [(BUF, cbuild.read(BUF), BUF), (M1_FAULT, damage.m1_spacing(BUF), BUF), (AND2, cbuild.read(AND2), AND2)]
    with runs.Pool(max_workers=len(jobs) + 1) as ex:
        futs = {k: ex.submit(lvs.run_lvs, g, c, top, d / "lvs" / k) for k, (g, c, top) in jobs.items()}
        futs["sheet"] = ex.submit(_sheet_run, members, d / "sheet")
        for f in futs.values():
            f.exception()                # wait for all; each test reads its own result or error
    return futs


def _detail(r: lvs.LvsResult) -> str:
    return f"{r.status}, devices {r.layout_devices}/{r.schematic_devices}; " + ("; ".join(r.problems) or "match")


def _drc_clean(kit, cell: str) -> bool:
    """The layout of `cell` is clean in this module's sheet run (the same built GDS)."""
    return kit["sheet"].result()["checks"][cell]["ok"]


# ------------------------------------------------------------------------------------- DRC
def test_drc_rejects_m1_spacing_on_the_damaged_member_alone(kit):
    """A Metal1 square one manufacturing-grid step short of M1.b (0.175 um where the kit asks
    0.18), on a copy of cml_buf_x1 between two clean cells on one sheet: its M1.b items land
    on it, none on its neighbours or between them; the sign-off's verdict fails it alone.
    Both sides of M1.b and V1.b: tests/test_edges_signoff.py."""
    s = kit["sheet"].result()
    found, checks = s["found"], s["checks"]
    assert found[M1_FAULT].get("M1.b", 0) > 0, found
    assert found[BUF] == {} and found[AND2] == {} and found[sheet.BETWEEN] == {}, found
    assert checks[BUF]["ok"] and checks[AND2]["ok"] and checks[sheet.BETWEEN]["ok"], checks
    bad = checks[M1_FAULT]
    assert record.rejected("m1_spacing", DRC_VERDICT, not bad["ok"] and "M1.b" in bad["detail"],
                           f"{bad['detail']} ({round(s['seconds'], 1)} s)")


# ------------------------------------------------------------------------------------- LVS
def test_lvs_tolerance_is_the_kit_decks():
    """docs/spec.md section 6's lvs.tolerance read back from the kit's LVS deck: no deck file
    calls tolerance(), and the only device classes given a compare delegate (equal_parameters)
    are the inductor and the diode, so npn13G2 (CustomBJT4) and rppd/rsil (DeviceCustomRes) are
    compared by KLayout's default (relative 1e-6 on every primary parameter)."""
    deck = idkit.lvs_script().parent
    files = {f.name: f.read_text() for f in [deck / "sg13g2.lvs", *sorted((deck / "rule_decks").glob("*.lvs"))]}
    assert not [n for n, t in files.items() if re.search(r"^\s*tolerance\(", t, re.M)]
    with_delegate = {m.group(1) for t in files.values() for block in re.split(r"^class ", t, flags=re.M)[1:]
                     if "equal_parameters" in block for m in [re.match(r"(\w+)", block)]}
    assert with_delegate == {"DeviceCustomInd", "EnDiode"}, with_delegate
    assert "class CustomBJT4" in files["custom_bjt_extractor.lvs"] and "class DeviceCustomRes" in files["custom_devices.lvs"]
    assert LVS_TOLERANCE == 1e-6


def test_lvs_rejects_swapped_inputs(kit):
    """cml_buf_x1's schematic with A_P and A_N exchanged on its devices (its ports kept):
    KLayout pairs the symmetric cell's ports crosswise; the verdict's port term rejects it."""
    r = kit["swapped_inputs"].result()
    assert r.layout_devices == r.schematic_devices > 0, _detail(r)
    assert record.rejected("swapped_inputs", LVS_VERDICT, not r.match and r.status != "Match", _detail(r))


@pytest.mark.parametrize("fault", sorted(VB_FAULTS))
def test_lvs_rejects_a_vb_via_removed(kit, fault):
    """The Via2 from the VB track to the tail's base removed, on a one-tail cell (cml_buf_x1)
    and on one of the three VB-biased transistors of cml_and2_x1: that base floats."""
    r = kit[fault].result()
    assert record.rejected(fault, LVS_VERDICT, not r.match and r.status != "Match", _detail(r))


def test_lvs_rejects_head_cuts_removed(kit, tmp_path):
    """Every Via1 cut between the tail emitter's strap and the head of cml_buf_x1's RE removed:
    the inner node opens. The head holds several cuts and none of them alone carries the node
    (cuts.single_cuts lists none of them on the built cell), so it takes all of them gone."""
    _, removed = damage.head_cuts_removed(BUF, tmp_path / "head_cuts_removed.gds")
    assert len(removed) >= 2 and not set(removed) & set(cuts.single_cuts(cbuild.read(BUF), BUF)), removed
    r = kit["head_cuts_removed"].result()
    assert record.rejected("head_cuts_removed", LVS_VERDICT, not r.match and r.status != "Match", _detail(r))


def test_lvs_rejects_aoi21_a1_b1_labels_swapped_in_layout(kit):
    """cml_aoi21_x1's layout with the A1 and B1 pin labels exchanged (the schematic kept)."""
    r = kit["aoi21_a1_b1_labels_swapped"].result()
    assert record.rejected("aoi21_a1_b1_labels_swapped", LVS_VERDICT, not r.match, _detail(r))


def test_lvs_rejects_aoi21_inner_node_cut(kit):
    """cml_aoi21_x1's emitter strap between QA2t and QA2f cut by a 0.5 um slot."""
    r = kit["aoi21_inner_node_cut"].result()
    assert record.rejected("aoi21_inner_node_cut", LVS_VERDICT, not r.match, _detail(r))


@pytest.mark.parametrize("fault", sorted(PARAMETER_FAULTS))
def test_lvs_rejects_a_device_parameter_one_step_off(kit, fault):
    """One device parameter of cml_buf_x1's schematic one step past the layout's: rppd w or l
    and npn13G2 le or we one 0.005 um grid step, npn13G2 Nx one finger more. The kit's LVS
    deck sets no tolerance for these devices (docs/spec.md section 6, lvs.tolerance: KLayout's
    default relative 1e-6 on each parameter), so a step this small is past it. The case just
    inside, every parameter at its exact value, is the committed schematic: the normal LVS
    match of the sign-off (tests/test_signoff.py::test_lvs_match). Only the schematic changed (its .SUBCKT line kept,
    so the pin-order term holds), and the layout is the one this module's sheet shows DRC
    clean: the kit's LVS rejects it alone (status not Match)."""
    cell, device, param = PARAMETER_FAULTS[fault]
    was, now = _value(cell, device, param), float(_one_step_off(cell, device, param).rstrip("u"))
    assert abs(now - was) / was > LVS_TOLERANCE          # the planted step is past the deck's tolerance
    r = kit[fault].result()
    assert _drc_clean(kit, cell)
    assert not any(p.startswith("pin order") for p in r.problems), r.problems
    assert record.rejected(fault, LVS_VERDICT, not r.match and r.status != "Match",
                           f"{device} {param}={_one_step_off(cell, device, param)}: {_detail(r)}")


def test_lvs_rejects_two_pins_swapped_in_the_subckt_line(kit):
    """cml_and2_x1's schematic with A_P and B_P exchanged in its .SUBCKT line only. KLayout
    pairs ports by their nets: the kit's LVS says Match with every port paired by name, and the
    layout is DRC clean in this module's sheet. A netlist that instantiates the cell by
    position would wire A to B; the verdict's pin-order term (the schematic's header against
    the cell definition's pins) rejects it, naming both orders. The header equal to the
    definition's is the committed schematic, which the sign-off's LVS passes
    (tests/test_signoff.py::test_lvs_match); the term's edges: tests/test_edges_signoff.py."""
    r = kit["subckt_pins_swapped"].result()
    assert _drc_clean(kit, AND2)
    assert r.status == "Match" and r.layout_devices == r.schematic_devices > 0, _detail(r)
    assert r.problems and all(p.startswith(f"pin order of {AND2}") for p in r.problems), r.problems
    assert "B_P A_N A_P B_N" in r.problems[0] and "A_P A_N B_P B_N" in r.problems[0], r.problems
    assert record.rejected("subckt_pins_swapped", LVS_VERDICT, not r.match, _detail(r))
