import math
import os
import sys
from typing import NamedTuple

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
          "tm2": (134, 0), "activ": (1, 0), "psd": (14, 0)}
METALS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}
ORDER = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# kit limits at 105 C, process specification, "Maximum Current Densities"
# mA per um of width, and below a width the fixed current of a minimum line
DENSITY = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "tm1": 15.0, "tm2": 16.0, "rppd": 1.2}
NARROW = {"m1": (0.36, 0.36), "m2": (0.3, 0.6), "m3": (0.3, 0.6), "m4": (0.3, 0.6), "m5": (0.3, 0.6)}
# mA a cut; a route's cuts are those of the weakest level it crosses, topvia2 alone on topmetal2
CUT = {"cont": 0.3, "via": 0.4, "topvia1": 1.4, "topvia2": 10.0}
# rppd heads are one contact bar, counted as square contacts at their 0.34 um pitch
CONTACT_PITCH = 0.34

# ohm a square, process specification, typical
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018}
VIA_OHM = 9.0
TOPVIA_OHM = 2.2


class Route(NamedTuple):
    net: str
    ma: float
    layer: str
    width: float
    cuts: int = 0


def head_contacts(width):
    return int((width - 0.14 + 0.18) // CONTACT_PITCH)


def capacity(route):
    # largest current in mA that the route carries within the kit's limits
    if route.layer == "rppd":
        return min(DENSITY["rppd"] * route.width, CUT["cont"] * head_contacts(route.width))
    wide = DENSITY[route.layer] * route.width
    if route.layer in NARROW and route.width <= NARROW[route.layer][0]:
        wide = NARROW[route.layer][1]
    if route.cuts:
        return min(wide, CUT["topvia2" if route.layer == "tm2" else "via"] * route.cuts)
    return wide


def overloaded(table):
    return {name: (route.ma, round(capacity(route), 3)) for name, route in table.items() if route.ma > capacity(route)}


def squares_ohm(layer, length, width):
    return SHEET[layer] * length / width


def cuts_ohm(cuts, levels=1, top=False):
    # a stack of levels of vn cuts, with one topvia1 level of a quarter as many
    ohm = levels * VIA_OHM / cuts
    return ohm + (TOPVIA_OHM / max(1, cuts // 4) if top else 0.0)


def grid(x):
    return round(x * 200) / 200


class Cell:
    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.variants = {}

    def layer(self, key, purpose=None):
        number, datatype = LAYERS[key]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def place(self, pcell, x, y, turn="r0", **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        rotation = {"r0": db.DTrans.R0, "m90": db.DTrans.M90, "m0": db.DTrans.M0, "r180": db.DTrans.R180,
                    "r90": db.DTrans.R90, "r270": db.DTrans.R270}[turn]
        self.cell.insert(db.DCellInstArray(self.variants[key].cell_index(), db.DTrans(rotation, db.DVector(x, y))))
        return self.variants[key]

    def child(self, other, x, y, turn="r0"):
        rotation = {"r0": db.DTrans.R0, "m90": db.DTrans.M90, "m0": db.DTrans.M0, "r180": db.DTrans.R180}[turn]
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(db.DPoint(grid(min(x1, x2)), grid(min(y1, y2))), db.DPoint(grid(max(x1, x2)), grid(max(y1, y2))))
        self.cell.shapes(self.layer(layer)).insert(box)

    def via(self, x, y, bottom, top, columns=2, rows=2, top_columns=1, top_rows=1):
        self.place("via_stack", x, y, b_layer=METALS[bottom], t_layer=METALS[top], vn_columns=columns, vn_rows=rows,
                   vt1_columns=top_columns, vt1_rows=top_rows)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layer(layer, 25)).insert(db.DText(text, grid(x), grid(y)))

    def wire(self, route, *points):
        # orthogonal path of the route's width through the points, square ends half a width out
        half = route.width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{route.net}: segment {x1, y1} to {x2, y2} is not orthogonal")
            self.rect(route.layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def stack(self, route, x, y, bottom, top, across=None, rows=None):
        # via stack with at least the route's cuts, as a block of columns across and rows along
        cuts = max(route.cuts, 4)
        columns = across or max(2, math.ceil(math.sqrt(cuts)))
        rows = rows or max(2, math.ceil(cuts / columns))
        tv = max(1, math.ceil(route.ma / CUT["topvia1"]))
        self.via(x, y, bottom, top, columns, rows, top_columns=min(tv, columns), top_rows=math.ceil(tv / min(tv, columns)))

    def tie(self, x, y):
        # substrate contacts on the side x of an npn13G2 ring whose origin is at height y
        for n in range(13):
            self.rect("cont", x - 0.08, y - 2.98 + 0.5 * n, x + 0.08, y - 2.82 + 0.5 * n)
        self.rect("m1", x - 0.25, y - 3.05, x + 0.25, y + 3.45)

    def bbox(self):
        return self.cell.dbbox()

    def write(self, path=None):
        path = path or f"build/layout/{self.name}.gds"
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        return path

    def picture(self, path, caption, width=900, height=700):
        view = lay.LayoutView()
        view.show_layout(self.layout, False)
        view.active_cellview().cell = self.cell
        view.load_layer_props(f"{KIT}/tech/sg13g2.lyp")
        view.set_config("text-visible", "false")
        view.max_hier()
        box = self.cell.dbbox()
        note = lay.Annotation()
        note.p1 = db.DPoint(box.left, box.bottom - 6)
        note.p2 = db.DPoint(box.right, box.bottom - 6)
        note.style = lay.Annotation.StyleLine
        note.fmt, note.fmt_x, note.fmt_y = caption, "", ""
        note.main_position, note.main_yalign = lay.Annotation.PositionCenter, lay.Annotation.AlignTop
        view.insert_annotation(note)
        view.zoom_box(box.enlarged(8, 14))
        view.save_image(path, width, height)
