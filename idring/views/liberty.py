"""Liberty per corner and temperature, written from the characterisation records
(charact/table.py), never by hand.

Conventions (stated in every file's header):
- differential inputs: X_P carries the timing, X_N is its complementary_pin (arcs from X_N are
  the same tables with the opposite sense); outputs Z_P (the function) and Z_N (its complement);
- delays from the input pair's differential crossing to the output pair's (equal to the 50 %
  points of the single-ended rails); transitions 10-90 % of each output rail's own edge between
  its settled levels: Z_N's rise is Z_N rising (through its own load), never Z_P's fall;
- input capacitance: large-signal, the charge an input rail takes over an edge in a context where
  the pin controls the output, over its swing (charact/nldm.py): what the driver's NLDM load axis
  (a linear capacitor) and a timing tool summing a net's pins stand for;
- cell_leakage_power = the static power VCC x I (CML draws its tail current all the time), I the
  largest static supply current over the DC input states, plus VDD x its current on a converter
  (docs/spec.md section 6.1, liberty.leakage); no internal power model;
- ECL cells' pins sit one VBE below VCC (their input levels differ from the CML cells');
- cml_and2 is also NAND2: used with Z_P and Z_N exchanged (Verilog module cml_nand2_x*).
- cml_bias is a cell too: its own static power, VB an output.
A record that lacks a table point, a table, an arc, a pin capacitance, setup/hold or the largest
supply current is refused (IncompleteRecord): no file is written from it.
Normalisation for the committed-equals-regenerated check: numbers are written rounded to 4
significant digits; the header carries no date.
"""
import re
from pathlib import Path

from .. import design, paths, spec, tech
from ..cells import build as cbuild, get

LIB = paths.ROOT / "views" / "lib"


def lib_name(corner: str, temp: float) -> str:
    t = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"idring_{corner}_3p30V_{t}C"


def path(corner, temp) -> Path:
    return LIB / f"{lib_name(corner, temp)}.lib"


def _n(v) -> str:
    return f"{float(f'{v:.4g}'):g}"


def _table(name, values, template):
    rows = ", ".join('"' + ", ".join(_n(v) for v in row) + '"' for row in values)
    return [f"        {name} ({template}) {{", f"          values ({rows});", "        }"]


CMOS_IN_TEMPLATE = "idring_cmosin_3x3"     # a CMOS input (cmos2cml) into CML loads


class IncompleteRecord(ValueError):
    """A record lacks what a Liberty file needs: the file is not written."""


EDGE_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# the complementary output rail's own transitions (charact/nldm.py): Z_N rising, Z_N falling
N_TABLES = ("n_rise_transition", "n_fall_transition")


def _complete(tab) -> bool:
    """A table of the template's shape (NLDM slews x loads) with every point measured (None or
    NaN is a point not measured)."""
    loads = {len(design.NLDM_LOADS_FF), len(design.NLDM_LOADS_CMOS_FF)}
    return isinstance(tab, (list, tuple)) and len(tab) == len(design.NLDM_SLEWS_PS) and \
        all(isinstance(row, (list, tuple)) and len(row) in loads for row in tab) and \
        all(isinstance(v, (int, float)) and v == v for row in tab for v in row)


def _absent(tab) -> bool:
    """A table the arc does not carry: none at all, or not one point measured."""
    return not tab or all(v is None for row in tab for v in row)


def _need_table(a: dict, key: str, where: str):
    """a[key], complete, or IncompleteRecord naming the cell, the arc and the table."""
    tab = a.get(key)
    if not _complete(tab):
        raise IncompleteRecord(f"{where}: table {key} is {'missing' if _absent(tab) else 'incomplete'} "
                               f"({tab!r}); a Liberty file is not written with it")
    return tab


def _need(rec: dict, key: str, where: str):
    """rec[key] (not None), or IncompleteRecord naming the cell and the field."""
    if not isinstance(rec, dict) or rec.get(key) is None:
        raise IncompleteRecord(f"{where}: the record has no {key!r}; a Liberty file is not written without it")
    return rec[key]


def leakage_mW(name: str, rec: dict) -> float:
    """cell_leakage_power (mW) as docs/spec.md section 6.1 states it (liberty.leakage = max):
    VCC x the largest static supply current over the DC input states, plus VDD x the largest
    VDD current for a cell on VDD. A record without the largest currents is refused, never
    filled from the mean."""
    if spec.get("liberty.leakage") != "max":
        raise ValueError(f"docs/spec.md liberty.leakage is {spec.get('liberty.leakage')!r}: "
                         "this writer writes the largest current over the states (max)")
    mw = tech.VCC * float(_need(rec, "tail_uA_max", name)) * 1e-3
    if "VDD" in get(name).supplies:
        mw += tech.VDD * float(_need(rec, "vdd_uA_max", name)) * 1e-3
    return mw


def edge_tables(spec) -> tuple:
    """The tables every arc of the cell carries: a differential output's complementary rail has
    transitions of its own."""
    return EDGE_TABLES + (N_TABLES if spec.outputs else ())


def merge_edge_arcs(arcs: list, where: str, tables: tuple = EDGE_TABLES) -> dict:
    """The edge tables of a clocked cell's clock arcs as one arc: each clock arc carries the
    output edges it causes (the others not measured at all); a table that two arcs carry is
    their pointwise largest, the bound STA needs. Every table of `tables` must be carried by
    at least one arc, complete."""
    merged = {}
    for a in arcs:
        for k in tables:
            tab = a.get(k)
            if _absent(tab):
                continue
            tab = _need_table(a, k, f"{where} ({a.get('sense')} arc)")
            merged[k] = tab if k not in merged else [[max(u, v) for u, v in zip(r, q)] for r, q in zip(merged[k], tab)]
    for k in tables:
        _need_table(merged, k, where)
    return merged


def _arc(rel, sense, a, template, invert=False, timing_type=None, where=""):
    L = ["      timing () {", f'        related_pin : "{rel}";']
    if timing_type:
        L.append(f"        timing_type : {timing_type};")
    else:
        L.append(f"        timing_sense : {sense}_unate;")
    cr, cf, rt, ft = EDGE_TABLES[0], EDGE_TABLES[2], EDGE_TABLES[1], EDGE_TABLES[3]
    if invert:   # the complementary output: it rises in the event the true rail falls in (one
        # differential crossing, so the delays exchange), with its own rail's transitions
        cr, cf, rt, ft = cf, cr, N_TABLES[0], N_TABLES[1]
    for lname, key in (("cell_rise", cr), ("rise_transition", rt), ("cell_fall", cf), ("fall_transition", ft)):
        L += _table(lname, _need_table(a, key, where), template)
    L.append("      }")
    return L


def _area(name: str) -> float:
    info = cbuild.info(name)
    return round(info["width_um"] * info["height_um"], 3)


def bias_cell_text(name: str, rec: dict) -> list:
    """The bias cell: its area and its own static power (every gate's tail current is in the
    gate's), VB an output with no function (an analog level, which no timing arc passes)."""
    return [f"  cell ({name}) {{", f"    area : {_n(_area(name))};",
            f"    cell_leakage_power : {_n(round(leakage_mW(name, rec), 4))};",
            "    /* VB = VBE + (R2/R3) ln(A2/A1) VT, the tails' bias; one cml_bias per "
            f"{spec.get('bias.gates_per_cell'):g} x1 tails (docs/spec.md 4.4). */",
            "    pg_pin (VCC) { pg_type : primary_power; voltage_name : VCC; }",
            "    pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }",
            "    pin (VB) { direction : output; related_power_pin : VCC; related_ground_pin : VEE; }",
            "  }"]


def tie_cell_text(name: str, rec: dict) -> list:
    """A tie cell: its area and static power, VB an input as every gate's, Z_P and Z_N outputs
    holding the constants "1" and "0" (as sg13g2_tiehi/tielo's Liberty writes them); no timing:
    a constant has no arc."""
    spec = get(name)
    L = [f"  cell ({name}) {{", f"    area : {_n(_area(name))};",
         f"    cell_leakage_power : {_n(round(leakage_mW(name, rec), 4))};",
         "    /* tie: Z_P at the library's high level, Z_N at its low level (docs/spec.md 4.8). */"]
    if spec.level == 2:
        L.append("    /* ECL cell: pins sit one VBE below VCC. */")
    L += ["    pg_pin (VCC) { pg_type : primary_power; voltage_name : VCC; }",
          "    pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }",
          "    pin (VB) { direction : input; capacitance : 0; /* tail bias, from cml_bias */ }"]
    for z in spec.outputs:
        for pol, const in (("P", "1"), ("N", "0")):
            L += [f"    pin ({z}_{pol}) {{", "      direction : output;", f'      function : "{const}";',
                  "      related_power_pin : VCC;", "      related_ground_pin : VEE;", "    }"]
    L.append("  }")
    return L


def cell_text(name: str, rec: dict) -> list:
    spec = get(name)
    if spec.function == "tie":
        return tie_cell_text(name, rec)
    if not spec.inputs and not spec.cmos_inputs:
        return bias_cell_text(name, rec)
    area = _area(name)
    template = "idring_cmos_3x3" if spec.cmos_outputs else CMOS_IN_TEMPLATE if spec.cmos_inputs else "idring_3x3"
    # leakage rounded to 0.1 uW first, as the records' power_mW (charact/table.py), so the
    # Liberty and the datasheet print one number
    L = [f"  cell ({name}) {{", f"    area : {_n(area)};", f"    cell_leakage_power : {_n(round(leakage_mW(name, rec), 4))};"]
    if name.startswith("cml_and2"):
        L.append(f"    /* NAND2: this cell with Z_P and Z_N exchanged (Verilog module {name.replace('and2', 'nand2')}). */")
    if spec.level == 2:
        L.append("    /* ECL cell: pins sit one VBE below VCC. */")
    L += ["    pg_pin (VCC) { pg_type : primary_power; voltage_name : VCC; }",
          "    pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }"]
    if "VDD" in spec.supplies:
        L.append("    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }")
    L.append("    pin (VB) { direction : input; capacitance : 0; /* tail bias, from cml_bias */ }")
    if spec.sequential == "latch":
        L += ['    latch (IQ, IQN) { enable : "CK_P"; data_in : "D_P"; }']
    elif spec.sequential == "div2":
        L += ['    ff (IQ, IQN) { clocked_on : "CK_P"; next_state : "IQN"; }']
    arcs = _need(rec, "arcs", name)
    unarced = [x for x in spec.cmos_inputs + spec.inputs if not any(a.get("from") == x for a in arcs)]
    if unarced:
        raise IncompleteRecord(f"{name}: the record has no timing arc from {', '.join(unarced)}")
    for x in spec.cmos_inputs:        # a single-ended 1.2 V CMOS input, on the VDD domain
        cap = _need(_need(rec, "pins_fF", name), x, f"{name} pins_fF")
        L += [f"    pin ({x}) {{", "      direction : input;", f"      capacitance : {_n(cap)};",
              "      related_power_pin : VDD;", "      related_ground_pin : VEE;", "    }"]
    for x in spec.inputs:
        for pol, other in (("P", "N"), ("N", "P")):
            pin = f"{x}_{pol}"
            cap = _need(_need(rec, "pins_fF", name), pin, f"{name} pins_fF")
            L += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {_n(cap)};",
                  f'      complementary_pin : "{x}_{other}";', "      related_power_pin : VCC;",
                  "      related_ground_pin : VEE;"]
            if spec.sequential and x == "CK":
                L.append("      clock : true;")
            if spec.sequential == "latch" and x == "D" and pol == "P":
                for kind, val in (("setup_falling", _need(rec, "setup_ps", name)), ("hold_falling", _need(rec, "hold_ps", name))):
                    L += ["      timing () {", '        related_pin : "CK_P";', f"        timing_type : {kind};",
                          f'        rise_constraint (scalar) {{ values ("{_n(val)}"); }}',
                          f'        fall_constraint (scalar) {{ values ("{_n(val)}"); }}', "      }"]
            L.append("    }")
    outs = [(f"{z}_{p}", p) for z in spec.outputs for p in "PN"] + [(z, "P") for z in spec.cmos_outputs]
    for opin, pol in outs:
        if spec.sequential:
            func = "IQ" if pol == "P" else "IQN"
        else:
            expr = (re.sub(r"\b(" + "|".join(spec.inputs) + r")\b", r"\1_P", spec.logic) if spec.inputs
                    else spec.logic).replace("~", "!")
            func = expr if pol == "P" else f"!({expr})"
        L += [f"    pin ({opin}) {{", "      direction : output;", f'      function : "{func}";',
              "      related_power_pin : " + ("VDD;" if spec.cmos_outputs else "VCC;"),
              "      related_ground_pin : VEE;"]
        for a in arcs:
            x = a["from"]
            if spec.sequential and x == "CK":
                continue
            inv = pol == "N"
            for rpol in (("",) if x in spec.cmos_inputs else ("P", "N")):     # a CMOS input: one pin
                sense = a["sense"]
                if rpol == "N":
                    sense = "negative" if sense == "positive" else "positive"
                if inv:
                    sense = "negative" if sense == "positive" else "positive"
                L += _arc(f"{x}_{rpol}" if rpol else x, sense, a, template, invert=inv,
                          where=f"{name} arc {x}->{opin} ({a['sense']})")
        ck = [a for a in arcs if a["from"] == "CK"]
        if spec.sequential:
            where = f"{name} arc CK->{opin} (rising_edge)"
            if not ck:
                raise IncompleteRecord(f"{where}: the record has no arc from CK")
            L += _arc("CK_P", None, merge_edge_arcs(ck, where, edge_tables(spec)), template, invert=(pol == "N"),
                      timing_type="rising_edge", where=where)
        L.append("    }")
    L.append("  }")
    return L


def library_text(corner: str, temp: float, recs: dict) -> str:
    name = lib_name(corner, temp)
    s1 = ", ".join(_n(v) for v in design.NLDM_SLEWS_PS)
    l1 = ", ".join(_n(v) for v in design.NLDM_LOADS_FF)
    l2 = ", ".join(_n(v) for v in design.NLDM_LOADS_CMOS_FF)
    L = [f"/* {name}: idring CML/ECL cells on IHP SG13G2, corner {corner} (npn13G2 "
         f"{' / rppd '.join(_corner_secs(corner))}), VCC = {tech.VCC} V, {temp:g} C.",
         "   Written by idring/views/liberty.py from extracted simulations (idring table); do not edit.",
         "   Differential pins: X_P carries the timing, X_N is its complementary_pin. Delays: differential",
         "   crossings (= 50 % of a rail); transitions 10-90 % of each output rail's own edge. Input",
         "   capacitance: large-signal, the charge an input edge moves over the swing, the pin controlling",
         "   the output (what a driver's load axis, a linear capacitor, stands for). cell_leakage_power =",
         "   VCC x I (+ VDD x I), the static power of constant-current logic, I the largest over the DC",
         "   input states; cml_bias's own power is its cell's. ECL pins sit one VBE below VCC. */",
         f"library ({name}) {{", "  delay_model : table_lookup;", '  time_unit : "1ps";', '  voltage_unit : "1V";',
         '  current_unit : "1mA";', '  leakage_power_unit : "1mW";', "  capacitive_load_unit (1, ff);",
         '  pulling_resistance_unit : "1kohm";', "  nom_process : 1;", f"  nom_temperature : {temp:g};",
         f"  nom_voltage : {tech.VCC};",
         f"  operating_conditions ({corner}_3p30V) {{ process : 1; temperature : {temp:g}; voltage : {tech.VCC}; }}",
         f"  default_operating_conditions : {corner}_3p30V;",
         f"  voltage_map (VCC, {tech.VCC});", f"  voltage_map (VEE, {tech.VEE:g});", f"  voltage_map (VDD, {tech.VDD});",
         *header_attributes(),
         "  lu_table_template (idring_3x3) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{s1}");', f'    index_2 ("{l1}");', "  }",
         "  lu_table_template (idring_cmos_3x3) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{s1}");', f'    index_2 ("{l2}");', "  }"]
    if any(get(n).cmos_inputs for n in recs):     # a CMOS input's own transitions (conditions.nldm_slews_cmos)
        s3 = ", ".join(_n(v) for v in design.NLDM_SLEWS_CMOS_PS)
        L += [f"  lu_table_template ({CMOS_IN_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{s3}");', f'    index_2 ("{l1}");', "  }"]
    for n in sorted(recs):
        L += cell_text(n, recs[n])
    L += ["}", ""]
    return "\n".join(L)


# Liberty library attribute -> the docs/spec.md key whose value it carries (sections 3 and 6.1),
# in the order the header writes them; libcheck.header_stated reads the same table
HEADER_KEYS = {
    **{f"input_threshold_pct_{e}": "liberty.input_threshold_pct" for e in ("rise", "fall")},
    **{f"output_threshold_pct_{e}": "liberty.output_threshold_pct" for e in ("rise", "fall")},
    **{k: v for e in ("rise", "fall") for k, v in ((f"slew_lower_threshold_pct_{e}", "liberty.slew_lower_pct"),
                                                    (f"slew_upper_threshold_pct_{e}", "liberty.slew_upper_pct"))},
    "slew_derate_from_library": "derate.slew_from_library",
    "default_max_transition": "liberty.default_max_transition",
}


def header_attributes() -> list:
    """The library attributes docs/spec.md states, as Liberty lines."""
    return [f"  {attr} : {spec.get(key)};" for attr, key in HEADER_KEYS.items()]


def _corner_secs(corner):
    from ..charact import ngspice
    hbt, res, _ = ngspice.CORNERS[corner]
    return [hbt, res]


def write(corner, temp, recs) -> Path:
    p = path(corner, temp)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(library_text(corner, temp, recs))
    tmp.replace(p)
    return p
