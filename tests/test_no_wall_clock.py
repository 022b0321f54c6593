"""No result depends on wall-clock time: a limit that decides a result is a count (ngspice's
iterations and smallest step, a solver's deterministic time or conflicts), never seconds. The
sources are read for the ways a wall-clock limit gets written."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WALL_LIMIT = re.compile(r"\btimeout\s*=|max_time_in_seconds|\btime_limit\b|\bdeadline\b|signal\.alarm|"
                        r"\.result\(\s*\d|\.wait\(\s*\d")


def wall_limits(text: str) -> list:
    return [ln.strip() for ln in text.splitlines() if WALL_LIMIT.search(ln) and not ln.lstrip().startswith("#")]


def test_no_source_sets_a_wall_clock_limit():
    found = {}
    for p in sorted((ROOT / "idring").rglob("*.py")) + sorted((ROOT / "tests").glob("*.py")) + [ROOT / ".ci" / "run"]:
        if p.name == Path(__file__).name:
            continue
        hits = wall_limits(p.read_text())
        if hits:
            found[str(p.relative_to(ROOT))] = hits
    assert not found, found


def test_a_wall_clock_limit_is_found():
    for bad in ("p = subprocess.run(cmd, timeout=1800)", "solver.parameters.max_time_in_seconds = 30.0",
                "fut.result(600)", "proc.wait(5)", "signal.alarm(60)"):
        assert wall_limits(bad), bad
    assert not wall_limits("solver.parameters.max_deterministic_time = 30.0\n# timeout=5 in a comment")
