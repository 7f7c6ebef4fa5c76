from dataclasses import dataclass, field

import gdstk

from hd_core import (ACTIV, CONT, CUT, METAL, POLY, PSD, RING, TGO, TOP_METAL, VIA, activ, cuts, draw,
                     label, metal, pcells, rect, ring, snap, stack, top_vias)

NWELL = (31, 0)
PORTS = ["en", "range", "vdd", "vddhv", "vss", "rg", "rc", "gpa", "gna", "gpb", "gnb", "vcas", "ibi"]
SUPPLIES = ("vss", "vdd", "vddhv")
GATE_FEEDS = ("gpa", "gna", "gpb", "gnb")

# rules and pitches, um
STUB = 0.3               # metal 3 drop from a terminal to its channel track
STUB_PITCH = 0.7
TRACK = 0.3
SUPPLY_TRACK = 0.8
TRACK_SPACE = 0.35
STRAP = 0.3              # metal 2 straps below a device, one level a net
STRAP_PITCH = 0.7
STRAP_CLEAR = 0.45       # active to the first strap
PAD = 0.26               # metal 1 under a via on a 0.16 um strip
BAR = 0.35               # gate bar above the active
BAR_CLEAR = 0.45
TAP = 0.8
TAP_CLEAR = 1.4          # active top to tap, past the gate bars and the implant
SLOT_MARGIN = 0.5
DEVICE_GAP = 1.2
ROW_GAP = 1.5
TRUNK = 0.6
SUPPLY_TRUNK = 2.0
TRUNK_SPACE = 0.6
RING_GAP = 2.0
RES_GAP = 1.5            # between resistor segments
MIM_GAP = 3.0


@dataclass
class Mos:
    """One pcell: strips[i] is the net of source/drain strip i, gates holds (first finger, end, net)."""
    name: str
    kind: str
    finger: float
    length: float
    strips: list
    gates: list
    rail: str = None

    @property
    def fingers(self):
        return len(self.strips) - 1


@dataclass
class Chain:
    """A resistor drawn as straight pcell segments in series, joined head to head on metal 1."""
    name: str
    ends: tuple
    width: float
    segment: float
    count: int = 1


@dataclass
class Cap:
    name: str
    top: str
    side: float


@dataclass
class Terminal:
    net: str
    x: float
    y: float             # top of the metal 3 that the stub starts from


@dataclass
class Row:
    kind: str            # "n", "p", "res" or "mim"
    items: list
    well: str = None
    thick: bool = False
    terminals: list = field(default_factory=list)


def mos(name, kind, d, g, s, w, l, ng=1):
    return Mos(name, kind, w / ng, l, [s if i % 2 == 0 else d for i in range(ng + 1)], [(0, ng, g)])


def units(prefix, kind, finger, l, pattern, nets, dummy_net):
    """Common-centroid units of a ratioed pair: one pcell for each run of a letter, a dummy at each end."""
    runs = []
    for letter in pattern:
        if runs and runs[-1][0] == letter:
            runs[-1][1] += 2
        else:
            runs.append([letter, 2])
    items = [Mos(f"{prefix}_dummy0", kind, finger, l, [dummy_net] * 3, [(0, 2, dummy_net)])]
    for i, (letter, fingers) in enumerate(runs):
        d, g, s = nets[letter]
        items.append(mos(f"{prefix}_{letter}{i}", kind, d, g, s, finger * fingers, l, fingers))
    items.append(Mos(f"{prefix}_dummy1", kind, finger, l, [dummy_net] * 3, [(0, 2, dummy_net)]))
    return items


def mirror_array():
    """xref_p1, xref_p2 and xrc_p on one diffusion: shared sources and gate, drains placed symmetrically,
    two dummy fingers at each end."""
    drains = ["rc_a"] * 120
    for j in (39, 80):
        drains[j] = "pg"
    for j in (40, 79):
        drains[j] = "ref_a1"
    strips = ["vddhv"] * 3 + [net for d in drains for net in (d, "vddhv")] + ["vddhv"] * 2
    return Mos("mirror", "pmosHV", 10.0, 1.0, strips, [(0, 2, "vddhv"), (2, 242, "pg"), (242, 244, "vddhv")],
               rail="vddhv")


def ibi_array():
    """xibi_pd in the middle of xibi_p's fingers, two dummy fingers at each end."""
    drains = ["ibi", "ibi", "pbi", "ibi", "ibi"]
    strips = ["vdd"] * 3 + [net for d in drains for net in (d, "vdd")] + ["vdd"] * 2
    return Mos("ibi", "pmos", 15.0, 0.5, strips, [(0, 2, "vdd"), (2, 12, "pbi"), (12, 14, "vdd")], rail="vdd")


def rows():
    lv_n = [
        mos("xen_n1", "nmos", "enb_lv", "en", "vss", 1, 0.13),
        mos("xen_n2", "nmos", "en_lv", "enb_lv", "vss", 1, 0.13),
        mos("xrn_n1", "nmos", "rangeb_lv", "range", "vss", 1, 0.13),
        mos("xrn_n2", "nmos", "range_lv", "rangeb_lv", "vss", 1, 0.13),
        mos("xsu_n1", "nmos", "su", "ng", "vss", 1, 0.5),
        mos("xsu_n2", "nmos", "su", "enb_lv", "vss", 1, 0.13),
        mos("xstart", "nmos", "ref_n2", "su", "vss", 1, 0.13),
        mos("xref_off", "nmos", "ng", "enb_lv", "vss", 1, 0.13),
        mos("xls_n1", "nmos", "ls_b1", "en_lv", "vss", 4, 0.13),
        mos("xls_n2", "nmos", "ls_b2", "enb_lv", "vss", 4, 0.13),
        mos("xrg_off", "nmos", "rg", "enb_lv", "vss", 2, 0.13),
        mos("xibi_pull", "nmos", "ibi", "enb_lv", "vss", 1, 0.13),
        mos("xrb_off", "nmos", "rgb", "rangeb_lv", "vss", 2, 0.13),
        mos("xrs_n", "nmos", "rgb", "range_lv", "rg", 4, 0.13),
        mos("xsk_his", "nmos", "sk_hi", "range_lv", "vss", 10, 0.13),
        mos("xsk_los", "nmos", "sk_lo", "rangeb_lv", "vss", 10, 0.13),
    ]
    lv_p = [
        mos("xen_p1", "pmos", "enb_lv", "en", "vdd", 2, 0.13),
        mos("xen_p2", "pmos", "en_lv", "enb_lv", "vdd", 2, 0.13),
        mos("xrn_p1", "pmos", "rangeb_lv", "range", "vdd", 2, 0.13),
        mos("xrn_p2", "pmos", "range_lv", "rangeb_lv", "vdd", 2, 0.13),
        mos("xsu_p1", "pmos", "su_m", "enb_lv", "vdd", 0.5, 1.0),
        mos("xsu_p2", "pmos", "su", "ng", "su_m", 0.5, 2.0),
        mos("xrs_p", "pmos", "rgb", "rangeb_lv", "rg", 4, 0.13),
        mos("xibi_off", "pmos", "pbi", "en_lv", "vdd", 1, 0.13),
        ibi_array(),
    ]
    hv_n = units("xref_n", "nmosHV", 6.5, 2.0, "BBABBBBABBBBABBBBABB",
                 {"A": ("ng", "ng", "vss"), "B": ("ref_n2", "ng", "ref_s")}, "vss") + [
        mos("xibi_n", "nmosHV", "pbi", "ng", "vss", 104, 2.0, 16),
        mos("xsk_hi", "nmosHV", "rg", "ng", "sk_hi", 104, 2.0, 16),
        mos("xsk_lo", "nmosHV", "rc", "ng", "sk_lo", 104, 2.0, 16),
        mos("xref_n2c", "nmosHV", "ref_m2", "vpc2", "ref_n2", 20, 0.45, 2),
        mos("xls_n1c", "nmosHV", "enb_hv", "vpc2", "ls_b1", 4, 0.45),
        mos("xls_n2c", "nmosHV", "en_hv", "vpc2", "ls_b2", 4, 0.45),
        mos("xhold_sw", "nmosHV", "vcas", "enb_hv", "hold", 1, 0.45),
        mos("xvc_clp", "nmosHV", "vcas", "vcas", "rc", 1, 0.45),
    ]
    hv_p = [
        mirror_array(),
        mos("xrc_pc", "pmosHV", "rc", "vpc3", "rc_a", 480, 0.45, 48),
        mos("xref_p1c", "pmosHV", "ng", "vpc1", "ref_a1", 20, 0.45, 2),
        mos("xref_p2c", "pmosHV", "ref_m2", "vpc1", "pg", 20, 0.45, 2),
        mos("xls_p1c", "pmosHV", "enb_hv", "vpc1", "ls_a1", 2, 0.45),
        mos("xls_p2c", "pmosHV", "en_hv", "vpc1", "ls_a2", 2, 0.45),
        mos("xls_p1", "pmosHV", "ls_a1", "ls_a2", "vddhv", 0.5, 2.0),
        mos("xls_p2", "pmosHV", "ls_a2", "ls_a1", "vddhv", 0.5, 2.0),
        mos("xvc_sw", "pmosHV", "rc_f", "enb_hv", "rc", 4, 0.45),
    ]
    resistors = [
        Chain("xrdiv0", ("vddhv", "vpc3"), 0.5, 42.3, 12),
        Chain("xrdiv1", ("vpc3", "vpc2"), 0.5, 47.6, 4),
        Chain("xrdiv2", ("vpc2", "vpc1"), 0.5, 50.8, 5),
        Chain("xrdiv3", ("vpc1", "vss"), 0.5, 39.625, 8),
        Chain("xrhold", ("hold", "vpc2"), 0.5, 48.0, 4),
        Chain("xref_rs_dummy0", ("vss", "vss"), 4.0, 46.5),
        Chain("xref_rs", ("ref_s", "vss"), 4.0, 46.5),
        Chain("xref_rs_dummy1", ("vss", "vss"), 4.0, 46.5),
        Chain("xrf_pa", ("rg", "gpa"), 1.0, 11.4),
        Chain("xrf_na", ("rg", "gna"), 1.0, 11.4),
        Chain("xrf_pb", ("rgb", "gpb"), 1.0, 11.4),
        Chain("xrf_nb", ("rgb", "gnb"), 1.0, 11.4),
        Chain("xrflt", ("rc_f", "vcas"), 1.0, 15.25),
    ]
    mims = [Cap("xc_vc1", "vcas", 58.0), Cap("xc_vc2", "vcas", 58.0), Cap("xc_rg", "rg", 51.6),
            Cap("xc_rgb", "rgb", 36.5)]
    return [Row("n", lv_n), Row("p", lv_p, well="vdd"), Row("n", hv_n, thick=True),
            Row("p", hv_p, well="vddhv", thick=True), Row("res", resistors), Row("mim", mims)]


# devices

class Placed:
    """A pcell placed with its active (or resistor body) lower left corner at (x, y)."""

    def __init__(self, top, cell, x, y, box):
        (bx0, by0), (bx1, by1) = box
        dx, dy = x - bx0, y - by0
        top.add(gdstk.Reference(cell, (snap(dx), snap(dy))))
        self.dx, self.dy = dx, dy
        self.x0, self.y0 = snap(x), snap(y)
        self.x1, self.y1 = snap(x + bx1 - bx0), snap(y + by1 - by0)
        boxes = lambda layer: sorted({(round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3))
                                      for a, b in (p.bounding_box() for p in cell.polygons
                                                   if (p.layer, p.datatype) == layer)})
        self.metal1 = [(snap(dx + a), snap(dy + b), snap(dx + c), snap(dy + d)) for a, b, c, d in boxes((METAL[1], 0))]
        self.strips = sorted({snap((a + c) / 2) for a, b, c, d in self.metal1})
        self.fingers = sorted({(snap(dx + a), snap(dx + c)) for a, b, c, d in boxes(POLY)
                               if d - b > 0.5 * (by1 - by0)})


def slot_width(item, cells):
    if isinstance(item, Mos):
        (a, _), (b, _) = activ(cells[item.name])
        terminals = len(set(item.strips) - {item.rail}) + len(item.gates)
        return max(b - a, terminals * STUB_PITCH) + 2 * SLOT_MARGIN
    if isinstance(item, Chain):
        return item.count * item.width + (item.count - 1) * RES_GAP + 2 * SLOT_MARGIN + (1.2 if item.count % 2 else 0)
    return item.side + 2 * MIM_GAP


def pick(candidates, used, prefer):
    for x in sorted(candidates, key=lambda c: abs(c - prefer)):
        if all(abs(x - u) >= STUB_PITCH for u in used):
            used.append(x)
            return x
    raise RuntimeError("no free stub position near x = %.2f" % prefer)


def grid(x0, x1, step=0.05):
    return [snap(x0 + i * step) for i in range(int((x1 - x0) / step) + 1)]


def draw_mos(top, item, cell, x, y, slot, levels, used, terminals):
    device = Placed(top, cell, x, y, activ(cell))
    strips = device.strips
    assert len(strips) == len(item.strips), item.name
    lo, hi = slot[0] + SLOT_MARGIN / 2, slot[1] - SLOT_MARGIN / 2

    # source rail: strips of the rail net up to metal 4 and 5 plates across the active
    pads = []
    if item.rail:
        low, high = device.y0 + 0.3, device.y1 - 0.3
        for sx, net in zip(strips, item.strips):
            if net != item.rail:
                continue
            for level in (1, 2, 3):
                metal(top, level, sx - PAD / 2, low, sx + PAD / 2, high)
                cuts(top, (VIA[level], 0), sx - CUT / 2, low + 0.06, sx + CUT / 2, high - 0.06)
            pads.append(sx)
        for level in (4, 5):
            metal(top, level, device.x0, low, device.x1, high)
        cuts(top, (VIA[4], 0), device.x0 + 0.1, low + 0.1, device.x1 - 0.1, high - 0.1, CUT, 1.0)
    free = lambda xs: [v for v in xs if all(abs(v - p) >= 0.5 for p in pads)]

    # gate bars above the active, one a group, each with its own stub
    for first, end, net in item.gates:
        fingers = device.fingers[first:end]
        left, right = fingers[0][0], fingers[-1][1]
        if len(item.gates) == 1 and right - left < 0.6:
            middle = (left + right) / 2
            left, right = middle - 0.3, middle + 0.3
        low, high = device.y1 + BAR_CLEAR, device.y1 + BAR_CLEAR + BAR
        for a, b in fingers:
            rect(top, POLY, a, device.y1, b, high)
        rect(top, POLY, left, low, right, high)
        cuts(top, CONT, left + 0.07, low + 0.07, right - 0.07, high - 0.07, 0.16, 0.5)
        metal(top, 1, left, low, right, high)
        if net == item.rail:
            stack(top, 1, 4, left, low, right, high)
            metal(top, 4, left, device.y1 - 0.3, right, high)
            continue
        sx = pick(free(grid(left + 0.15, right - 0.15)), used, (left + right) / 2)
        rect(top, (VIA[1], 0), sx - 0.095, low + 0.08, sx + 0.095, low + 0.27)
        metal(top, 2, sx - 0.15, low - 0.075, sx + 0.15, high + 0.075)
        rect(top, (VIA[2], 0), sx - 0.095, low + 0.08, sx + 0.095, low + 0.27)
        terminals.append(Terminal(net, sx, high + 0.075))

    # straps below the active, one level a net
    nets = [net for net in dict.fromkeys(item.strips) if net != item.rail]
    for net in nets:
        level = levels.index(net) if net in levels else len(levels)
        if net not in levels:
            levels.append(net)
        high = device.y0 - STRAP_CLEAR - level * STRAP_PITCH
        low = high - STRAP
        members = [sx for sx, n in zip(strips, item.strips) if n == net]
        for sx in members:
            metal(top, 1, sx - 0.08, low, sx + 0.08, device.y0 + 0.1)
            metal(top, 1, sx - PAD / 2, low, sx + PAD / 2, high)
            rect(top, (VIA[1], 0), sx - 0.095, low + 0.055, sx + 0.095, high - 0.055)
        sx = pick(grid(lo + 0.15, hi - 0.15), used, sum(members) / len(members))
        a, b = min(members + [sx]) - 0.15, max(members + [sx]) + 0.15
        middle = (a + b) / 2
        metal(top, 2, min(a, middle - 0.3), low, max(b, middle + 0.3), high)
        rect(top, (VIA[2], 0), sx - 0.095, low + 0.055, sx + 0.095, high - 0.055)
        terminals.append(Terminal(net, sx, high))
    return device


def draw_chain(top, item, cell, x, y, used, terminals):
    segments = []
    for i in range(item.count):
        segments.append(Placed(top, cell, x + i * (item.width + RES_GAP), y,
                               ((0, 0), (item.width, item.segment))))
    heads = lambda seg: sorted(seg.metal1, key=lambda box: box[1])
    for i, (a, b) in enumerate(zip(segments, segments[1:])):
        end = 1 if i % 2 == 0 else 0
        ha, hb = heads(a)[end], heads(b)[end]
        metal(top, 1, ha[0], ha[1], hb[2], ha[3])

    first, last = segments[0], segments[-1]
    ends = [(first, 0, item.ends[0]), (last, 1 if item.count % 2 else 0, item.ends[1])]
    for seg, end, net in ends:
        x0, y0, x1, y1 = heads(seg)[end]
        if end == 0:
            sx = pick([snap((x0 + x1) / 2)], used, 0)
        else:
            sx = pick([snap(x1 + 0.8)], used, 0)
            metal(top, 1, x1 - 0.1, y0, sx + 0.15, y1)
        rect(top, (VIA[1], 0), sx - 0.095, y0 + 0.055, sx + 0.095, y1 - 0.055)
        metal(top, 2, sx - 0.15, y0 - 0.1, sx + 0.15, y1 + 0.1)
        rect(top, (VIA[2], 0), sx - 0.095, y0 + 0.055, sx + 0.095, y1 - 0.055)
        terminals.append(Terminal(net, sx, y1 + 0.1))
    return segments


def draw_cap(top, item, cell, x, y, used, terminals):
    """Top plate through a top metal tab onto a metal 5 pad below the cap, bottom plate through a metal 5
    tab, each down to metal 3."""
    Placed(top, cell, x, y, ((0, 0), (item.side, item.side)))
    pad_top = y - 2.6
    tab = (x + item.side / 2 - 1.5, x + item.side / 2 + 1.5)
    rect(top, TOP_METAL, tab[0], pad_top - 3.0, tab[1], y + 1.0)
    metal(top, 5, tab[0], pad_top - 3.0, tab[1], pad_top)
    top_vias(top, tab[0], pad_top - 3.0, tab[1], pad_top)
    bottom = (x + 2.0, x + 4.0)
    metal(top, 5, bottom[0], pad_top - 3.0, bottom[1], y)
    for (a, b), net in ((tab, item.top), (bottom, "vss")):
        sx = pick([snap((a + b) / 2)], used, 0)
        stack(top, 3, 5, sx - 0.5, pad_top - 3.0, sx + 0.5, pad_top - 1.8)
        terminals.append(Terminal(net, sx, pad_top - 1.8))


def tap(top, x0, x1, y, well):
    rect(top, ACTIV, x0, y, x1, y + TAP)
    if well is None:
        rect(top, PSD, x0 - 0.1, y - 0.1, x1 + 0.1, y + TAP + 0.1)
    metal(top, 1, x0 + 0.03, y + 0.03, x1 - 0.03, y + TAP - 0.03)
    cuts(top, CONT, x0 + 0.1, y + 0.1, x1 - 0.1, y + TAP - 0.1, 0.16, 0.5)


def make_cells(library, plan):
    wanted = {}
    for row in plan:
        for item in row.items:
            if isinstance(item, Mos):
                values = dict(w=f"{item.finger * item.fingers:g}u", l=f"{item.length:g}u", ng=item.fingers)
                wanted[item.name] = ("bias_" + item.name, item.kind, values)
            elif isinstance(item, Chain):
                key = f"r{item.width:g}x{item.segment:g}"
                wanted[item.name] = ("bias_" + key.replace(".", "p"), "rppd",
                                     dict(w=f"{item.width:g}u", l=f"{item.segment:g}u", Calculate="R"))
            else:
                wanted[item.name] = ("bias_" + item.name, "cmim", dict(w=f"{item.side:g}u", l=f"{item.side:g}u"))
    drawn = pcells(library, {name: (kind, values) for name, kind, values in wanted.values()})
    return {item: drawn[name] for item, (name, _, _) in wanted.items()}


# channels and trunks

def channel_height(nets):
    return sum((SUPPLY_TRACK if n in SUPPLIES else TRACK) + TRACK_SPACE for n in nets) + TRACK_SPACE


def build(library):
    top = gdstk.Cell("hd_bias")
    library.add(top)
    plan = rows()
    cells = make_cells(library, plan)

    # rows from the pins upward, each over its own channel of metal 2 tracks
    y = 0.0
    channels = []
    row_x0 = 0.0
    extent = 0.0
    rails = []
    for row in plan:
        nets = set()
        for item in row.items:
            if isinstance(item, Mos):
                nets |= (set(item.strips) - {item.rail}) | {g[2] for g in item.gates}
            elif isinstance(item, Chain):
                nets |= set(item.ends)
            else:
                nets |= {item.top, "vss"}
        if row.kind in ("n", "p"):
            nets.add(row.well or "vss")
        order = sorted(nets, key=lambda n: (n not in SUPPLIES, n))
        channel_bottom = y
        y += channel_height(order)
        channel_top = y
        used = []
        levels = []
        terminals = []
        x = row_x0 + 1.5

        if row.kind in ("n", "p"):
            depth = max(len(set(i.strips) - {i.rail}) for i in row.items)
            y0 = channel_top + 0.6 + STRAP_CLEAR + depth * STRAP_PITCH
            heights = []
            for item in row.items:
                width = slot_width(item, cells)
                (a, _), (b, _) = activ(cells[item.name])
                start = x + (width - (b - a)) / 2
                device = draw_mos(top, item, cells[item.name], start, y0, (x, x + width), [], used, terminals)
                heights.append(device.y1)
                if item.rail:
                    rails.append((item.rail, device.x0, device.y0 + 0.3, device.y1 - 0.3))
                x += width + DEVICE_GAP
            tap_y = max(heights) + TAP_CLEAR
            end = x - DEVICE_GAP + 0.5
            tap(top, row_x0 + 0.5, end, tap_y, row.well)
            sx = pick([row_x0 + 0.9], used, 0)
            rect(top, (VIA[1], 0), sx - 0.095, tap_y + 0.3, sx + 0.095, tap_y + 0.49)
            metal(top, 2, sx - 0.15, tap_y + 0.15, sx + 0.15, tap_y + 0.65)
            rect(top, (VIA[2], 0), sx - 0.095, tap_y + 0.3, sx + 0.095, tap_y + 0.49)
            terminals.append(Terminal(row.well or "vss", sx, tap_y + 0.65))
            row_top = tap_y + TAP
            if row.well:
                rect(top, NWELL, row_x0 - 0.5, y0 - 1.0, end + 1.0, row_top + 1.0)
            if row.thick:
                rect(top, TGO, row_x0 - 0.5, y0 - 1.0, end + 1.0, row_top + 1.0)
            row_top += 1.0
        elif row.kind == "res":
            y0 = channel_top + 1.5
            row_top = y0
            for item in row.items:
                width = slot_width(item, cells)
                segments = draw_chain(top, item, cells[item.name], x + SLOT_MARGIN, y0, used, terminals)
                row_top = max(row_top, max(s.y1 for s in segments) + 1.0)
                x += width + DEVICE_GAP
        else:
            y0 = channel_top + 7.5
            row_top = y0
            for item in row.items:
                draw_cap(top, item, cells[item.name], x + MIM_GAP, y0, used, terminals)
                row_top = max(row_top, y0 + item.side + 0.6)
                x += slot_width(item, cells)
        extent = max(extent, x)

        # tracks: each stub drops to its net's track
        track_y = {}
        cursor = channel_top - TRACK_SPACE
        for net in order:
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            track_y[net] = (cursor - width, cursor)
            cursor -= width + TRACK_SPACE
        spans = {}
        for t in terminals:
            low, high = track_y[t.net]
            metal(top, 3, t.x - STUB / 2, low, t.x + STUB / 2, t.y)
            rect(top, (VIA[2], 0), t.x - 0.095, (low + high) / 2 - 0.095, t.x + 0.095, (low + high) / 2 + 0.095)
            a, b = spans.get(t.net, (t.x, t.x))
            spans[t.net] = (min(a, t.x), max(b, t.x))
        channels.append((track_y, spans))
        y = row_top + ROW_GAP

    # trunks on metal 4 left of the rows: every port and every net that two channels share
    count = {}
    for track_y, spans in channels:
        for net in spans:
            count[net] = count.get(net, 0) + 1
    # the gate feeds stay on their own short tracks, labelled where they leave the resistors: a trunk
    # would add about 50 fF to each output-stage gate
    trunk_nets = [n for n in PORTS if n not in GATE_FEEDS] + sorted(
        n for n, c in count.items() if c > 1 and n not in PORTS)
    trunk_x = {}
    cursor = row_x0 - 1.0
    for net in reversed(trunk_nets):
        width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
        trunk_x[net] = (cursor - width, cursor)
        cursor -= width + TRUNK_SPACE
    left = cursor - RING_GAP
    bottom = -3.0 - RING
    reach = {net: [bottom + RING + 0.5] if net in PORTS else [] for net in trunk_nets}
    reach["vss"] = [bottom]

    for track_y, spans in channels:
        for net, (a, b) in spans.items():
            low, high = track_y[net]
            if net in trunk_x:
                t0, t1 = trunk_x[net]
                a = t0
                cuts(top, (VIA[2], 0), t0 + 0.05, low + 0.05, t1 - 0.05, high - 0.05)
                metal(top, 3, t0, low - 0.1, t1, high + 0.1)
                cuts(top, (VIA[3], 0), t0 + 0.05, low + 0.05, t1 - 0.05, high - 0.05)
                reach[net] += [low - 0.1, high + 0.1]
            metal(top, 2, a - 0.3, low, b + 0.3, high)
            if net in GATE_FEEDS:
                top.add(gdstk.Label(net, (snap(b), snap((low + high) / 2)), layer=METAL[2], texttype=25))
                rect(top, (METAL[2], 2), b - 0.2, low, b + 0.2, high)
    for net, x0, low, high in rails:
        t0, t1 = trunk_x[net]
        metal(top, 5, t0, low, x0, high)
        cuts(top, (VIA[4], 0), t0 + 0.1, low + 0.1, t1 - 0.1, high - 0.1)
        reach[net] += [low, high]
    for net, (t0, t1) in trunk_x.items():
        metal(top, 4, t0, min(reach[net]), t1, max(reach[net]))
        if net in PORTS:
            label(top, 4, net, (t0 + t1) / 2, bottom + RING + 0.8)

    # substrate ring, tied to vss where its trunk crosses
    right, top_edge = extent + RING_GAP, y + RING_GAP
    ring(top, left, bottom, right, top_edge)
    t0, t1 = trunk_x["vss"]
    stack(top, 1, 4, t0, bottom + 0.03, t1, bottom + RING - 0.03)
    return top


if __name__ == "__main__":
    draw("hd_bias", build, 3000)
