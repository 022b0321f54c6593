"""The kit's DRC (run_drc.py, full deck, no density) and an honest count of its findings.

How run_drc.py reports (read from its source, --mp=1 without --table): it runs the main deck
(ihp-sg13g2.drc) and the maximal deck (rule_decks/sg13g2_maximal.drc), each into its own
report, merges the two into <gds stem>_<topcell>_full.lyrdb and deletes the partial reports;
it then logs "Check Passed" and exits 0 when that report holds no item, or logs "Violations
were detected" and exits 1 when it holds some. A deck that crashes stops the script with a
traceback and exit 1 before the merge. A report database lists a category for every rule of
the decks that ran, with or without items.

So a run is judged only when it reached that end: the merged report is there, is a report
database with its categories, cells and items sections, lists every rule of the maximal deck
(its filler, latch-up and recommended rules are on by default, and the sign-off turns none
off) and the main deck's rules named in MAIN_DECK_RULES, and the exit code and the log's own
verdict agree with its item count. Anything else (no report, an empty or garbled one, a
partial report left over, exit 1 with no item, any other exit code) is CannotJudge, never
0 items. No rule is waived: the maximal deck runs (no --disable_extra_rules).
"""
import functools
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from .. import kit, runs, spec
from ..verdict import CannotJudge, need

MAX_ITEMS = spec.get("drc.max_items")           # docs/spec.md section 6: no rule is waived

PASSED = "KLayout DRC Check Passed"            # run_drc.py's log line when the report is empty
VIOLATED = "Violations were detected"          # ... and when it holds items
SECTIONS = ("categories", "cells", "items")
# rules of the main deck whose categories show its tables ran (the ones the edge tests plant)
MAIN_DECK_RULES = ("M1.b", "V1.b")


@dataclass
class DrcResult:
    gds: Path
    topcell: str
    items: int
    by_rule: dict = field(default_factory=dict)
    seconds: float = 0.0
    lyrdb: Path | None = None
    lyrdbs: list = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return self.items <= MAX_ITEMS


@functools.lru_cache(maxsize=1)
def maximal_deck_rules() -> frozenset:
    """The rule names the kit's maximal deck outputs (its `output("name", ...)` calls)."""
    deck = kit.drc_script().parent / "rule_decks" / "sg13g2_maximal.drc"
    names = frozenset(re.findall(r'output\(\s*"([^"#{}]+)"', deck.read_text()))
    need(names, f"no rule names found in {deck}")
    return names


def expected_rules() -> frozenset:
    """Categories the merged report of a full run lists, items or not."""
    return maximal_deck_rules() | frozenset(MAIN_DECK_RULES)


def report_path(run_dir: Path, gds: Path, topcell: str) -> Path:
    """Where run_drc.py writes its merged report."""
    return Path(run_dir) / f"{Path(gds).stem}_{topcell}_full.lyrdb"


def count_items(lyrdb: Path) -> dict:
    """{rule name: item count} from a complete report database of the kit's decks, or
    CannotJudge when the file is missing, empty, not a report database, lacks a section or
    the categories of a deck, or when KLayout's reading and the XML disagree on the items."""
    lyrdb = Path(lyrdb)
    need(lyrdb.is_file(), f"DRC report {lyrdb} is missing")
    need(lyrdb.stat().st_size > 0, f"DRC report {lyrdb} is empty")
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as e:
        raise CannotJudge(f"DRC report {lyrdb} does not parse: {e}") from None
    need(root.tag == "report-database", f"DRC report {lyrdb} is a <{root.tag}>, not a report database")
    for sec in SECTIONS:
        need(root.find(sec) is not None, f"DRC report {lyrdb} has no <{sec}> section")
    listed = {c.findtext("name", "").strip("'") for c in root.find("categories").findall("category")}
    missing = sorted(expected_rules() - listed)
    need(not missing, f"DRC report {lyrdb} lacks {len(missing)} rules of the decks (e.g. {missing[:3]}): "
                      "a deck did not run")
    db = rdb.ReportDatabase("drc")
    try:
        db.load(str(lyrdb))
    except RuntimeError as e:
        raise CannotJudge(f"KLayout cannot read DRC report {lyrdb}: {e}") from None
    counts = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        counts[cat.name()] = counts.get(cat.name(), 0) + 1
    xml_items = len(root.find("items").findall("item"))
    need(sum(counts.values()) == xml_items,
         f"DRC report {lyrdb}: KLayout read {sum(counts.values())} items, the file holds {xml_items}")
    return counts


def judge(returncode: int, log: str, run_dir: Path, gds: Path, topcell: str) -> tuple:
    """({rule: items}, [report]) of a finished run_drc.py, from its exit code, its log text and
    the files in its run directory; CannotJudge when the run did not reach its own verdict."""
    run_dir = Path(run_dir)
    report = report_path(run_dir, gds, topcell)
    others = sorted(p.name for p in run_dir.glob("*.lyrdb") if p != report)
    need(returncode in (0, 1), f"kit DRC exited {returncode}; see {run_dir}/run_drc.log")
    partial = f" (partial reports {', '.join(others)})" if others else ""
    need(report.is_file(), f"kit DRC (exit {returncode}) wrote no merged report {report.name}{partial}; "
                           f"see {run_dir}/run_drc.log")
    need(not others, f"kit DRC left partial reports {others} beside {report.name}: its merge did not finish")
    by_rule = count_items(report)
    n = sum(by_rule.values())
    if returncode == 1:
        need(n > 0 and VIOLATED in log, f"kit DRC exited 1 with {n} items in {report.name}: the run failed; "
                                        f"see {run_dir}/run_drc.log")
    else:
        need(PASSED in log, f"kit DRC exited 0 without its verdict line; see {run_dir}/run_drc.log")
        need(n == 0, f"kit DRC exited 0 and said passed, but {report.name} holds {n} items")
    return by_rule, [report]


def run_drc(gds: Path, topcell: str, run_dir: Path, mode: str = "deep", cost: float = 0.0) -> DrcResult:
    """The full deck on `topcell` of `gds`, in the kit's `mode` (deep, its default, or flat).
    One thread (--density_thr, the deck's thread count for every table): the run holds one
    core (runs.slot), and on one pinned core 8 threads ran no faster than one."""
    gds, run_dir = Path(gds), Path(run_dir)
    if mode not in ("deep", "flat"):
        raise ValueError(f"run mode {mode!r}: the kit's run_drc.py knows deep and flat")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.drc_script()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", "--mp=1", "--density_thr=1", f"--run_mode={mode}"]
    with runs.slot(cost, f"drc {run_dir.name}"):
        t0 = time.time()
        p = subprocess.run(cmd, capture_output=True, text=True, env=kit.kit_env())
        dt = time.time() - t0
    log = p.stdout + p.stderr
    (run_dir / "run_drc.log").write_text(log)
    return result_of(gds, topcell, p.returncode, log, run_dir, dt)


def result_of(gds: Path, topcell: str, returncode: int, log: str, run_dir: Path, seconds: float = 0.0) -> DrcResult:
    """The DrcResult of a finished run (judge), or CannotJudge."""
    by_rule, dbs = judge(returncode, log, run_dir, gds, topcell)
    return DrcResult(Path(gds), topcell, sum(by_rule.values()), by_rule, seconds, dbs[0], dbs)
