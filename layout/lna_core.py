import math

import numpy as np

import kit
from kit import Route

# currents in mA at fast (85 C, 2.75 V), from the dc bench of signoff/bolsplit.toml at that corner.
# a route's width is across its current and its cuts are those of each via level it crosses.
ROUTES = {
    # resistors, width as drawn
    "xrlp": Route("vl-colp", 5.07, "rppd", 6.5),
    "xrln": Route("vl-coln", 5.08, "rppd", 6.5),
    "xrcm": Route("vcc-vl", 10.15, "rppd", 12.0),
    "xre2": Route("e2-c1", 5.07, "rppd", 8.0),
    "xre4": Route("e4r-e4", 5.08, "rppd", 8.0),
    "xre1": Route("e1-emitter", 0.16, "rppd", 4.0),
    "xre3": Route("e3-gnd", 0.16, "rppd", 4.0),
    "xredum": Route("edum-gnd", 0.0, "rppd", 4.0),
    "xrfeed": Route("vcc-vcasc", 1.0, "rppd", 2.0),
    "xre1r": Route("e1r-gnd", 0.16, "rppd", 4.0),
    "xre2r": Route("e2r-c1r", 0.16, "rppd", 1.0),
    "xrb": Route("vcasc-b", 0.01, "rppd", 0.5),
    "xrb1": Route("vbias-b1", 0.01, "rppd", 0.5),
    "xrb3": Route("vbias-b3", 0.01, "rppd", 0.5),
    "xrb1r": Route("vbias-b1r", 0.01, "rppd", 0.5),
    "xrbr": Route("vcasc-br", 0.01, "rppd", 0.5),
    "xrsn": Route("rfin-sn", 0.0, "rppd", 4.0),
    # q2 and q4: collector rail to its strap, strap to the load, load to vl, vl to vcc
    "collector": Route("colp", 5.07, "m2", 23.35, 38),
    "load_foot": Route("colp", 5.07, "m2", 6.5, 24),
    "load_top": Route("vl", 5.08, "m3", 4.4, 24),
    "common_foot": Route("vl", 10.15, "m3", 12.0, 48),
    "common_top": Route("vcc", 10.15, "tm1", 8.0, 48),
    # emitter strip to its strap, strap to re, re to the c1 or e4 spine
    "emitter": Route("e2", 5.07, "m3", 18.5, 60),
    "emitter_strap": Route("e2", 5.07, "m3", 7.0, 16),
    "re_foot": Route("c1", 5.07, "m4", 3.0, 16),
    # q1 and q3 array: unit stubs and feet, row tracks, spines and the return combs
    "unit_track": Route("c1", 0.16, "m1", 0.6, 4),
    "unit_foot": Route("emitter", 0.16, "m1", 3.96, 16),
    "row_track": Route("c1", 1.11, "m3", 1.0, 8),
    "spine": Route("c1", 5.08, "m4", 4.0),
    "comb_bar": Route("emitter", 2.06, "tm1", 12.0),
    "comb_bus": Route("emitter", 5.08, "tm1", 14.0),
    "comb_drop": Route("gnd", 6.0, "m5", 12.0, 48),
    # mirror: supply feed, diode and shunt, shunt return
    "feed": Route("vcasc", 1.0, "m2", 1.0, 8),
    "shunt_collector": Route("vcasc", 0.84, "m1", 1.0, 4),
    "shunt": Route("sd", 0.84, "m3", 1.0, 4),
    "shunt_return": Route("gnd", 1.0, "m2", 1.3, 4),
    "mirror_gnd": Route("gnd", 1.0, "m5", 2.5, 4),
}

ROW, PITCH, SLOTS, ROWS = 26.0, 6.3, 15, 5
LENGTH = {"q1": 0.72, "q3": 0.84, "dummy": 0.72}
TRACK = {"c1": 5.2, "e4": 6.7, "b1": -5.2, "b3": -6.7}
SPINE = {"c1": -51.0, "b1": -55.5, "e4": 51.0, "b3": 55.5}
BUS = {"emitter": (-66.0, -52.0), "gnd": (52.0, 66.0)}
YB = 148.0
YM = -52.0
FEED = 114.0
# balance dummies a side, fingers each: colp to node b on the left, coln alone on the right
BALANCE = [8, 8, 8, 8]
TRIM = 40.0


def kind_of(row, slot):
    if slot in (0, SLOTS - 1) or (row, slot) == (ROWS // 2, SLOTS // 2):
        return "dummy"
    return "q1" if (slot - 1 + row) % 2 == 0 else "q3"


def resistor_up(row, kind):
    # q1 and q3 return on alternate sides, row by row, so every gap between rows holds one net
    if kind == "q1":
        return row % 2 == 1
    return row % 2 == 0


def gap_net(gap):
    return "emitter" if gap % 2 else "gnd"


def unit(cell, x, y, kind, up, feet):
    length = LENGTH[kind]
    side = 1 if up else -1
    cell.place("npn13G2", x, y, Nx=1)
    cell.place("rppd", x - 2, y + 8.3 if up else y - 8.3 - length, w=f"{ROUTES['xre1'].width}u", l=f"{length}u")
    near = y + side * 8.02
    far = y + side * (8.58 + length)
    cell.rect("m2", x + 0.9, y - 0.3, x + 2.2, y + 0.3)
    cell.rect("m2", x + 1.6, y, x + 2.2, near - side * 0.45)
    cell.via(x + 1.9, near - side * 0.6, "m1", "m2")
    cell.rect("m1", x + 1.55, near, x + 2.25, near - side * 0.6)
    foot = far + side * 0.75
    cell.rect("m1", x - 1.98, far, x + 1.98, foot)
    cell.stack(ROUTES["unit_foot"], x, foot, "m1", "tm1", across=8)
    feet.append((x, foot))


def draw_array(cell):
    feet = {"emitter": [], "gnd": []}
    for row in range(ROWS):
        y = row * ROW
        for slot in range(SLOTS):
            x = (slot - SLOTS // 2) * PITCH
            kind = kind_of(row, slot)
            up = resistor_up(row, kind) if kind != "dummy" else row % 2 == 0
            unit(cell, x, y, kind, up, feet.get({"q1": "emitter", "q3": "gnd"}.get(kind), []))
            if kind == "dummy":
                side = 3.15 if slot == SLOTS - 1 else -3.15
                cell.rect("m1", x + side, y + 1.01, x, y + 1.25)
                cell.rect("m1", x + side, y - 1.26, x, y - 1.02)
                continue
            for net in ("c1", "b1") if kind == "q1" else ("e4", "b3"):
                offset = TRACK[net]
                half = ROUTES["unit_track"].width / 2
                cell.rect("m1", x - half, y + offset, x + half, y + (1 if offset > 0 else -1))
                cell.stack(ROUTES["unit_track"], x, y + offset, "m1", "m3")

        # substrate ties, returned to the gnd comb on the side that row's gnd feet use
        tie_side = 1 if row % 2 == 0 else -1
        for side in range(SLOTS + 1):
            x = min(max((side - SLOTS / 2) * PITCH, -47.0), 47.0)
            cell.tie(x, y)
            cell.rect("m1", x - 0.25, y, x + 0.25, y + tie_side * 9.9)
            cell.via(x, y + tie_side * 9.6, "m1", "tm1")

        # row tracks to the spines
        for net, offset in TRACK.items():
            spine = SPINE[net]
            left, right = (spine - 1.5, 44.45) if spine < 0 else (-44.45, spine + 1.5)
            cell.wire(ROUTES["row_track"]._replace(net=net), (left, y + offset), (right, y + offset))
            cell.stack(ROUTES["row_track"], spine, y + offset, "m3", "m4", across=2)

    # spines of the collector lines
    for net in ("c1", "e4"):
        x = SPINE[net]
        cell.wire(ROUTES["spine"]._replace(net=net), (x, TRACK[net]), (x, 4 * ROW + TRACK[net]))

    # return combs on topmetal1, one bar a gap between rows
    for gap in range(-1, ROWS):
        net = gap_net(gap)
        low, high = gap * ROW + 7.0, gap * ROW + 19.0
        left, right = (BUS["emitter"][0], 47.5) if net == "emitter" else (-47.5, BUS["gnd"][1])
        cell.wire(ROUTES["comb_bar"], (left + 6.0, (low + high) / 2), (right - 6.0, (low + high) / 2))
    for net, low, high in (("emitter", -19.0, 3 * ROW + 19.0), ("gnd", -19.0, 4 * ROW + 19.0)):
        middle = sum(BUS[net]) / 2
        cell.wire(ROUTES["comb_bus"], (middle, low + 7.0), (middle, high - 7.0))
    cell.label("tm1", 59.0, 2 * ROW + 13.0, "gnd")
    return feet


def comb_estimate(feet, net, pin):
    # dc network of one comb: each foot through its cuts to its bar, the bars to the bus, the bus to the pin
    sheet = kit.SHEET["tm1"]
    bars = [gap for gap in range(-1, ROWS) if gap_net(gap) == net]
    left, right = BUS[net]
    bus_x = left if net == "emitter" else right
    nodes, resistors, injected = {}, [], {}

    def node(key):
        return nodes.setdefault(key, len(nodes))

    via = kit.cuts_ohm(ROUTES["unit_foot"].cuts, levels=4, top=True)
    for x, y in feet:
        gap = min(bars, key=lambda g: abs(g * ROW + 13.0 - y))
        injected[node(("foot", x, y))] = 1.0
        resistors.append((node(("foot", x, y)), node(("bar", gap, round(x, 3))), via))
    for gap in bars:
        xs = sorted({key[2] for key in list(nodes) if key[0] == "bar" and key[1] == gap} | {bus_x})
        for a, b in zip(xs, xs[1:]):
            resistors.append((node(("bar", gap, a)), node(("bar", gap, b)), sheet * (b - a) / 12.0))
        resistors.append((node(("bar", gap, bus_x)), node(("bus", gap * ROW + 13.0)), 0.0))
    heights = sorted({gap * ROW + 13.0 for gap in bars} | {pin})
    for a, b in zip(heights, heights[1:]):
        resistors.append((node(("bus", a)), node(("bus", b)), sheet * (b - a) / (right - left)))
    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b, ohm in resistors:
        g = 1e6 if ohm == 0 else 1 / ohm
        conductance[[a, b], [a, b]] += g
        conductance[a, b] -= g
        conductance[b, a] -= g
    ground = nodes[("bus", pin)]
    keep = [i for i in range(size) if i != ground]
    volts = dict(zip(keep, np.linalg.solve(conductance[np.ix_(keep, keep)], [injected.get(i, 0.0) for i in keep])))
    feet_volts = [volts[nodes[("foot", x, y)]] for x, y in feet]
    # at one ampere a unit: the spread between feet, and the resistance common to all units
    return max(feet_volts) - min(feet_volts), (min(feet_volts) - via) / len(feet), via


def draw_cascode(cell):
    for m in (1, -1):
        def h(d):
            return -m * d
        turn = "r0" if m > 0 else "m90"
        net = "colp" if m > 0 else "coln"

        # q2 or q4, nx=10, its ring 1.8 um off the axis
        origin = h(21.8)
        cell.place("npn13G2", origin, YB, turn=turn, Nx=10)
        cell.stack(ROUTES["collector"], h(13.5), YB + 1.24, "m1", "m2", across=ROUTES["collector"].cuts, rows=1)
        cell.stack(ROUTES["emitter"], h(13.5), YB, "m2", "m3", across=ROUTES["emitter"].cuts // 2)

        # balance dummies, on node b at the left and on coln alone at the right
        edge = 24.95
        for nx in BALANCE:
            origin = edge + 3.15 + 1.85 * (nx - 1)
            middle = origin - 1.85 * (nx - 1) / 2
            cell.place("npn13G2", h(origin), YB, turn=turn, Nx=nx)
            # collector rail joined to the next on metal1, away from the emitter strips
            cell.rect("m1", h(origin - 1.85 * (nx - 1) - 0.9), YB + 1.02, h(edge - 2.25), YB + 1.46)
            cell.rect("m1", h(origin - 0.35), YB - 1.02, h(origin + 0.35), YB - 0.785)
            if m < 0:
                # collector, base and emitter on coln: the same collector-substrate junction as the left
                cell.via(h(origin - 0.4), YB + 1.24, "m1", "m2", columns=2, rows=1)
                cell.rect("m2", h(origin - 0.925), YB + 0.77, h(origin + 0.1), YB + 1.35)
                cell.rect("m1", h(origin + 0.9), YB - 1.26, h(origin + 1.4), YB + 1.46)
            edge = origin + 3.15
        far = edge
        cell.tie(h(far - 0.25), YB)

        # base rail to the axis, and across the dummies on the left
        if m > 0:
            cell.rect("m1", h(far - 3.2), YB - 1.26, 0, YB - 1.02)
        else:
            cell.rect("m1", 0, YB - 1.26, h(22.775), YB - 1.02)

        # collector strap to the load, 0.28 um above the npn's metal2
        cell.rect("m2", h(1.8), YB + 1.05, h(1.8 + ROUTES["collector"].width), YB + 5.9)
        if m > 0:
            # colp trim: the coln dummies' emitter strips sit on coln, where the colp dummies' sit on
            # node b, so colp gets the same wiring load to gnd here
            cell.rect("m2", h(25.15), YB + 2.2, h(25.15 + TRIM), YB + 5.0)
        cell.place("rppd", h(13.5) - 3.25, YB + 6.0, w=f"{ROUTES['xrlp'].width}u", l="1.735u")
        cell.stack(ROUTES["load_foot"], h(13.5), YB + 5.6, "m1", "m2", across=12)
        cell.rect("m1", h(13.5) - 3.23, YB + 5.3, h(13.5) + 3.23, YB + 5.87)
        cell.stack(ROUTES["load_top"], h(13.5), YB + 8.2, "m1", "m3", across=12)
        cell.rect("m1", h(13.5) - 3.23, YB + 7.86, h(13.5) + 3.23, YB + 8.4)

        # output up to the top edge on metal4
        cell.via(h(22.0), YB + 3.5, "m2", "m4", columns=2, rows=4)
        cell.rect("m4", h(22.0) - 1.0, YB + 2.0, h(22.0) + 1.0, YB + 16.0)
        cell.rect("m4", h(22.0) - m * 1.0, YB + 14.0, h(28.0) + m * 1.0, YB + 16.0)
        cell.rect("m4", h(28.0) - 1.0, YB + 14.0, h(28.0) + 1.0, YB + 20.5)
        cell.label("m4", h(28.0), YB + 20.0, net)

        # emitter strap down to re2 or re4
        cell.rect("m3", h(22.7), YB - 6.9, h(22.7 - ROUTES["emitter"].width), YB + 0.77)
        cell.place("rppd", h(13.5) - 4, YB - 8.0, w=f"{ROUTES['xre2'].width}u", l="0.65u")
        cell.stack(ROUTES["emitter_strap"], h(13.5), YB - 6.75, "m1", "m3", across=8)
        cell.stack(ROUTES["re_foot"], h(13.5), YB - 8.75, "m1", "m4", across=8)
        cell.rect("m1", h(13.5) - 3.9, YB - 9.0, h(13.5) + 3.9, YB - 8.4)

        # c1 or e4 from its spine to the foot of re, and to the bottom plate of c2 or c4
        spine = SPINE["c1"] if m > 0 else SPINE["e4"]
        cell.wire(ROUTES["re_foot"], (spine, YB - 9.0), (h(10.5), YB - 9.0))
        cell.wire(ROUTES["spine"], (spine, 4 * ROW + 5.2), (spine, YB - 9.0))
        cell.place("cmim", -14.9 if m > 0 else 4.0, YB - 22.0, w="10.9u", l="10.9u")
        cell.rect("m5", h(10.0) - 2, YB - 11.5, h(10.0) + 2, YB - 8.0)
        cell.via(h(10.0), YB - 9.0, "m4", "m5", columns=4, rows=2)
        cell.rect("tm1", h(6.0), YB - 20.0, h(0.0), YB - 16.0)

    # node b: caps to the base line on the axis, and the feed from vcasc
    cell.rect("tm1", -0.82, YB - 20.0, 0.82, YB - 1.14)
    cell.via(0, YB - 1.6, "m1", "tm1")
    cell.rect("m1", -0.35, YB - 2.0, 0.35, YB - 1.02)
    cell.place("rppd", -0.25, YB - 30.0, w=f"{ROUTES['xrb'].width}u", l="19.42u")
    cell.rect("m1", -0.23, YB - 10.45, 0.23, YB - 2.0)


def draw_loads(cell):
    # common node vl and its resistor to vcc on the axis
    cell.wire(ROUTES["load_top"], (-14.55, YB + 9.8), (14.55, YB + 9.8))
    cell.place("rppd", -6.0, YB + 12.0, w=f"{ROUTES['xrcm'].width}u", l="0.655u")
    cell.stack(ROUTES["common_foot"], 0, YB + 11.72, "m1", "m3", across=24)
    cell.rect("m1", -5.98, YB + 11.4, 5.98, YB + 11.87)
    cell.stack(ROUTES["common_top"], 0, YB + 13.3, "m1", "tm1", across=24)
    cell.rect("m1", -5.98, YB + 12.8, 5.98, YB + 13.6)
    cell.wire(ROUTES["common_top"], (-FEED + 2.0, YB + 16.5), (FEED - 2.0, YB + 16.5))
    cell.label("tm1", 0, YB + 17.0, "vcc")


def draw_bias(cell):
    # vbias rail under the array, feeding q1, q3 and the replica through their base resistors
    cell.rect("m3", -58.0, -25.5, 58.0, -24.5)
    for x in (SPINE["b1"], SPINE["b3"]):
        cell.place("rppd", x - 0.25, -24.72, w=f"{ROUTES['xrb1'].width}u", l="9.57u")
        cell.via(x, -25.0, "m1", "m3")
        cell.via(x, -14.87, "m1", "m4")
        cell.rect("m4", x - 1.0, -15.2, x + 1.0, 4 * ROW + TRACK["b1"] + 0.5)
    cell.rect("m4", -31.0, -80.0, -29.0, -24.5)
    cell.via(-30.0, -25.0, "m3", "m4")
    cell.label("m4", -30.0, -79.0, "vbias")


def draw_mirror(cell):
    # q1 replica, q2 replica, diode and shunt in one row, collectors up and bases down
    units = {"q1r": -9.45, "q2r": -3.15, "qd": 3.15, "qs": 9.45}
    for x in units.values():
        cell.place("npn13G2", x, YM, Nx=1)
    for x in (-12.35, 12.35):
        cell.tie(x, YM)
        cell.rect("m1", x - 0.25, YM - 3.05, x + 0.25, YM - 12.0)
        cell.via(x, YM - 12.0, "m1", "m5")
    above = {"q1r": ("c1r", 6.7), "q2r": ("vcasc", 5.2), "qd": ("vcasc", 5.2), "qs": ("sd", 8.2)}
    below = {"q1r": ("b1r", -5.2), "q2r": ("br", -6.7), "qs": ("c1r", -8.2)}
    for name, (net, offset) in list(above.items()) + list(below.items()):
        x = units[name]
        route = ROUTES["shunt_collector" if name in ("qd", "qs") and offset > 0 else "unit_track"]
        cell.rect("m1", x - route.width / 2, YM + offset, x + route.width / 2, YM + (1 if offset > 0 else -1))
        cell.stack(route, x, YM + offset, "m1", "m3")
    # diode: base on its own collector
    x = units["qd"]
    cell.rect("m1", x - 1.6, YM - 1.26, x - 1.1, YM + 1.25)
    cell.rect("m1", x - 1.6, YM - 1.26, x - 0.5, YM - 1.02)
    cell.rect("m1", x - 1.6, YM + 1.01, x - 0.5, YM + 1.25)

    # tracks
    cell.rect("m3", -3.5, YM + 4.7, 3.5, YM + 5.7)
    cell.wire(ROUTES["feed"]._replace(layer="m3"), (3.15, YM + 5.2), (69.0, YM + 5.2))
    cell.stack(ROUTES["feed"], 69.0, YM + 5.2, "m2", "m3")
    cell.rect("m3", -14.5, YM + 6.2, -9.1, YM + 7.2)
    cell.wire(ROUTES["shunt"], (3.15, YM + 8.2), (9.8, YM + 8.2))
    cell.rect("m3", -17.0, YM - 5.7, -9.1, YM - 4.7)
    cell.rect("m3", -3.5, YM - 7.2, 24.0, YM - 6.2)
    cell.rect("m3", -14.5, YM - 8.7, 9.8, YM - 7.7)
    cell.via(-14.0, YM + 6.7, "m3", "m4")
    cell.via(-14.0, YM - 8.2, "m3", "m4")
    cell.rect("m4", -14.5, YM - 19.5, -13.5, YM + 7.2)

    # diode emitter up to the shunt collector
    x = units["qd"]
    cell.rect("m2", x + 0.9, YM - 0.3, x + 2.2, YM + 0.3)
    cell.rect("m2", x + 1.6, YM - 0.3, x + 2.2, YM + 8.5)
    cell.via(x + 1.9, YM + 8.2, "m2", "m3")
    # shunt emitter down to gnd
    x = units["qs"]
    cell.rect("m2", x + 0.9, YM - 0.3, x + 2.2, YM + 0.3)
    cell.wire(ROUTES["shunt_return"], (x + 1.9, YM), (x + 1.9, YM - 12.0))
    cell.stack(ROUTES["shunt_return"], x + 1.9, YM - 12.0, "m2", "m5")

    # q1 replica emitter resistor to gnd, q2 replica emitter resistor to c1r
    x = units["q1r"]
    cell.place("rppd", x - 2, YM - 12.0 - 0.72, w=f"{ROUTES['xre1r'].width}u", l="0.72u")
    cell.rect("m2", x + 0.9, YM - 0.3, x + 2.2, YM + 0.3)
    cell.rect("m2", x + 1.6, YM - 0.3, x + 2.2, YM - 11.0)
    cell.via(x + 1.9, YM - 11.0, "m1", "m2")
    cell.rect("m1", x + 1.55, YM - 11.87, x + 2.25, YM - 11.0)
    cell.rect("m1", x - 1.98, YM - 13.45, x + 1.98, YM - 12.85)
    cell.via(x, YM - 13.3, "m1", "m5", columns=6, rows=2)
    x = units["q2r"]
    cell.place("rppd", x - 0.5, YM - 18.5 - 6.09, w=f"{ROUTES['xre2r'].width}u", l="6.09u")
    cell.rect("m2", x + 0.9, YM - 0.3, x + 2.2, YM + 0.3)
    cell.rect("m2", x + 0.9, YM - 10.0, x + 2.2, YM + 0.3)
    cell.rect("m2", x - 0.3, YM - 10.0, x + 2.2, YM - 9.4)
    cell.rect("m2", x - 0.3, YM - 18.7, x + 0.3, YM - 9.4)
    cell.via(x, YM - 18.2, "m1", "m2")
    cell.via(x, YM - 25.0, "m1", "m4")
    cell.rect("m4", -14.5, YM - 25.5, x + 0.35, YM - 24.5)
    cell.rect("m4", -14.5, YM - 25.5, -13.5, YM - 19.5)

    # q1 replica base feed from vbias, folded
    cell.place("rppd", -20.0, -68.0, w=f"{ROUTES['xrb1r'].width}u", l="38.715u", b=7)
    cell.rect("m3", -20.0, YM - 5.7, -17.0, YM - 4.7)
    cell.via(-19.75, YM - 5.2, "m2", "m3")
    cell.rect("m2", -20.05, -68.3, -19.45, YM - 4.9)
    cell.via(-19.75, -68.3, "m1", "m2")
    cell.rect("m2", -15.3, -68.3, -14.7, -25.0)
    cell.via(-15.0, -68.3, "m1", "m2")
    cell.via(-15.0, -25.0, "m2", "m3")

    # q2 replica base feed from vcasc, folded, with cbr over its br end
    cell.place("rppd", 16.0, -70.0, w=f"{ROUTES['xrbr'].width}u", l="40.245u", b=29)
    cell.rect("m2", 15.95, -70.3, 16.55, -44.7)
    cell.via(16.25, YM - 6.7, "m2", "m3")
    cell.via(16.25, -70.3, "m1", "m2")
    cell.place("cmim", 19.0, -50.0, w="14u", l="14u")
    cell.via(16.25, -45.0, "m2", "tm1")
    cell.rect("tm1", 16.25, -45.9, 21.0, -44.1)
    cell.via(35.97, -70.4, "m1", "m2")
    cell.rect("m2", 35.6, -71.5, 69.5, -70.0)
    cell.rect("m5", 32.0, -48.0, 35.0, -44.0)
    cell.via(34.0, -46.0, "m2", "m5")
    cell.rect("m2", 33.6, -71.0, 36.3, -45.4)

    # vcasc up the right side to the node b feed and to the supply feed
    cell.wire(ROUTES["feed"], (69.0, -70.75), (69.0, YB - 30.3))
    cell.wire(ROUTES["feed"], (0.0, YB - 30.3), (69.0, YB - 30.3))
    cell.stack(ROUTES["feed"], 0.0, YB - 30.3, "m1", "m2")
    cell.rect("m1", -0.23, YB - 30.6, 0.23, YB - 30.13)
    cell.stack(ROUTES["feed"], 69.0, YB - 23.0, "m2", "m5")
    cell.rect("m2", 68.5, YB - 30.3, 69.5, YB - 23.0)
    cell.wire(ROUTES["feed"]._replace(layer="m5"), (69.0, YB - 23.0), (FEED, YB - 23.0), (FEED, YB - 8.7))
    cell.place("rppd", FEED - 1.0, YB - 8.0, w=f"{ROUTES['xrfeed'].width}u", l="7.47u")
    cell.stack(ROUTES["feed"], FEED, YB - 8.7, "m1", "m5", across=2)
    cell.stack(ROUTES["feed"], FEED, YB + 0.4, "m1", "tm1", across=2)
    cell.rect("tm1", FEED - 1.0, YB, FEED + 1.0, YB + 13.0)

    # gnd of the mirror on metal5, joined to the gnd comb
    cell.wire(ROUTES["mirror_gnd"], (-18.75, -64.75), (64.75, -64.75))
    cell.rect("m5", 53.0, -72.0, 65.0, -8.0)
    cell.stack(ROUTES["comb_drop"], 59.0, -15.0, "m5", "tm1", across=8)

    # 2 pf on vcasc, below c0
    cell.place("cmim", 72.0, -72.0, w="36.5u", l="36.5u")
    cell.via(69.0, -50.0, "m2", "tm1")
    cell.rect("tm1", 68.2, -50.9, 76.0, -49.1)
    cell.rect("m5", 64.0, -72.0, 72.0, -68.0)


def draw_input(cell):
    # input dc block, four 2.5 pf units, top plates on rfin and bottom plates on b1
    for i in range(2):
        for j in range(2):
            cell.place("cmim", -155.0 + 42.0 * i, -12.0 + 42.0 * j, w="40.8u", l="40.8u")
    cell.rect("tm1", -115.0, 8.0, -111.0, 12.0)
    cell.rect("tm1", -115.0, 50.0, -111.0, 54.0)
    cell.rect("tm1", -136.0, 28.0, -132.0, 31.0)
    cell.rect("tm1", -94.0, 28.0, -90.0, 31.0)
    cell.label("tm1", -150.0, 20.0, "rfin")
    cell.rect("m5", -72.0, 28.0, -57.0, 32.0)
    cell.via(-57.5, 30.0, "m4", "m5")
    cell.rect("m4", -58.5, 29.0, SPINE["b1"], 31.0)

    # emitter strap to the left edge, with c1 under it, top plate on the emitter
    cell.rect("tm1", -157.0, 77.0, BUS["emitter"][1], 97.0)
    cell.label("tm1", -150.0, 87.0, "emitter")
    cell.place("cmim", -92.0, 79.0, w="16u", l="16u")
    cell.rect("m5", -76.0, 85.0, -57.0, 89.0)
    cell.via(-57.5, 87.0, "m4", "m5")
    cell.rect("m4", -58.5, 86.0, SPINE["b1"], 88.0)

    # snubber below the dc block, to the mirror's gnd
    cell.place("rppd", -152.0, -30.0, w=f"{ROUTES['xrsn'].width}u", l="0.5u")
    cell.rect("tm1", -151.0, -28.6, -149.0, -11.0)
    cell.via(-150.0, -28.6, "m1", "tm1")
    cell.rect("m1", -151.98, -29.37, -148.0, -28.3)
    cell.rect("m1", -151.98, -32.8, -148.0, -30.13)
    cell.via(-150.0, -32.5, "m1", "tm1")
    cell.place("cmim", -146.0, -42.0, w="8.1u", l="8.1u")
    cell.rect("tm1", -150.8, -33.4, -148.0, -31.6)
    cell.rect("tm1", -150.8, -36.0, -142.0, -33.4)
    cell.rect("m5", -146.6, -66.0, -142.0, -42.0)
    cell.rect("m5", -146.6, -66.0, -20.0, -63.5)


def draw_output_caps(cell):
    # c0, four 2.5 pf units on e4 with their bottom plates on gnd
    for i in range(2):
        for j in range(2):
            cell.place("cmim", 72.0 + 42.0 * i, -12.0 + 42.0 * j, w="40.8u", l="40.8u")
    cell.rect("tm1", 111.0, 8.0, 115.0, 12.0)
    cell.rect("tm1", 111.0, 50.0, 115.0, 54.0)
    cell.rect("tm1", 90.0, 28.0, 94.0, 31.0)
    cell.rect("tm1", 132.0, 28.0, 136.0, 31.0)
    cell.via(SPINE["e4"], 14.0, "m4", "m5", columns=4, rows=2)
    cell.rect("m5", SPINE["e4"] - 1.0, 12.0, 70.8, 16.0)
    cell.via(70.0, 14.0, "m5", "tm1", columns=2, rows=4)
    cell.rect("tm1", 69.2, 13.0, 75.0, 15.0)
    cell.rect("m5", 64.0, -12.0, 72.0, -8.0)

    # cb3 on b3, and the 3 pf on vl, bottoms on gnd
    cell.place("cmim", 72.0, 78.0, w="26u", l="26u")
    cell.via(SPINE["b3"], 95.0, "m4", "m5")
    cell.rect("m5", SPINE["b3"] - 0.5, 94.2, 70.8, 95.8)
    cell.via(70.0, 95.0, "m5", "tm1")
    cell.rect("tm1", 69.2, 94.1, 74.0, 95.9)
    cell.rect("m5", 62.0, 100.0, 72.0, 104.0)
    cell.via(64.0, 102.0, "m5", "tm1", columns=4, rows=4)
    cell.place("cmim", 104.0, 78.0, w="45u", l="45u")
    cell.rect("m5", 98.0, 78.0, 104.0, 104.0)
    cell.wire(ROUTES["load_top"]._replace(width=2.0), (16.0, YB + 10.0), (126.0, YB + 10.0))
    cell.via(126.0, YB + 10.0, "m3", "m4")
    cell.rect("m4", 125.0, 125.5, 127.0, YB + 10.5)
    cell.via(126.0, 126.5, "m4", "tm1")
    cell.rect("tm1", 125.1, 122.0, 126.9, 127.0)


def draw(layout=None):
    cell = kit.Cell("lna_core", layout)
    feet = draw_array(cell)
    draw_cascode(cell)
    draw_loads(cell)
    draw_bias(cell)
    draw_mirror(cell)
    draw_input(cell)
    draw_output_caps(cell)
    cell.feet = feet
    return cell


if __name__ == "__main__":
    core = draw()
    for net, pin in (("emitter", 88.0), ("gnd", 65.0)):
        spread, common, via = comb_estimate(core.feet[net], net, pin)
        print(f"{net} return: {len(core.feet[net])} feet, spread {spread * 1e3:.1f} mV/A, "
              f"common {common * 1e3:.1f} mohm, {via:.2f} ohm of cuts a unit")
    core.write()
    core.picture("doc/lna_core_layout.png", "lna_core, drawn by make layout")
