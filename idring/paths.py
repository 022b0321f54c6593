"""Where idring reads its sources and writes what it builds (build/ is never committed)."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("IDRING_BUILD", ROOT / "build"))
CELLS = BUILD / "cells"
REPORTS = ROOT / "reports"
SCHEMATICS = ROOT / "schematics"


def write_text(path, text: str) -> Path:
    """Write a report atomically: a reader sees the old file or the new one, never half of it;
    two writers at once each write their own temporary file (the last rename wins)."""
    import threading
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
