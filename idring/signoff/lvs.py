"""The kit's LVS (run_lvs.py) and a verdict read from its database, not its exit code, and from
the schematic's .SUBCKT lines.

run_lvs.py exits 0 on a mismatch (and non-zero only when KLayout or the script fails), and
KLayout drops a circuit without devices (it would "match" with nothing compared). KLayout
also pairs the top circuit's ports by topology alone: a schematic with A_P and A_N exchanged
"matches" a symmetric cell, with A_P paired to A_N. And it pairs ports by the nets they sit on,
never by their place in the .SUBCKT line: a schematic whose header lists A_P and B_P the other
way round matches, while a netlist that instantiates the cell by position would wire it wrong.
A cell passes only when every term of `failed_terms` and of `pin_order_terms` holds: the lvsdb
cross-reference says Match for its circuit, both netlists hold the same, non-zero number of
devices, every port net is paired with the net of the same name, and every library cell's
.SUBCKT line in the schematic lists the cell definition's pins in its order (CellSpec.pins, the
order every netlist writer and view uses). A run that exits non-zero, or leaves no lvsdb, or
one that does not read, and a schematic whose .SUBCKT lines do not read, cannot be judged
(CannotJudge).

Device parameters are the kit deck's to compare: docs/spec.md section 6 (lvs.tolerance) states
the tolerance it applies to npn13G2, rppd and rsil, and where in the deck that comes from.
"""
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import cells, kit, runs
from ..cells.spec import read_subckts
from ..verdict import CannotJudge, need, read_into


@dataclass
class LvsResult:
    topcell: str
    status: str            # "Match", "Mismatch", "NoMatch", "Skipped", "PortMismatch(..)", ... from the xref
    layout_devices: int
    schematic_devices: int
    seconds: float
    run_dir: Path
    ports: list = field(default_factory=list)     # [(layout port net, schematic port net)], None when unpaired
    problems: list = field(default_factory=list)  # failed_terms + pin_order_terms: empty when the cell matches

    @property
    def match(self) -> bool:
        return not self.problems


def failed_terms(status: str, layout_devices: int, schematic_devices: int, ports: list) -> list:
    """The terms of the LVS verdict that fail (empty: the cell matches). `status` is the
    cross-reference's status of the cell's circuit; `ports` the (layout, schematic) names of
    the nets that carry a port on either side, None where a side has no partner."""
    out = []
    if status != "Match":
        out.append(f"status {status}")
    if layout_devices == 0 or schematic_devices == 0:
        out.append(f"no devices compared (layout {layout_devices}, schematic {schematic_devices})")
    if layout_devices != schematic_devices:
        out.append(f"devices {layout_devices} in the layout, {schematic_devices} in the schematic")
    if not ports:
        out.append("no port pairs")
    for a, b in ports:
        if a is None or b is None or a.lower() != b.lower():
            out.append(f"port {a} paired with {b}")
    return out


def pin_order_terms(cdl_text: str, topcell: str) -> list:
    """The pin-order terms of the verdict that fail: one for each library cell whose .SUBCKT
    line in the schematic text lists other pins, or the same in another order, than the cell
    definition (CellSpec.pins). A subcircuit that is no library cell (a placed structure's top)
    has no definition to hold it to. CannotJudge when the .SUBCKT lines do not read
    (cells.spec.read_subckts) or the text holds no .SUBCKT of `topcell`."""
    try:
        subs = read_subckts(cdl_text)
    except ValueError as e:
        raise CannotJudge(f"schematic of {topcell}: its .SUBCKT lines cannot be read: {e}") from None
    need(topcell in subs, f"schematic of {topcell}: no .SUBCKT {topcell}")
    out = []
    for name, (pins, _) in subs.items():
        if name not in cells.REGISTRY:
            continue
        want = cells.get(name).pins
        if pins != want:
            out.append(f"pin order of {name}: schematic .SUBCKT {' '.join(pins)}; "
                       f"cell definition {' '.join(want)}")
    return out


def _devices(circuit) -> int:
    """Devices of a circuit and of every subcircuit below it (a placed structure holds its
    devices in its cells' circuits)."""
    if circuit is None:
        return 0
    return len(list(circuit.each_device())) + sum(_devices(sc.circuit_ref()) for sc in circuit.each_subcircuit())


_STATUS = {db.NetlistCrossReference.Match: "Match",
           db.NetlistCrossReference.MatchWithWarning: "MatchWithWarning",
           db.NetlistCrossReference.Mismatch: "Mismatch",
           db.NetlistCrossReference.NoMatch: "NoMatch",
           db.NetlistCrossReference.Skipped: "Skipped"}


def read_lvsdb(lvsdb: Path, topcell: str) -> tuple:
    """(status, layout devices, schematic devices, port pairs) of `topcell` in an lvsdb;
    status "Absent" when the database holds no circuit of that name. CannotJudge when the file
    is missing, empty or does not read, or holds no cross-reference."""
    l2n = read_into(db.LayoutVsSchematic(), lvsdb, "LVS database")
    xref = l2n.xref()
    need(xref is not None and l2n.netlist() is not None and l2n.reference is not None,
         f"LVS database {lvsdb} holds no layout netlist, reference or cross-reference")
    for pair in xref.each_circuit_pair():
        a, b = pair.first(), pair.second()
        if (a or b).name.lower() != topcell.lower():
            continue
        ports = []
        for npair in xref.each_net_pair(pair):
            x, y = npair.first(), npair.second()
            if (x is not None and x.pin_count() > 0) or (y is not None and y.pin_count() > 0):
                ports.append((x.name if x else None, y.name if y else None))
        return _STATUS.get(pair.status(), str(pair.status())), _devices(a), _devices(b), ports
    return "Absent", 0, 0, []


def _shown(status: str, ports: list) -> str:
    """The status as reports show it: a Match whose ports are not paired by name is not one."""
    if status == "Match":
        bad = next(((a, b) for a, b in ports if a is None or b is None or a.lower() != b.lower()), None)
        if bad:
            return f"PortMismatch({bad[0]}~{bad[1]})"
    return status


def judge(returncode: int, run_dir: Path, topcell: str) -> tuple:
    """(shown status, layout devices, schematic devices, port pairs, failed terms) of a finished
    run_lvs.py, or CannotJudge when it exited non-zero or left no single lvsdb."""
    run_dir = Path(run_dir)
    need(returncode == 0, f"kit LVS exited {returncode}; see {run_dir}/run_lvs.log")
    found = sorted(run_dir.glob("*.lvsdb"))      # named after the layout file
    need(len(found) == 1, f"kit LVS left {len(found)} databases in {run_dir}, expected one; see {run_dir}/run_lvs.log")
    status, na, nb, ports = read_lvsdb(found[0], topcell)
    return _shown(status, ports), na, nb, ports, failed_terms(status, na, nb, ports)


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, mode: str | None = None) -> LvsResult:
    """The kit's LVS in its default (flat) mode, or `mode` "deep": a placed structure is
    compared circuit by circuit, its top circuit's nets named by its own labels only. The
    verdict (`problems`) holds the failed terms of the run and of the schematic's pin order."""
    gds, cdl, run_dir = Path(gds), Path(cdl), Path(run_dir)
    need(cdl.is_file(), f"schematic {cdl} is missing")
    order = pin_order_terms(cdl.read_text(), topcell)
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
    status, na, nb, ports, problems = judge(p.returncode, run_dir, topcell)
    return LvsResult(topcell, status, na, nb, dt, run_dir, ports, problems + order)
