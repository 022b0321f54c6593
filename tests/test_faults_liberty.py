"""Damaged copies of the committed typ 27 C Liberty (tests/faults/damage_liberty.py), each compared
with the SAME measurement as the clean check (tests/test_indep_liberty.py; measured once per
session, not re-simulated per fault): each damage must make an entry fail that passes, or fails
in no such way, on the clean copy (docs/spec.md section 6.2 tolerances)."""
import pytest

from faults import damage_liberty as damage
from faults import record
from indep import compare, liberty_read, programme, suite

COND = ("typ", 27.0)
CHECK = "tests/indep/compare.py compare (independent Liberty bench)"
BUF = "cml_buf_x1"
# An arc whose cell_rise and cell_fall differ by under 10 % at the compared grid point (5.4 % in
# the typ 27 C file; its measured rise and fall 7.9 % apart, so a swap lands past the 5 % of
# docs/spec.md section 6.2), the same arc's complementary rail (its own rise and fall 15 % apart).
SWAP_CELL, SWAP_PIN, SWAP_REL = "cml_nand4_x1", "Z_P", "D_P"


def _key(r: dict) -> tuple:
    return r["pin"], r["entry"], r["related"], r["timing_type"]


def _failing(text: str, cell: str) -> set:
    results = compare.compare(liberty_read.parse(text), cell, suite.measured(cell)[COND])
    return {_key(r) for r in results if not r["ok"]}


def _newly_failing(cell: str, damaged: str) -> list:
    """The entries the damaged copy fails and the clean copy does not."""
    return sorted(_failing(damaged, cell) - _failing(_clean(), cell), key=str)


def _clean() -> str:
    return compare.lib_path(*COND).read_text()


def _point(cell, pin, rel, table) -> float:
    t = liberty_read.timing(liberty_read.pin(liberty_read.cell(liberty_read.parse(_clean()), cell), pin), rel)
    return liberty_read.table(t, table)[programme.SLEW_INDEX][programme.LOAD_INDEX]


def test_swapped_cell_rise_and_fall_is_caught():
    rise, fall = (_point(SWAP_CELL, SWAP_PIN, SWAP_REL, t) for t in ("cell_rise", "cell_fall"))
    assert rise != fall and abs(rise - fall) / max(rise, fall) < 0.10, (rise, fall)
    damaged = damage.swapped_delays(_clean(), SWAP_CELL, SWAP_PIN, SWAP_REL)
    new = _newly_failing(SWAP_CELL, damaged)
    assert record.rejected("liberty_delays_swapped", CHECK, bool(new), f"{SWAP_CELL} {COND}: newly failing {new}")


# fault -> (cell, the damage made to the clean text)
DAMAGES = {
    "liberty_sense_flipped": (BUF, lambda t: damage.flipped_sense(t, BUF, "Z_P", "A_P")),
    "liberty_transition_doubled": (BUF, lambda t: damage.doubled_table(t, BUF, "Z_P", "A_P", "rise_transition")),
    "liberty_zn_transitions_swapped": (SWAP_CELL, lambda t: damage.swapped_transitions(t, SWAP_CELL, "Z_N", SWAP_REL)),
    "liberty_table_transposed": (BUF, lambda t: damage.transposed_table(t, BUF, "Z_P", "A_P", "cell_rise")),
    "liberty_capacitance_halved": (BUF, lambda t: damage.halved_capacitance(t, BUF, "A_P")),
}


@pytest.mark.parametrize("fault", sorted(DAMAGES))
def test_damaged_liberty_copy_is_caught(fault):
    cell, make = DAMAGES[fault]
    new = _newly_failing(cell, make(_clean()))
    assert record.rejected(fault, CHECK, bool(new), f"{cell} {COND}: newly failing {new}")
