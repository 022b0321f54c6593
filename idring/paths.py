"""Where idring reads its sources and writes what it builds (build/ is never committed)."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("IDRING_BUILD", ROOT / "build"))
CELLS = BUILD / "cells"
REPORTS = ROOT / "reports"
SCHEMATICS = ROOT / "schematics"
