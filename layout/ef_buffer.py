import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuit", "ef_buffer.spice")

# currents at the fast corner, 85 C and 2.75 V, from
# signoff sim signoff/bolsplit.toml dc --corner fast --samples 0
# routes drawn on both halves carry the current of one
ROUTES = {
    "xrdrop": kit.Route("vcc-col", 2.63, "rppd", 4.0),
    "xrtep": kit.Route("tep-gnd", 1.32, "rppd", 4.0),
    "xrten": kit.Route("ten-gnd", 1.32, "rppd", 4.0),
    "xrtbp": kit.Route("vtail-tbp", 0.002, "rppd", 0.5),
    "xrtbn": kit.Route("vtail-tbn", 0.002, "rppd", 0.5),
    "xredum_1": kit.Route("edum_1-gnd", 0.0, "rppd", 4.0),
    "xredum_2": kit.Route("edum_2-gnd", 0.0, "rppd", 4.0),
    "xredum_3": kit.Route("edum_3-gnd", 0.0, "rppd", 4.0),
    "xredum_4": kit.Route("edum_4-gnd", 0.0, "rppd", 4.0),
    "vcc": kit.Route("vcc", 2.63, "tm1", 3.0),
    "vcc_drop": kit.Route("vcc", 2.63, "m4", 2.0, 8),
    "col_drop": kit.Route("col", 2.63, "m3", 1.6, 8),
    "col": kit.Route("col", 1.32, "m3", 1.6),
    "collector": kit.Route("col", 1.32, "m1", 2.0, 6),
    "emitter": kit.Route("outp/outn", 1.32, "m2", 1.0, 4),
    "rail": kit.Route("outp/outn", 0.66, "m3", 1.0),
    "tail_emitters": kit.Route("tep/ten", 0.66, "m2", 1.4),
    "tail": kit.Route("tep/ten", 1.32, "m2", 1.0, 8),
    "tail_gnd": kit.Route("gnd", 1.32, "m1", 1.97, 8),
    "gnd": kit.Route("gnd", 2.63, "tm1", 3.0),
}

PITCH = 6.3
EDGE = 64.0
TOP = 45.0
TAIL_Y = 12.0
FOLLOWER_Y = 21.0
RESISTOR_Y = 2.4
CAP = 4.6
FOLLOWER = 4.5 * PITCH
TAP = 5 * PITCH
GND_RAIL = (0.3, 2.27)
VTAIL = 4.7
COL = 24.3


def lengths():
    # drawn lengths on the 5 nm grid, from the schematic
    found = {}
    with open(SCHEMATIC) as deck:
        for line in deck:
            words = line.split()
            if words and words[0].startswith("xr"):
                found[words[0]] = kit.grid(float(re.search(r"\bl=([\d.]+)u", line).group(1)))
    return found


def resistor(cell, name, x, y, length, turn="r0"):
    cell.place("rppd", x, y, turn, w=f"{ROUTES[name].width}u", l=f"{length}u")


def heads(y, length):
    # centres of the bottom and top contact bars of an upright rppd placed at y
    return y - 0.28, y + length + 0.28


def half(cell, side, length):
    def h(d):
        return side * d

    turn = "m90" if side < 0 else "r0"
    net = "p" if side < 0 else "n"
    dummies = ("xredum_1", "xredum_2") if side < 0 else ("xredum_3", "xredum_4")

    # tail row, a dummy at each end
    for k in range(10):
        x = (k + 0.5) * PITCH
        cell.place("npn13G2", h(x), TAIL_Y, turn, Nx=1)
        if k in (0, 9):
            tie = 0.0 if k == 0 else 10 * PITCH - 0.25
            cell.rect("m1", h(tie), TAIL_Y + 1.01, h(x), TAIL_Y + 1.25)
            cell.rect("m1", h(tie), TAIL_Y - 1.26, h(x), TAIL_Y - 1.02)
            name = dummies[0 if k == 0 else 1]
            resistor(cell, name, h(x - 2), RESISTOR_Y, length[name], turn)
            cell.rect("m2", h(x - 0.3), heads(RESISTOR_Y, length[name])[1], h(x + 0.3), TAIL_Y)
            cell.via(h(x), heads(RESISTOR_Y, length[name])[1] + 0.16, "m1", "m2")
        else:
            cell.rect("m1", h(x - 0.3), TAIL_Y + 1, h(x + 0.3), TAIL_Y + 5.2)
            cell.via(h(x), TAIL_Y + 5.2, "m1", "m3")
            cell.rect("m1", h(x - 0.3), TAIL_Y - 5.2, h(x + 0.3), TAIL_Y - 1)
            cell.via(h(x), TAIL_Y - 5.2, "m1", "m3")
    for k in range(1, 11):
        x = min(k * PITCH, 10 * PITCH - 0.25)
        cell.tie(h(x), TAIL_Y)
        if x != TAP:
            cell.rect("m1", h(x - 0.25), GND_RAIL[0], h(x + 0.25), TAIL_Y - 3)
    rail = sum(GND_RAIL) / 2
    cell.wire(ROUTES["tail_gnd"], (h(0.985), rail), (h(10 * PITCH - 0.985), rail))

    # tail emitters to the emitter resistor under the row centre
    first, last = 1.5 * PITCH, 8.5 * PITCH
    cell.wire(ROUTES["tail_emitters"], (h(first), TAIL_Y), (h(last), TAIL_Y))
    name = "xrte" + net
    resistor(cell, name, h(TAP - ROUTES[name].width / 2), RESISTOR_Y, length[name], turn)
    bottom, top = heads(RESISTOR_Y, length[name])
    cell.stack(ROUTES["tail"], h(TAP), top + 0.16, "m1", "m2", across=4)
    cell.wire(ROUTES["tail"], (h(TAP), top + 0.16), (h(TAP), TAIL_Y))
    cell.stack(ROUTES["tail_gnd"], h(TAP), bottom - 0.16, "m1", "tm1", across=4)

    # tail bases, fed from vtail along the row
    name = "xrtb" + net
    centre = 7.5 + length[name] / 2
    resistor(cell, name, h(centre) + length[name] / 2, 5.5, length[name], "r90")
    inner, outer = centre - length[name] / 2 - 0.28, centre + length[name] / 2 + 0.28
    cell.via(h(inner), 5.75, "m1", "m3")
    cell.rect("m3", h(inner - 0.35), VTAIL, h(inner + 0.35), 5.75)
    cell.via(h(outer), 5.75, "m1", "m3")
    cell.rect("m3", h(outer - 0.35), 5.75, h(outer + 0.35), TAIL_Y - 5.2)
    cell.rect("m3", h(first - 0.5), TAIL_Y - 5.7, h(55.85), TAIL_Y - 4.7)

    # base capacitor over the outer tail units, top plate to the base rail
    cell.place("cmim", h(24 if side > 0 else 50), CAP, w="26u", l="26u")
    cell.via(h(55.5), TAIL_Y - 5.2, "m3", "tm1")
    cell.rect("tm1", h(49), TAIL_Y - 6.02, h(56.32), TAIL_Y - 4.38)
    cell.rect("m5", h(TAP - 0.35), bottom - 0.47, h(TAP + 0.35), CAP)

    # tail collectors, with the follower emitter at the centre of the rail
    cell.wire(ROUTES["rail"], (h(first), TAIL_Y + 5.2), (h(54.6), TAIL_Y + 5.2))
    cell.via(h(54.6), TAIL_Y + 5.2, "m3", "m4")
    cell.rect("m4", h(54.25), TAIL_Y + 4.9, h(EDGE), TAIL_Y + 5.5)

    # follower with its ring tied down to the tail row
    cell.place("npn13G2", h(FOLLOWER), FOLLOWER_Y, turn, Nx=2)
    cell.tie(h(FOLLOWER - 2.9), FOLLOWER_Y)
    cell.rect("m1", h(FOLLOWER - 3.15), TAIL_Y + 3.4, h(FOLLOWER - 2.65), FOLLOWER_Y - 3)
    emitter = FOLLOWER + 1.75
    cell.wire(ROUTES["emitter"], (h(emitter), TAIL_Y + 5.2), (h(emitter), FOLLOWER_Y - 0.5))
    cell.stack(ROUTES["emitter"], h(emitter), TAIL_Y + 5.2, "m2", "m3")

    # input from the bottom edge
    base = FOLLOWER - 0.35
    cell.rect("m1", h(base - 0.3), TAIL_Y + 6.3, h(base + 0.3), FOLLOWER_Y - 1.02)
    cell.via(h(base), TAIL_Y + 6.3, "m1", "m4")
    cell.rect("m4", h(base - 0.3), 0, h(base + 0.3), TAIL_Y + 6.3)

    # collector to the axis, and to the top plate of xcdec
    collector = FOLLOWER + 0.925
    cell.wire(ROUTES["collector"], (h(collector), FOLLOWER_Y + 2.1), (h(collector), COL))
    cell.stack(ROUTES["collector"], h(collector), COL, "m1", "m3")
    cell.wire(ROUTES["col"], (0, COL), (h(collector), COL))
    cell.via(h(21), COL, "m3", "tm1")
    cell.rect("tm1", h(17), COL - 0.82, h(21.82), COL + 0.82)

    # bottom plate of xcdec down to the gnd strap
    cell.via(h(1.5 * PITCH), 1.96, "m1", "tm1")
    cell.rect("m5", h(1.5 * PITCH - 0.35), 1.65, h(1.5 * PITCH + 0.35), CAP)


def draw(layout=None):
    cell = kit.Cell("ef_buffer", layout)
    length = lengths()
    for side in (-1, 1):
        half(cell, side, length)

    # tie shared by the two rows at the axis
    cell.tie(0, TAIL_Y)
    cell.rect("m1", -0.25, GND_RAIL[0], 0.25, TAIL_Y - 3)

    # collector supply on the axis, under xcdec
    bottom, top = heads(COL + 0.5, length["xrdrop"])
    resistor(cell, "xrdrop", -2, COL + 0.5, length["xrdrop"])
    cell.stack(ROUTES["col_drop"], 0, bottom - 0.16, "m1", "m3", across=4)
    cell.stack(ROUTES["vcc_drop"], 0, top + 0.16, "m1", "m4", across=4)
    cell.wire(ROUTES["vcc_drop"], (0, top + 0.16), (0, TOP - 1.5))
    cell.stack(ROUTES["vcc_drop"], 0, TOP - 1.5, "m4", "tm1")
    cell.place("cmim", -18, CAP, w="36u", l="36u")

    # vtail from the right edge to both base resistors
    cell.rect("m3", -7.57, VTAIL - 0.25, 62.95, VTAIL + 0.25)
    cell.via(62.6, VTAIL, "m3", "m4")
    cell.rect("m4", 62.25, VTAIL - 0.3, EDGE, VTAIL + 0.3)

    # supply straps
    cell.wire(ROUTES["vcc"], (-EDGE + 1.5, TOP - 1.5), (EDGE - 1.5, TOP - 1.5))
    cell.wire(ROUTES["gnd"], (-EDGE + 1.5, 1.5), (EDGE - 1.5, 1.5))

    for layer, x, y, text in (("m4", -FOLLOWER + 0.35, 0.3, "inp"), ("m4", FOLLOWER - 0.35, 0.3, "inn"),
                              ("m4", -EDGE + 0.3, TAIL_Y + 5.2, "outp"), ("m4", EDGE - 0.3, TAIL_Y + 5.2, "outn"),
                              ("m4", EDGE - 0.3, VTAIL, "vtail"), ("tm1", 0, TOP - 1.5, "vcc"), ("tm1", 0, 1.5, "gnd")):
        cell.label(layer, x, y, text)
    return cell


if __name__ == "__main__":
    if kit.overloaded(ROUTES):
        sys.exit(f"over the kit's current density: {kit.overloaded(ROUTES)}")
    buffer = draw()
    buffer.write()
    buffer.picture("doc/ef_buffer_layout.png", "ef_buffer, drawn by make layout", 1000, 480)
