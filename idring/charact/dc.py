"""Stated DC tests of the cells with no logic.

- cml_tap: the extracted cell ties the substrate to VEE through its one ptap1: 1 mA pushed into
  the substrate node must raise it by the ptap1 model's resistance (262.8 ohm for the 0.78 um
  square) plus the extracted wiring from the VEE pin to the ptap1 (tie_wiring_ohm, about 4 ohm)
  -- an open or a short shows at once.
- cml_bias: VB and the tail current it sets against temperature (bias.py, reports/bias.md).
- cml_fill: no devices; its rails and VB track are continuous (signoff/template.py).
"""
import re

from .. import paths
from . import bench, ngspice, sim

PTAP1_OHM = 262.8


def tap_resistance(corner: str = "typ", temp: float = 27.0, nl: bench.Netlist | None = None) -> float:
    """Ohms from the substrate node of the extracted cml_tap (or of netlist `nl`) to VEE."""
    nl = nl or sim.netlist("cml_tap")
    text = nl.path.read_text()
    if "sub!" not in text:
        raise RuntimeError("the extracted cml_tap has no substrate node")
    ports = list(nl.sub.ports)
    if "sub!" not in ports:          # expose the substrate node as a port of a copy
        text = re.sub(r"^(\.SUBCKT cml_tap .*)$", r"\1 sub!", text, flags=re.M)
        ports.append("sub!")
    wd = paths.BUILD / "sim" / "dc_tap"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "tap.spice").write_text(text)
    ports = " ".join({"VEE": "0", "VCC": "vcc", "VB": "vb", "sub!": "sub"}[p] for p in ports)
    deck = "\n".join([f"* idring tap DC test, {corner} {temp} C", ngspice.model_lines(corner).rstrip(),
                      ngspice.OPTIONS, ".include tap.spice", "VCC vcc 0 3.3", "VB vb 0 1.2",
                      f"xtap {ports} cml_tap", "ISUB 0 sub dc 1m",
                      ".control", f"set temp = {temp}", "op", "print v(sub)", "quit", ".endc", ".end"]) + "\n"
    log = ngspice.run(deck, wd, "tap")
    m = re.search(r"v\(sub\) = (\S+)", log)
    if not m:
        raise ngspice.SimError("no v(sub) in the tap DC test")
    return float(m.group(1)) / 1e-3


def tie_wiring_ohm(nl: bench.Netlist | None = None) -> float:
    """Ohms of the extracted VEE wiring from the cell's VEE port to its ptap1's VEE terminal."""
    from . import wiring
    nl = nl or sim.netlist("cml_tap")
    taps = [nodes[0] for _, nodes, model, _ in nl.sub.devices if model == "ptap1"]
    if len(taps) != 1:
        raise RuntimeError(f"cml_tap: {len(taps)} ptap1 devices, expected one")
    if taps[0] == "VEE":
        return 0.0
    res = [r for r in wiring.resistors(nl.path.read_text()) if r[0].split(".")[0] == "VEE"]
    return wiring.effective(res, "VEE", [taps[0]])[taps[0]]
