import gdstk

from hd_core import (CONT, CONT_SIZE, CUT, MIM_EDGE, POLY, RING, ROOT, STRIP, TOP_METAL, VIA, Device, activ, cuts,
                     draw, label, metal, pcells, rect, ring, snap, stack, strips, top_vias, vias)

PCELLS = ROOT / "build/gds/pcells_input"

# device sizes, as in cells/hd_input.sp (um)
CS_FINGER = 4.2
CS_L = 0.13
CS_FINGERS = 68
BIAS_FINGERS = 2
LOAD = (12.0, 3.52)      # rppd w, l
FEEDBACK = (4.0, 4.04)
FEED = (1.0, 3.6)
GATE = (20.0, 0.5)
C_IN = 63.19
C_BLOCK = 44.67
C_COUPLE = 36.46
C_BIAS = 36.46

# rules and pitches, um
CS_ZONES = ((0.0, 1.9), (2.3, 4.2))      # sources tap below, drains above
MIM_GAP = 2.0

# places across the centre line (u, outward) and up (y)
BIAS_FEED_U = 2.5        # xrb, ibi to the gate
CS_U = 6.0
LOAD_U = 20.0
FEEDBACK_U = 34.0
GATE_U = 13.0
DRAIN_TAP = (7.0, 15.0)  # top metal from the drain strap up to the coupling mims
GATE_LINE = -3.4         # gp, on metal 2, from the feed resistor out to the mims
IBI_LINE = (0.56, 0.96)
BODY_Y = 8.0             # load and feedback bodies start here, over the drain strap
STRAP_TOP = 7.9
RING_BOTTOM = -6.2
RING_SIDE = 42.0
RING_TOP = 16.0
INNER_U = 45.0           # mim columns: cf under cca and ccb, then the two cin
BLOCK_Y = RING_BOTTOM    # bottom plates of cf and cin1 start level with the ring
DRAIN_Y = 44.0           # top metal from the drain taps across to the coupling mims
BIAS_CAP_Y = 56.0


# devices

def gate_bar(top, device):
    """Poly bar under the fingers, clear of the active area, under metal 1; returns its box."""
    left, right = device.fingers[0][0], device.fingers[-1][1]
    low, high = device.y0 - 0.80, device.y0 - 0.45
    for a, b in device.fingers:
        rect(top, POLY, a, low, b, device.y0)
    rect(top, POLY, left, low, right, high)
    cuts(top, CONT, left + 0.07, low + 0.07, right - 0.07, high - 0.07, CONT_SIZE, 0.5)
    metal(top, 1, left, low, right, high)
    return left, low, right, high


class Side:
    """Boxes and placements given by their distance u out from the centre line."""

    def __init__(self, top, sign):
        self.top, self.sign = top, sign

    def x(self, u):
        return self.sign * u

    def box(self, u0, y0, u1, y1):
        x0, x1 = sorted((self.x(u0), self.x(u1)))
        return x0, y0, x1, y1

    def metal(self, level, u0, y0, u1, y1):
        metal(self.top, level, *self.box(u0, y0, u1, y1))

    def rect(self, layer, u0, y0, u1, y1):
        rect(self.top, layer, *self.box(u0, y0, u1, y1))

    def stack(self, low, high, u0, y0, u1, y1):
        stack(self.top, low, high, *self.box(u0, y0, u1, y1))

    def vias(self, level, u0, y0, u1, y1):
        vias(self.top, level, *self.box(u0, y0, u1, y1))

    def top_vias(self, u0, y0, u1, y1):
        top_vias(self.top, *self.box(u0, y0, u1, y1))

    def place(self, cell, u0, y0, width):
        """A resistor or mim pcell whose body starts at (0, 0), its inner edge at u0."""
        x = u0 if self.sign > 0 else -u0 - width
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y0))))

    def mos(self, cell, u0, y0):
        (ax0, _), (ax1, _) = activ(cell)
        return Device(self.top, cell, u0 if self.sign > 0 else -u0 - (ax1 - ax0), y0)


def heads(y0, length):
    """Metal 1 of a resistor's two contact heads, body from y0 up."""
    return (y0 - 0.43, y0 - 0.13), (y0 + length + 0.13, y0 + length + 0.43)


# one side

def side(top, cells, name, sign):
    s = Side(top, sign)

    # common source: sources to metal 3 below, drains above into the strap
    cs = s.mos(cells["cs"], CS_U, 0.0)
    strips(top, cs, CS_ZONES, [i % 2 for i in range(len(cs.strips))])
    metal(top, 3, cs.x0, CS_ZONES[0][0], cs.x1, CS_ZONES[0][1])
    vias(top, 3, cs.x0, CS_ZONES[0][0], cs.x1, CS_ZONES[0][1])
    stack(top, 3, 5, cs.x0, CS_ZONES[1][0], cs.x1, STRAP_TOP)
    label(top, 3, "d" + name, cs.middle, 3.2, port=False)
    gate = gate_bar(top, cs)

    # series gate resistor under the row: its upper head and the gate bar share one metal 1 plate
    gate_w, gate_l = GATE
    gate_y = GATE_LINE + 0.28
    s.place(cells["gate"], GATE_U, gate_y, gate_w)
    upper = heads(gate_y, gate_l)[1]
    s.metal(1, GATE_U, upper[0], GATE_U + gate_w, gate[3])
    s.metal(2, GATE_U, GATE_LINE - 0.2, GATE_U + gate_w, GATE_LINE + 0.2)
    s.vias(1, GATE_U, GATE_LINE - 0.2, GATE_U + gate_w, GATE_LINE + 0.2)

    # gate feed from ibi next to the centre, on the gate line
    feed_w, feed_l = FEED
    s.place(cells["feed"], BIAS_FEED_U, GATE_LINE + 0.28, feed_w)
    upper = heads(GATE_LINE + 0.28, feed_l)[1]
    s.vias(1, BIAS_FEED_U, IBI_LINE[0], BIAS_FEED_U + feed_w, IBI_LINE[1])
    s.metal(1, BIAS_FEED_U, upper[0], BIAS_FEED_U + feed_w, IBI_LINE[1])
    s.vias(1, BIAS_FEED_U, GATE_LINE - 0.2, BIAS_FEED_U + feed_w, GATE_LINE + 0.2)

    # gp along metal 2 out through the ring to the mims' bottom plates
    s.metal(2, BIAS_FEED_U, GATE_LINE - 0.2, INNER_U, GATE_LINE + 0.2)
    s.stack(2, 5, INNER_U - 1.6, GATE_LINE - 1.0, INNER_U + 0.4, GATE_LINE + 1.0)

    # load and feedback resistors on the strap: lower heads down into it, upper heads to vdd and fp
    for key, u in (("load", LOAD_U), ("feedback", FEEDBACK_U)):
        width, length = LOAD if key == "load" else FEEDBACK
        s.place(cells[key], u, BODY_Y, width)
        lower, upper = heads(BODY_Y, length)
        s.metal(1, u, 5.0, u + width, lower[1])
        s.stack(1, 3, u, 5.0, u + width, 6.8)
        if key == "load":
            s.metal(1, u, upper[0], u + width, upper[1] + 1.0)
            s.stack(1, 3, u, upper[1] + 0.1, u + width, upper[1] + 1.0)
        else:
            s.metal(1, u, upper[0], u + width, upper[1] + 2.6)
            s.stack(1, 5, u, upper[1] + 0.2, u + width, upper[1] + 2.6)
            fp = upper[1] + 0.2, upper[1] + 2.6

    # drain up on top metal to the coupling mims, over the ring
    s.rect(TOP_METAL, DRAIN_TAP[0], CS_ZONES[1][0], DRAIN_TAP[1], DRAIN_Y + 4.0)
    s.top_vias(DRAIN_TAP[0], CS_ZONES[1][0], DRAIN_TAP[1], STRAP_TOP)
    s.rect(TOP_METAL, DRAIN_TAP[0], DRAIN_Y, INNER_U + 3.0, DRAIN_Y + 4.0)

    # inner column: cf level with the ring, then cca and ccb
    block_u = INNER_U + MIM_EDGE
    s.place(cells["block"], block_u, BLOCK_Y + MIM_EDGE, C_BLOCK)
    s.rect(TOP_METAL, FEEDBACK_U, fp[0], block_u + 3.0, fp[1])
    s.top_vias(FEEDBACK_U, fp[0], FEEDBACK_U + FEEDBACK[0], fp[1])

    couple_y = BLOCK_Y + 2 * MIM_EDGE + C_BLOCK + MIM_GAP + MIM_EDGE
    for letter in "ab":
        s.place(cells["couple"], block_u, couple_y, C_COUPLE)
        outer = block_u + C_COUPLE + MIM_EDGE
        s.metal(5, outer - 1.0, couple_y + C_COUPLE / 2 - 1.5, outer + 3.0, couple_y + C_COUPLE / 2 + 1.5)
        label(top, 5, f"g{name}{letter}", s.x(outer + 2.0), couple_y + C_COUPLE / 2)
        last = couple_y
        couple_y += C_COUPLE + 2 * MIM_EDGE + MIM_GAP
    s.rect(TOP_METAL, INNER_U - 2.0, DRAIN_Y, block_u + 3.0, last + C_COUPLE - 2.0)

    # outer column: the two cin, bottom plates joined to cf's, top plates joined and out to the port
    in_u = INNER_U + C_BLOCK + 2 * MIM_EDGE + MIM_GAP + MIM_EDGE
    low_y = BLOCK_Y + MIM_EDGE
    high_y = low_y + C_IN + 2 * MIM_EDGE + MIM_GAP
    for y in (low_y, high_y):
        s.place(cells["in"], in_u, y, C_IN)
    s.metal(5, in_u - MIM_EDGE - MIM_GAP - 0.5, low_y, in_u, low_y + C_BLOCK)
    s.metal(5, in_u + 10.0, low_y + C_IN, in_u + C_IN - 10.0, high_y)
    s.rect(TOP_METAL, in_u + 10.0, low_y + C_IN - 3.0, in_u + C_IN - 10.0, high_y + 3.0)
    edge = in_u + C_IN + MIM_EDGE
    middle = low_y + C_IN / 2
    s.rect(TOP_METAL, in_u + C_IN - 3.0, middle - 3.0, edge + 4.0, middle + 3.0)
    s.metal(5, edge + 1.0, middle - 3.0, edge + 4.0, middle + 3.0)
    s.top_vias(edge + 1.0, middle - 3.0, edge + 4.0, middle + 3.0)
    label(top, 5, "in" + name, s.x(edge + 2.5), middle)


def build(library):
    top = gdstk.Cell("hd_input")
    library.add(top)
    lv = f"{CS_L}u"
    resistor = lambda size: dict(w=f"{size[0]:g}u", l=f"{size[1]:g}u", Calculate="R")
    drawn = pcells(library, {"input_" + name: (kind, values) for name, kind, values in (
        ("cs", "nmos", dict(w=f"{CS_FINGER * CS_FINGERS:g}u", l=lv, ng=CS_FINGERS)),
        ("diode", "nmos", dict(w=f"{CS_FINGER * BIAS_FINGERS:g}u", l=lv, ng=BIAS_FINGERS)),
        ("load", "rppd", resistor(LOAD)),
        ("feedback", "rppd", resistor(FEEDBACK)),
        ("feed", "rppd", resistor(FEED)),
        ("gate", "rppd", resistor(GATE)),
        ("in", "cmim", dict(w=f"{C_IN:g}u", l=f"{C_IN:g}u")),
        ("block", "cmim", dict(w=f"{C_BLOCK:g}u", l=f"{C_BLOCK:g}u")),
        ("couple", "cmim", dict(w=f"{C_COUPLE:g}u", l=f"{C_COUPLE:g}u")),
        ("bias", "cmim", dict(w=f"{C_BIAS:g}u", l=f"{C_BIAS:g}u")))}, PCELLS)
    cells = {name.removeprefix("input_"): cell for name, cell in drawn.items()}

    for name, sign in (("p", -1), ("n", 1)):
        side(top, cells, name, sign)

    # gate-bias diode on the centre line: sources down to vss, drain and gate on ibi
    (ax0, _), (ax1, _) = activ(cells["diode"])
    diode = Device(top, cells["diode"], -(ax1 - ax0) / 2, 0.0)
    bar = gate_bar(top, diode)
    drain = diode.strips[1]
    metal(top, 1, drain - 0.08, bar[1], drain + 0.08, diode.y1 + 0.4)
    metal(top, 1, drain - STRIP / 2, IBI_LINE[0], drain + STRIP / 2, IBI_LINE[1])
    metal(top, 2, -BIAS_FEED_U - FEED[0], IBI_LINE[0], BIAS_FEED_U + FEED[0], IBI_LINE[1])
    vias(top, 1, drain - STRIP / 2, IBI_LINE[0], drain + STRIP / 2, IBI_LINE[1])
    label(top, 2, "ibi", BIAS_FEED_U + FEED[0] / 2, sum(IBI_LINE) / 2)
    for x in (diode.strips[0], diode.strips[2]):
        for level in (1, 2, 3):
            metal(top, level, x - STRIP / 2, CS_ZONES[1][0], x + STRIP / 2, CS_ZONES[1][1])
        for level in (1, 2, 3):
            cuts(top, (VIA[level], 0), x - CUT / 2, CS_ZONES[1][0] + 0.06, x + CUT / 2, CS_ZONES[1][1] - 0.06)
    metal(top, 4, -1.2, RING_BOTTOM, 1.2, CS_ZONES[1][1])

    # ibi up on top metal to the bias mim on the centre line
    pad = (diode.y1 + 0.4, diode.y1 + 2.2)
    metal(top, 1, -0.3, pad[0], 0.3, pad[1])
    stack(top, 2, 4, -0.3, pad[0], 0.3, pad[1])
    vias(top, 1, -0.3, pad[0], 0.3, pad[1])
    metal(top, 5, -1.5, pad[0], 1.5, pad[1])
    vias(top, 4, -0.3, pad[0], 0.3, pad[1])
    rect(top, TOP_METAL, -1.5, pad[0], 1.5, BIAS_CAP_Y + 3.0)
    top_vias(top, -1.5, pad[0], 1.5, pad[1])
    top.add(gdstk.Reference(cells["bias"], (snap(-C_BIAS / 2), snap(BIAS_CAP_Y))))

    # ring around the devices
    ring(top, -RING_SIDE - RING, RING_BOTTOM, RING_SIDE + RING, RING_TOP + RING)

    # vss: metal 4 over the sources and down to the ring, which the bias mim's bottom plate reaches
    # on metal 5 from above
    metal(top, 4, -RING_SIDE, RING_BOTTOM, RING_SIDE, CS_ZONES[0][1])
    x = -RING_SIDE + 2.0
    while x < RING_SIDE - 2.0:
        stack(top, 1, 4, x - 0.7, RING_BOTTOM + 0.03, x + 0.7, RING_BOTTOM + RING - 0.03)
        x += 8.0
    label(top, 4, "vss", 0, RING_BOTTOM + 0.4)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * 2.5, sign * 5.5))
        stack(top, 1, 5, x0, RING_TOP + 0.03, x1, RING_TOP + RING - 0.03)
        metal(top, 5, x0, RING_TOP, x1, BIAS_CAP_Y)

    # vdd between the two loads, 3 um of metal 2 and 3 for the 6.9 mA a side
    low = heads(BODY_Y, LOAD[1])[1][1] + 0.1
    for level in (2, 3):
        metal(top, level, -LOAD_U - LOAD[0], low, LOAD_U + LOAD[0], low + 3.0)
    label(top, 2, "vdd", 0, low + 1.5)
    return top


if __name__ == "__main__":
    draw("hd_input", build, 3000)
