import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import ef_buffer  # noqa: E402
import lna_core  # noqa: E402
import ptat_bias  # noqa: E402

db = kit.db

# currents in mA at fast (85 C, 2.75 V), dc bench of signoff/bolsplit.toml
ROUTES = {
    "supply": kit.Route("vcc", 14.25, "tm2", 8.0, 4),
    "input": kit.Route("colp", 0.0, "m4", 2.0),
    "output": kit.Route("outp", 0.0, "m4", 0.6),
    "bias": kit.Route("vbias", 0.0, "m4", 2.0),
    "tail": kit.Route("vtail", 0.0, "m4", 0.6),
    "decap": kit.Route("gnd", 0.0, "m5", 36.0, 8),
}

GAP = 10.0
BUFFER_Y = 168.5 + GAP
PTAT_TOP = -80.0 - GAP
PTAT_X = -30.0
SUPPLY = {"vcc": (-63.0, -55.0), "gnd": (55.0, 63.0)}
DECAP = 40.0
TAIL_X = 165.0
LAYERS_LEF = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
              "tm1": "TopMetal1", "tm2": "TopMetal2"}


def text_at(cell, name):
    layout = cell.layout
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in cell.cell.shapes(index).each():
            if shape.is_text() and shape.text_string == name:
                return shape.dbbox().center()
    raise ValueError(f"{cell.name} has no label {name}")


def topvia2(cell, x1, y1, x2, y2):
    # topvia2 cuts of 0.9 um at a 1.96 um pitch, tm1 and tm2 enclosing by 0.5 um
    for i in range(int((x2 - x1 - 1.9) // 1.96) + 1):
        for j in range(int((y2 - y1 - 1.9) // 1.96) + 1):
            x, y = x1 + 0.5 + 1.96 * i, y1 + 0.5 + 1.96 * j
            cell.cell.shapes(cell.layout.layer(133, 0)).insert(db.DBox(x, y, x + 0.9, y + 0.9))


def draw(layout=None):
    top = kit.Cell("bolsplit", layout)
    core = lna_core.draw(top.layout)
    buffer = ef_buffer.draw(top.layout)
    bias = ptat_bias.draw(top.layout)

    # core on the axis, buffer above it, bias cell below with vbias under the core's vbias pin
    top.child(core, 0, 0)
    top.child(buffer, 0, BUFFER_Y)
    bias_box = bias.bbox()
    vbias = text_at(bias, "vbias")
    bias_x = PTAT_X - vbias.x
    bias_y = PTAT_TOP - bias_box.top
    top.child(bias, bias_x, bias_y)
    core_box, buffer_box = core.bbox(), buffer.bbox().moved(db.DVector(0, BUFFER_Y))

    # colp and coln straight up into the buffer, mirror images
    for net, pin in (("colp", "inp"), ("coln", "inn")):
        start, end = text_at(core, net), text_at(buffer, pin)
        top.wire(ROUTES["input"], (start.x, core_box.top), (end.x, BUFFER_Y + 0.5))

    # vbias up into the core, vtail round the core's right side into the buffer
    top.wire(ROUTES["bias"], (PTAT_X, PTAT_TOP - 0.5), (PTAT_X, core_box.bottom + 0.5))
    vtail = text_at(bias, "vtail")
    tail_in = text_at(buffer, "vtail")
    top.wire(ROUTES["tail"], (vtail.x + bias_x, PTAT_TOP - 0.5), (vtail.x + bias_x, PTAT_TOP + 4.0),
             (TAIL_X, PTAT_TOP + 4.0), (TAIL_X, BUFFER_Y + tail_in.y), (buffer_box.right - 0.5, BUFFER_Y + tail_in.y))

    # outputs to the top edge
    height = BUFFER_Y + buffer.bbox().top + DECAP + 8.0
    for net in ("outp", "outn"):
        at = text_at(buffer, net)
        side = -1 if at.x < 0 else 1
        x = at.x + side * 3.0
        top.wire(ROUTES["output"], (at.x, BUFFER_Y + at.y), (x, BUFFER_Y + at.y), (x, height))
        top.label("m4", x, height - 0.5, net)

    # supply decoupling, four 2.4 pf units beside the buffer, bottom plates on gnd
    units = []
    for side in (-1, 1):
        for k in range(2):
            x = side * (buffer_box.right + 12.0 + k * (DECAP + 2.0)) - (DECAP if side < 0 else 0)
            units.append((x, BUFFER_Y + 6.0))
    for x, y in units:
        top.place("cmim", x, y, w=f"{DECAP}u", l=f"{DECAP}u")

    # supply straps on topmetal2: vcc at the left, gnd at the right, each dropped on every block
    bias_top, bias_bottom = PTAT_TOP, PTAT_TOP - bias_box.height()
    vcc_left, vcc_right = SUPPLY["vcc"]
    gnd_left, gnd_right = SUPPLY["gnd"]
    top.rect("tm2", vcc_left, bias_top - 3.0, vcc_right, height)
    top.rect("tm2", units[1][0], BUFFER_Y + 18.0, units[3][0] + DECAP, BUFFER_Y + 46.0)
    top.rect("tm2", vcc_left, BUFFER_Y + 18.0, vcc_right, height)
    top.rect("tm2", gnd_left, bias_bottom, gnd_right, BUFFER_Y + 3.0)
    topvia2(top, vcc_left, bias_top - 3.0, vcc_right, bias_top)
    topvia2(top, vcc_left, core_box.top - 8.0, vcc_right, core_box.top)
    topvia2(top, -20.0, BUFFER_Y + 42.0, 20.0, BUFFER_Y + 45.0)
    for x, y in units:
        topvia2(top, x + 2.0, BUFFER_Y + 19.0, x + DECAP - 2.0, y + DECAP - 2.0)
    topvia2(top, gnd_left, bias_bottom, gnd_right, bias_bottom + 3.0)
    topvia2(top, gnd_left + 2.0, 20.0, gnd_right - 2.0, 110.0)
    topvia2(top, gnd_left, BUFFER_Y, gnd_right, BUFFER_Y + 3.0)
    for x, y in units:
        top.rect("m5", x + 2.0, BUFFER_Y + 0.2, x + DECAP - 2.0, y)
        top.via(x + DECAP / 2, BUFFER_Y + 1.5, "m5", "tm1", top_columns=ROUTES["decap"].cuts, top_rows=1)
    top.rect("tm1", units[1][0], BUFFER_Y, units[3][0] + DECAP, BUFFER_Y + 3.0)

    # ports of the ip
    top.label("tm2", (vcc_left + vcc_right) / 2, height - 2.0, "vcc")
    top.label("tm2", (gnd_left + gnd_right) / 2, bias_bottom + 2.0, "gnd")
    for net in ("rfin", "emitter"):
        at = text_at(core, net)
        top.label("tm1", at.x, at.y, net)

    # lower left corner at the origin, as the abstract has it
    box = top.bbox()
    top.cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    return top


def write_lef(cell, path):
    # pins on their own metal, every other shape of a metal layer as obstruction
    layout = cell.layout
    box = cell.bbox()
    pins = {"rfin": "tm1", "emitter": "tm1", "outp": "m4", "outn": "m4", "vcc": "tm2", "gnd": "tm2"}
    directions = {"rfin": "INPUT", "emitter": "INOUT", "outp": "OUTPUT", "outn": "OUTPUT", "vcc": "INOUT", "gnd": "INOUT"}
    uses = {"vcc": "POWER", "gnd": "GROUND"}
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO bolsplit", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", "  FOREIGN bolsplit 0 0 ;",
             f"  SIZE {box.width():.3f} BY {box.height():.3f} ;", "  SYMMETRY X Y ;"]
    taken = {}
    for net, layer in pins.items():
        index = layout.layer(*kit.LAYERS[layer])
        region = db.Region(cell.cell.begin_shapes_rec(index))
        region.merge()
        at = next(shape.dbbox().center() for shape in cell.cell.shapes(layout.layer(kit.LAYERS[layer][0], 25)).each()
                  if shape.is_text() and shape.text_string == net)
        probe = db.Region(db.Box(db.DBox(at.x - 0.001, at.y - 0.001, at.x + 0.001, at.y + 0.001).to_itype(layout.dbu)))
        piece = region.interacting(probe)
        taken.setdefault(layer, db.Region()).insert(piece)
        lines += [f"  PIN {net}", f"    DIRECTION {directions[net]} ;", f"    USE {uses.get(net, 'SIGNAL')} ;", "    PORT",
                  f"      LAYER {LAYERS_LEF[layer]} ;"]
        for part in piece.each():
            for rect in db.Region(part).decompose_convex():
                b = rect.bbox().to_dtype(layout.dbu)
                lines.append(f"        RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;")
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, name in LAYERS_LEF.items():
        index = layout.layer(*kit.LAYERS[layer])
        region = db.Region(cell.cell.begin_shapes_rec(index))
        region.merge()
        if layer in taken:
            region -= taken[layer]
        if region.is_empty():
            continue
        # one rectangle a cluster of shapes, clear of the pins by 1 um
        covered = db.Region(region.bbox()) - (taken.get(layer, db.Region()).sized(int(1.0 / layout.dbu)))
        lines.append(f"    LAYER {name} ;")
        for rect in covered.decompose_convex():
            b = rect.bbox().to_dtype(layout.dbu)
            lines.append(f"      RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;")
    lines += ["  END", "END bolsplit", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as out:
        out.write("\n".join(lines))


if __name__ == "__main__":
    ip = draw()
    ip.write()
    write_lef(ip, "build/layout/bolsplit.lef")
    ip.picture("doc/bolsplit_layout.png", "bolsplit, drawn by make layout", 900, 900)
