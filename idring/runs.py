"""Heavy runs share the cores: at most one ngspice, kit DRC/LVS or kpex process per core that
this process may use, however many threads ask for one.

A test session keeps the characterisation, the sign-off and the tests' own simulations in
flight together, each in its own threads; the slots keep the machine at one heavy process per
core (more than that slowed two-core runs to a crawl: two ngspice with two spinning threads
each took >100 s where one alone took 5 s). Who gets a free core: a foreground run before a
background one (a test waiting for its own simulation before the shared characterisation it
will read later), then the larger `cost` first, so the longest runs start early and a run does
not end on one of them; equal ones in the order they asked.
"""
import contextlib
import contextvars
import heapq
import itertools
import json
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from . import kit, paths

LOG = paths.BUILD / "runs.jsonl"          # one line per labelled heavy run
_LOG_LOCK = threading.Lock()

_CORES = kit.cores()
_LOCK = threading.Condition()
_FREE = [_CORES]
_WAITING = []                  # heap of (background, -cost, ticket)
_TICKETS = itertools.count()
_BACKGROUND = contextvars.ContextVar("idring_background", default=False)


@contextlib.contextmanager
def slot(cost: float = 0.0, label: str = ""):
    """Hold one core for a heavy subprocess; `cost` (any unit, larger first) orders the waiters.
    With a `label` ("<kind> <what>"), the time the core was held is appended to LOG: one run per
    core, so it is that run's CPU time, and `idring profile` sums it by kind."""
    key = (int(_BACKGROUND.get()), -float(cost), next(_TICKETS))
    with _LOCK:
        heapq.heappush(_WAITING, key)
        while not (_FREE[0] > 0 and _WAITING[0] == key):
            _LOCK.wait()
        heapq.heappop(_WAITING)
        _FREE[0] -= 1
        _LOCK.notify_all()
    t0 = time.monotonic()
    try:
        yield
    finally:
        with _LOCK:
            _FREE[0] += 1
            _LOCK.notify_all()
        if label:
            _log(label, time.monotonic() - t0, bool(key[0]))


def _log(label: str, seconds: float, background: bool):
    rec = {"label": label, "seconds": round(seconds, 2), "background": background}
    with _LOG_LOCK:
        LOG.parent.mkdir(parents=True, exist_ok=True)
        with open(LOG, "a") as f:
            f.write(json.dumps(rec) + "\n")


def cores() -> int:
    """Heavy runs at once: the cores this process may use."""
    return _CORES


class Pool(ThreadPoolExecutor):
    """A thread pool whose tasks run in the submitter's context, so a background job's own
    worker threads stay background (a plain pool starts each task in an empty context)."""

    def submit(self, fn, /, *args, **kwargs):
        return super().submit(contextvars.copy_context().run, fn, *args, **kwargs)


def in_background(fn, *args, **kwargs):
    """fn(*args, **kwargs) with every heavy run it starts (in any thread of a Pool) queued
    behind the foreground's."""
    def go():
        _BACKGROUND.set(True)
        return fn(*args, **kwargs)
    return contextvars.copy_context().run(go)
