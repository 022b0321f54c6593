"""Parasitic extraction with klayout-pex (2.5D engine, CC mode) to build/pex/<cell>/.

RC mode is not used: it fails on any cell with an npn13G2 ("can't model emwind_drw 33/0").
CC mode keeps every device line of the LVS netlist (npn13G2 with Nx, rppd with w/l) and
adds the coupling and ground capacitances of the wiring.
"""
import hashlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, paths, runs

PEX = paths.BUILD / "pex"
# runs.slot order: an extraction is short, and every simulation of its cell waits for it
EXTRACT_COST = 1e12


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)   # (instance, [nodes], model, {param: value})
    caps: int = 0
    text: str = ""


def _kpex() -> str:
    exe = Path(sys.executable).with_name("kpex")
    if not exe.exists():
        raise kit.KitMissing(f"klayout-pex (kpex) not installed beside {sys.executable}")
    return str(exe)


def _stamp(gds: Path, cdl: Path) -> str:
    h = hashlib.sha256()
    for p in (gds, cdl):
        h.update(Path(p).read_bytes())
    return h.hexdigest()


def sanitize(text: str) -> str:
    """kpex writes KLayout's escaped net names (\\$7); ngspice wants plain names."""
    return re.sub(r"\\\$(\d+)", r"n\1", text)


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
    if sub is None:
        raise RuntimeError("no .SUBCKT in extracted netlist")
    return sub


def extract(name: str, gds: Path, cdl: Path, force: bool = False) -> Path:
    """Extract `name` from gds (LVS against cdl inside kpex); returns the ngspice netlist path.
    Re-runs only when the GDS or schematic changed. A lock per cell: two idring processes
    that need the same netlist (every bench needs cml_bias) extract it once, not both at once
    in the same folder."""
    import fcntl
    out = PEX / name
    out.mkdir(parents=True, exist_ok=True)
    with open(out / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _extract(name, gds, cdl, force, out)


def _extract(name, gds, cdl, force, out) -> Path:
    net = out / f"{name}.pex.spice"
    stamp = _stamp(gds, cdl)
    if not force and net.exists() and (out / "stamp").read_text() == stamp:
        return net
    run = out / "kpex"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    cmd = [_kpex(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(cdl),
           "--cell", name, "--2.5D", "--mode", "CC", "--threads", "1", "--out-dir", str(run),
           "--cache-lvs", "False"]
    with runs.slot(EXTRACT_COST, f"kpex {name}"):
        p = subprocess.run(cmd, capture_output=True, text=True, env=kit.kit_env())
    (out / "kpex.log").write_text(p.stdout + p.stderr)
    found = sorted(run.rglob("*_k25d_pex_netlist.spice"))
    if p.returncode != 0 or not found:
        raise RuntimeError(f"kpex failed on {name} (exit {p.returncode}); see {out}/kpex.log")
    text = sanitize(found[0].read_text())
    sub = parse(text)
    if not sub.devices:
        raise RuntimeError(f"kpex netlist of {name} has no devices")
    tmp = net.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(net)
    (out / "stamp").write_text(stamp)
    return net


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


def extract_dir(name: str) -> Path:
    return PEX / name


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
