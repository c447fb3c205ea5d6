import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuit", "ptat_bias.spice")

PITCH = 6.3
SLOTS = 18
# the start-up row's extra slot, left of the others
LEFT = -PITCH
ROW = 13.5
STRIP = -4.35
LEVEL = 0.8
VIAS = 117.3
FEED = 118.0
FIELD = 114.6
TIER1 = 55.0
TIER2 = 120.6
HEIGHT = 183.5
WIDTH = 223.5
STRAP = 3.0
VBIAS = 109.3
ER = 177.9
REP = 108.0
EB = 110.2

ROWS = 8
ARRAY = 9.65
MIRROR = ARRAY + ROWS * ROW
TAIL = MIRROR + 8.8
MISC = 139.05

# currents at the fast corner, 85 C and 2.75 V, from
# signoff sim signoff/bolsplit.toml dc --corner fast --samples 0 --schematic
# resistors from the drop across them, the routes from the collector currents of xqka and the supply
ROUTES = {
    "xrba": kit.Route("vbias-rep", 0.0007, "rppd", 2.0),
    **{f"xrea{k}": kit.Route(f"ea{k}-gnd", 0.0105, "rppd", 1.0) for k in range(1, 65)},
    **{f"xredum_{k}": kit.Route(f"edum_{k}-gnd", 0.0, "rppd", 1.0) for k in range(1, 17)},
    "xrxb": kit.Route("eb-gnd", 0.0053, "rppd", 3.5),
    **{f"xrla_{k}": kit.Route("vcc-ca", 0.084, "rppd", 1.0) for k in range(1, 9)},
    "xrlb_1": kit.Route("vcc-lb1", 0.0052, "rppd", 1.0),
    "xrlb_2": kit.Route("lb1-lb2", 0.0052, "rppd", 1.0),
    "xrlb_3": kit.Route("lb2-lb3", 0.0052, "rppd", 1.0),
    "xrlb_4": kit.Route("lb3-lb4", 0.0052, "rppd", 1.0),
    "xrlb_5": kit.Route("lb4-lb5", 0.0052, "rppd", 1.0),
    "xrlb_6": kit.Route("lb5-lb6", 0.0052, "rppd", 1.0),
    "xrlb_7": kit.Route("lb6-lb7", 0.0052, "rppd", 1.0),
    "xrlb_8": kit.Route("lb7-lb8", 0.0052, "rppd", 1.0),
    "xrlb_9": kit.Route("lb8-lb9", 0.0052, "rppd", 1.0),
    "xrlb_10": kit.Route("lb9-lb10", 0.0052, "rppd", 1.0),
    "xrlb_11": kit.Route("lb10-lb11", 0.0052, "rppd", 1.0),
    "xrlb_12": kit.Route("lb11-lb12", 0.0052, "rppd", 1.0),
    "xrlb_13": kit.Route("lb12-lb13", 0.0052, "rppd", 1.0),
    "xrlb_14": kit.Route("lb13-lb14", 0.0052, "rppd", 1.0),
    "xrlb_15": kit.Route("lb14-lb15", 0.0052, "rppd", 1.0),
    "xrlb_16": kit.Route("lb15-cb", 0.0052, "rppd", 1.0),
    "xrcomp": kit.Route("ca-ia", 0.0, "rppd", 0.5),
    "xrk": kit.Route("fb-vk", 0.0018, "rppd", 0.5),
    "xrr_1": kit.Route("vk-r1", 0.0011, "rppd", 0.5),
    "xrr_2": kit.Route("r1-r2", 0.0011, "rppd", 0.5),
    "xrr_3": kit.Route("r2-r3", 0.0011, "rppd", 0.5),
    "xrr_4": kit.Route("r3-r4", 0.0011, "rppd", 0.5),
    "xrr_5": kit.Route("r4-r5", 0.0011, "rppd", 0.5),
    "xrr_6": kit.Route("r5-r6", 0.0011, "rppd", 0.5),
    "xrr_7": kit.Route("r6-r7", 0.0011, "rppd", 0.5),
    "xrr_8": kit.Route("r7-r8", 0.0011, "rppd", 0.5),
    "xrr_9": kit.Route("r8-vr", 0.0011, "rppd", 0.5),
    "xrg_1": kit.Route("vr-g1", 0.0011, "rppd", 0.5),
    "xrg_2": kit.Route("g1-g2", 0.0011, "rppd", 0.5),
    "xrg_3": kit.Route("g2-g3", 0.0011, "rppd", 0.5),
    "xrg_4": kit.Route("g3-g4", 0.0011, "rppd", 0.5),
    "xrg_5": kit.Route("g4-g5", 0.0011, "rppd", 0.5),
    "xrg_6": kit.Route("g5-g6", 0.0011, "rppd", 0.5),
    "xrg_7": kit.Route("g6-g7", 0.0011, "rppd", 0.5),
    "xrg_8": kit.Route("g7-g8", 0.0011, "rppd", 0.5),
    "xrg_9": kit.Route("g8-g9", 0.0011, "rppd", 0.5),
    "xrg_10": kit.Route("g9-g10", 0.0011, "rppd", 0.5),
    "xrg_11": kit.Route("g10-g11", 0.0011, "rppd", 0.5),
    "xrg_12": kit.Route("g11-g12", 0.0011, "rppd", 0.5),
    "xrg_13": kit.Route("g12-g13", 0.0011, "rppd", 0.5),
    "xrg_14": kit.Route("g13-g14", 0.0011, "rppd", 0.5),
    "xrg_15": kit.Route("g14-g15", 0.0011, "rppd", 0.5),
    "xrg_16": kit.Route("g15-g16", 0.0011, "rppd", 0.5),
    "xrg_17": kit.Route("g16-g17", 0.0011, "rppd", 0.5),
    "xrg_18": kit.Route("g17-g18", 0.0011, "rppd", 0.5),
    "xrg_19": kit.Route("g18-g19", 0.0011, "rppd", 0.5),
    "xrg_20": kit.Route("g19-g20", 0.0011, "rppd", 0.5),
    "xrg_21": kit.Route("g20-g21", 0.0011, "rppd", 0.5),
    "xrg_22": kit.Route("g21-g22", 0.0011, "rppd", 0.5),
    "xrg_23": kit.Route("g22-g23", 0.0011, "rppd", 0.5),
    "xrg_24": kit.Route("g23-g24", 0.0011, "rppd", 0.5),
    "xrg_25": kit.Route("g24-g25", 0.0011, "rppd", 0.5),
    "xrg_26": kit.Route("g25-g26", 0.0011, "rppd", 0.5),
    "xrg_27": kit.Route("g26-g27", 0.0011, "rppd", 0.5),
    "xrg_28": kit.Route("g27-g28", 0.0011, "rppd", 0.5),
    "xrg_29": kit.Route("g28-g29", 0.0011, "rppd", 0.5),
    "xrg_30": kit.Route("g29-g30", 0.0011, "rppd", 0.5),
    "xrg_31": kit.Route("g30-g31", 0.0011, "rppd", 0.5),
    "xrg_32": kit.Route("g31-g32", 0.0011, "rppd", 0.5),
    "xrg_33": kit.Route("g32-g33", 0.0011, "rppd", 0.5),
    "xrg_34": kit.Route("g33-g34", 0.0011, "rppd", 0.5),
    "xrg_35": kit.Route("g34-gnd", 0.0004, "rppd", 0.5),
    "xrg_36": kit.Route("g34-gnd", 0.0004, "rppd", 0.5),
    "xrg_37": kit.Route("g34-gnd", 0.0004, "rppd", 0.5),
    "xrc3_1": kit.Route("vcc-n3_1", 0.0048, "rppd", 0.5),
    "xrc3_2": kit.Route("n3_1-n3_2", 0.0048, "rppd", 0.5),
    "xrc3_3": kit.Route("n3_2-n3_3", 0.0048, "rppd", 0.5),
    "xrc3_4": kit.Route("n3_3-n3_4", 0.0048, "rppd", 0.5),
    "xrc3_5": kit.Route("n3_4-n3_5", 0.0048, "rppd", 0.5),
    "xrc3_6": kit.Route("n3_5-n3_6", 0.0048, "rppd", 0.5),
    "xrc3_7": kit.Route("n3_6-n3_7", 0.0048, "rppd", 0.5),
    "xrc3_8": kit.Route("n3_7-n3_8", 0.0048, "rppd", 0.5),
    "xrc3_9": kit.Route("n3_8-n3", 0.0048, "rppd", 0.5),
    "xrc4_1": kit.Route("vcc-n1_1", 0.0055, "rppd", 0.5),
    "xrc4_2": kit.Route("n1_1-n1_2", 0.0055, "rppd", 0.5),
    "xrc4_3": kit.Route("n1_2-n1_3", 0.0055, "rppd", 0.5),
    "xrc4_4": kit.Route("n1_3-n1_4", 0.0055, "rppd", 0.5),
    "xrc4_5": kit.Route("n1_4-n1_5", 0.0055, "rppd", 0.5),
    "xrc4_6": kit.Route("n1_5-n1_6", 0.0055, "rppd", 0.5),
    "xrc4_7": kit.Route("n1_6-n1_7", 0.0055, "rppd", 0.5),
    "xrc4_8": kit.Route("n1_7-n1_8", 0.0055, "rppd", 0.5),
    "xrc4_9": kit.Route("n1_8-n1", 0.0055, "rppd", 0.5),
    "xret1": kit.Route("et1-gnd", 0.0105, "rppd", 1.0),
    "xreg": kit.Route("eg-e1", 0.0, "rppd", 0.5),
    "xrcr_1": kit.Route("vcc-nr_1", 0.0049, "rppd", 0.5),
    "xrcr_2": kit.Route("nr_1-nr_2", 0.0049, "rppd", 0.5),
    "xrcr_3": kit.Route("nr_2-nr_3", 0.0049, "rppd", 0.5),
    "xrcr_4": kit.Route("nr_3-nr_4", 0.0049, "rppd", 0.5),
    "xrcr_5": kit.Route("nr_4-nr_5", 0.0049, "rppd", 0.5),
    "xrcr_6": kit.Route("nr_5-nr_6", 0.0049, "rppd", 0.5),
    "xrcr_7": kit.Route("nr_6-nr_7", 0.0049, "rppd", 0.5),
    "xrcr_8": kit.Route("nr_7-nr_8", 0.0049, "rppd", 0.5),
    "xrcr_9": kit.Route("nr_8-nr", 0.0049, "rppd", 0.5),
    "xrer": kit.Route("er-gnd", 0.0053, "rppd", 1.0),
    "xr2": kit.Route("e2-gnd", 0.0327, "rppd", 0.5),
    "xrp": kit.Route("vcc-fb", 0.0214, "rppd", 0.5),
    "xrz": kit.Route("fb-fz", 0.0, "rppd", 1.0),
    "xrx": kit.Route("vcc-na", 0.0004, "rppd", 0.5),
    "xresf1": kit.Route("esf1-gnd", 0.0105, "rppd", 1.0),
    "xresf2": kit.Route("esf2-gnd", 0.0105, "rppd", 1.0),
    "xresf3": kit.Route("esf3-gnd", 0.0105, "rppd", 1.0),
    "xresf4": kit.Route("esf4-gnd", 0.0105, "rppd", 1.0),
    "xrevt1": kit.Route("evt1-gnd", 0.0105, "rppd", 1.0),
    "xrd": kit.Route("vcc-s", 0.0085, "rppd", 0.5),
    "vcc": kit.Route("vcc", 0.80, "tm1", STRAP),
    "gnd": kit.Route("gnd", 0.79, "tm1", STRAP),
    "gnd_line": kit.Route("gnd", 0.74, "m4", 0.6, 4),
    "ka_emitter": kit.Route("ka", 0.68, "m2", 0.6, 2),
    "ka_line": kit.Route("ka", 0.68, "m4", 0.4),
    "ca_collector": kit.Route("ca", 0.68, "m1", 0.8, 2),
    "ca_track": kit.Route("ca", 0.68, "m3", 0.4, 2),
    "ca_line": kit.Route("ca", 0.68, "m4", 0.4),
    "ca_bar": kit.Route("ca", 0.59, "m2", 0.4),
    "ca_drop": kit.Route("ca", 0.68, "m4", 0.4, 4),
}
LINES = {"gnd": "gnd_line", "ka": "ka_line", "ca": "ca_line"}
TRACKS = {"ca": "ca_track"}


def sizes():
    # w, l and b of every resistor, from the schematic
    found = {}
    with open(SCHEMATIC) as deck:
        for line in deck:
            words = line.split()
            if words and words[0].startswith("xr") and "rppd" in words:
                values = dict(re.findall(r"\b([wlb])=([\d.]+)", line))
                found[words[0]] = (float(values["w"]), float(values["l"]), int(values.get("b", 0)))
    return found


SIZES = sizes()


def slot(index):
    return PITCH / 2 + PITCH * index


class Block:
    def __init__(self, layout=None):
        self.cell = kit.Cell("ptat_bias", layout)
        self.tracks = {}
        self.pins = []
        self.ends = []
        self.only = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, x1, y1, x2, y2)

    def via(self, x, y, bottom, top):
        # one cut a level, with the inner pads grown to the minimum metal area
        self.cell.via(x, y, bottom, top, 1, 1)
        for layer in kit.ORDER[kit.ORDER.index(bottom) + 1:kit.ORDER.index(top)]:
            self.rect(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def stack(self, route, x, y, bottom, top, across, rows):
        # a via stack of the route's cuts, with the inner pads grown to the minimum metal area
        self.cell.stack(route, x, y, bottom, top, across=across, rows=rows)
        for layer in kit.ORDER[kit.ORDER.index(bottom) + 1:kit.ORDER.index(top)]:
            self.rect(layer, x - 0.2 * across, y - 0.2 * rows, x + 0.2 * across, y + 0.2 * rows)

    def resistor(self, name, x, y, turn="r0"):
        # place an rppd and give the centres of its contact bars, left to right
        _, length, bends = SIZES[name]
        params = {"w": f"{ROUTES[name].width}u", "l": f"{length}u"}
        if bends:
            params["b"] = bends
        variant = self.cell.place("rppd", x, y, turn, **params)
        sign = -1 if turn == "m0" else 1
        heads = []
        for shape in variant.each_shape(self.cell.layer("m1")):
            box = shape.dbbox()
            heads.append((round(x + box.center().x, 3), round(y + sign * box.center().y, 3)))
        return sorted(heads)

    def pin(self, net, y, x):
        self.pins.append((net, round(y, 3), x))

    def end(self, net, x, y):
        self.ends.append((net, round(x, 3), y))

    def track(self, net, y, x1, x2):
        # metal3 track, and no other net on the same height within reach
        x1, x2 = min(x1, x2), max(x1, x2)
        for other, a, b in self.tracks.setdefault(round(y, 3), []):
            if other != net and a < x2 + 0.6 and x1 < b + 0.6:
                raise ValueError(f"{net} and {other} share track {y} at {max(a, x1)}")
        self.tracks[round(y, 3)].append((net, x1, x2))
        if net in TRACKS:
            self.cell.wire(ROUTES[TRACKS[net]], (x1 - 0.05, y), (x2 + 0.05, y))
        else:
            self.rect("m3", x1 - 0.2, y - 0.15, x2 + 0.2, y + 0.15)

    def route(self, lines):
        # metal3 tracks through their pins and out to the metal4 lines of their nets
        groups = {}
        for net, y, x in self.pins:
            groups.setdefault((net, y), []).append(x)
        for (net, y), xs in sorted(groups.items()):
            reach = self.only.get((net, y), lines.get(net, []))
            self.track(net, y, min(xs + reach), max(xs + reach))
            for x in reach:
                if net in TRACKS:
                    self.stack(ROUTES[TRACKS[net]], x, y, "m3", "m4", ROUTES[TRACKS[net]].cuts, 1)
                else:
                    self.via(x, y, "m3", "m4")
                self.end(net, x, y)
        spans = {}
        for net, x, y in self.ends:
            low, high = spans.get((net, x), (y, y))
            spans[(net, x)] = (min(low, y), max(high, y))
        for (net, x), (low, high) in spans.items():
            for (other, ox), (olow, ohigh) in spans.items():
                if other != net and abs(ox - x) < 0.62 and olow < high + 0.5 and low < ohigh + 0.5:
                    raise ValueError(f"metal4 lines of {net} and {other} meet at {x}, {max(low, olow)}")
            if net in LINES:
                self.cell.wire(ROUTES[LINES[net]], (x, low), (x, high))
            else:
                self.rect("m4", x - 0.2, low - 0.2, x + 0.2, high + 0.2)


def unit(block, x, y):
    block.cell.place("npn13G2", x, y, Nx=1)


def collector(block, x, y, to, route=None):
    if route:
        block.cell.wire(route, (x, y + 1.45), (x, to))
        block.stack(route, x, to, "m1", "m3", route.cuts, 1)
    else:
        block.rect("m1", x - 0.15, y + 1.1, x + 0.15, to + 0.1)
        block.via(x, to, "m1", "m3")


def base(block, x, y, to):
    block.rect("m1", x - 0.15, to - 0.1, x + 0.15, y - 1.1)
    block.via(x, to, "m1", "m3")


def emitter(block, x, y, side, to, head=None, top="m3", route=None):
    # out sideways on metal2, then up or down to a track, or onto a resistor head
    reach = x + side * 2.0
    block.rect("m2", min(x, x + side * 2.25), y - 0.3, max(x, x + side * 2.25), y + 0.3)
    block.rect("m2", reach - 0.25, min(y, to) - 0.15, reach + 0.25, max(y, to) + 0.15)
    if head:
        block.via(head[0], head[1], "m1", "m2")
        block.rect("m2", min(reach, head[0]) - 0.15, head[1] - 0.15, max(reach, head[0]) + 0.15, head[1] + 0.15)
    elif route:
        block.stack(route, reach, to, "m2", top, 1, route.cuts)
    else:
        block.via(reach, to, "m2", top)
    return reach


def diode(block, x, y, side):
    # collector joined to base around one side of the ring
    near, far = x + side * 2.3, x + side * 2.6
    block.rect("m1", min(x, far), y + 1.01, max(x, far), y + 1.25)
    block.rect("m1", min(x, far), y - 1.26, max(x, far), y - 1.02)
    block.rect("m1", min(near, far), y - 1.26, max(near, far), y + 1.25)


def tie(block, x, y, to):
    # substrate contacts on a ring side, joined to a gnd track
    block.cell.tie(x, y)
    block.rect("m1", x - 0.25, min(y - 3.05, to - 0.15), x + 0.25, max(y + 3.45, to + 0.15))
    block.via(x, to, "m1", "m3")
    block.pin("gnd", to, x)


def ties(block, y, to):
    for boundary in range(SLOTS + 1):
        tie(block, min(max(PITCH * boundary, 0.25), PITCH * SLOTS - 0.25), y, to)


def grounded(block, x, y, side):
    # collector and base of a dummy on the tie at one side
    edge = x + side * 3.15
    block.rect("m1", min(x, edge), y + 1.01, max(x, edge), y + 1.25)
    block.rect("m1", min(x, edge), y - 1.26, max(x, edge), y - 1.02)


def pair_resistor(block, name, centre, y, left):
    # unit resistor under a pair, its emitter head on the side of its own unit
    heads = block.resistor(name, centre - 5.81, y + STRIP, "m0")
    return (heads[0], heads[-1]) if left else (heads[-1], heads[0])


def row(block, y, units, up, down, gnd):
    # units on the slots, each terminal on its net's track above (collectors) or below (bases)
    def level(net, upward):
        return y + 2.0 + LEVEL * up[net] if upward else y - 2.0 - LEVEL * down[net]

    for index, (kind, c, b, e, side, upward, head) in units.items():
        x = slot(index)
        unit(block, x, y)
        if kind == "dummy":
            grounded(block, x, y, side)
            block.pin("gnd", gnd, emitter(block, x, y, side, gnd))
            continue
        if kind == "diode":
            diode(block, x, y, 1 if index < SLOTS / 2 else -1)
        if c in up:
            collector(block, x, y, level(c, True), ROUTES["ca_collector"] if c == "ca" else None)
            block.pin(c, level(c, True), x)
        if b in down and (kind != "diode" or c not in up):
            base(block, x, y, level(b, False))
            block.pin(b, level(b, False), x)
        if head:
            emitter(block, x, y, side, head[1], head)
        elif e in ("ka", "kb"):
            route = ROUTES["ka_emitter"] if e == "ka" else None
            if route:
                block.cell.wire(route, (x, y), (x + side * 2.0, y))
            block.end(e, emitter(block, x, y, side, y, top="m4", route=route), y)
        else:
            to = gnd if e == "gnd" else level(e, upward)
            block.pin(e, to, emitter(block, x, y, side, to))


def array(block):
    # side a and b interleaved in pairs, each a unit resistor under its pair, dummies at the row ends
    names = iter(range(1, 65))
    dummies = iter(range(1, 17))
    for count in range(ROWS):
        y = ARRAY + count * ROW
        gnd = y - 4.05
        units = {}
        for pair in range(8):
            centre = PITCH * (2 * pair + 2)
            left = (pair + count) % 2 == 0
            index_a, index_b = (2 * pair + 1, 2 * pair + 2) if left else (2 * pair + 2, 2 * pair + 1)
            head, ground = pair_resistor(block, f"xrea{next(names)}", centre, y, left)
            block.via(ground[0], ground[1], "m1", "m3")
            block.pin("gnd", gnd, ground[0])
            side = -1 if left else 1
            units[index_a] = ("unit", "ka", "rep", "ea", side, False, head)
            units[index_b] = ("unit", "kb", "rep", "eb", -side, False, None)
        row(block, y, units, {"ka": 0, "kb": 1}, {"rep": 0, "eb": 1}, gnd)
        for index in (0, 17):
            x = slot(index)
            side = -1 if index == 0 else 1
            unit(block, x, y)
            grounded(block, x, y, side)
            heads = block.resistor(f"xredum_{next(dummies)}", x - 2.27, y + STRIP, "m0")
            head, ground = (heads[0], heads[-1]) if side < 0 else (heads[-1], heads[0])
            emitter(block, x, y, side, head[1], head)
            block.via(ground[0], ground[1], "m1", "m3")
            block.pin("gnd", gnd, ground[0])
        ties(block, y, gnd)


def mirror(block):
    # vbias and vtail followers with their sinks, each sink on a unit resistor under its pair
    y = MIRROR
    gnd = y - 4.2
    units = {
        0: ("diode", "vcc", "vcc", "cf", 1, True, None),
        1: ("unit", "cf", "fb", "vbias", 1, True, None),
        14: ("unit", "ct", "fb", "vtail", 1, True, None),
        15: ("unit", "ct", "fb", "vtail", 1, True, None),
        16: ("diode", "vcc", "vcc", "ct", 1, True, None),
        17: ("unit", "rd", "rep", "er", 1, False, None),
    }
    sinks = [("xresf1", "vbias"), ("xresf2", "vbias"), ("xresf3", "vbias"), ("xresf4", "vbias"), ("xrevt1", "vtail"),
             ("xret1", "e1")]
    for pair, (name, collector_net) in enumerate(sinks):
        centre = PITCH * (2 * pair + 3)
        head, ground = pair_resistor(block, name, centre, y, True)
        block.via(ground[0], ground[1], "m1", "m3")
        block.pin("gnd", gnd, ground[0])
        units[2 * pair + 2] = ("unit", collector_net, "rep", None, -1, True, head)
        units[2 * pair + 3] = ("unit", "ct", "fb", "vtail", -1, True, None)
    up = {"cf": 0, "ct": 0, "rd": 0, "vbias": 1, "vcc": 2, "vtail": 3, "e1": 4}
    # er squeezed between fb and the gnd track
    down = {"rep": 0, "fb": 1, "er": 1.75}
    row(block, y, units, up, down, gnd)
    ties(block, y, gnd)


def tail(block):
    # comparator pair in abba order with its end dummies
    y = TAIL
    gnd = y + 3.6
    units = {0: ("dummy", None, None, None, -1, True, None), 17: ("dummy", None, None, None, 1, True, None)}
    for position in range(16):
        if position % 4 in (0, 3):
            units[position + 1] = ("unit", "n3", "ia", "e1", 1, False, None)
        else:
            units[position + 1] = ("unit", "n1", "cb", "e1", 1, False, None)
    row(block, y, units, {"n3": 0, "n1": 1}, {"ia": 0, "cb": 1, "e1": 2}, gnd)
    ties(block, y, gnd)


def misc(block):
    # start-up stack, clamp, shunt stage, headroom guard and cascodes, the n1 clamp at the left end
    y = MISC
    gnd = TAIL + 3.6
    units = {}
    for index in range(4):
        units[index] = ("diode", "s1", "s1", "gnd", 1, False, None)
        units[index + 4] = ("diode", "s", "s", "s1", 1, True, None)
    units.update({
        8: ("unit", "n3", "s", "vbias", 1, True, None),
        9: ("unit", "vcc", "na", "n3", -1, True, None),
        10: ("diode", "na", "na", "nr", 1, False, None),
        11: ("diode", "nr", "nr", "rd", 1, False, None),
        12: ("diode", "vcc", "vcc", "c5", 1, True, None),
        13: ("unit", "c5", "nr", "e2", 1, False, None),
        14: ("unit", "fb", "n3", "e2", -1, False, None),
        15: ("unit", "n1", "vr", "eg", 1, False, None),
        16: ("unit", "ca", "vk", "ka", 1, False, None),
        17: ("unit", "cb", "vk", "kb", 1, False, None),
        -1: ("diode", "n1", "n1", "ca", 1, True, None),
    })
    up = {"s1": 0, "c5": 0, "fb": 0, "n3": 1, "vcc": 2, "vbias": 3, "n1": 4, "ca": 5, "cb": 6}
    # nr between na and rd, which follow it, and na next to the row
    down = {"na": 0, "nr": 1, "rd": 2, "s": 3, "vk": 4, "e2": 5, "n3": 6, "vr": 7, "eg": 8}
    row(block, y, units, up, down, gnd)
    # vbias reaches xrba through the follower row
    block.only[("vbias", round(y + 2.0 + LEVEL * up["vbias"], 3))] = [VBIAS]
    for boundary in range(-1, SLOTS + 1):
        x = min(max(PITCH * boundary, LEFT + 0.25), PITCH * SLOTS - 0.25)
        if boundary < 0:
            # no comparator tie below to join, so a via of its own onto the gnd track
            tie(block, x, y, gnd)
            continue
        block.cell.tie(x, y)
        block.rect("m1", x - 0.25, gnd - 0.15, x + 0.25, y - 3.0)


def bridge(block, first, second):
    # metal1 across two neighbouring contact bars at one height
    block.rect("m1", min(first[0], second[0]) - 0.23, first[1] - 0.15, max(first[0], second[0]) + 0.23, first[1] + 0.15)


def stub(block, head, to, top="m4"):
    # metal1 from a contact bar to a via at another height
    block.rect("m1", head[0] - 0.15, min(head[1], to) - 0.15, head[0] + 0.15, max(head[1], to) + 0.15)
    if top != "m1":
        block.via(head[0], to, "m1", top)


def output(block, net, head, to=VIAS):
    stub(block, head, to)
    block.end(net, head[0], to)
    return head[0]


def feeder(block, net, head):
    stub(block, head, FEED, "m3")
    block.pin(net, FEED, head[0])


def supply(block, head, net, to):
    # a contact bar on a supply strap, through every level
    stub(block, head, to, "tm1")
    block.end(net, head[0], to)


def jumper(block, first, second, to):
    # two contact bars joined on metal2 at another height
    for head in (first, second):
        stub(block, head, to, "m2")
    block.rect("m2", min(first[0], second[0]) - 0.15, to - 0.15, max(first[0], second[0]) + 0.15, to + 0.15)


def chain(block, stripes, heads, net, levels):
    # series segments on their stripes, joined bottom and top in turn, first top on vcc, last bottom out
    for k in range(len(stripes) - 1):
        here, there = stripes[k], stripes[k + 1]
        end = 0 if k % 2 == 0 else 1
        if abs(here - there) == 1:
            bridge(block, heads[here][end], heads[there][end])
        else:
            jumper(block, heads[here][end], heads[there][end], levels[end])
    output(block, net, heads[stripes[-1]][0])


def divider(block):
    # xrg, xrr and xrk in one run of 0.5 um stripes, from gnd at the left to fb at the right
    names = {0: "xrg_37", 1: "xrg_36", 2: "xrg_35"}
    names.update({37 - j: f"xrg_{j}" for j in range(1, 35)})
    names.update({46 - k: f"xrr_{k}" for k in range(1, 10)})
    heads = {}
    for p, name in names.items():
        heads[p] = block.resistor(name, FIELD + 0.68 * p, TIER1)
    # xrk's contacts both at the bottom, fb on the column of the fb line
    vk, fb = block.resistor("xrk", FIELD + 0.68 * 47 + 0.7, TIER1)
    bottoms = [(46 - k, 45 - k) for k in range(2, 10, 2)] + [(37 - j, 36 - j) for j in range(1, 34, 2)]
    tops = [(46 - k, 45 - k) for k in range(1, 9, 2)] + [(37 - j, 36 - j) for j in range(2, 33, 2)] + [(37, 36)]
    for first, second in bottoms:
        bridge(block, heads[first][0], heads[second][0])
    for first, second in tops:
        bridge(block, heads[first][1], heads[second][1])
    bridge(block, heads[0][1], heads[3][1])
    bridge(block, heads[0][0], heads[2][0])
    bridge(block, heads[45][0], vk)
    supply(block, (heads[1][0][0], heads[1][0][1]), "gnd", 1.8)
    stub(block, heads[45][0], TIER1 + 0.8)
    block.end("vk", heads[45][0][0], TIER1 + 0.8)
    output(block, "vr", heads[37][1])
    return output(block, "fb", fb, fb[1])


def field(block):
    # tier 1 beside the upper array rows with its gnd ends on metal1 down to the strap, tier 2 from
    # the vcc strap down, outputs on metal4 between them
    fb = divider(block)
    eg, e1 = block.resistor("xreg", 151.2, TIER1 + 60.6, "m0")
    output(block, "eg", eg)
    output(block, "e1", e1)
    ca, ia = block.resistor("xrcomp", 153.2, TIER1 + 60.6, "m0")
    feeder(block, "ca", ca)
    output(block, "ia", ia)
    for name, x, net in (("xr2", 159.3, "e2"), ("xrer", 162.0, "er"), ("xrxb", 166.2, "eb")):
        ground, top = block.resistor(name, x, TIER1)
        supply(block, ground, "gnd", 1.8)
        # clear of the array tracks that cross the field
        output(block, net, top, top[1] + 1.0 if net == "er" else top[1])

    na, vcc = block.resistor("xrx", FIELD, TIER2)
    output(block, "na", na)
    supply(block, vcc, "vcc", vcc[1])
    lines = {"vcc": [vcc[0]], "fb": [fb]}
    for name, x, net in (("xrp", 149.3, "fb"), ("xrd", 152.54, "s")):
        bottom, top = block.resistor(name, x, TIER2)
        supply(block, top, "vcc", HEIGHT - 1.7)
        output(block, net, bottom)

    # comparator loads in acca order and their replica in one run to the right of them,
    # so that nr leaves the field well clear of the n3 and n1 lines
    order = "ACCA" * 4 + "AC" + "B" * 9
    groups = {"A": ("xrc3", "n3"), "B": ("xrcr", "nr"), "C": ("xrc4", "n1")}
    heads = [block.resistor(f"{groups[kind][0]}_{order[:q + 1].count(kind)}", 158.0 + 0.68 * q, TIER2)
             for q, kind in enumerate(order)]
    top = heads[0][1][1]
    bridge(block, heads[0][1], heads[1][1])
    supply(block, heads[0][1], "vcc", HEIGHT - 1.7)
    supply(block, heads[order.index("B")][1], "vcc", HEIGHT - 1.7)
    levels = {"A": (TIER2 - 1.1, top + 1.0), "B": (TIER2 - 1.9, top + 1.0), "C": (TIER2 - 1.1, top + 1.8)}
    for kind, (name, net) in groups.items():
        stripes = [q for q, one in enumerate(order) if one == kind]
        chain(block, stripes, heads, net, levels[kind])

    # 128:1 loads, eight parallel segments spread through the sixteen in series, which
    # step over them on metal2 below the ca bar
    loads = [1, 4, 7, 10, 13, 16, 19, 22]
    series = [r for r in range(24) if r not in loads]
    heads = []
    for r in range(24):
        name = f"xrla_{loads.index(r) + 1}" if r in loads else f"xrlb_{series.index(r) + 1}"
        heads.append(block.resistor(name, 177.1 + 1.18 * r, TIER2))
    for r in loads + [0]:
        supply(block, heads[r][1], "vcc", HEIGHT - 1.7)
    for k in range(15):
        here, there = series[k], series[k + 1]
        end = 0 if k % 2 == 0 else 1
        if there - here == 1:
            bridge(block, heads[here][end], heads[there][end])
        else:
            jumper(block, heads[here][end], heads[there][end], (TIER2 - 1.9, HEIGHT - 0.8)[end])
    cb = heads[series[-1]][1]
    block.via(cb[0], cb[1], "m1", "m4")
    block.end("cb", cb[0], cb[1])
    for r in loads:
        stub(block, heads[r][0], TIER2 - 1.1, "m2")
    block.cell.wire(ROUTES["ca_bar"], (heads[loads[0]][0][0], TIER2 - 1.1), (heads[loads[-1]][0][0], TIER2 - 1.1))
    # the ca line leaves the bar on the third stripe, where it left the 64:1 loads
    ca = heads[2][0][0]
    block.stack(ROUTES["ca_drop"], ca, TIER2 - 1.1, "m2", "m4", 2, 2)
    block.end("ca", ca, TIER2 - 1.1)
    lines["ca"] = [ca]

    vbias, rep = block.resistor("xrba", 206.12, TIER2)
    lines["vbias"] = [VBIAS, output(block, "vbias", vbias)]
    lines["rep"] = [output(block, "rep", rep)]
    return lines


def capacitor(block, x, y, width, length):
    block.cell.place("cmim", x, y, w=f"{width}u", l=f"{length}u")


def miller(block):
    # xcm as three units over nothing but wiring, its bottom plate on n3 from the start-up row below
    for k in range(3):
        capacitor(block, 0.6 + 36.4 * k, 146.3, 34.6, 32.11)
    for k in range(2):
        block.rect("tm1", 33.0 + 36.4 * k, 154.0, 39.2 + 36.4 * k, 158.0)
        block.rect("m5", 34.6 + 36.4 * k, 149.0, 37.6 + 36.4 * k, 153.0)
    block.rect("tm1", 107.5, 154.2, 112.3, 157.8)
    bottom, top = block.resistor("xrz", 111.0, 152.2)
    block.via(top[0], 156.0, "m1", "tm1")
    block.rect("m1", top[0] - 0.3, top[1] - 0.15, top[0] + 0.3, 156.3)
    block.via(bottom[0], bottom[1], "m1", "m3")
    block.pin("fb", bottom[1], bottom[0])
    block.via(55.0, MISC + 2.0 + LEVEL, "m3", "m4")
    block.rect("m4", 54.8, MISC + 2.0 + LEVEL - 0.2, 55.2, 147.3)
    block.via(55.0, 147.0, "m4", "m5")


def storage(block):
    # xcfb, xcb and xct over the devices, bottom plates on the gnd strap
    capacitor(block, 114.6, 4.8, 52.6, 56.8)
    capacitor(block, 169.0, 4.8, 52.2, 56.8)
    capacitor(block, 114.6, 118.8, 52.6, 57.5)
    capacitor(block, 0.6, 4.8, 100.0, 43.56)
    capacitor(block, 57.0, 104.4, 50.0, 40.0)
    capacitor(block, 169.0, 118.8, 52.2, 25.54)
    # fb plates joined, down to the fb line in the gap between the rows
    block.rect("tm1", 100.0, 10.0, 115.2, 14.0)
    block.rect("tm1", 166.6, 10.0, 169.6, 14.0)
    block.rect("tm1", 147.6, 57.0, 151.5, 121.0)
    block.via(149.55, 117.2, "m4", "tm1")
    block.end("fb", 149.55, 117.2)
    # vbias plate out to its line
    block.rect("tm1", 106.0, 122.0, 110.6, 126.0)
    block.via(VBIAS, 124.0, "m4", "tm1")
    # vtail plate out to its line
    block.rect("tm1", 220.0, 134.0, WIDTH - 0.2, 138.0)
    block.via(WIDTH - 1.0, 136.0, "m4", "tm1")
    block.end("vtail", WIDTH - 1.0, 136.0)
    # bottom plates down to the gnd strap
    for x1, x2 in ((0.0, 100.6), (114.0, 221.8)):
        block.rect("m5", x1 + 0.6, 0.5, x2, 4.4)
        for x in range(int(x1) + 4, int(x2) - 2, 12):
            block.cell.via(x, 1.6, "m5", "tm1", 2, 2)
    for x1, y1, x2, y2 in ((120.0, 62.0, 124.0, 118.4), (200.0, 62.0, 204.0, 118.4), (60.0, 48.8, 64.0, 104.0)):
        block.rect("m5", x1, y1, x2, y2)
    # xcer over the 128:1 loads, bottom plate on xct's, top plate out to its own er line
    capacitor(block, 180.0, 147.4, 20.0, 20.0)
    block.rect("m5", 179.4, 144.9, 200.6, 146.9)
    block.rect("tm1", 177.2, 148.0, 181.0, 152.0)
    block.via(ER, 150.0, "m4", "tm1")
    block.end("er", ER, 150.0)


def straps(block):
    block.cell.wire(ROUTES["gnd"], (LEFT + STRAP / 2, STRAP / 2), (WIDTH - STRAP / 2, STRAP / 2))
    block.cell.wire(ROUTES["vcc"], (LEFT + STRAP / 2, HEIGHT - STRAP / 2), (WIDTH - STRAP / 2, HEIGHT - STRAP / 2))
    block.cell.label("tm1", WIDTH / 2, STRAP / 2, "gnd")
    block.cell.label("tm1", WIDTH / 2, HEIGHT - STRAP / 2, "vcc")
    block.cell.label("m4", VBIAS, HEIGHT - 0.3, "vbias")
    block.cell.label("m4", WIDTH - 1.0, HEIGHT - 0.3, "vtail")
    block.end("vbias", VBIAS, HEIGHT - 0.2)
    block.end("vtail", WIDTH - 1.0, HEIGHT - 0.2)
    block.cell.stack(ROUTES["gnd_line"], 1.2, 1.8, "m4", "tm1")
    block.end("gnd", 1.2, 1.8)


def draw(layout=None):
    block = Block(layout)
    array(block)
    mirror(block)
    tail(block)
    misc(block)
    miller(block)
    storage(block)
    straps(block)
    lines = field(block)
    for net in {net for net, _, _ in block.ends} - set(lines):
        lines[net] = sorted({x for other, x, _ in block.ends if other == net})
    # the array rows end their rep and eb tracks on lines of their own beside ka and kb, and only
    # the follower row and the top array row cross the field, which keeps rep and eb light
    for count in range(ROWS):
        y = ARRAY + count * ROW
        block.only[("rep", round(y - 2.0, 3))] = [REP]
        block.only[("eb", round(y - 2.0 - LEVEL, 3))] = [EB] + (lines["eb"] if count == ROWS - 1 else [])
    lines["rep"] = [REP] + lines["rep"]
    # rd clear of the vbias line
    lines.update({"gnd": [1.2], "ka": [105.95], "kb": [112.25], "rd": [107.6], "vtail": [WIDTH - 1.0]})
    block.route(lines)
    return block.cell


if __name__ == "__main__":
    assert not kit.overloaded(ROUTES), kit.overloaded(ROUTES)
    cell = draw()
    cell.write()
    cell.picture("doc/ptat_bias_layout.png", "ptat_bias, drawn by make layout")
