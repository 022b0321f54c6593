"""Running ngspice the kit's way: a copy of its .spiceinit beside the deck (it loads the OSDI models
and the model search path), PDK=ihp-sg13g2, models by .lib corner sections."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .. import kit, runs, spec

# corner name -> (.lib section of cornerHBT.lib, of cornerRES.lib, of cornerMOSlv/hv.lib)
CORNERS = {c: spec.corner_sections(c) for c in spec.CORNERS}      # docs/spec.md 2


# Deep stacks leave nodes held only by reverse-biased junctions when their branch carries no
# current (the E1/E2 nodes of an and3 with every input low); 1e12 ohm from every node to
# ground (3 pA at 3.3 V) lets the operating point converge at every corner.
OPTIONS = ".option rshunt=1e12"
# The converter (RC-extracted, its MOS half and the npn pair in one netlist): from scratch its
# operating point at typ -40 C gave NaN at the first Newton step and failed in every retry
# (gmin and source stepping, noopiter, gmin 1e-14 or 1e-15, more iterations, nodesets, KLU);
# with 1e10 ohm (0.33 nA at 3.3 V) from every node it converges (and with 1e9), but then fails
# at fast 27 C, where 1e12 converges. So its decks are tried with 1e10, then as written with the
# library's 1e12 (converter_attempts): the first that converges is kept.
CONVERTER_OPTIONS = ".option rshunt=1e10"


def converter_attempts(deck: str, klu: bool = False) -> list[str]:
    """The converter's decks, default solver: with CONVERTER_OPTIONS, then as written; with `klu`,
    first as written with KLU, then with CONVERTER_OPTIONS and KLU (its NLDM deck, nine copies of
    the converter: at typ -40 C the KLU deck as written fails its operating point in 43 s, with
    CONVERTER_OPTIONS KLU takes 123 s where the default solver took 300 s, to the same numbers)."""
    if OPTIONS not in deck:
        raise ValueError("deck without ngspice.OPTIONS")
    shunt = deck.replace(OPTIONS, OPTIONS + "\n" + CONVERTER_OPTIONS, 1)
    return ([klu_deck(deck), klu_deck(shunt)] if klu else []) + [shunt, deck]


def pwl(points) -> str:
    """PWL time-value pairs, times in ps written in seconds to 0.001 ps: written to 6 digits,
    two edges meant to coincide landed 1e-24 s apart and the solver died on the breakpoints."""
    return " ".join(f"{round(t, 3) * 1e-12:.15g} {v:.9g}" for t, v in points)


def tran(step_ps: float, stop_ps: float) -> str:
    """The transient command, maximum step 0.9 x the print step, stop time off the step grid:
    with the maximum step equal to the print step ngspice failed at PWL corners and at the
    stop time ("timestep too small", a 6e-25 s step), whatever the tolerances."""
    return f"tran {step_ps:g}p {stop_ps + 0.37 * step_ps:.3f}p 0 {0.9 * step_ps:g}p"


def nodeset_vb(node: str = "vb") -> str:
    """A starting guess for the bias cell's output: its loop (like every bandgap-type core)
    also has a zero-current solution, and from all-zero the operating point at some corners
    failed ("timestep too small") without it. Only the starting point changes."""
    return f".nodeset v({node})=1.18"


class SimError(RuntimeError):
    pass


def check_corners(names):
    bad = [c for c in names if c not in CORNERS]
    if bad:
        raise ValueError(f"unknown corner(s) {bad}; known: {', '.join(CORNERS)}")


def model_lines(corner: str, mos: bool = False) -> str:
    hbt, res, mosc = CORNERS[corner]
    out = f".lib cornerHBT.lib {hbt}\n.lib cornerRES.lib {res}\n"
    if mos:            # only the converter has MOSFETs; the PSP models take a while to load
        out += f".lib cornerMOSlv.lib {mosc}\n.lib cornerMOShv.lib {mosc}\n"
    return out


# Retries when ngspice stops on "timestep too small". The circuit, sources, tolerances and print
# grid stay the same in every attempt: only the solver's path to the same solution changes, so a
# retry is never a looser check.
# - An operating point (alone or before an AC or transient) that fails: the same deck with
#   `.option noopiter`, which skips the first direct Newton attempt and starts from gmin
#   stepping. Seen: cml_nor6_x1's pin-capacitance deck at slow 125 C failed on one CI machine;
#   over every cell's pin-capacitance deck at six VB values 0.7 mV apart, 3 of 324 failed as
#   written and 2 of 324 with noopiter, never the same deck, and where both converge the
#   capacitances agree to 7 digits.
# - A transient that dies on one PWL breakpoint (a 1e-25 s step): the maximum step as a fraction
#   of the print step, tried in turn (seen: the latch's setup window 18 at typ -40 C fails at
#   0.9 and passes at 0.8).
# - A deck written for KLU (klu_deck: the NLDM decks, nine copies of a cell, where KLU's sparse
#   factorisation took 35-40 % off the run, e.g. cml_nor6_x1 typ 27 C 41 s -> 25 s; the logic and
#   converter benches, up to 25 %; not the clocked benches, seqbench.py) that fails: the same deck with the kit's default solver (SPARSE), then that deck's own
#   retries. The kit's .spiceinit warns that KLU does not yet work for every simulation: a latch
#   pin-capacitance operating point failed with it, so the pin-capacitance decks keep SPARSE.
MAX_STEP_FACTORS = (0.9, 0.8, 0.7)
NOOPITER = ".option noopiter"
KLU = ".option klu"
_TRAN = re.compile(r"^tran (\S+)p (\S+)p 0 (\S+)p$", re.M)


def with_max_step(deck: str, factor: float) -> str:
    """The deck with every `tran` line's maximum step set to factor x its print step."""
    return _TRAN.sub(lambda m: f"tran {m.group(1)}p {m.group(2)}p 0 {factor * float(m.group(1)):g}p", deck)


def with_noopiter(deck: str) -> str:
    """The deck with `.option noopiter` beside the library's options line."""
    if OPTIONS not in deck:
        raise ValueError("deck without ngspice.OPTIONS")
    return deck.replace(OPTIONS, OPTIONS + "\n" + NOOPITER, 1)


_WRDATA = re.compile(r"^wrdata \S+ (.+)$", re.M)


def with_saves(deck: str) -> str:
    """The deck with a `save` of exactly the vectors its wrdata lines write, before its first
    analysis: ngspice then stores those vectors only, not every node of every extracted copy
    at every time point. Only what is kept changes, never the solution: the written files are
    identical byte for byte (cml_nor6_x1 bench and NLDM, aoi22 NLDM, latch and divider benches),
    2-15 % faster. A deck that computes with other vectors (let, print) is left as it is."""
    if "\nsave " in deck or re.search(r"^(let|print|meas)\b", deck, re.M) or not _WRDATA.search(deck):
        return deck
    vecs = list(dict.fromkeys(v for m in _WRDATA.finditer(deck) for v in m.group(1).split()))
    return deck.replace("\n.control\n", f"\n.control\nsave {' '.join(vecs)}\n", 1)


def klu_deck(deck: str) -> str:
    """The deck with `.option klu` beside the library's options line."""
    if OPTIONS not in deck:
        raise ValueError("deck without ngspice.OPTIONS")
    return deck.replace(OPTIONS, OPTIONS + "\n" + KLU, 1)


def attempts(deck: str) -> list[str]:
    """The deck as written, then each retry in turn (see MAX_STEP_FACTORS); a KLU deck first
    as written, then as the default-solver deck with its retries."""
    if KLU in deck:
        return [deck] + attempts(deck.replace("\n" + KLU, "", 1))
    out = [deck, with_noopiter(deck) if OPTIONS in deck else None]
    if _TRAN.search(deck):
        out += [with_max_step(deck, f) for f in MAX_STEP_FACTORS[1:]]
    return [d for d in out if d is not None]


# "Timestep too small; time = 8.11e-09": a transient that died after its initial solution.
_TRAN_DIED = re.compile(r"TRAN:\s+Timestep too small; time = ([0-9.eE+-]+)")


def died_in_transient(log: str) -> bool:
    """True when the operating point converged and the transient then stopped: the noopiter
    retry (a different path to the same operating point) would only repeat the failure."""
    m = _TRAN_DIED.search(log)
    return bool(m) and "Initial Transient Solution" in log and float(m.group(1)) > 0


def cost(deck: str) -> float:
    """A rough size of the run, to start the longest first (runs.slot): transient points times
    subcircuit instances, at least 1."""
    points = sum(float(m.group(2)) / float(m.group(3)) for m in _TRAN.finditer(deck))
    return max(1.0, points) * max(1, len(re.findall(r"^x", deck, re.M | re.I)))


def kind(workdir: Path, name: str) -> str:
    """What a deck is for, from where it runs: build/sim/<cell>/<tag>_<corner>[_<T>] gives the
    tag (lib: the bench; nldm, pincap, a fault's tag), build/sim/<ring|placement|bias>/..
    its folder (the profile's categories)."""
    workdir = Path(workdir)
    if workdir.parent.name in ("ring", "placement", "bias", "levels"):
        return workdir.parent.name
    w = workdir.name
    if w.startswith("pincap"):
        return "pincap"
    tag = w.rsplit("_", 1)[0] if "_" in w else w
    return {"lib": "bench"}.get(tag, tag)


def run(deck: str, workdir: Path, name: str = "deck", tries: list[str] | None = None) -> str:
    """Write `deck` to workdir/name.sp beside the kit's .spiceinit and run ngspice -b.
    Returns stdout; raises SimError when ngspice fails or reports an error. `tries` replaces the
    retries by a list of its own (the converter's, converter_attempts). A deck that stops on
    "timestep too small" is run again as the next entry of attempts(deck), skipping the
    noopiter attempt when the operating point had converged (died_in_transient).
    No wall-clock limit: ngspice's own limits are counts (iterations per point, the smallest
    time step), so a loaded machine gives the same verdict, only later."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = kit.kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    # One OpenMP thread per ngspice: two ngspice runs with two spinning threads each on a
    # 2-core machine slowed to a standstill (measured: 5 s alone, >100 s side by side).
    # runs of one cell and corner share a folder and start in parallel: write the file
    # atomically, never over a copy another ngspice is reading
    init += "\n* idring: one thread per ngspice run\nset num_threads=1\n"
    dest = workdir / ".spiceinit"
    if not dest.exists() or dest.read_text() != init:
        tmp = workdir / f".spiceinit.{name}.tmp"
        tmp.write_text(init)
        tmp.replace(dest)
    exe = shutil.which("ngspice")
    if exe is None:
        raise kit.KitMissing("ngspice is not on PATH")
    sp = workdir / f"{name}.sp"
    todo = [with_saves(d) for d in tries] if tries else attempts(with_saves(deck))
    while todo:
        attempt = todo.pop(0)
        sp.write_text(attempt)
        label = f"ngspice {kind(workdir, name)} {workdir.parent.name}/{workdir.name}/{name}"
        with runs.slot(cost(attempt), label):
            p = subprocess.run([exe, "-b", sp.name], cwd=workdir, capture_output=True, text=True,
                               env=kit.kit_env())
        log = p.stdout + p.stderr
        (workdir / f"{name}.log").write_text(log)
        fatal = [ln for ln in log.splitlines()
                 if ln.lower().startswith(("error", "fatal"))
                 or "timestep too small" in ln.lower() or "no such vector" in ln.lower()]
        if p.returncode == 0 and not fatal:
            return log
        if KLU not in attempt and not tries and not any("timestep too small" in ln.lower() for ln in fatal):
            break
        if died_in_transient(log) and OPTIONS in attempt:
            # the same operating point by another path would die the same way
            todo = [d for d in todo if d != with_noopiter(attempt)]
    raise SimError(f"ngspice failed on {sp} (exit {p.returncode}): {fatal[:3]}")


def read_wrdata(path: Path) -> dict:
    """A wrdata file written with wr_singlescale and wr_vecnames: {vector name: array}."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"ngspice wrote no {path}")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}
