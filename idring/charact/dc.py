"""Stated DC tests of the cells with no logic.

- cml_tap: the extracted cell ties the substrate to VEE through its one ptap1: 1 mA pushed into
  the substrate node must raise it by the ptap1 model's resistance (262.8 ohm for the 0.78 um
  square) -- an open or a short shows at once.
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
