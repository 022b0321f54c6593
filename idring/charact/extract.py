"""Parasitic extraction with klayout-pex (2.5D engine) to build/pex/<cell>/.

Every bench, the table and the views read the RC netlist: the devices of the LVS netlist
(npn13G2 with Nx, le, we; rppd with w, l; the MOSFETs), the wiring's resistance network on
every net (rails VCC, VEE, VB included) and its capacitances on the nodes of that network.
kpex's RC mode needs the emitter window in its technology file (kpex.py says why and how);
its netlist is reduced by TICER (kpex --reduce ticer: nodes whose time constant is under
TICER_TAU are eliminated, their R and C folded into their neighbours, total capacitance kept):
unreduced, nodes joined by 0.01 ohm made ngspice crawl (an aoi21 bench over 12 minutes).

The CC netlist (devices and wiring capacitance, no resistance: what the library was first
characterised with) is kept beside it as the reference the RC netlist is checked against: with
every wiring resistor shorted (shorted()), the RC netlist must give the CC netlist's delays.
"""
import hashlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, paths, runs
from ..cells.spec import logical_lines

PEX = paths.BUILD / "pex"
MODES = ("RC", "CC")
# TICER's time constant: the library's edges are 5-45 ps; 0.1 ps moved no arc of cml_aoi21_x1
# by more than 0.6 % against 0.02 ps (README, "Extraction")
TICER_TAU = "0.1p"
# runs.slot order: an extraction is short, and every simulation of its cell waits for it
EXTRACT_COST = 1e12


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)   # (instance, [nodes], model, {param: value})
    caps: int = 0
    res: int = 0
    text: str = ""


def _kpex(mode: str) -> list:
    """The kpex command, through the runner (kpex.py): RC with the HBT technology file, CC with
    kpex's own."""
    try:
        import klayout_pex  # noqa: F401
    except ImportError:
        raise kit.KitMissing(f"klayout-pex (kpex) not installed for {sys.executable}") from None
    from . import kpex
    return [sys.executable, "-m", "idring.charact.kpex", str(kpex.tech_file()) if mode == "RC" else "-"]


def _stamp(gds: Path, cdl: Path, mode: str) -> str:
    h = hashlib.sha256()
    for p in (gds, cdl):
        h.update(Path(p).read_bytes())
    h.update(f"{mode} {TICER_TAU}".encode())
    if mode == "RC":
        from . import kpex
        h.update(kpex.tech_file().read_bytes())
    return h.hexdigest()


def sanitize(text: str) -> str:
    """kpex writes KLayout's escaped net names (\\$7) and, in RC mode, node names such as
    \\$7.$3.Metal2 or A_P.P0.Metal1; ngspice wants plain names (n7, n7.n3.Metal2)."""
    text = re.sub(r"\\\$(\d+)", r"n\1", text)
    return re.sub(r"\.\$(\d+)\.", r".n\1.", text)


def parse(text: str) -> Subckt:
    """The one .SUBCKT of an extracted netlist: ports, device lines and capacitor count."""
    lines, cur = [], ""
    for ln in text.splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            if cur:
                lines.append(cur)
            cur = ln
    lines.append(cur)
    sub = None
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            sub = Subckt(tok[1], tok[2:], text=text)
        elif sub and tok[0][0] in "Xx":
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            plain = [t for t in tok[1:] if "=" not in t]
            sub.devices.append((tok[0], plain[:-1], plain[-1], params))
        elif sub and tok[0][0] in "Cc":
            sub.caps += 1
        elif sub and tok[0][0] in "Rr":
            sub.res += 1
    if sub is None:
        raise RuntimeError("no .SUBCKT in extracted netlist")
    return sub


def extract(name: str, gds: Path, cdl: Path, force: bool = False, mode: str = "RC") -> Path:
    """Extract `name` from gds (LVS against cdl inside kpex); returns the ngspice netlist path
    (RC: build/pex/<cell>/<cell>.pex.spice, CC: build/pex/<cell>/cc/<cell>.pex.spice).
    Re-runs only when the GDS, the schematic or the technology changed. A lock per folder: two
    idring processes that need the same netlist (every bench needs cml_bias) extract it once,
    not both at once in the same folder."""
    import fcntl
    if mode not in MODES:
        raise ValueError(f"unknown extraction mode {mode!r}; known: {', '.join(MODES)}")
    out = extract_dir(name, mode)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _extract(name, gds, cdl, force, out, mode)


def _extract(name, gds, cdl, force, out, mode) -> Path:
    net = out / f"{name}.pex.spice"
    stamp = _stamp(gds, cdl, mode)
    if not force and net.exists() and (out / "stamp").exists() and (out / "stamp").read_text() == stamp:
        return net
    run = out / "kpex"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    cmd = _kpex(mode) + ["extract", "--pdk", kit.NAME, "--gds", str(gds), "--schematic", str(cdl),
                         "--cell", name, "--2.5D", "--mode", mode, "--threads", "1", "--out-dir", str(run),
                         "--cache-lvs", "False"]
    if mode == "RC":
        cmd += ["--reduce", "ticer", "--reduce-tau", TICER_TAU]
    with runs.slot(EXTRACT_COST, f"kpex {name}"):
        p = subprocess.run(cmd, capture_output=True, text=True, env=kit.kit_env())
    (out / "kpex.log").write_text(p.stdout + p.stderr)
    pattern = "*_k25d_pex_netlist_reduced.spice" if mode == "RC" else "*_k25d_pex_netlist.spice"
    found = sorted(run.rglob(pattern))
    if p.returncode != 0 or not found:
        raise RuntimeError(f"kpex failed on {name} (exit {p.returncode}); see {out}/kpex.log")
    text = sanitize(found[0].read_text())
    sub = parse(text)
    if not sub.devices:
        raise RuntimeError(f"kpex netlist of {name} has no devices")
    if mode == "RC" and not sub.res:
        raise RuntimeError(f"kpex RC netlist of {name} has no wiring resistance")
    tmp = net.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(net)
    (out / "stamp").write_text(stamp)
    return net


def shorted(src: Path, dest: Path) -> Path:
    """The RC netlist `src` with every wiring resistor shorted: the nodes each resistor joins
    become one (named after a port where the group has one), the resistors go, and so do the
    capacitors left with both ends on one node. Devices and the remaining capacitors stay as
    extracted, so it must simulate as the CC netlist does (the check of the RC netlist's C)."""
    lines = logical_lines(Path(src).read_text())
    ports = set()
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].upper() == ".SUBCKT":
            ports = set(tok[2:])
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    def is_res(tok):
        return tok and tok[0][0] in "Rr" and len(tok) >= 4
    n_res = 0
    for ln in lines:
        tok = ln.split()
        if is_res(tok):
            a, b = find(tok[1]), find(tok[2])
            if a != b:
                if b in ports:
                    a, b = b, a
                if b in ports:
                    raise ValueError(f"{src}: resistor {tok[0]} joins the ports {a} and {b}")
                parent[b] = a
            n_res += 1
    if not n_res:
        raise ValueError(f"{src} has no wiring resistor to short")
    out = []
    for ln in lines:
        tok = ln.split()
        if is_res(tok):
            continue
        if tok and tok[0][0] in "Xx":
            plain = [t for t in tok[1:] if "=" not in t]
            k = len(plain) - 1                       # node tokens before the model name
            ln = " ".join([tok[0]] + [find(t) for t in tok[1:1 + k]] + tok[1 + k:])
        elif tok and tok[0][0] in "Cc":
            a, b = find(tok[1]), find(tok[2])
            if a == b:
                continue
            ln = " ".join([tok[0], a, b] + tok[3:])
        out.append(ln)
    return paths.write_text(dest, "\n".join(out) + "\n")     # whole, for benches reading it at once


def schematic_names(sub: Subckt, cdl: Path) -> dict:
    """{extracted device (X$n): schematic device name}, from the LVS cross-reference that kpex
    wrote beside the netlist (its device $n is the netlist's X$n)."""
    import gzip
    import tempfile
    import klayout.db as kdb
    run = extract_dir(sub.name) / "kpex"
    found = sorted(run.rglob("*.lvsdb.gz"))
    if not found:
        return {}
    with tempfile.NamedTemporaryFile(suffix=".lvsdb") as f:
        f.write(gzip.open(found[0]).read())
        f.flush()
        lvs = kdb.LayoutVsSchematic()
        lvs.read(f.name)
    xref = lvs.xref()
    out = {}
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if a is not None and b is not None:
                letter = "Q" if "npn" in b.device_class().name.lower() else "R"   # KLayout drops it
                out[f"X{a.expanded_name()}"] = letter + b.expanded_name()
    return out


def extract_dir(name: str, mode: str = "RC") -> Path:
    return PEX / name if mode == "RC" else PEX / name / mode.lower()


def _um(v: str) -> float:
    v = v.strip().lower()
    if v.endswith("u"):
        return round(float(v[:-1]), 4)
    return round(float(v) * 1e6, 4)


MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def schematic_devices(cdl: Path) -> list:
    """Census of the hand-written schematic: npn13G2 -> (Nx, le, we), rppd -> (w, l), one entry
    per device; MOSFETs -> total width per (model, l) (extraction splits them per finger)."""
    items = []
    for ln in Path(cdl).read_text().splitlines():
        tok = ln.split()
        if not tok or tok[0][0] not in "QqRrMm":
            continue
        p = dict(t.split("=", 1) for t in tok if "=" in t)
        model = next(t for t in tok if "=" not in t and t in ("npn13G2", "rppd", "rsil", "ptap1") + MOS)
        items.append((model, p))
    return _census(items)


def extracted_devices(sub: Subckt) -> list:
    return _census([(model, p) for _, _, model, p in sub.devices])


def _census(items) -> list:
    out, mos = [], {}
    for model, p in items:
        if model in MOS:
            k = (model, _um(p["l"]))
            mos[k] = round(mos.get(k, 0.0) + _um(p["w"]) * int(p.get("m", 1)), 4)
        else:
            out.append(_key(model, p))
    return sorted(out) + sorted((m, l, "total_w", w) for (m, l), w in mos.items())


def _key(model, p):
    if model == "npn13G2":
        return (model, int(p["Nx"]), _um(p["le"]), _um(p["we"]))
    if model in ("rppd", "rsil"):
        return (model, _um(p["w"]), _um(p["l"]))
    return (model,)
