"""Where the IHP SG13G2 kit lives, and a clear error when it does not.

idring works on one kit, ihp-sg13g2 (NAME), found as $PDK_ROOT/ihp-sg13g2. $PDK names the kit
the kit scripts and ngspice read: unset, the kit is ihp-sg13g2 (kit_env() sets it for every
child process); set to another kit, idring stops (check_name()) rather than run with a name
it does not use. The CLI checks both at its start (every command but those that read only
build/'s records), and every read of the kit (pdk_root(), kit_env()) checks them again, so
library use sees the same message."""
import contextlib
import os
import sys
import threading
from pathlib import Path

NAME = "ihp-sg13g2"


class KitMissing(RuntimeError):
    """The process kit (or one of its scripts or tools) is not where idring looks for it, or
    $PDK names another kit. The message names the kit idring looks for."""


def check_name():
    """Stop when $PDK names a kit other than ihp-sg13g2; unset (or empty) $PDK is ihp-sg13g2."""
    pdk = os.environ.get("PDK")
    if pdk and pdk != NAME:
        raise KitMissing(f"PDK={pdk} names another kit: idring uses {NAME} "
                         f"(export PDK={NAME}, or leave PDK unset)")


def pdk_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2, after check_name()."""
    check_name()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing(f"PDK_ROOT is not set: export PDK_ROOT=/path/containing/{NAME}")
    kit = Path(root) / NAME
    if not kit.is_dir():
        raise KitMissing(f"no {NAME} kit under PDK_ROOT={root} (idring looks for {kit})")
    return kit


def kit_path(*parts: str) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise KitMissing(f"kit file missing: {p}")
    return p


def drc_script() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")


def lvs_script() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (it needs docopt, pandas)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise KitMissing(f"PYTHON_EXE (the Python for the {NAME} kit's DRC/LVS scripts) is not set or missing")
    return exe


def kit_env() -> dict:
    """Environment for every kit script and ngspice run, with PDK=ihp-sg13g2 written out: $PDK
    is unset or already ihp-sg13g2 here (check_name() stops on any other), and the kit's
    scripts read it."""
    check_name()
    env = dict(os.environ)
    env["PDK"] = NAME
    return env


_PCELLS_LOADED = False
_FD_LOCK = threading.RLock()     # fd 1/2 are process-wide: one redirection at a time


@contextlib.contextmanager
def quiet_stderr():
    """Silence file descriptors 1 and 2: the kit's PCell code logs "psutil not found" on
    every PCell it makes (it only uses psutil to guess the host program)."""
    with _FD_LOCK:
        sys.stdout.flush()
        sys.stderr.flush()
        saved = {fd: os.dup(fd) for fd in (1, 2)}
        null = os.open(os.devnull, os.O_WRONLY)
        for fd in saved:
            os.dup2(null, fd)
        try:
            yield
        finally:
            for fd, s in saved.items():
                os.dup2(s, fd)
                os.close(s)
            os.close(null)


def load_pcells():
    """Register the kit's SG13_dev PCell library in this (standalone klayout.db) process."""
    global _PCELLS_LOADED
    with _FD_LOCK:
        _load_pcells()


def _load_pcells():
    global _PCELLS_LOADED
    if _PCELLS_LOADED:
        return
    py = kit_path("libs.tech", "klayout", "python")
    for p in (py, py / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    with quiet_stderr():
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    _PCELLS_LOADED = True


def cores() -> int:
    """Cores this process may run on (its affinity, not the machine's count: CI pins 2)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1
