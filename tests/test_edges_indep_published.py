"""The comparison of published figures with the independent FO1 bench (tests/indep/published.py)
at its edges, on synthetic numbers and on damaged copies of the published files; no simulation
runs here. Each tolerance of docs/spec.md section 6.2 the comparison reads: a published figure
just inside it passes and just past it fails, above and below the measured one; the figure's
print rounding (half its last digit) is allowed on top and no more. Then the mistakes the
tolerances are there to catch (a factor of 2, rise and fall exchanged, the mean written for the
largest) fail, and a published file with the row missing, a number garbled, a row twice, a
section or a column missing raises CannotJudge (never a pass, never a skip)."""
import shutil

import pytest

from indep import published as pub
from indep.published import CannotJudge

FIGURES = ["published_delay", "published_transition", "published_swing", "published_current",
           "published_power", "published_area", "area"]
MEASURED = 123.456


def inside_and_past(figure, sign):
    """(just inside, just past) the allowance of a plain float published figure, `sign` +1 above
    the measured value, -1 below."""
    rel, absolute = pub.tolerance(figure)
    allow = max(rel * MEASURED, absolute)
    eps = 1e-9 * MEASURED
    return MEASURED + sign * (allow - eps if allow else 0.0), MEASURED + sign * (allow + eps)


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edges(figure, sign):
    rel, absolute = pub.tolerance(figure)
    inside, past = inside_and_past(figure, sign)
    assert pub.agree(MEASURED, inside, rel, absolute)
    assert not pub.agree(MEASURED, past, rel, absolute)


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_print_rounding_is_allowed_and_no_more(figure, sign):
    """A figure printed to 0.1 may sit another 0.05 off, not 0.05 + a hair."""
    rel, absolute = pub.tolerance(figure)
    allow = max(rel * MEASURED, absolute)
    for extra, ok in ((0.05 - 1e-9, True), (0.05 + 1e-9, False)):
        value = MEASURED + sign * (allow + extra)
        fig = pub.Figure(f"{value:.12f}", "synthetic")
        fig.half_step = 0.05                 # as if printed to one decimal
        assert pub.agree(MEASURED, fig, rel, absolute) is ok


def test_figure_reads_its_print_step():
    assert pub.Figure("8.0").half_step == pytest.approx(0.05)
    assert pub.Figure("345").half_step == pytest.approx(0.5)
    assert pub.Figure("13.41").half_step == pytest.approx(0.005)
    for bad in ("8.o2", "", "-", "nan", "1e3x"):
        with pytest.raises(CannotJudge):
            pub.Figure(bad)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_of_arcs_bound_edges(sign):
    """reports/table.md's FO1 delay where the bench measured another arc than the largest: a
    lower bound, its edge at the tolerance below; any amount above passes."""
    rel, absolute = pub.tolerance("published_delay")
    allow = max(rel * MEASURED, absolute)
    assert pub.at_least(MEASURED, MEASURED - allow + 1e-9, rel, absolute)
    assert not pub.at_least(MEASURED, MEASURED - allow - 1e-9, rel, absolute)
    assert pub.at_least(MEASURED, 5 * MEASURED, rel, absolute)


# ---------------------------------------------------------------------------------- what must fail
@pytest.mark.parametrize("figure", FIGURES)
def test_factor_of_two_fails(figure):
    rel, absolute = pub.tolerance(figure)
    assert not pub.agree(MEASURED, 2 * MEASURED, rel, absolute)
    assert not pub.agree(MEASURED, MEASURED / 2, rel, absolute)


def test_rise_and_fall_exchanged_fail():
    """cml_and2_x1 B->Z typ 27 C as the bench measures it (rise 16.90, fall 10.65 ps) against a
    row with the two exchanged; and the closest pair the bench meets, cml_nor6_x1 F->Z typ 27 C
    (19.84 / 17.02 ps, 17 % apart)."""
    rel, absolute = pub.tolerance("published_transition")
    for rise, fall in ((16.90, 10.65), (19.84, 17.02)):
        assert pub.agree(rise, rise, rel, absolute) and pub.agree(fall, fall, rel, absolute)
        assert not (pub.agree(rise, fall, rel, absolute) and pub.agree(fall, rise, rel, absolute))


def test_mean_for_largest_fails_where_they_differ():
    """A supply current whose states differ by 5 %: the mean published for the largest fails
    (a CML gate's states differ by under 0.1 %, where no comparison can tell them apart)."""
    rel, absolute = pub.tolerance("published_current")
    largest, mean = 1000.0, 975.0
    assert not pub.agree(largest, mean, rel, absolute)


# ---------------------------------------------------------------------------------- damaged copies
def copy(tmp_path, src, name):
    dst = tmp_path / name
    shutil.copyfile(src, dst)
    return dst


def edited(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name}: {old!r} not found"
    path.write_text(text.replace(old, new, 1))
    return path


SIM_ROW = "| cml_and2_x1 | typ | 27 |"


def sim_line(path):
    return next(ln for ln in path.read_text().splitlines() if ln.startswith(SIM_ROW) and "| B->Z |" in ln)


def test_sim_md_reads(tmp_path):
    row = pub.sim_row("cml_and2_x1", "typ", 27, "B->Z", copy(tmp_path, pub.SIM_MD, "sim.md"))
    assert set(row) == set(pub.SIM_COLUMNS) and all(v > 0 for v in row.values())


@pytest.mark.parametrize("damage", ["row missing", "number garbled", "row twice", "cell missing", "file missing",
                                    "file empty"])
def test_sim_md_damaged_cannot_judge(tmp_path, damage):
    path = copy(tmp_path, pub.SIM_MD, "sim.md")
    line = sim_line(path)
    cells = line.split("|")
    if damage == "row missing":
        edited(path, line + "\n", "")
    elif damage == "number garbled":
        edited(path, line, "|".join(cells[:9] + [cells[9].replace(".", ".o", 1)] + cells[10:]))
    elif damage == "row twice":
        edited(path, line, line + "\n" + line)
    elif damage == "cell missing":
        edited(path, line, "|".join(cells[:9] + cells[10:]))
    elif damage == "file missing":
        path.unlink()
    else:
        path.write_text("")
    with pytest.raises(CannotJudge):
        pub.sim_row("cml_and2_x1", "typ", 27, "B->Z", path)
    rec = {"cell": "cml_and2_x1", "corner": "typ", "temp_C": 27.0, "swing_mV": 249.1, "tail_uA": 1621.0,
           "arcs": {"B->Z": {"delay_ps": 8.02, "rise_ps": 16.7, "fall_ps": 10.67}}}
    with pytest.raises(CannotJudge):
        pub.sim_checks(rec, path)


DS_CELL = "cml_and2_x1"


@pytest.mark.parametrize("damage", ["size line missing", "row missing", "arc garbled", "arc missing",
                                    "section missing", "file missing"])
def test_datasheet_damaged_cannot_judge(tmp_path, damage):
    path = copy(tmp_path, pub.CELLS_DOC / f"{DS_CELL}.md", f"{DS_CELL}.md")
    row = next(ln for ln in path.read_text().splitlines() if ln.startswith("| typ | 27 |"))
    rec = {"cell": DS_CELL, "corner": "typ", "temp_C": 27.0, "swing_mV": 249.1, "tail_uA_max": 1621.0,
           "power_mW": 5.35, "arcs": {"B->Z": {"delay_ps": 8.02}}}
    if damage == "size line missing":
        edited(path, "Size ", "Footprint ")
        with pytest.raises(CannotJudge):
            pub.datasheet_size(DS_CELL, path)
        return
    if damage == "row missing":
        edited(path, row + "\n", "")
    elif damage == "arc garbled":
        edited(path, row, row.replace("B>Z 8.0", "B>Z eight"))
    elif damage == "arc missing":
        edited(path, row, row.replace(", B>Z 8.0", ""))
    elif damage == "section missing":
        edited(path, "## Characterisation", "## Measured")
    else:
        path.unlink()
    with pytest.raises(CannotJudge):
        pub.datasheet_checks(rec, path)


@pytest.mark.parametrize("damage", ["section missing", "row missing", "column missing"])
def test_table_md_damaged_cannot_judge(tmp_path, damage):
    path = copy(tmp_path, pub.TABLE_MD, "table.md")
    if damage == "section missing":
        edited(path, "## typ 27 C", "## typical")
    elif damage == "row missing":
        line = next(ln for ln in path.read_text().splitlines() if ln.startswith("| cml_buf_x1 |"))
        edited(path, line + "\n", "")
    else:
        edited(path, "| FO1 delay (ps) |", "| FO1 (ps) |")
    with pytest.raises(CannotJudge):
        pub.table_row("cml_buf_x1", path)


@pytest.mark.parametrize("damage", ["area missing", "area twice", "cell twice", "area garbled", "file missing"])
def test_liberty_area_damaged_cannot_judge(tmp_path, damage):
    path = copy(tmp_path, pub.liberty_path("typ", 27), "lib.lib")
    text = path.read_text()
    head = "cell (cml_buf_x1) {"
    assert head in text
    start = text.index(head)
    area = text.index("area :", start)
    line = text[area:text.index("\n", area)]
    if damage == "area missing":
        path.write_text(text[:area] + text[area + len(line):])
    elif damage == "area twice":
        path.write_text(text[:area] + line + "\n    " + text[area:])
    elif damage == "cell twice":
        path.write_text(text[:start] + head + "\n  }\n  " + text[start:])
    elif damage == "area garbled":
        path.write_text(text[:area] + "area : 3.4.5;" + text[area + len(line):])
    else:
        path.unlink()
    with pytest.raises(CannotJudge):
        pub.liberty_area("cml_buf_x1", path)


# ---------------------------------------------------------------------------------- the bench's own pieces
def test_contexts_are_where_the_timed_input_controls_the_output():
    """The first state (counting order) in which the timed input switches the output: the
    context the published arcs stand for, from the cell's function as the registry states it."""
    from indep import fo1
    want = {"cml_and3_x1": {"A": 1, "B": 1}, "cml_or3_x1": {"A": 0, "B": 0}, "cml_aoi21_x1": {"A1": 0, "A2": 0},
            "cml_oai21_x1": {"A1": 0, "A2": 1}, "cml_aoi22_x1": {"A1": 0, "A2": 0, "B1": 1},
            "cml_nand4_x1": {"A": 1, "B": 1, "C": 1}, "cml_nor6_x1": {x: 0 for x in "ABCDE"}}
    for cell, ctx in want.items():
        pin = fo1.timed_arc(cell)[0][0]
        assert fo1.context(cell, pin) == ctx, cell


def test_gray_walk_visits_every_state_once_one_input_at_a_time():
    from indep import fo1
    for n in range(1, 7):
        walk = [fo1.gray(k, n) for k in range(2 ** n)]
        assert len(set(walk)) == 2 ** n
        assert all(sum(a != b for a, b in zip(u, v)) == 1 for u, v in zip(walk, walk[1:]))
