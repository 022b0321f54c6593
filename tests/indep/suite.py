"""The independent bench's measurements as the tests use them: each cell measured once per test
session at both conditions (docs/spec.md section 6.2), the two runs in parallel; the committed
Liberty files read once."""
import functools

from idring import runs
from idring.charact import report

from . import compare, deck, liberty_read, measure

BIAS_HOST = "cml_buf_x1"        # cml_bias is measured in this cell's deck (one cml_buf_x1 tail on VB)


def cells() -> list:
    """Every cell the bench compares: the logic cells and the bias cell."""
    return report.logic_cells() + [deck.BIAS]


@functools.lru_cache(maxsize=None)
def host_record(host: str, corner: str, temp: float) -> dict:
    """One run's record of a cell at a condition, once per session: cml_bias's entries come from
    cml_buf_x1's run, which its own comparison reads too."""
    return measure.measure(host, corner, temp)


@functools.lru_cache(maxsize=None)
def measured(cell: str) -> dict:
    """{(corner, T): [entries]} of one cell at every condition compared."""
    host = BIAS_HOST if cell == deck.BIAS else cell

    def one(cond):
        rec = host_record(host, *cond)
        if cell == deck.BIAS:
            return rec["bias_entries"] + [measure.entry("direction", "VB", "output", "")]
        ents = rec["entries"]
        if cell == "cml_latch_x1":
            ents = ents + measure.setup_hold(*cond)
        return ents

    with runs.Pool(max_workers=len(compare.CONDITIONS)) as ex:
        return dict(zip(compare.CONDITIONS, ex.map(one, compare.CONDITIONS)))


@functools.lru_cache(maxsize=None)
def committed(corner: str, temp: float) -> liberty_read.Group:
    return liberty_read.parse(compare.lib_path(corner, temp).read_text())
