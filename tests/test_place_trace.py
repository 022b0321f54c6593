"""The networkx trace (idring.place.trace) on small synthetic structures: a good one passes, and
each fault it is for (a removed via, a short, a label off its metal, a wrong mirror, an instance
in one netlist but not the other) is shown on a damaged copy that it rejects."""
import klayout.db as db
import pytest

from idring.place import trace

M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = 8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126
PIN, TEXT = 2, 25


# a fake library cell (4 x 5 um): Metal1 rails VEE (bottom) and VCC (top), Metal2 pins A_P (low)
# and Z_P (high, so a wrong mirror misses it), each tied to Metal1 by a Via1
BUF = [(M1, 0, (0, 0, 4, 0.5)), (M1, 0, (0, 4.5, 4, 5)),
       (M2, PIN, (0.5, 1.5, 1.0, 2.0)), (M2, 0, (0.5, 1.5, 1.0, 2.0)), (M1, 0, (0.5, 1.5, 1.0, 2.0)),
       (V1, 0, (0.6, 1.6, 0.9, 1.9)),
       (M2, PIN, (3.0, 3.0, 3.5, 3.5)), (M1, 0, (3.0, 3.0, 3.5, 3.5)), (V1, 0, (3.1, 3.1, 3.4, 3.4))]
BUF_LABELS = [(M1, "VEE", (2, 0.25)), (M1, "VCC", (2, 4.75)), (M2, "A_P", (0.75, 1.75)), (M2, "Z_P", (3.25, 3.25))]
FILL = [(M1, 0, (0, 0, 4, 0.5)), (M1, 0, (0, 4.5, 4, 5))]
FILL_LABELS = [(M1, "VEE", (2, 0.25)), (M1, "VCC", (2, 4.75))]

# the structure: u1, u2 in row 0; u3 (a buffer) and u4 (a fill) in row 1, mirrored about x
PLACES = [("u1", "cml_buf_x1", False, (0, 0)), ("u2", "cml_buf_x1", False, (4, 0)),
          ("u3", "cml_buf_x1", True, (0, 10)), ("u4", "cml_fill", True, (4, 10))]


def _stack(x, y, lo, hi):
    """Vias (and landing metal) from metal `lo` up to metal `hi` on a 0.5 um square at (x, y)."""
    order = [(M2, V2), (M3, V3), (M4, V4), (M5, TV1), (TM1, None)]
    out, on = [], False
    for metal, via in order:
        on = on or metal == lo
        if on:
            out.append((metal, 0, (x, y, x + 0.5, y + 0.5)))
            if metal == hi:
                break
            out.append((via, 0, (x + 0.1, y + 0.1, x + 0.4, y + 0.4)))
    return out


# route metal in the top cell, by name so a test can drop one piece
ROUTES = {
    "vee_stubs": [(M1, 0, (-1, 0, 0, 0.5)), (M1, 0, (-1, 9.5, 0, 10)), (M2, 0, (-1, 0, -0.5, 10))],
    "vee_via_low": [(V1, 0, (-0.9, 0.1, -0.6, 0.4))],
    "vee_via_high": [(V1, 0, (-0.9, 9.6, -0.6, 9.9))],
    "in_p": [(V2, 0, (0.6, 1.6, 0.9, 1.9)), (M3, 0, (-3, 1.5, 1.0, 2.0))],
    "n1_row0": [(V2, 0, (3.1, 3.1, 3.4, 3.4)), (M3, 0, (3.0, 3.0, 5.0, 3.5)), (M3, 0, (4.5, 1.5, 5.0, 3.5)),
                (V2, 0, (4.6, 1.6, 4.9, 1.9))],
    "n1_via3": [(V3, 0, (3.1, 3.1, 3.4, 3.4))],
    "n1_m4": [(M4, 0, (3.0, 3.0, 3.5, 7.0))],
    "n1_up": [(V4, 0, (3.1, 6.6, 3.4, 6.9)), (M5, 0, (0.5, 6.5, 3.5, 7.0)),
              (M5, 0, (0.5, 6.5, 1.0, 8.5))] + _stack(0.5, 8.0, M2, M5),        # down onto u3.A_P (mirrored)
    "out_p": _stack(7.0, 3.0, M2, TM1) + [(TM1, 0, (7, 3, 12, 3.5))],
    "out_n": [(M2, 0, (3.5, 6.5, 6, 7))],                                          # onto u3.Z_P (mirrored)
}
PORTS = {"VEE": (M2, (-0.75, 5)), "VCC": (M1, (6, 4.75)), "IN_P": (M3, (-2.5, 1.75)),
         "OUT_P": (TM1, (11.5, 3.25)), "OUT_N": (M2, (5.5, 6.75))}

CDL = """\
* fake library cells, as the generator copies them in
.SUBCKT cml_buf_x1 A_P Z_P VCC VEE
Q1 Z_P A_P ET VEE npn13G2
+ le=0.9u we=0.07u Nx=1
RL VCC Z_P VEE rppd w=2u l=1.66u
.ENDS
.SUBCKT cml_fill VB VCC VEE
.ENDS
* the structure
.SUBCKT ring IN_P OUT_P OUT_N VCC VEE
Xu1 IN_P n1 VCC VEE cml_buf_x1
Xu2 n1 OUT_P
+ VCC VEE cml_buf_x1 m=1
Xu3 n1 OUT_N VCC VEE cml_buf_x1
.ENDS
"""


def _draw(cell, ly, shapes, labels=()):
    for layer, dt, box in shapes:
        cell.shapes(ly.layer(layer, dt)).insert(db.DBox(*box))
    for layer, name, (x, y) in labels:
        cell.shapes(ly.layer(layer, TEXT)).insert(db.DText(name, x, y))


def build(tmp_path, drop=(), extra=(), ports=None, buf_labels=BUF_LABELS, places=PLACES, cdl=CDL):
    """(gds, cdl) of the structure `ring`, less the ROUTES named in `drop`, plus `extra` shapes."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ring")
    lib = {"cml_buf_x1": ly.create_cell("cml_buf_x1"), "cml_fill": ly.create_cell("cml_fill")}
    _draw(lib["cml_buf_x1"], ly, BUF, buf_labels)
    _draw(lib["cml_fill"], ly, FILL, FILL_LABELS)
    for name, cname, mirror, (x, y) in places:
        t = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        inst = top.insert(db.DCellInstArray(lib[cname].cell_index(), t))
        if name:
            inst.set_property(1, name)
    for key, shapes in ROUTES.items():
        if key not in drop:
            _draw(top, ly, shapes)
    _draw(top, ly, extra)
    ports = PORTS if ports is None else ports
    _draw(top, ly, [], [(layer, name, xy) for name, (layer, xy) in ports.items()])
    gds, cdl_path = tmp_path / "ring.gds", tmp_path / "ring.cdl"
    ly.write(str(gds))
    cdl_path.write_text(cdl)
    return gds, cdl_path


def test_good_structure_passes(tmp_path):
    rep = trace.check(*build(tmp_path))
    assert rep.ok, rep.text()
    assert rep.nets == {"IN_P": 1, "OUT_N": 1, "OUT_P": 1, "VCC": 1, "VEE": 1, "n1": 1}
    assert not rep.open and not rep.merged and not rep.missing
    assert rep.graph_nodes > 0 and rep.graph_edges > 0
    assert rep.text().startswith("trace: ok, 6 nets")


def test_cdl_reader_joins_continuations_and_drops_parameters(tmp_path):
    _, cdl = build(tmp_path)
    sub = trace.read_cdl(cdl)
    assert list(sub) == ["cml_buf_x1", "cml_fill", "ring"]
    assert sub["ring"].pins == ["IN_P", "OUT_P", "OUT_N", "VCC", "VEE"]
    assert sub["ring"].instances[1] == ("u2", ["n1", "OUT_P", "VCC", "VEE"], "cml_buf_x1")
    assert sub["cml_buf_x1"].instances == []          # device lines are no instances


def test_removed_via_opens_its_net(tmp_path):
    rep = trace.check(*build(tmp_path, drop=["n1_via3"]))
    assert not rep.ok
    assert rep.nets["n1"] == 2 and not rep.merged and not rep.missing
    assert rep.open == [("n1", [["u1.Z_P", "u2.A_P"], ["u3.A_P"]])]
    assert "open n1: 2 parts: u1.Z_P, u2.A_P | u3.A_P" in rep.text()
    assert rep.text().startswith("trace: FAIL")


def test_removed_rail_via_opens_vee_between_rows(tmp_path):
    rep = trace.check(*build(tmp_path, drop=["vee_via_high"]))
    assert [n for n, _ in rep.open] == ["VEE"]
    assert dict(rep.open)["VEE"] == [["port:VEE", "u1.VEE", "u2.VEE"], ["u3.VEE"]]


def test_extra_metal_shorting_two_nets_is_merged(tmp_path):
    short = [(M3, 0, (1.0, 1.6, 4.5, 1.9))]            # IN_P's Metal3 run into n1's
    rep = trace.check(*build(tmp_path, extra=short))
    assert not rep.ok and not rep.open
    assert rep.merged == [("IN_P", "n1", "port:IN_P", "u1.Z_P")]
    assert "merged IN_P + n1" in rep.text()


def test_metal_touching_only_at_an_edge_of_a_via_joins_nothing(tmp_path):
    # n1's Metal4 redrawn to the left of its Via3 (x 3.1..3.4): abutting the cut joins nothing,
    # overlapping it by 0.1 um does
    def m4(right):
        return [(M4, 0, (2.6, 3.1, right, 7.0)), (M4, 0, (2.6, 6.5, 3.5, 7.0))]
    rep = trace.check(*build(tmp_path, drop=["n1_m4"], extra=m4(3.1)))
    assert rep.open == [("n1", [["u1.Z_P", "u2.A_P"], ["u3.A_P"]])]
    assert trace.check(*build(tmp_path, drop=["n1_m4"], extra=m4(3.2))).ok


def test_label_on_no_metal_is_missing(tmp_path):
    ports = dict(PORTS, OUT_N=(M2, (20, 20)))
    rep = trace.check(*build(tmp_path, ports=ports))
    assert not rep.ok
    assert rep.missing == ["port:OUT_N: label at (20.000, 20.000) lies on no Metal2 polygon"]

    off = [lab if lab[1] != "Z_P" else (M2, "Z_P", (3.25, 2.5)) for lab in BUF_LABELS]   # off its pin
    rep = trace.check(*build(tmp_path, buf_labels=off))
    assert sorted(m.split(":")[0] for m in rep.missing) == ["u1.Z_P", "u2.Z_P", "u3.Z_P"]


def test_mirrored_instance_pins_are_found_where_the_mirror_puts_them(tmp_path):
    # good: u3's pins are reached by routes drawn at their mirrored places (checked above); the
    # same cell placed unmirrored puts A_P and Z_P elsewhere and both nets open
    places = [p if p[0] != "u3" else ("u3", "cml_buf_x1", False, (0, 5)) for p in PLACES]
    rep = trace.check(*build(tmp_path, places=places))
    assert dict(rep.open)["n1"] == [["u1.Z_P", "u2.A_P"], ["u3.A_P"]]
    assert dict(rep.open)["OUT_N"] == [["port:OUT_N"], ["u3.Z_P"]]


def test_cdl_instance_absent_from_gds_is_missing(tmp_path):
    cdl = CDL.replace("Xu3 n1", "Xu9 n1 OUT_P VCC VEE cml_buf_x1\nXu3 n1")
    rep = trace.check(*build(tmp_path, cdl=cdl))
    assert not rep.ok
    assert rep.missing == ["Xu9 (cml_buf_x1): in the CDL, no GDS instance named u9"]


def test_gds_instance_absent_from_cdl_is_missing_unless_fill(tmp_path):
    # u4 (cml_fill) has no CDL line in every case here and is never reported
    cdl = CDL.replace("Xu3 n1 OUT_N VCC VEE cml_buf_x1\n", "")
    rep = trace.check(*build(tmp_path, cdl=cdl))
    assert rep.missing == ["u3 (cml_buf_x1): in the GDS, no CDL line"]

    unnamed = [p if p[0] != "u3" else (None,) + p[1:] for p in PLACES]
    rep = trace.check(*build(tmp_path, places=unnamed))
    assert any("has no name" in m for m in rep.missing) and any("no GDS instance named u3" in m for m in rep.missing)


def test_label_naming_no_pin_is_missing(tmp_path):
    rep = trace.check(*build(tmp_path, buf_labels=BUF_LABELS + [(M2, "B_P", (0.75, 1.75))]))
    assert sorted(rep.missing) == [f"u{i}.B_P: label names no pin of .SUBCKT cml_buf_x1" for i in (1, 2, 3)]


def big(tmp_path, rows=4, cols=10, drop_via=None):
    """A 40-cell structure: rows of chained buffers, odd rows mirrored, each cell with ~430 shapes
    of its own (a grid of Metal1/Via1/Metal2 islands), rails strapped on Metal2 at the left."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("big")
    cell = ly.create_cell("cml_buf_x1")
    islands = []
    for i in range(8):
        for j in range(18):
            x, y = 1.2 + 0.2 * i, 0.7 + 0.2 * j
            islands.append((M1, 0, (x, y, x + 0.1, y + 0.1)))
            if (i + j) % 2:
                islands += [(V1, 0, (x + 0.02, y + 0.02, x + 0.08, y + 0.08)), (M2, 0, (x, y, x + 0.1, y + 0.1))]
    _draw(cell, ly, BUF + islands, BUF_LABELS)
    lines = [".SUBCKT cml_buf_x1 A_P Z_P VCC VEE", "Q1 Z_P A_P ET VEE npn13G2", ".ENDS", ".SUBCKT big VCC VEE"]
    hop = [(V2, 0, (3.1, 3.1, 3.4, 3.4)), (M3, 0, (3.0, 3.0, 5.0, 3.5)), (M3, 0, (4.5, 1.5, 5.0, 3.5)),
           (V2, 0, (4.6, 1.6, 4.9, 1.9))]             # Z_P of one cell to A_P of the next, cell frame
    for r in range(rows):
        for c in range(cols):
            t = db.DTrans(db.DTrans.M0, db.DVector(4 * c, 5 * r + 5)) if r % 2 else db.DTrans(db.DVector(4 * c, 5 * r))
            inst = top.insert(db.DCellInstArray(cell.cell_index(), t))
            inst.set_property(1, f"u{r}_{c}")
            lines.append(f"Xu{r}_{c} r{r}n{c} r{r}n{c + 1} VCC VEE cml_buf_x1")
            if c < cols - 1:
                for layer, dt, box in hop:
                    if (r, c, layer) != drop_via:
                        top.shapes(ly.layer(layer, dt)).insert(db.DBox(*box).transformed(t))
    for r in range(rows + 1):                          # rail straps: VEE at y = 0, 10, 20; VCC at 5, 15
        y, x = 5 * r, (-2 if r % 2 == 0 else -1)
        _draw(top, ly, [(M1, 0, (x, y - 0.25, 0, y + 0.25)), (V1, 0, (x + 0.1, y - 0.15, x + 0.4, y + 0.15))])
    _draw(top, ly, [(M2, 0, (-2, 0, -1.5, 5 * rows)), (M2, 0, (-1, 5, -0.5, 5 * rows - 5))],
          [(M2, "VEE", (-1.75, 1)), (M2, "VCC", (-0.75, 6))])
    lines += [".ENDS", ""]
    gds, cdl = tmp_path / "big.gds", tmp_path / "big.cdl"
    ly.write(str(gds))
    cdl.write_text("\n".join(lines))
    return gds, cdl


def test_forty_cells_trace_and_one_missing_hop_via_is_found(tmp_path):
    rep = trace.check(*big(tmp_path))
    assert rep.ok, rep.text()
    assert rep.nets["VCC"] == 1 and rep.nets["VEE"] == 1 and len(rep.nets) == 4 * 11 + 2
    assert rep.graph_nodes > 40 * 200

    rep = trace.check(*big(tmp_path, drop_via=(1, 4, V2)))   # a mirrored row's hop loses one Via2
    assert [n for n, _ in rep.open] == ["r1n5"]
    assert rep.open[0][1] == [["u1_4.Z_P"], ["u1_5.A_P"]]
