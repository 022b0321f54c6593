"""The kit's DRC (run_drc.py, full deck, no density) and an honest count of its findings.

run_drc.py exits 0 even when rules are violated, so the verdict is the number of items
in the report database, never the exit code. No rule is waived: the maximal deck runs
(no --disable_extra_rules).
"""
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from .. import kit, runs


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
        return self.items == 0


def count_items(lyrdb: Path) -> dict:
    """{rule name: item count} from a KLayout report database."""
    db = rdb.ReportDatabase("drc")
    db.load(str(lyrdb))
    counts = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        counts[cat.name()] = counts.get(cat.name(), 0) + 1
    return counts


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
    (run_dir / "run_drc.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"kit DRC wrote no report for {gds} (exit {p.returncode}); see {run_dir}/run_drc.log")
    by_rule = {}
    for f in dbs:
        for k, v in count_items(f).items():
            by_rule[k] = by_rule.get(k, 0) + v
    return DrcResult(gds, topcell, sum(by_rule.values()), by_rule, dt, dbs[0], dbs)
