import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0)}
METALS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")
variants = {}


def place(name, x, y, mirror=False, flip=False, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    turn = db.DTrans.M90 if mirror else db.DTrans.M0 if flip else db.DTrans.R0
    top.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(turn, db.DVector(x, y))))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(db.DPoint(x1, y1), db.DPoint(x2, y2)))


def via(x, y, bottom, upper, columns=2, rows=2):
    place("via_stack", x, y, b_layer=METALS[bottom], t_layer=METALS[upper], vn_columns=columns, vn_rows=rows)


def label(layer, x, y, text):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(text, x, y))


def tie(x, y):
    # substrate contacts on the side of an npn13G2 ring, row origin y
    for n in range(13):
        rect("cont", x - 0.08, y - 2.98 + 0.5 * n, x + 0.08, y - 2.82 + 0.5 * n)
    rect("m1", x - 0.25, y - 3.05, x + 0.25, y + 3.45)


def emitter_down(x, y, bottom):
    # emitter on metal2 beside the unit, down to a resistor's top contact at bottom
    rect("m2", x + 0.9, y - 0.3, x + 2.2, y + 0.3)
    rect("m2", x + 1.6, bottom + 0.36, x + 2.2, y + 0.3)
    rect("m1", x + 1.55, bottom, x + 2.25, bottom + 0.67)
    via(x + 1.9, bottom + 0.67, "m1", "m2")


# q1, q3 and the mirror's replica, one array
# checkerboard of 13 units a row with the replica at the centre, so q1 and q3 share a centroid
PITCH, ROW = 6.3, 20.6
TRACK = {"c1": 5.2, "e4": 6.7, "b1": -5.2, "b3": -6.7, "emitter": -10.8, "gnd": -12.3}
SPINE = {"c1": [-51], "b1": [-55.5], "emitter": [-60], "gnd": [-65, 65], "e4": [51], "b3": [55.5]}
REACH = {"c1": (-53, 44.45), "e4": (-44.45, 53), "b1": (-56.5, 44.45), "b3": (-44.45, 56.5), "emitter": (-62, 44.45), "gnd": (-67, 67)}

for row in range(5):
    y = row * ROW
    for slot in range(15):
        x = (slot - 7) * PITCH
        if slot in (0, 14):
            kind = "dummy"
        elif (row, slot) == (2, 7):
            kind = "replica"
        else:
            kind = "q1" if (slot - 1 + row) % 2 == 0 else "q3"
        length = 0.84 if kind == "q3" else 0.72
        place("npn13G2", x, y, Nx=1)
        place("rppd", x - 2, y - 8.3 - length, w="4u", l=f"{length}u")
        emitter_down(x, y, y - 8.17)
        foot = y + TRACK["emitter" if kind == "q1" else "gnd"]
        rect("m1", x - 0.3, foot, x + 0.3, y - 8.43 - length)
        via(x, foot, "m1", "m3")
        if kind == "dummy":
            side = 3.15 if slot else -3.15
            rect("m1", x + side, y + 1.01, x, y + 1.25)
            rect("m1", x + side, y - 1.26, x, y - 1.02)
        elif kind == "replica":
            rect("m1", x - 0.3, y + 1, x + 0.3, y + 4.3)
            rect("m1", x - 0.3, y - 4.3, x + 0.3, y - 1)
            via(x, y + 4, "m1", "m4")
            via(x, y - 4, "m1", "m4")
        else:
            for net in ("c1", "b1") if kind == "q1" else ("e4", "b3"):
                rect("m1", x - 0.3, y + TRACK[net], x + 0.3, y + (1 if TRACK[net] > 0 else -1))
                via(x, y + TRACK[net], "m1", "m3")
    for side in range(16):
        x = min(max((side - 7.5) * PITCH, -47.0), 47.0)
        tie(x, y)
        rect("m1", x - 0.25, y - 12.6, x + 0.25, y - 3)
        via(x, y + TRACK["gnd"], "m1", "m3")
    for net, (left, right) in REACH.items():
        rect("m3", left, y + TRACK[net] - 0.5, right, y + TRACK[net] + 0.5)
        for spine in SPINE[net]:
            via(spine, y + TRACK[net], "m3", "m4")

# metal4 spines, 4 um wide where they carry the 4 mA of q1 or q3
YB, YM = 118.0, -45.0
for x, width, y1, y2 in ((-51, 4, -13.3, YB - 5.9), (51, 4, -13.3, YB - 5.9), (-55.5, 2, -15.2, 112), (55.5, 2, -15.2, 89.6),
                         (-60, 4, -13.3, 107), (-65, 4, YM - 1, YB - 2.3), (65, 4, -13.3, YB - 2.3)):
    rect("m4", x - width / 2, y1, x + width / 2, y2)

# replica collector and base down to the mirror
rect("m4", -1.5, 2 * ROW + 3.7, 0.35, 2 * ROW + 4.3)
rect("m4", -1.5, YM - 15.1, -0.9, 2 * ROW + 4.3)
rect("m4", -0.35, 2 * ROW - 4.3, 1.5, 2 * ROW - 3.7)
rect("m4", 0.9, -26.5, 1.5, 2 * ROW - 3.7)

# cascode stage with the q2 half left and the q4 half right of node b on the axis
# balance dummies between q2 and q4 with collectors on colp and bases and emitters on b
for m in (1, -1):
    def h(d):
        return -m * d

    place("npn13G2", h(54.6), YB, mirror=m < 0, Nx=10)
    for origin in (31.65, 14.25):
        place("npn13G2", h(origin), YB, mirror=m < 0, Nx=7)
        rect("m2", h(origin - 11.9), YB - 1.5, h(origin - 13.3), YB + 0.77)
        via(h(origin - 12.95), YB - 1.19, "m1", "m2")

    # emitter resistor and c2 or c4
    rect("m2", h(43.275), YB - 4.81, h(49.275), YB - 0.785)
    rect("m1", h(44.5), YB - 5.17, h(48.05), YB - 4.19)
    via(h(46.275), YB - 4.5, "m1", "m2", columns=4)
    place("rppd", h(50.275), YB - 5.95, mirror=m < 0, w="8u", l="0.65u")
    via(h(50.5), YB - 6.23, "m1", "m4", columns=4)
    place("cmim", h(13.4), YB - 17.9, mirror=m < 0, w="10.9u", l="10.9u")
    rect("tm1", h(12.99), YB - 7.41, h(2.91), YB - 3.7)
    rect("m5", h(51.35), YB - 13, h(13.5), YB - 11)
    via(h(51), YB - 12, "m4", "m5")

    # load, with the output label on the collector route
    # drawn 0.965 um long because the schematic's 0.963 um is off the 5 nm grid
    place("rppd", h(48.275), YB + 6, mirror=m < 0, w="4u", l="0.965u")
    rect("m1", h(46.775), YB + 1.02, h(45.775), YB + 5.87)
    label("m1", h(46.275), YB + 3.5, "colp" if m > 0 else "coln")
    via(h(46.275), YB + 7.25, "m1", "m3")

    # substrate ties at the ends of the stage
    tie(h(57.5), YB)
    rect("m1", h(65.35), YB - 3.0, h(57.25), YB - 2.4)
    via(h(65), YB - 2.7, "m1", "m4")

rect("m1", -55.575, YB - 1.26, 55.575, YB - 1.02)
rect("m1", -55.525, YB + 1.02, 32.575, YB + 1.46)
rect("m1", -0.4, YB - 6.2, 0.4, YB - 1.02)
via(0, YB - 4.65, "m1", "tm1")
rect("tm1", -12.99, YB - 5.6, 12.99, YB - 3.7)

# base feed from vcasc
place("rppd", -0.25, YB - 25.92, w="0.5u", l="19.42u")
via(0, YB - 26.2, "m1", "m4")
rect("m4", -3.5, YB - 26.5, 0.35, YB - 25.9)

# loads' common node vl, its resistor to vcc and the mirror's feed
rect("m3", -47, YB + 6.9, 52.35, YB + 7.6)
place("rppd", -4, YB + 9, w="8u", l="0.82u")
via(0, YB + 8.72, "m1", "m3", columns=3)
rect("m3", -0.5, YB + 7.6, 0.5, YB + 8.72)
via(0, YB + 10.1, "m1", "m3", columns=3)
rect("m3", -0.5, YB + 10.1, 0.5, YB + 11.5)
rect("m3", -20, YB + 11.5, 20, YB + 13.5)
label("m3", 10, YB + 12.5, "vcc")
place("rppd", -9, YB + 8.8, w="1u", l="3.62u")
via(-8.5, YB + 12.7, "m1", "m3")
via(-8.5, YB + 8.52, "m1", "m4")
rect("m4", -3.5, -69.2, -2.5, YB + 5.3)
rect("m4", -8.85, YB + 4.7, -2.5, YB + 5.3)
rect("m4", -8.85, YB + 4.7, -8.15, YB + 8.52)

# 3 pF on vl above the outer c0 units
place("cmim", 110.4, 86, w="45u", l="45u")
rect("m5", 72, 83, 155.4, 86)
via(52, YB + 7.25, "m3", "tm1")
rect("tm1", 51.05, YB + 6.3, 112, YB + 8.2)

# cb3 beside the b3 spine with its bottom plate straight on the gnd spine
place("cmim", 72.6, 86, w="26u", l="26u")
via(55.5, 88.4, "m4", "tm1")
rect("tm1", 54.55, 87.45, 74, 89.35)
rect("m5", 63, 91, 73, 111)
via(65, 101, "m4", "m5", columns=4, rows=40)

# c0 and the input dc block, 10 pF each as four units
for i in range(2):
    for j in range(2):
        place("cmim", 72.6 + 42 * i, 42 * j, w="40.8u", l="40.8u")
        place("cmim", -155.4 + 42 * i, 42 * j, w="40.8u", l="40.8u")
for x in (-114, 114):
    rect("tm1", x - 2, 18, x + 2, 22)
    rect("tm1", x - 2, 60, x + 2, 64)
for x in (-134, -92, 92, 134):
    rect("tm1", x - 2, 39, x + 2, 44)
via(51, 60, "m4", "tm1")
rect("tm1", 50.05, 59.05, 75, 60.95)
rect("m5", 64.65, 29, 73, 31)
via(65, 30, "m4", "m5")
rect("m5", -72.5, 40, -55.15, 43)
via(-55.5, 41.5, "m4", "m5")
label("tm1", -148, 20, "rfin")

# c1 from b1 to the emitter pad
place("cmim", -86, 98, w="16u", l="16u")
rect("m5", -70, 104, -59.65, 107)
via(-60, 105.5, "m4", "m5")
rect("tm1", -71, 110, -54.55, 112)
via(-55.5, 111, "m4", "tm1")

# input snubber
place("rppd", -88, 85, w="4u", l="0.5u")
rect("tm1", -86.95, 80, -85.05, 84)
via(-86, 84.72, "m1", "tm1")
rect("m1", -86.3, 85.63, -85.7, 89.5)
via(-86, 89.5, "m1", "tm1")
rect("tm1", -86.95, 88.55, -74, 90.45)
place("cmim", -78, 88, w="8.1u", l="8.1u")
rect("m5", -69.5, 90, -64.65, 92)
via(-65, 91, "m4", "m5")

# vbias to the three base feeds
rect("m3", -55.85, -25.5, 55.85, -24.5)
label("m3", -30, -25, "vbias")
for x in (-55.5, 55.5):
    place("rppd", x - 0.25, -24.72, w="0.5u", l="9.57u")
    via(x, -25, "m1", "m3")
    via(x, -14.87, "m1", "m4")

# cascode mirror with the q2 replica beside the diode and the shunt
for x in (-6.3, 0, 6.3):
    place("npn13G2", x, YM, Nx=1)
for x, net in ((-6.3, 6.7), (0, 5.2), (6.3, 5.2)):
    rect("m1", x - 0.3, YM + 1, x + 0.3, YM + net)
    via(x, YM + net, "m1", "m3")
for x, net in ((-6.3, -6.7), (0, -5.2), (6.3, -8.2)):
    rect("m1", x - 0.3, YM + net, x + 0.3, YM - 1)
    via(x, YM + net, "m1", "m3")
rect("m3", -3.5, YM + 4.7, 6.65, YM + 5.7)
rect("m3", -6.65, YM + 6.2, 2.25, YM + 7.2)
rect("m3", -3.5, YM - 5.7, 0.35, YM - 4.7)
rect("m3", -6.65, YM - 7.2, -0.9, YM - 6.2)
rect("m3", 5.95, YM - 8.7, 20.6, YM - 7.7)
rect("m3", -12, YM - 10, -4.05, YM - 9)
for y in (YM + 5.2, YM - 5.2):
    via(-3, y, "m3", "m4")
via(-1.2, YM - 6.7, "m3", "m4")

# diode emitter up to the shunt collector, shunt emitter down to ground
rect("m2", 0.9, YM - 0.3, 2.2, YM + 0.3)
rect("m2", 1.6, YM - 0.3, 2.2, YM + 7.0)
via(1.9, YM + 6.7, "m2", "m3")
rect("m2", -5.4, YM - 0.3, -4.1, YM + 0.3)
rect("m2", -4.7, YM - 9.8, -4.1, YM + 0.3)
via(-4.4, YM - 9.5, "m2", "m3")
tie(-9.2, YM)
rect("m1", -9.45, YM - 9.5, -8.95, YM - 3)
via(-9.2, YM - 9.5, "m1", "m3")

# replica emitter resistor to c1r
place("rppd", 7.7, YM - 14.53, w="1u", l="4.53u")
emitter_down(6.3, YM, YM - 9.87)
via(8.2, YM - 14.8, "m1", "m3")
rect("m3", -1.5, YM - 15.3, 8.55, YM - 14.3)
via(-1.2, YM - 14.8, "m3", "m4")

# folded replica base feed from vbias
place("rppd", 12, -28, flip=True, w="0.5u", l="38.715u", b=7)
via(12.25, -27.72, "m1", "m3")
rect("m3", 11.9, -27.72, 12.6, -24.5)
via(17.01, -27.68, "m1", "m4")
rect("m4", 0.9, -26.5, 17.36, -25.9)
rect("m4", 16.66, -27.68, 17.36, -25.9)

# folded replica base resistor from vcasc
place("rppd", 20, -68, w="0.5u", l="40.245u", b=29)
via(20.25, -68.28, "m1", "m3")
rect("m3", 19.9, -68.28, 20.6, YM - 7.7)
via(39.97, -68.38, "m1", "m5")
rect("m5", -3.35, -69.3, 40.32, -68.0)
via(-3, -68.65, "m4", "m5")

# cbr over the br end of xrbr
# its metal5 bottom plate joins the vcasc strip, so br is only the top plate and a short hop
place("cmim", 22, -67.5, w="14u", l="14u")
via(20.25, -60.5, "m3", "tm1")
rect("tm1", 20.25, -61.32, 23, -59.68)

# 2 pF on vcasc
place("cmim", -50, YM - 20, w="36.5u", l="36.5u")
rect("tm1", -15, YM + 9.05, -2.05, YM + 10.95)
via(-3, YM + 10, "m4", "tm1")
rect("m5", -13, YM - 9.81, -10.85, YM - 9.19)
via(-11.2, YM - 9.5, "m3", "m5")
rect("m5", -65.35, YM - 1, -50, YM + 1)
via(-65, YM, "m4", "m5")

label("m4", -65, 0, "gnd")
label("m4", -60, 0, "emitter")

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/lna_core.gds")

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(f"{KIT}/tech/sg13g2.lyp")
view.set_config("text-visible", "false")
view.max_hier()
caption = lay.Annotation()
caption.p1 = db.DPoint(top.dbbox().left, top.dbbox().bottom - 6)
caption.p2 = db.DPoint(top.dbbox().right, top.dbbox().bottom - 6)
caption.style = lay.Annotation.StyleLine
caption.fmt, caption.fmt_x, caption.fmt_y = "lna_core, drawn by make layout", "", ""
caption.main_position, caption.main_yalign = lay.Annotation.PositionCenter, lay.Annotation.AlignTop
view.insert_annotation(caption)
view.zoom_box(top.dbbox().enlarged(8, 14))
view.save_image("doc/lna_core_layout.png", 900, 700)
