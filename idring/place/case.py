"""A test structure described in YAML (tests/cases/*.yaml): the schema, in this one place.

    name: chain8                 # the structure's top cell: lower case, digits, _
    rows: 2                      # rows of the template; every other one flipped
    inputs: [IN]                 # differential ports driven from outside: IN_P / IN_N
    outputs: [OUT]               # differential ports that leave: OUT_P / OUT_N
    cells:                       # instance: library cell
      u0: cml_buf_x1
      g0: cml_and2_x1
    nets:                        # net: [driver, load, ...]; "inst.PIN" names a cell's pin pair
      IN: [u0.A]                 # an input port's net: its loads only
      n0: [u0.Z, g0.A]
      OUT: [g0.Z]                # an output port's net: its driver only

Every cell input is on exactly one net; a net has one driver (a cell output or an input
port); an output on no net gets a net of its own, <inst>_<pin>; bias, tap and fill cells are
the placer's, never the case's. A mistake stops with the
file, the key and what is allowed, before anything is written.
"""
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from .. import cells

KEYS = {"name": "structure name (lower case, digits, _)", "rows": "number of rows, 1-8",
        "inputs": "list of input port names", "outputs": "list of output port names",
        "cells": "mapping instance -> library cell", "nets": "mapping net -> [driver, load, ...]",
        "description": "free text"}
REQUIRED = ("name", "rows", "cells", "nets")
MAX_ROWS = 8
PLACER_CELLS = ("cml_bias", "cml_tap", "cml_fill")     # placed by the rules, not by a case
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
RESERVED_NETS = {"VB", "VCC", "VEE", "VDD"}


class CaseError(ValueError):
    """A bad case file: the message names the file, the key and what is allowed."""


@dataclass(frozen=True)
class Terminal:
    inst: str
    pin: str            # the pair's base name ("A", "Z"): pins A_P / A_N

    def __str__(self):
        return f"{self.inst}.{self.pin}"


@dataclass(frozen=True)
class Net:
    name: str
    driver: Terminal | None      # None: an input port drives it
    loads: tuple                 # Terminals
    port: str = ""               # "input" / "output" / ""

    @property
    def terminals(self) -> tuple:
        return ((self.driver,) if self.driver else ()) + self.loads


@dataclass(frozen=True)
class Case:
    name: str
    rows: int
    inputs: tuple
    outputs: tuple
    cells: dict          # inst -> cell name, in file order
    nets: tuple          # Net, in file order
    path: Path | None = None
    description: str = ""

    def net_of(self, inst: str, pin: str) -> str | None:
        for n in self.nets:
            if Terminal(inst, pin) in n.terminals:
                return n.name
        return None


def _err(path, key, msg):
    return CaseError(f"{path}: {key}: {msg}")


def _pairs(spec) -> tuple:
    """(differential inputs, differential outputs) of a cell spec, as base names."""
    return tuple(spec.inputs), tuple(spec.outputs)


def load(path) -> Case:
    path = Path(path)
    if not path.exists():
        raise CaseError(f"{path}: no such case file")
    try:
        d = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise CaseError(f"{path}: not YAML: {e}") from None
    return parse(d, path)


def parse(d, path="<case>") -> Case:
    if not isinstance(d, dict):
        raise _err(path, "(top)", f"a mapping with keys {', '.join(KEYS)}, not {type(d).__name__}")
    for k in d:
        if k not in KEYS:
            raise _err(path, k, "unknown key; allowed: " + "; ".join(f"{a} ({b})" for a, b in KEYS.items()))
    for k in REQUIRED:
        if k not in d:
            raise _err(path, k, f"missing ({KEYS[k]})")
    name = d["name"]
    if not isinstance(name, str) or not NAME.match(name):
        raise _err(path, "name", f"{name!r}: lower case letter first, then lower case, digits or _")
    rows = d["rows"]
    if not isinstance(rows, int) or isinstance(rows, bool) or not 1 <= rows <= MAX_ROWS:
        raise _err(path, "rows", f"{rows!r}: an integer from 1 to {MAX_ROWS}")
    ports = {}
    for key in ("inputs", "outputs"):
        v = d.get(key, [])
        if not isinstance(v, list) or not all(isinstance(p, str) and NET.match(p) for p in v):
            raise _err(path, key, f"{v!r}: a list of port names (letter first, then letters, digits, _)")
        for p in v:
            if p in ports or p in RESERVED_NETS:
                raise _err(path, key, f"port {p!r} is named twice or is a supply (VB, VCC, VEE, VDD)")
            ports[p] = key[:-1]
    cl = d["cells"]
    if not isinstance(cl, dict) or not cl:
        raise _err(path, "cells", "a non-empty mapping instance -> library cell")
    specs = {}
    for inst, cname in cl.items():
        if not isinstance(inst, str) or not NAME.match(inst):
            raise _err(path, f"cells.{inst}", "instance names: lower case letter first, then lower case, digits or _")
        if not isinstance(cname, str) or cname not in cells.REGISTRY:
            raise _err(path, f"cells.{inst}", f"unknown cell {cname!r}; allowed: "
                       + ", ".join(n for n in cells.names() if n not in PLACER_CELLS))
        if cname in PLACER_CELLS:
            raise _err(path, f"cells.{inst}", f"{cname} is placed by the placer's rules, not by a case")
        spec = cells.get(cname)
        if spec.cmos_outputs or spec.cmos_inputs or spec.supplies:
            cmos = "/".join(spec.cmos_inputs + spec.cmos_outputs)
            raise _err(path, f"cells.{inst}", f"{cname}: its CMOS pin {cmos} and {'/'.join(spec.supplies)} supply "
                       "are not routed by the differential router yet; allowed: cells with differential pins only")
        specs[inst] = spec
    nets_d = d["nets"]
    if not isinstance(nets_d, dict) or not nets_d:
        raise _err(path, "nets", "a non-empty mapping net -> [driver, load, ...]")
    used = {}
    nets = []
    for nname, members in nets_d.items():
        key = f"nets.{nname}"
        if not isinstance(nname, str) or not NET.match(nname) or nname in RESERVED_NETS:
            raise _err(path, key, "net names: letter first, then letters, digits or _; not VB, VCC, VEE, VDD")
        if not isinstance(members, list) or not members or not all(isinstance(m, str) for m in members):
            raise _err(path, key, "a list of pins 'inst.PIN', the driver first")
        terms = []
        for m in members:
            inst, _, pin = m.partition(".")
            if inst not in specs:
                raise _err(path, key, f"{m!r}: no instance {inst!r}; instances: {', '.join(specs)}")
            ins, outs = _pairs(specs[inst])
            if pin not in ins + outs:
                raise _err(path, key, f"{m!r}: {specs[inst].name} has no pin pair {pin!r}; "
                           f"allowed: {', '.join(ins + outs)} (each is a _P/_N pair)")
            t = Terminal(inst, pin)
            if t in used:
                raise _err(path, key, f"{m!r} is already on net {used[t]}")
            used[t] = nname
            terms.append(t)
        kind = ports.get(nname, "")
        is_out = [t.pin in _pairs(specs[t.inst])[1] for t in terms]
        if kind == "input":
            if any(is_out):
                raise _err(path, key, f"input port {nname} drives its net: list its loads (cell inputs) only")
            driver, loads = None, tuple(terms)
        else:
            if not is_out[0]:
                raise _err(path, key, f"{terms[0]} is an input: a net's first pin is its driver, a cell output")
            if any(is_out[1:]):
                raise _err(path, key, f"two drivers: {', '.join(str(t) for t, o in zip(terms, is_out) if o)}")
            driver, loads = terms[0], tuple(terms[1:])
            if kind != "output" and not loads:
                raise _err(path, key, f"{terms[0]} drives nothing: add loads, or name the net an output port")
        nets.append(Net(nname, driver, loads, kind))
    for p in ports:
        if p not in nets_d:
            raise _err(path, "nets", f"port {p} has no net: add '{p}: [...]'")
    for inst, spec in specs.items():
        for pin in spec.inputs:
            if Terminal(inst, pin) not in used:
                raise _err(path, "nets", f"input {inst}.{pin} ({spec.name}) is unconnected: put it on a net")
    # an output nothing loads is a net of its own (drawn and in the netlist), named <inst>_<pin>
    for inst, spec in specs.items():
        for pin in spec.outputs:
            if Terminal(inst, pin) not in used:
                if f"{inst}_{pin}" in nets_d:
                    raise _err(path, f"nets.{inst}_{pin}", f"the name of {inst}.{pin}'s own net (it drives nothing); "
                               "choose another")
                nets.append(Net(f"{inst}_{pin}", Terminal(inst, pin), ()))
    return Case(name=name, rows=rows, inputs=tuple(p for p, k in ports.items() if k == "input"),
                outputs=tuple(p for p, k in ports.items() if k == "output"), cells=dict(cl),
                nets=tuple(nets), path=Path(path) if path != "<case>" else None,
                description=str(d.get("description", "")))
