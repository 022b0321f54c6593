"""The kit's LVS (run_lvs.py) and a verdict read from its database, not its exit code.

run_lvs.py exits 0 on a mismatch, and KLayout drops a circuit without devices (it would
"match" with nothing compared). KLayout also pairs the top circuit's ports by topology
alone: a schematic with A_P and A_N exchanged "matches" a symmetric cell, with A_P paired
to A_N. A cell passes only when the lvsdb cross-reference says Match for its circuit,
every port net is paired with the net of the same name, and both netlists hold the same,
non-zero number of devices.
"""
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit, runs


@dataclass
class LvsResult:
    topcell: str
    status: str            # "Match", "Mismatch", "NoMatch", "Skipped", ... from the xref
    layout_devices: int
    schematic_devices: int
    seconds: float
    run_dir: Path

    @property
    def match(self) -> bool:
        return (self.status == "Match" and self.layout_devices > 0
                and self.layout_devices == self.schematic_devices)


def _devices(circuit) -> int:
    """Devices of a circuit and of every subcircuit below it (a placed structure holds its
    devices in its cells' circuits)."""
    if circuit is None:
        return 0
    return len(list(circuit.each_device())) + sum(_devices(sc.circuit_ref()) for sc in circuit.each_subcircuit())


def verdict(lvsdb: Path, topcell: str):
    """(status, layout devices, schematic devices) of `topcell` in an lvsdb."""
    l2n = db.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    for pair in l2n.xref().each_circuit_pair():
        a, b = pair.first(), pair.second()
        name = (a or b).name
        if name.lower() == topcell.lower():
            st = pair.status()
            status = {db.NetlistCrossReference.Match: "Match",
                      db.NetlistCrossReference.MatchWithWarning: "MatchWithWarning",
                      db.NetlistCrossReference.Mismatch: "Mismatch",
                      db.NetlistCrossReference.NoMatch: "NoMatch",
                      db.NetlistCrossReference.Skipped: "Skipped"}.get(st, str(st))
            na, nb = _devices(a), _devices(b)
            if status == "Match":
                for npair in l2n.xref().each_net_pair(pair):
                    x, y = npair.first(), npair.second()
                    is_port = (x is not None and x.pin_count() > 0) or (y is not None and y.pin_count() > 0)
                    if is_port and (x is None or y is None or x.name.lower() != y.name.lower()):
                        status = f"PortMismatch({x.name if x else None}~{y.name if y else None})"
                        break
            return status, na, nb
    return "Absent", 0, 0


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, mode: str | None = None) -> LvsResult:
    """The kit's LVS in its default (flat) mode, or `mode` "deep": a placed structure is
    compared circuit by circuit, its top circuit's nets named by its own labels only."""
    gds, cdl, run_dir = Path(gds), Path(cdl), Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}"] + ([f"--run_mode={mode}"] if mode else [])
    with runs.slot(0.0, f"lvs {run_dir.name}"):
        t0 = time.time()
        p = subprocess.run(cmd, capture_output=True, text=True, env=kit.kit_env())
        dt = time.time() - t0
    (run_dir / "run_lvs.log").write_text(p.stdout + p.stderr)
    found = sorted(run_dir.glob("*.lvsdb"))      # named after the layout file
    lvsdb = found[0] if found else run_dir / f"{topcell}.lvsdb"
    if not lvsdb.exists():
        raise RuntimeError(f"kit LVS wrote no database for {topcell} (exit {p.returncode}); see {run_dir}/run_lvs.log")
    status, na, nb = verdict(lvsdb, topcell)
    return LvsResult(topcell, status, na, nb, dt, run_dir)
