"""Block LEF per cell, from the built GDS: SIZE from the prBoundary, pins on their real pin
shapes, every other piece of metal as OBS; and the technology-side LEF of the template's site.

Normalisation for the committed-equals-regenerated check: none beyond the fixed format
written here (coordinates to 3 decimals, shapes sorted); the file carries no date.
"""
from pathlib import Path

import klayout.db as db

from .. import paths, spec, tech
from ..verdict import need
from ..cells import build as cbuild, get

LEF = paths.ROOT / "views" / "lef"
SITE = "idring_cml"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
PIN_TOLERANCE = spec.get("lef.pin_tolerance")     # um, docs/spec.md section 6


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
    """{pin: [(layer, (x1, y1, x2, y2))]} from a LEF macro's text. A text with no PIN, a PIN
    left open, a RECT before its LAYER or a RECT that is not four numbers cannot be judged."""
    out, pin, layer = {}, None, None
    for n, ln in enumerate(text.splitlines(), 1):
        t = ln.split()
        if not t:
            continue
        if t[0] == "PIN":
            need(pin is None and len(t) == 2, f"LEF line {n}: {ln.strip()!r} (a PIN inside a PIN or without a name)")
            pin, layer = t[1], None
            out.setdefault(pin, [])
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "LAYER" and pin:
            need(len(t) >= 2, f"LEF line {n}: LAYER without a name")
            layer = t[1]
        elif t[0] == "RECT" and pin:
            need(layer is not None, f"LEF line {n}: RECT of pin {pin} before any LAYER")
            try:
                box = tuple(float(v) for v in t[1:5])
            except ValueError:
                box = ()
            need(len(box) == 4 and t[5:] in ([";"], []) and ln.rstrip().endswith(";"),
                 f"LEF line {n}: {ln.strip()!r} is not RECT x1 y1 x2 y2 ;")
            out[pin].append((layer, box))
    need(pin is None, f"LEF: PIN {pin} is never closed")
    need(out, "LEF: no PIN in the text")
    return out


def gds_pins(name: str) -> dict:
    """{pin: [(layer, (x1, y1, x2, y2))]} of the built GDS's pin shapes (um)."""
    ly = cbuild.read(name)
    return {n: [(l, (b.left, b.bottom, b.right, b.top)) for l, b in s]
            for n, s in cbuild.pin_shapes(ly, ly.cell(name)).items()}


def _dbu(box) -> tuple:
    return tuple(round(v / tech.DBU) for v in box)


def pin_problems(lef_pins: dict, gds: dict, pins, tol: float = PIN_TOLERANCE, cell: str = "") -> list:
    """Problems of a macro's LEF pins against the GDS pin shapes: every pin of `pins` (the cell
    definition's), of the LEF and of the GDS is in both; each GDS pin shape has its own LEF
    rectangle on its layer whose four edges lie within `tol` um of the shape's, either way (a pin
    drawn larger reaches metal it does not own, one drawn smaller is not the pin either), and no
    LEF rectangle is left over."""
    probs = []
    t = round(tol / tech.DBU)
    for n in list(dict.fromkeys([*pins, *sorted(lef_pins), *sorted(gds)])):
        shapes, rects = gds.get(n, []), list(lef_pins.get(n, []))
        if not shapes:
            probs.append(f"{cell}.{n}: no pin shape in the GDS")
        if not rects:
            probs.append(f"{cell}.{n}: no pin in the LEF")
        if not shapes or not rects:
            continue
        for layer, box in shapes:
            g = _dbu(box)
            hit = next((r for r in rects if r[0] == layer and all(abs(a - b) <= t for a, b in zip(_dbu(r[1]), g))), None)
            if hit is None:
                probs.append(f"{cell}.{n}: GDS shape {layer} {box} has no LEF rectangle within {tol} um "
                             f"(LEF: {lef_pins.get(n)})")
            else:
                rects.remove(hit)
        probs += [f"{cell}.{n}: LEF rectangle {l} {r} is on no GDS pin shape" for l, r in rects]
    return probs


def check_pins(name: str, text: str | None = None) -> list:
    """Problems: LEF pin rectangles that differ from the GDS pin shapes (docs/spec.md section 6,
    lef.pin_tolerance). A missing, empty or garbled LEF cannot be judged."""
    if text is None:
        need(path(name).exists(), f"{name}: no LEF {path(name)}: run `idring views`")
        text = path(name).read_text()
    return pin_problems(read_pins(text), gds_pins(name), get(name).pins, cell=name)
