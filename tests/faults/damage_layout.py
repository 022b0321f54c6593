"""Damaged copies of the files the sign-off checks read: a cell's built GDS (read into memory,
changed, written under the test's own folder) and its committed CDL schematic (its text,
changed, written there too). The tested tree's files are never touched.

Every public function here plants one damage: tests/test_faults_signoff.py runs the product's
own checks on the faults of docs/faults.md (which lists each with the check that must reject
it), tests/test_edges_signoff.py on the copies either side of a rule's limit.
"""
import re
from pathlib import Path

import klayout.db as db

from idring import cells, paths, tech
from idring.cells import bjt, build as cbuild, stack
from idring.signoff import arrays, cuts

M1_GAP = round(tech.RULES.m1_space - tech.MFG_GRID, 6)      # one manufacturing-grid step short of M1.b


# ------------------------------------------------------------------------------------ helpers
def _spans(name: str) -> dict:
    """{device: (x0, x1)} of the cell's device rows (the generator's own placement)."""
    return stack.row_spans(stack.circuit_of(cells.get(name)))


def _exchange(line: str, mapping: dict) -> str:
    """`line` with every whole word that is a key of `mapping` replaced by its value, at once."""
    return re.sub(r"\b(" + "|".join(map(re.escape, mapping)) + r")\b", lambda m: mapping[m.group(1)], line)


def _device_lines_changed(name: str, change, out: Path) -> Path:
    """The committed schematic of `name` with change(line) applied to its device lines (not
    comments, not .SUBCKT/.ENDS); ValueError when no line changed (nothing was planted)."""
    text = cells.get(name).schematic.read_text()
    lines = [change(ln) if ln.strip() and not ln.startswith(("*", ".")) else ln for ln in text.splitlines()]
    new = "\n".join(lines) + "\n"
    if new == text:
        raise ValueError(f"{name}: no device line changed, nothing planted")
    return paths.write_text(out, new)


def _free_spot(ly: db.Layout, top: db.Cell, w: float, h: float) -> db.DBox:
    """The first w x h box (on the column grid, from the left, above the VB track) where the
    cell draws no metal, via, contact or poly."""
    occ = db.Region()
    for lname in ("Metal1", "Metal2", "Metal3", "Via1", "Via2", "Cont", "GatPoly"):
        li = ly.find_layer(*tech.LAYERS[lname])
        if li is not None:
            occ += db.Region(top.begin_shapes_rec(li))
    x = tech.COL
    while x < 20:
        b = db.DBox(x, 2.0, x + w, 2.0 + h)
        if (occ & db.Region(b.to_itype(ly.dbu))).is_empty():
            return b
        x += tech.COL
    raise ValueError("no free spot in the cell")


# ------------------------------------------------------------------------------- DRC (layout)
def m1_spacing(name: str, gap: float = M1_GAP) -> db.Layout:
    """Deliberate test bug: a copy of the cell's layout with a 0.5 um Metal1 square `gap` above
    the VEE rail (default: 0.175 um, one manufacturing-grid step short of the kit's M1.b 0.18 um;
    the square's run along the rail, 0.5 um, is under the 1 um at which M1.e's wider spacing
    starts). Kit DRC rule M1.b must fire on it when gap < M1.b."""
    ly = cbuild.read(name)
    y0 = tech.RAIL_WIDTH / 2 + gap
    ly.cell(name).shapes(ly.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(0.5, y0, 1.0, y0 + 0.5))
    return ly


def v1_spacing(name: str, gap: float) -> db.Layout:
    """Deliberate test bug: a copy of the cell's layout with two Via1 cuts `gap` apart on one
    Metal1 and one Metal2 pad (0.05 um of enclosure on every side), in a spot where the cell
    draws nothing. Kit DRC rule V1.b must fire on it when gap < V1.b."""
    ly = cbuild.read(name)
    top = ly.cell(name)
    v, e = tech.RULES.via, tech.RULES.via_enc
    w, h = 2 * v + gap + 2 * e, v + 2 * e
    spot = _free_spot(ly, top, w + 1.0, h + 1.0)
    x0, y0 = spot.left + 0.5, spot.bottom + 0.5
    for lname in ("Metal1", "Metal2"):
        top.shapes(ly.layer(*tech.LAYERS[lname])).insert(db.DBox(x0, y0, x0 + w, y0 + h))
    for k in range(2):
        x = x0 + e + k * (v + gap)
        top.shapes(ly.layer(*tech.LAYERS["Via1"])).insert(db.DBox(x, y0 + e, x + v, y0 + e + v))
    return ly


# ------------------------------------------------------------------------------- LVS (layout)
def vb_via_removed(name: str, out: Path, hbt: str = "QT") -> Path:
    """Deliberate test bug: the cell's layout with the one Via2 that joins the VB track to the
    base riser of `hbt` (a tail or a follower's current source) removed: that base floats, the
    other VB-biased bases stay on VB. LVS must reject it."""
    x0, x1 = _spans(name)[hbt]
    ly = cbuild.read(name)
    shapes = ly.cell(name).shapes(ly.layer(*tech.LAYERS["Via2"]))
    hit = [s for s in shapes.each()
           if x0 <= s.dbbox().center().x < x1 and abs(s.dbbox().center().y - tech.VB_Y) < tech.VB_WIDTH / 2]
    if len(hit) != 1:
        raise ValueError(f"{name}: {len(hit)} Via2 on the VB track under {hbt}, expected one")
    shapes.erase(hit[0])
    return arrays.write(ly, out)


def _head_cut_boxes(ly: db.Layout, name: str, resistor: str) -> list:
    """[(layer, DBox)] of the Via1 cuts that join the tail emitter's Metal2 strap to the top
    head of `resistor`."""
    x0, x1 = _spans(name)[resistor]
    band = bjt.EMITTER_BAND
    return [("Via1", s.dbbox()) for s in ly.cell(name).shapes(ly.layer(*tech.LAYERS["Via1"])).each()
            if x0 <= s.dbbox().center().x < x1 and band[0] <= s.dbbox().center().y <= band[1]]


def head_cuts_removed(name: str, out: Path, resistor: str = "RE") -> tuple:
    """Deliberate test bug: the cell's layout without every Via1 cut that joins the tail
    emitter's Metal2 strap to the top head of its degeneration resistor `resistor`: the inner
    node (tail emitter - resistor) opens. LVS must reject it. The head holds several cuts and
    none of them alone carries the node (cuts.single_cuts lists none of them), so only all of
    them gone opens it; ValueError otherwise. Returns (gds, [(layer, DBox)] of the cuts removed)."""
    ly = cbuild.read(name)
    on_head = _head_cut_boxes(ly, name, resistor)
    if len(on_head) < 2:
        raise ValueError(f"{name}: {len(on_head)} Via1 cuts on {resistor}'s head, expected several")
    lone = [c for c in cuts.single_cuts(ly, name) if c in on_head]
    if lone:
        raise ValueError(f"{name}: {resistor}'s head hangs on single cuts {lone}")
    for c in on_head:
        if cuts.remove(ly, name, *c) != 1:
            raise ValueError(f"{name}: the cut {c} was not removed")
    return arrays.write(ly, out), on_head


def pin_labels_swapped(name: str, a: str, b: str, out: Path) -> Path:
    """Deliberate test bug: the cell's layout with the labels of input pairs `a` and `b`
    exchanged (a_P with b_P, a_N with b_N), what a wrong pin assignment in the generator
    would draw. LVS must reject it."""
    m = {f"{a}_P": f"{b}_P", f"{a}_N": f"{b}_N", f"{b}_P": f"{a}_P", f"{b}_N": f"{a}_N"}
    ly = cbuild.read(name)
    n = 0
    for li in ly.layer_indexes():
        for sh in ly.cell(name).shapes(li).each():
            if sh.is_text() and sh.text_string in m:
                sh.text_string = m[sh.text_string]
                n += 1
    if n < 4:
        raise ValueError(f"{name}: {n} labels of {a}/{b}, expected one of each of their four pins at least")
    return arrays.write(ly, out)


def inner_node_cut(name: str, left: str, right: str, out: Path) -> Path:
    """Deliberate test bug: the cell's layout with the Metal2 emitter strap between HBTs `left`
    and `right` cut by a 0.5 um slot midway between them: an inner node of the cell split in
    two. LVS must reject it."""
    spans = _spans(name)
    xm = (spans[left][0] + spans[right][0]) / 2
    ly = cbuild.read(name)
    top = ly.cell(name)
    li = ly.layer(*tech.LAYERS["Metal2"])
    band = bjt.EMITTER_BAND
    slot = db.Region(db.DBox(xm - 0.25, band[0] - 0.1, xm + 0.25, band[1] + 0.1).to_itype(ly.dbu))
    m2 = db.Region(top.shapes(li))
    if (m2 & slot).is_empty():
        raise ValueError(f"{name}: no Metal2 between {left} and {right} to cut")
    top.shapes(li).clear()
    top.shapes(li).insert(m2 - slot)
    return arrays.write(ly, out)


# ---------------------------------------------------------------------------- LVS (schematic)
def inputs_swapped(name: str, out: Path, a: str = "A_P", b: str = "A_N") -> Path:
    """Deliberate test bug: the cell's schematic with nets `a` and `b` exchanged on its
    devices (the .SUBCKT line kept): the input pair's polarity crossed. LVS must reject it."""
    return _device_lines_changed(name, lambda ln: _exchange(ln, {a: b, b: a}), out)


def device_parameter(name: str, device: str, param: str, value: str, out: Path) -> Path:
    """Deliberate test bug: the cell's schematic with parameter `param` of device `device` set
    to `value` (as written in a CDL, e.g. "2.05u" or "2"), the layout unchanged. Past the kit
    LVS deck's tolerance (docs/spec.md section 6, lvs.tolerance) LVS must reject it. ValueError
    when the device has no such parameter or already holds that value (nothing planted)."""
    def change(ln: str) -> str:
        if ln.split()[0] != device:
            return ln
        new, n = re.subn(rf"(?<=\s){re.escape(param)}=\S+", f"{param}={value}", ln)
        if n != 1:
            raise ValueError(f"{name}: {device} has {n} parameters {param}")
        return new
    return _device_lines_changed(name, change, out)


def header_pins_swapped(name: str, a: str, b: str, out: Path) -> Path:
    """Deliberate test bug: the cell's schematic with pins `a` and `b` exchanged in its .SUBCKT
    line only (every device line kept): the nets are those of the layout, the pin order is not
    the cell definition's. The kit LVS pairs ports by net and passes it; the LVS verdict's
    pin-order term must reject it."""
    text = cells.get(name).schematic.read_text()
    lines = text.splitlines()
    heads = [k for k, ln in enumerate(lines) if ln.split()[:2] == [".SUBCKT", name]]
    if len(heads) != 1:
        raise ValueError(f"{name}: {len(heads)} .SUBCKT lines of the cell, expected one")
    k = heads[0]
    new = _exchange(lines[k], {a: b, b: a})
    if new == lines[k]:
        raise ValueError(f"{name}: pins {a}/{b} not in its .SUBCKT line")
    lines[k] = new
    return paths.write_text(out, "\n".join(lines) + "\n")


def label_moved(out: Path, name: str = "cml_buf_x1", pin: str = "Z_P", onto: str = "Z_N") -> Path:
    """Deliberate test bug: the cell's layout with the `pin` label moved onto the pin shape of
    `onto`. The kit's LVS still says Match with every device paired; the two ports are no
    longer paired by name (the LVS verdict's port term must fail, and only it)."""
    ly = cbuild.read(name)
    top = ly.cell(name)
    (_, box), = cbuild.pin_shapes(ly, top)[onto]
    li = ly.find_layer(*tech.LAYERS["Metal2.text"])
    (s,) = [s for s in top.shapes(li).each() if s.is_text() and s.text.string == pin]
    s.text = db.Text(pin, db.Trans(box.center().to_itype(ly.dbu) - db.Point()))
    return arrays.write(ly, out)
