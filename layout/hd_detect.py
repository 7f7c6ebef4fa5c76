import math
from collections import defaultdict
from types import SimpleNamespace

import gdstk

from hd_core import (ACTIV, CONT, CONT_SIZE, METAL, MIM_EDGE, POLY, PSD, RING, ROOT, TOP_METAL, VIA, Device, cuts,
                     draw, label, metal, pcells, rect, ring, snap, span, top_vias)

PCELLS = ROOT / "build/gds/pcells_detect"
NWELL = (31, 0)

# device sizes, as in cells/hd_detect.sp (um, w a finger)
FOLLOWER = (5.0, 0.5)              # xfa, xfb and xft
FOLLOWER_A, FOLLOWER_B, TWIN = 8, 2, 40
MIRROR = (1.0, 2.0)                # every nmos mirror
SINK_A, SINK_B, SINK_TWIN = 4, 1, 20
REFERENCE, REPLICA, TAIL = 5, 3, 112
GAIN = (5.0, 0.13)                 # xcs and xcas
CS_FINGERS, CASCODE_FINGERS = 9, 4
REPLICA_LOAD = (5.5, 0.5)          # xrep_pd and xrep_pm
SWITCHES = {                       # drain, gate, source, kind, w, l
    "xen_n": ("enb", "en", "vss", "nmos", 1.0, 0.13),
    "xref_off": ("nref", "enb", "vss", "nmos", 1.0, 0.13),
    "xrep_cs": ("vb", "vb", "rep_x", "nmos", 1.4, 0.13),
    "xen_p": ("enb", "en", "vdd", "pmos", 2.0, 0.13),
    "xref_sw": ("ref_a", "enb", "vdd", "pmos", 4.0, 0.13),
    "xrep_off": ("pb", "en", "vdd", "pmos", 1.0, 0.13),
}
RESISTORS = {                      # ends, w, l
    "xref_r": ("ref_a", "nref", 1.0, 139.0),
    "xrep_rx": ("rep_x", "vss", 0.5, 39.0),
    "xrb": ("vb", "tap", 0.5, 39.0),
    "xrl": ("vdd", "d1", 2.0, 4.9),
    "xlp1": ("d1", "lp1", 0.5, 39.0),
    "xlp2": ("lp1", "gr", 0.5, 39.0),
    "xrbb": ("gr", "gb", 0.5, 39.0),
    "xra": ("sa", "fa", 0.5, 15.0),
    "xrbs": ("sb", "fa", 0.5, 28.0),
    "xr2a": ("fa", "det", 0.5, 39.0),
    "xr1r": ("st", "fr", 0.5, 9.7),
    "xr2r": ("fr", "detref", 0.5, 39.0),
}
CAPS = {                           # top plate, bottom plate, side
    "xcvb": ("vb", "vss", 25.8),
    "xct": ("out", "tap", 5.8),
    "xcbyp": ("cs", "vss", 36.5),
    "xcsa": ("sa", "vss", 11.2),
    "xclp1": ("lp1", "vss", 7.0),
    "xclp2": ("gr", "vss", 7.0),
    "xcb": ("tap", "gb", 4.0),
    "xcsb": ("sb", "vss", 3.7),
    "xcst": ("st", "vss", 23.7),
    "xc1a": ("fa", "vss", 10.0),
    "xc2a": ("det", "vss", 5.0),
    "xc1r": ("fr", "vss", 10.0),
    "xc2r": ("detref", "vss", 5.0),
}

# rules and pitches, um
LINE_PITCH = 0.7         # metal 2 lines of a row, one a net
STRAP = 0.3
BAR = 0.35
CLEAR = 0.6              # active bottom or top to the first line
PAD = 0.26
PART_GAP = 1.0
RES_GAP = 1.5
ROW_GAP = 0.8
TIE = 0.6                # a substrate tie strip's active height
TIE_GAP = 0.4            # a gate bar or a line to the tie strip's metal
RISER = 0.3
SPACE = 0.25             # the script's own check, a little over the metal rules
TAB = 1.8                # top metal tab, and the metal 3 to 5 pads of both plates
TAB_DROP = 3.4           # mim edge to the far end of its pads
MIM_GAP = 2.6
RING_SPACE = 1.5
LANE = 1.4               # risers over the bias rows
SEGMENT = 10.0           # longest rppd segment
SEGMENTS = {"xref_r": 20.0, "xrep_rx": 20.0}


class Nets:
    """Routing metal by net and level. Vias go in where a riser crosses a line or run of its own net, and
    two nets closer than SPACE on one level stop the script before DRC and LVS would."""

    def __init__(self, top):
        self.top = top
        self.wires = defaultdict(list)
        self.stacked = []

    def wire(self, net, level, x0, y0, x1, y1):
        box = [snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))]
        metal(self.top, level, *box)
        self.wires[net, level].append(box)
        return box

    def riser(self, net, x, *boxes):
        """Metal 3 at x from the lowest box to the highest; metal 2 lines are drawn on to x first, and
        pads must already reach it."""
        for box in boxes:
            if box in self.wires[net, 2] and not box[0] + 0.15 <= x <= box[2] - 0.15:
                box[0], box[2] = min(box[0], snap(x - 0.4)), max(box[2], snap(x + 0.4))
                metal(self.top, 2, *box)
            elif not box[0] <= x <= box[2]:
                raise RuntimeError(f"a {net} riser at {x:.2f} misses {box}")
        return self.wire(net, 3, x - RISER / 2, min(b[1] for b in boxes), x + RISER / 2, max(b[3] for b in boxes))

    def finish(self):
        for (net, level), boxes in list(self.wires.items()):
            for a in boxes if level in (2, 4) else []:
                for b in self.wires.get((net, 3), []):
                    x0, y0, x1, y1 = max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])
                    if x1 - x0 > 0.28 and y1 - y0 > 0.28 and not any(a is c or b is c for c in self.stacked):
                        cuts(self.top, (VIA[min(level, 3)], 0), x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
        for level in (2, 3, 4, 5):
            boxes = [(net, box) for (net, lv), group in self.wires.items() if lv == level for box in group]
            for i, (net, a) in enumerate(boxes):
                for other, b in boxes[i + 1:]:
                    gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
                    if gap < SPACE and (other != net or gap > 0):
                        raise RuntimeError(f"metal {level}: {net} {a} against {other} {b}")


# diffusions

def diffusion(start, runs):
    """Strip and gate nets of one diffusion from the net of its left strip. A run is (drain, gate,
    source, fingers). None is a dummy finger with its gate and both strips on the net of the strip
    before it, which LVS drops as shorted."""
    strips, gates = [start], []
    for run in runs:
        drain, gate, source, fingers = run or (strips[-1],) * 3 + (1,)
        for _ in range(fingers):
            if strips[-1] not in (drain, source):
                raise ValueError(f"a {gate} finger can't follow a {strips[-1]} strip")
            gates.append(gate)
            strips.append(source if strips[-1] == drain else drain)
    return strips, gates


def centroid(counts):
    """Units in a palindrome: each letter but the commonest spread evenly over each half, the one letter
    with an odd count in the middle."""
    odd = [letter for letter, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise ValueError(f"no common centroid for {counts}")
    common = max(counts, key=counts.get)
    length = sum(n // 2 for n in counts.values())
    half = [common] * length
    for letter, n in counts.items():
        for i in range(n // 2 if letter != common else 0):
            k = int((i + 0.5) * length / (n // 2))
            while half[k] != common:
                k += 1
            half[k] = letter
    return half + odd + half[::-1]


def pair_diffusions():
    """Followers and sinks as two-finger units in common centroid with a dummy at each end. An odd sink
    finger of b sits alone between two dummies in the middle."""
    nets = {"a": ("d1", "sa"), "b": ("gb", "sb"), "t": ("gr", "st")}
    order = centroid({"a": FOLLOWER_A // 2, "b": FOLLOWER_B // 2, "t": TWIN // 2})
    followers = diffusion("vdd", [None] + [("vdd", *nets[u], 2) for u in order] + [None])
    units = [(nets[u][1], "nref", "vss", 2) for u in centroid({"a": SINK_A // 2, "b": SINK_B // 2, "t": SINK_TWIN // 2})]
    if SINK_B % 2:
        middle = len(units) // 2
        sinks = [diffusion("vss", [None] + units[:middle]), diffusion("vss", [None, ("sb", "nref", "vss", 1), None]),
                 diffusion("vss", units[middle:] + [None])]
    else:
        sinks = [diffusion("vss", [None] + units + [None])]
    return followers, sinks


def mirror_diffusions():
    """Three rows of tail fingers, the reference diode at the end of the second and the replica's sink at
    the start of the third, a dummy at each end."""
    each = (TAIL + REFERENCE + REPLICA) / 3
    second, third = 2 * round((each - REFERENCE) / 2), 2 * round((each - REPLICA) / 2)
    tail = ("cs", "nref", "vss")
    return [diffusion("vss", [None, (*tail, TAIL - second - third), None]),
            diffusion("vss", [None, (*tail, second), ("nref", "nref", "vss", REFERENCE), None]),
            diffusion("pb" if REPLICA % 2 else "vss", [None, ("pb", "nref", "vss", REPLICA), (*tail, third), None])]


def chain(name, flip=False):
    """A resistor as an even number of equal straight segments, so both its ends are at the bottom."""
    a, b, w, l = RESISTORS[name]
    count = 2 * math.ceil(l / (2 * SEGMENTS.get(name, SEGMENT)))
    return ("chain", (w, snap(l / count)), count, *((b, a) if flip else (a, b)))


# rows

def depth(below):
    return CLEAR + (len(below) - 1) * LINE_PITCH + STRAP


def row(nets, cells, items, x, y, below, above=(), reach=None):
    """Pcells from x to the right, bottoms at y. Every strip, tap and chain end drops to its net's line
    below, and every run of gates is barred to its net's line above; a line spans its own drops and bars
    and the x of reach[net]. An item is ("mos", cell, strips, gates), ("chain", (w, l), segments, net,
    net), ("tap", net) or ("gap", width)."""
    top = nets.top
    ends, runs, devices, tops, places = [], [], [], [y], []
    for item in items:
        start = x
        if item[0] == "gap":
            x += item[1] + PART_GAP
        elif item[0] == "tap":
            rect(top, ACTIV, x, y, x + 1.0, y + 2.0)
            if item[1] == "vss":
                rect(top, PSD, x - 0.1, y - 0.1, x + 1.1, y + 2.1)
            metal(top, 1, x + 0.03, y + 0.03, x + 0.97, y + 1.97)
            cuts(top, CONT, x + 0.1, y + 0.1, x + 0.9, y + 1.9, CONT_SIZE, 0.5)
            ends.append((x + 0.5, item[1], y + 0.3))
            x += 1.0 + PART_GAP
        elif item[0] == "mos":
            _, name, strips, gates = item
            device = Device(top, cells[name], x, y)
            xs, fingers = sorted(set(device.strips)), sorted(set(device.fingers))
            if len(xs) != len(strips) or len(fingers) != len(gates):
                raise RuntimeError(f"{name}: {len(xs)} strips and {len(fingers)} fingers drawn")
            ends += [(sx, net, y + 0.1) for sx, net in zip(xs, strips)]
            for finger, gate in zip(fingers, gates):
                if runs and runs[-1][0] == gate and runs[-1][2] is device:
                    runs[-1][1].append(finger)
                else:
                    runs.append((gate, [finger], device))
            devices.append(device)
            x = device.x1 + PART_GAP
        else:
            _, (w, l), count, a, b = item
            for i in range(count):
                sx = x + i * (w + RES_GAP)
                top.add(gdstk.Reference(cells[w, l], (snap(sx), snap(y))))
                if i < count - 1:
                    head = (y + l + 0.13, y + l + 0.43) if i % 2 == 0 else (y - 0.43, y - 0.13)
                    metal(top, 1, sx + 0.02, head[0], sx + 2 * w + RES_GAP - 0.02, head[1])
            ends += [(x + w / 2, a, y - 0.3), (x + (count - 1) * (w + RES_GAP) + w / 2, b, y - 0.3)]
            tops.append(y + l + 0.61)
            x += count * (w + RES_GAP) - RES_GAP + PART_GAP
        places.append((start, x - PART_GAP))
    spread = lambda net, xs: (min(xs + (reach or {}).get(net, [])) - 0.4, max(xs + (reach or {}).get(net, [])) + 0.4)
    lines = {}

    # straps below
    for j, net in enumerate(below):
        high = y - CLEAR - j * LINE_PITCH
        if any(n == net for _, n, _ in ends):
            x0, x1 = spread(net, [sx for sx, n, _ in ends if n == net])
            lines[net] = nets.wire(net, 2, x0, high - STRAP, x1, high)
    for sx, net, reach_y in ends:
        low, high = lines[net][1], lines[net][3]
        metal(top, 1, sx - (0.08 if reach_y > y else PAD / 2), low, sx + (0.08 if reach_y > y else PAD / 2), reach_y)
        metal(top, 1, sx - PAD / 2, low, sx + PAD / 2, high)
        cuts(top, (VIA[1], 0), sx - 0.095, low + 0.055, sx + 0.095, high - 0.055)

    # gate bars above the tallest device
    ceiling = max([d.y1 for d in devices] or [y])
    for k, net in enumerate(above):
        low = ceiling + CLEAR + k * LINE_PITCH
        if any(gate == net for gate, _, _ in runs):
            x0, x1 = spread(net, [edge for gate, fingers, _ in runs if gate == net for finger in fingers for edge in finger])
            lines[net, "gate"] = nets.wire(net, 2, x0, low, x1, low + BAR)
    for net, fingers, device in runs:
        low = ceiling + CLEAR + above.index(net) * LINE_PITCH
        for a, b in fingers:
            rect(top, POLY, a, device.y1, b, low + BAR)
        middle = (fingers[0][0] + fingers[-1][1]) / 2
        left, right = min(fingers[0][0], middle - 0.25), max(fingers[-1][1], middle + 0.25)
        rect(top, POLY, left, low, right, low + BAR)
        cuts(top, CONT, left + 0.07, low + 0.07, right - 0.07, low + BAR - 0.07, CONT_SIZE, 0.5)
        metal(top, 1, left, low, right, low + BAR)
        cuts(top, (VIA[1], 0), left + 0.06, low + 0.08, right - 0.06, low + BAR - 0.08)
    gates_top = ceiling + CLEAR + (len(above) - 1) * LINE_PITCH + BAR if above else ceiling
    return SimpleNamespace(x0=places[0][0], x1=places[-1][1], top=max(tops + [gates_top]), gates_top=gates_top,
                           bottom=y - depth(below), lines=lines, devices=devices, places=places)


def tie(nets, x0, x1, y, reach):
    """A substrate tie strip of active from x0 to x1, its bottom at y, contacted all along and strapped on
    metal 1 and metal 2, the metal 2 reaching the x of each of reach."""
    top = nets.top
    rect(top, ACTIV, x0, y, x1, y + TIE)
    rect(top, PSD, x0 - 0.1, y - 0.1, x1 + 0.1, y + TIE + 0.1)
    metal(top, 1, x0 + 0.03, y + 0.03, x1 - 0.03, y + TIE - 0.03)
    cuts(top, CONT, x0 + 0.1, y + 0.1, x1 - 0.1, y + TIE - 0.1, CONT_SIZE, 0.5)
    nets.wire("vss", 2, min([x0] + reach) - 0.4, y, max([x1] + reach) + 0.4, y + TIE)
    cuts(top, (VIA[1], 0), x0 + 0.1, y + 0.1, x1 - 0.1, y + TIE - 0.1)


def mim(nets, cells, name, x, y, top_up=False, bottom_up=False, flip=False):
    """A mim at (x, y), a top metal tab from the top plate at its left and a metal 5 tab from the bottom
    plate at its right (the other way round with flip), each ending in a pad of metal 3 to 5 below the
    mim or above it. Returns the two metal 3 pads."""
    top_net, bottom_net, side = CAPS[name]
    nets.top.add(gdstk.Reference(cells[name], (snap(x), snap(y))))
    plate = (x + 0.41, x + 0.41 + TAB), (x + side - 0.41 - TAB, x + side - 0.41)
    edge = (x - MIM_EDGE, x - MIM_EDGE + TAB), (x + side + MIM_EDGE - TAB, x + side + MIM_EDGE)
    pads = []
    for net, up, (u0, u1) in ((top_net, top_up, plate[flip]), (bottom_net, bottom_up, edge[not flip])):
        start, sign = (y + side, 1) if up else (y, -1)
        far = start + sign * TAB_DROP
        pad = (u0, min(far, far - sign * TAB), u1, max(far, far - sign * TAB))
        if net == top_net:
            rect(nets.top, TOP_METAL, u0, min(far, start - sign), u1, max(far, start - sign))
            top_vias(nets.top, *pad)
        else:
            nets.wire(net, 5, u0, min(far, start), u1, max(far, start))
        nets.stacked += [nets.wire(net, level, *pad) for level in (5, 4, 3)]
        for level in (3, 4):
            cuts(nets.top, (VIA[level], 0), pad[0] + 0.1, pad[1] + 0.1, pad[2] - 0.1, pad[3] - 0.1)
        pads.append(nets.stacked[-1])
    nets.wires[bottom_net, 5].append([x - MIM_EDGE, y - MIM_EDGE, x + side + MIM_EDGE, y + side + MIM_EDGE])
    return pads


def make_cells(library):
    """Every pcell, keyed by device or diffusion name, and each resistor segment by (w, l)."""
    devices = {name: (kind, w, l, 1) for name, (_, _, _, kind, w, l) in SWITCHES.items()}
    devices.update(followers=("nmos", *FOLLOWER, FOLLOWER_A + FOLLOWER_B + TWIN + 2),
                   gain=("nmos", *GAIN, CS_FINGERS + CASCODE_FINGERS), replica_load=("pmos", *REPLICA_LOAD, 2))
    for prefix, diffusions in (("sinks", pair_diffusions()[1]), ("mirrors", mirror_diffusions())):
        devices.update({f"{prefix}{i}": ("nmos", *MIRROR, len(gates)) for i, (_, gates) in enumerate(diffusions)})
    values = {name: (kind, dict(w=f"{w * n:g}u", l=f"{l:g}u", ng=n)) for name, (kind, w, l, n) in devices.items()}
    values.update({name: ("cmim", dict(w=f"{side:g}u", l=f"{side:g}u")) for name, (_, _, side) in CAPS.items()})
    segments = {chain(name)[1] for name in RESISTORS}
    values.update({(w, l): ("rppd", dict(w=f"{w:g}u", l=f"{l:g}u", Calculate="R")) for w, l in segments})
    key = lambda name: "detect_" + (name if isinstance(name, str) else f"r{name[0]:g}x{name[1]:g}".replace(".", "p"))
    drawn = pcells(library, {key(name): device for name, device in values.items()}, PCELLS)
    return {name: drawn[key(name)] for name in values}


def width(cells, items):
    sizes = {"gap": lambda item: item[1], "tap": lambda item: 1.0, "mos": lambda item: span(cells[item[1]]),
             "chain": lambda item: item[2] * (item[1][0] + RES_GAP) - RES_GAP}
    return sum(sizes[item[0]](item) + PART_GAP for item in items) - PART_GAP


def build(library):
    top = gdstk.Cell("hd_detect")
    library.add(top)
    cells = make_cells(library)
    nets = Nets(top)
    followers, sinks = pair_diffusions()
    centred = lambda items: -width(cells, items) / 2
    pads = {}
    place = lambda name, x, y, **options: pads.setdefault(name, mim(nets, cells, name, x, y, **options))

    # pair-row extent and ring
    # The det filter is on the left, and the detref filter mirrors it with a gap in place of xrbs.
    left = [chain("xr2a"), chain("xrbs"), chain("xra"), ("gap", 0.0)]
    right = [("gap", 0.0), chain("xr1r"), ("gap", width(cells, [chain("xrbs")])), chain("xr2r")]
    # Substrate ties sit between the sink pieces and beside the gain stage, and strips run across the
    # mirror rows and under the followers, because no part of an n+ active may lie more than 20 um from
    # one (LU.b).
    middle = [item for i, sink in enumerate(sinks) for item in (("tap", "vss"), ("mos", f"sinks{i}", *sink))][1:]
    edge = width(cells, left) + PART_GAP + width(cells, middle) / 2
    gate_items = [chain("xrl"), chain("xlp1"), chain("xlp2"), chain("xrbb"), chain("xrb", flip=True)]
    centre = width(cells, gate_items) / 2 + 3.0
    half = max(edge, centre + 2 * MIM_EDGE + max(CAPS["xcbyp"][2], CAPS["xcst"][2]))
    inner = (-half - RING_SPACE, half + RING_SPACE)
    outer = (inner[0] - RING, inner[1] + RING)
    sides = [outer[0] + RING / 2, outer[1] - RING / 2]

    # bias rows and bottom mims
    single = lambda name: ("mos", name, *diffusion(SWITCHES[name][2], [(*SWITCHES[name][:3], 1)]))
    items = [chain("xref_r"), chain("xrep_rx"), single("xen_n"), single("xref_off"), single("xrep_cs")]
    below = ["ref_a", "nref", "rep_x", "vss", "enb", "vb"]
    bias_n = row(nets, cells, items, -edge, depth(below), below, ["en", "enb", "vb"], {"vss": sides[:1]})
    items = [("tap", "vdd"), single("xen_p"), single("xref_sw"),
             ("mos", "replica_load", *diffusion("pb", [("pb", "pb", "vdd", 1), ("vb", "pb", "vdd", 1)])),
             single("xrep_off")]
    below = ["vdd", "enb", "ref_a", "pb", "vb"]
    bias_p = row(nets, cells, items, bias_n.places[2][0], bias_n.gates_top + ROW_GAP + depth(below), below,
                 ["en", "enb", "pb"])
    rect(top, NWELL, bias_p.x0 - 1.0, bias_p.bottom + depth(below) - 1.0, bias_p.x1 + 1.0,
         max(d.y1 for d in bias_p.devices) + 1.0)
    x = max(bias_n.x1, bias_p.x1) + 2.0 + MIM_EDGE
    for name in ("xcvb", "xcsa", "xcsb"):
        place(name, x, MIM_EDGE, top_up=True, bottom_up=True)
        x += CAPS[name][2] + 2 * MIM_EDGE + MIM_GAP
    y = max(bias_p.top, MIM_EDGE + CAPS["xcvb"][2] + TAB_DROP) + ROW_GAP

    # mirror rows
    mirrors = []
    belows = (["vss", "cs"], ["vss", "cs", "nref"], ["vss", "cs", "pb"])
    aboves = (["nref", "vss"], ["nref", "vss"], ["nref", "vss", "pb"])
    for i, ((strips, gates), below, above) in enumerate(zip(mirror_diffusions(), belows, aboves)):
        items = [("mos", f"mirrors{i}", strips, gates)]
        y += depth(below)
        mirrors.append(row(nets, cells, items, centred(items), y, below, above, {"vss": sides}))
        y = mirrors[-1].top + ROW_GAP
        if i == 1:
            # A substrate tie strip between the second and third rows, strapped to the ring: the ring
            # alone is 34 um below the first row, and its sides reach only the rows' ends.
            y = mirrors[-1].top + TIE_GAP
            tie(nets, min(m.x0 for m in mirrors), max(m.x1 for m in mirrors), y, sides)
            y += TIE + TIE_GAP

    # sinks and filters
    below = ["vss", "sa", "sb", "st", "fa", "fr", "det", "detref"]
    y += depth(below)
    pair = row(nets, cells, left + middle + right, -edge, y, below, ["nref", "vss", "sb"], {"vss": sides})
    y = pair.top + ROW_GAP
    for sign, first, second in ((-1, "xc1a", "xc2a"), (1, "xc1r", "xc2r")):
        for name, offset in ((first, 0.0), (second, CAPS[first][2] + 2 * MIM_EDGE + MIM_GAP)):
            u = edge - MIM_EDGE - offset - CAPS[name][2]
            place(name, u if sign > 0 else -u - CAPS[name][2], y + TAB_DROP)
    filter_top = y + TAB_DROP + CAPS["xc1a"][2] + MIM_EDGE

    # followers, over a substrate tie strip: the sink row's ties leave the row's top corners 25 um away
    items = [("mos", "followers", *followers)]
    tie(nets, centred(items), -centred(items), pair.top + TIE_GAP, sides)
    below = ["vdd", "sa", "sb", "st"]
    y = pair.top + TIE + 2 * TIE_GAP + depth(below)
    follow = row(nets, cells, items, centred(items), y, below, ["d1", "gb", "gr", "vdd"])
    y = follow.top + ROW_GAP

    # gate side, gain stage and tap
    below = ["d1", "vdd", "lp1", "gr", "gb", "vb", "tap"]
    y += depth(below)
    gate_side = row(nets, cells, gate_items, centred(gate_items), y, below)
    y = gate_side.top + ROW_GAP
    strips, gates = diffusion("cs", [("dcs", "tap", "cs", CS_FINGERS), ("d1", "vdd", "dcs", CASCODE_FINGERS)])
    items = [("tap", "vss"), ("mos", "gain", strips, gates)]
    below = ["vss", "cs", "dcs", "d1"]
    y += depth(below)
    gain = row(nets, cells, items, centred(items), y, below, ["tap", "vdd"])
    xct = 0.9 - MIM_EDGE - CAPS["xct"][2]
    place("xct", xct, gain.top + ROW_GAP + TAB_DROP, top_up=True)
    place("xcb", gain.x1 + 2.0, gain.bottom + TAB_DROP)
    low = gate_side.top + ROW_GAP + TAB_DROP
    place("xclp2", gain.x0 - 2.0 - CAPS["xclp2"][2], low)
    place("xclp1", xct - 2 * MIM_EDGE - MIM_GAP - CAPS["xclp1"][2], low + CAPS["xclp2"][2] + MIM_EDGE + 1.0 + TAB_DROP)
    base = filter_top + ROW_GAP + TAB_DROP
    place("xcbyp", -centre - MIM_EDGE - CAPS["xcbyp"][2], base, flip=True)
    place("xcst", centre + MIM_EDGE, base)

    # gain-stage risers
    mid = lambda box: (box[0] + box[2]) / 2
    tops, bottoms = ({name: pair[k] for name, pair in pads.items()} for k in (0, 1))
    line = lambda rows, net: [r.lines[key] for r in rows for key in (net, (net, "gate")) if key in r.lines]
    riser = nets.riser
    riser("tap", mid(bottoms["xct"]), bottoms["xct"], gain.lines["tap", "gate"])
    riser("tap", mid(tops["xcb"]), gate_side.lines["tap"], tops["xcb"], gain.lines["tap", "gate"])
    riser("gb", mid(bottoms["xcb"]), bottoms["xcb"], *line([gate_side, follow], "gb"))
    riser("d1", mid(gain.lines["d1"]), *line([gain, gate_side, follow], "d1"))
    riser("cs", gain.devices[0].x0 + 1.0, *line([gain] + mirrors, "cs"))
    # The bypass mim reaches the common source on metal 4 of its own, not down the tail's riser.
    nets.wire("cs", 4, *tops["xcbyp"][:2], gain.devices[0].x0 + 1.5, tops["xcbyp"][3])
    riser("vss", mid(gain.lines["vss"]), gain.lines["vss"], pair.lines["vss", "gate"])
    riser("gr", mid(tops["xclp2"]), tops["xclp2"], *line([gate_side, follow], "gr"))
    riser("lp1", mid(tops["xclp1"]), tops["xclp1"], gate_side.lines["lp1"])
    for name in ("xclp1", "xclp2"):
        riser("vss", mid(bottoms[name]), bottoms[name], gain.lines["vss"])
    riser("vdd", gate_side.x0 - 1.0, gate_side.lines["vdd"], gain.lines["vdd", "gate"])

    # pair sources and filters
    riser("sa", mid(tops["xcsa"]), tops["xcsa"], pair.lines["sa"], follow.lines["sa"])
    riser("sb", mid(tops["xcsb"]), tops["xcsb"], pair.lines["sb"])
    riser("sb", mid(pair.lines["sb", "gate"]), pair.lines["sb"], pair.lines["sb", "gate"], follow.lines["sb"])
    riser("st", follow.x1 - 3.0, pair.lines["st"], follow.lines["st"])
    riser("st", mid(tops["xcst"]), tops["xcst"], follow.lines["st"])
    for name, net in (("xc1a", "fa"), ("xc2a", "det"), ("xc1r", "fr"), ("xc2r", "detref")):
        riser(net, mid(tops[name]), tops[name], pair.lines[net])

    # bias lanes and mim bottoms
    lanes = {net: bias_p.x0 + 0.5 + k * LANE for k, net in enumerate(("nref", "en", "enb", "vb", "ref_a", "pb", "vdd"))}
    for net, rows in (("en", [bias_n, bias_p]), ("enb", [bias_n, bias_p]), ("ref_a", [bias_n, bias_p]),
                      ("vb", [bias_n, bias_p]), ("pb", [bias_p, mirrors[2]]), ("nref", [bias_n] + mirrors + [pair]),
                      ("vdd", [bias_p, follow, gate_side])):
        riser(net, lanes[net], *line(rows, net))
    riser("nref", mirrors[1].x1 - 4.0, mirrors[1].lines["nref"], mirrors[1].lines["nref", "gate"])
    riser("vb", mid(tops["xcvb"]), bias_p.lines["vb"], tops["xcvb"], gate_side.lines["vb"])
    for name in ("xcvb", "xcsa", "xcsb"):
        riser("vss", mid(bottoms[name]), bottoms[name], mirrors[0].lines["vss"])
    for name in ("xc1a", "xc2a", "xc1r", "xc2r"):
        riser("vss", mid(bottoms[name]), bottoms[name], pair.lines["vss", "gate"])

    # ring and vss ties
    bottom, top_edge = -RING_SPACE - RING, top.bounding_box()[1][1] + RING_SPACE + RING
    ring(top, outer[0], bottom, outer[1], top_edge)
    for name, side in (("xcbyp", outer[0]), ("xcst", outer[1] - RING)):
        box = bottoms[name]
        nets.wire("vss", 2, side, box[1], side + RING, box[3])
        nets.wire("vss", 3, min(side, box[0]), box[1], max(side + RING, box[2]), box[3])
    for x0, y0, x1, y1 in nets.wires["vss", 2]:
        for side in (outer[0], outer[1] - RING):
            if x0 <= side and side + RING <= x1:
                cuts(top, (VIA[1], 0), side + 0.1, y0 + 0.05, side + RING - 0.1, y1 - 0.05)

    # ports
    for net, box, at in (("en", bias_n.lines["en", "gate"], inner[0]), ("vdd", bias_p.lines["vdd"], inner[0]),
                         ("det", pair.lines["det"], inner[0]), ("detref", pair.lines["detref"], inner[1])):
        box[0], box[2] = min(box[0], at), max(box[2], at)
        metal(top, 2, *box)
        x = at + (0.3 if at < 0 else -0.3)
        label(top, 2, net, x, (box[1] + box[3]) / 2, port=False)
        rect(top, (METAL[2], 2), x - 0.2, box[1], x + 0.2, box[3])
    label(top, 5, "out", mid(tops["xct"]), (tops["xct"][1] + tops["xct"][3]) / 2)
    label(top, 1, "vss", outer[0] + RING / 2, bottom + RING / 2)
    nets.finish()
    return top


if __name__ == "__main__":
    draw("hd_detect", build, 1600)
