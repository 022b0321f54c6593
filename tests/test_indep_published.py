"""The figures the project publishes against the independent FO1 bench (tests/indep/fo1.py, its
own decks and measurement on the extracted netlists), for every logic cell at typ 27 C and
slow 125 C: reports/sim.md's row of the bench's arc (swing, tail, FO1 delay, Z_P rise and fall),
the datasheet's characterisation row (swing, VCC current largest, power, the arc's FO1 delay),
reports/table.md's typ 27 C row (power, swing, FO1 delay), and the area of the datasheet,
reports/table.md and the Liberty files against the cell's GDS boundary. Tolerances:
docs/spec.md section 6.2. One ngspice run per cell and condition, all started at once (each
waits for a core slot); a run or a published row that cannot be read fails (CannotJudge)."""
import pytest

from faults import damage_published as damage, record
from idring import cells, runs
from indep import fo1, published as pub

CONDITIONS = [("typ", 27.0), ("slow", 125.0)]
CELLS = [n for n in cells.names() if cells.get(n).inputs or cells.get(n).cmos_inputs]


@pytest.fixture(scope="module")
def benches():
    """{(cell, corner, T): future of its bench record}, every run in flight at once."""
    pool = runs.Pool(max_workers=len(CELLS) * len(CONDITIONS))
    futures = {(n, c, T): pool.submit(fo1.run, n, c, T) for n in CELLS for c, T in CONDITIONS}
    yield futures
    pool.shutdown(wait=True)


def judged(checks: list) -> None:
    assert checks, "nothing compared"
    bad = [c for c in checks if not c.ok]
    assert not bad, "published figures disagree with the independent bench:\n" + "\n".join(map(repr, bad))


@pytest.mark.parametrize("corner,temp", CONDITIONS)
@pytest.mark.parametrize("cell", CELLS)
def test_sim_md(benches, cell, corner, temp):
    judged(pub.sim_checks(benches[cell, corner, temp].result()))


@pytest.mark.parametrize("corner,temp", CONDITIONS)
@pytest.mark.parametrize("cell", CELLS)
def test_datasheet(benches, cell, corner, temp):
    judged(pub.datasheet_checks(benches[cell, corner, temp].result()))


@pytest.mark.parametrize("cell", CELLS)
def test_table_md(benches, cell):
    judged(pub.table_checks(benches[cell, "typ", 27.0].result()))


@pytest.mark.parametrize("cell", CELLS)
def test_area(cell):
    judged(pub.area_checks(cell, fo1.gds_boundary(cell)))


# ---------------------------------------------------------------------------------- faults
# Damaged copies of the published files (tests/faults/damage_published.py): each must be
# rejected by the same comparison, against the same bench record, that passes the file as
# committed (the undamaged copy is judged first, so the rejection is the damage's).
FAULTS = {  # fault: (damage, comparison, bench record's (cell, corner, T))
    "published_fo1_delay_doubled": (damage.sim_fo1_delay_doubled, pub.sim_checks, ("cml_and2_x1", "typ", 27.0)),
    "published_rise_fall_swapped": (damage.sim_rise_fall_swapped, pub.sim_checks, ("cml_nor6_x1", "typ", 27.0)),
    "published_power_halved": (damage.datasheet_power_halved, pub.datasheet_checks, ("cml_and2_x1", "slow", 125.0)),
    "published_current_of_one_tail": (damage.datasheet_current_of_one_tail, pub.datasheet_checks,
                                      ("cml_aoi21_x1", "typ", 27.0)),
    "published_swing_of_another_cell": (damage.table_swing_of_another_cell, pub.table_checks,
                                        ("ecl_aoi21_x1", "typ", 27.0)),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_damaged_published_copy_is_rejected(benches, tmp_path, fault):
    plant, compare, key = FAULTS[fault]
    rec = benches[key].result()
    judged(compare(rec))                       # the committed file
    bad = [c for c in compare(rec, plant(tmp_path)) if not c.ok]
    assert record.rejected(fault, f"tests/indep/published.py {compare.__name__}", bool(bad), repr(bad))


def test_datasheet_width_one_site_off_is_rejected(tmp_path):
    fault, cell = "published_width_one_site_off", "cml_buf_x1"
    measured = fo1.gds_boundary(cell)
    judged(pub.area_checks(cell, measured))
    bad = [c for c in pub.area_checks(cell, measured, datasheet=damage.datasheet_width_one_site_off(tmp_path, cell))
           if not c.ok]
    assert record.rejected(fault, "tests/indep/published.py area_checks", bool(bad), repr(bad))
