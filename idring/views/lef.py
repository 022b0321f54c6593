"""Block LEF per cell, from the built GDS: SIZE from the prBoundary, pins on their real pin
shapes, every other piece of metal as OBS; and the technology-side LEF of the template's site.

Normalisation for the committed-equals-regenerated check: none beyond the fixed format
written here (coordinates to 3 decimals, shapes sorted); the file carries no date.
"""
from pathlib import Path

import klayout.db as db

from .. import paths, tech
from ..cells import build as cbuild, get

LEF = paths.ROOT / "views" / "lef"
SITE = "idring_cml"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def site_text() -> str:
    return "\n".join([
        "# idring template site: columns of 0.48 um, rows of 30 tracks of 0.42 um (idring/tech.py)",
        "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
        f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY X ;",
        f"  SIZE {tech.COL:.3f} BY {tech.CELL_HEIGHT:.3f} ;", f"END {SITE}", "", "END LIBRARY", ""])


def _rects(region: db.Region, dbu: float) -> list:
    """Merged region as rectangles (um), sorted."""
    out = []
    for poly in region.merged().each():
        for p in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = p.bbox()
            if p.is_box():
                out.append((round(b.left * dbu, 3), round(b.bottom * dbu, 3), round(b.right * dbu, 3), round(b.top * dbu, 3)))
            else:
                raise ValueError("non-rectangular metal in a cell")
    return sorted(out)


def pin_use(spec, net: str):
    if net == "VCC" or net in spec.supplies:
        return "POWER", "INOUT"
    if net == "VEE":
        return "GROUND", "INOUT"
    if net == "VB":
        return "ANALOG", "INPUT"
    outs = [f"{z}_{p}" for z in spec.outputs for p in "PN"] + list(spec.cmos_outputs)
    return "SIGNAL", ("OUTPUT" if net in outs else "INPUT")


def macro_text(name: str) -> str:
    spec = get(name)
    ly = cbuild.read(name)
    top = ly.cell(name)
    info = cbuild.info(name)
    dbu = ly.dbu
    pins = cbuild.pin_shapes(ly, top)
    L = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
         f"  SIZE {info['width_um']:.3f} BY {info['height_um']:.3f} ;", "  SYMMETRY X ;", f"  SITE {SITE} ;"]
    pin_region = {m: db.Region() for m in METALS}
    for net in spec.pins:
        if net not in pins:
            raise ValueError(f"{name}: pin {net} has no pin shape")
        use, direction = pin_use(spec, net)
        L += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for lname, b in sorted(pins[net], key=lambda x: (x[0], x[1].left, x[1].bottom)):
            L += [f"      LAYER {lname} ;",
                  f"        RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"]
            pin_region[lname].insert(b.to_itype(dbu))
        L += ["    END", f"  END {net}"]
    L.append("  OBS")
    for m in METALS:
        li = ly.find_layer(*tech.LAYERS[m])
        if li is None:
            continue
        obs = db.Region(top.begin_shapes_rec(li)) - pin_region[m]
        rects = _rects(obs, dbu)
        if rects:
            L.append(f"    LAYER {m} ;")
            L += [f"      RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;" for a, b, c, d in rects]
    L += ["  END", f"END {name}", ""]
    return "\n".join(L)


def lef_text(name: str) -> str:
    return "\n".join(["# idring block LEF, generated from the cell's GDS (idring/views/lef.py)",
                      "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
                      macro_text(name), "END LIBRARY", ""])


def path(name: str) -> Path:
    return LEF / f"{name}.lef"


def write(name: str) -> Path:
    p = path(name)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(lef_text(name))
    return p


def write_site() -> Path:
    p = LEF / f"{SITE}_site.lef"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(site_text())
    return p


def read_pins(text: str) -> dict:
    """{pin: [(layer, (x1, y1, x2, y2))]} from a LEF macro's text."""
    out, pin, layer = {}, None, None
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "PIN":
            pin = t[1]
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "LAYER" and pin:
            layer = t[1]
        elif t[0] == "RECT" and pin:
            out.setdefault(pin, []).append((layer, tuple(float(v) for v in t[1:5])))
    return out


def check_pins(name: str, text: str | None = None) -> list:
    """Problems: LEF pin rectangles that differ from the GDS pin shapes."""
    text = text if text is not None else path(name).read_text()
    lef = read_pins(text)
    ly = cbuild.read(name)
    gds = {n: sorted((l, (round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))) for l, b in s)
           for n, s in cbuild.pin_shapes(ly, ly.cell(name)).items()}
    probs = []
    for n in sorted(set(lef) | set(gds)):
        if sorted(lef.get(n, [])) != gds.get(n, []):
            probs.append(f"{name}.{n}: LEF {sorted(lef.get(n, []))} vs GDS {gds.get(n, [])}")
    return probs
