"""Worst static Vds and gate voltage of every MOS device of the driver, from the `stress` bench.

    python3 -m haydrive.stress DIR

DIR is the bench's run folder, with the flattened netlist (stress_listing.txt, from ngspice's
`listing e`) and a raw file for each pin state holding the last 0.2 us of its run. A device's gate
figure is the larger of |Vgs| and |Vgd|, since the oxide sees both. Errors exit non-zero with one
line on stderr.
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from haydrive import rawfile

STATES = (("off", "EN=0"), ("lo", "EN=1 RANGE=0"), ("hi", "EN=1 RANGE=1"))
PINS = {"off": (0, 1), "lo": (1, 0), "hi": (1, 1)}  # EN, RANGE
LIMIT_V = {"hv": 3.3, "lv": 1.5}  # the project's static rule, marked in the table only
# Nodes held only by leakage (segment B's x node at RANGE=0, the level shifter's inner nodes) still
# creep by up to 4 mV in the last 0.2 us of a 2 us run, so the bound is 10 mV: a bias still settling
# moves far more.
WINDOW = 0.2e-6       # a state's steadiness is judged over its last 0.2 us
STEADY_V = 0.01       # largest move of a device's node within that window
MIN_RUN = 2e-6        # every state runs at least this long
GROUND = ("0", "gnd")

CARD = re.compile(r"\s*\d+\s*:\s?(.*)")
DEVICE = re.compile(r"n\.(.+)\.n(sg13_(hv|lv)_[np]mos)", re.I)


class StressError(ValueError):
    """A run folder that can't give the figures: the message says why."""


@dataclass
class Device:
    name: str
    kind: str
    group: str            # hv or lv
    nodes: tuple          # drain, gate, source


def devices(path):
    """The kit MOS devices of an ngspice `listing e` file, in its order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StressError(f"{path}: can't read the listing ({error.strerror})") from None
    except UnicodeDecodeError:
        raise StressError(f"{path}: garbled listing (not text)") from None

    # the title, then numbered cards up to .end
    cards = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        match = CARD.fullmatch(line)
        if not match or not match[1].strip():
            raise StressError(f"{path}: garbled listing: line {number} is not a numbered card")
        cards.append(match[1].split())
    if not cards or cards[-1][0].lower() != ".end":
        raise StressError(f"{path}: the listing does not end with .end (truncated or not a listing)")

    found, names = [], set()
    for words in cards:
        match = DEVICE.fullmatch(words[0])
        if not match:
            continue
        if len(words) < 6:
            raise StressError(f"{path}: garbled listing: {words[0]} has {len(words) - 1} fields, not nodes and a model")
        name = match[1].lower()
        if name in names:
            raise StressError(f"{path}: garbled listing: {name} is listed twice")
        names.add(name)
        found.append(Device(name, match[2].lower(), match[3].lower(), tuple(w.lower() for w in words[1:4])))
    if not found:
        raise StressError(f"{path}: no MOS device of the kit (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos) in the listing")
    for group in LIMIT_V:
        if not any(device.group == group for device in found):
            raise StressError(f"{path}: no {group} MOS device in the listing")
    return found


def _wave(vectors, node, path):
    if node in GROUND:
        return np.zeros_like(vectors["time"])
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise StressError(f"{path}: node {node} is not among the saved voltages")


def final_voltages(path, label, key, nodes):
    """{node: final voltage} of one state, after checking its pins, its length and that it is steady."""
    vectors = rawfile.read(path)
    time = vectors["time"]
    if time[-1] < MIN_RUN * (1 - 1e-9):
        raise StressError(f"{path}: the {label} run ends at {time[-1] * 1e6:.3g} us, before {MIN_RUN * 1e6:.3g} us")
    # ngspice's first saved point may lie a step after tstart, so 1% of the window may be missing
    if time[-1] - time[0] < 0.99 * WINDOW or np.count_nonzero(time >= time[-1] - WINDOW) < 10:
        raise StressError(f"{path}: the {label} run holds less than the last {WINDOW * 1e6:.3g} us, or under 10 points of it")

    vdd = _wave(vectors, "vdd", path)[-1]
    for pin, wanted in zip(("en", "range"), PINS[key]):
        level = _wave(vectors, pin, path)[-1]
        if not (level > 0.9 * vdd if wanted else level < 0.1 * vdd):
            raise StressError(f"{path}: not the {label} state: {pin.upper()} is at {level:.3f} V with vdd at {vdd:.3f} V")

    late = time >= time[-1] - WINDOW
    final = {}
    for node in nodes:
        wave = _wave(vectors, node, path)
        move = np.ptp(wave[late])
        if move > STEADY_V:
            raise StressError(f"{path}: the {label} state is not settled: {node} moves {move * 1e3:.1f} mV in the "
                              f"last {WINDOW * 1e6:.3g} us (at most {STEADY_V * 1e3:.0f} mV)")
        final[node] = wave[-1]
    return final


@dataclass
class Stress:
    device: Device
    vds: float
    vds_state: str
    vgate: float
    vgate_side: str       # Vgs or Vgd
    vgate_state: str


def stresses(found, finals):
    """Each device's worst |Vds| and worst of |Vgs| and |Vgd| over the states; the first state wins a tie."""
    result = []
    for device in found:
        vds, vgate, sides = [], [], []
        for key, _ in STATES:
            drain, gate, source = (finals[key][node] for node in device.nodes)
            vds.append(abs(drain - source))
            vgs, vgd = abs(gate - source), abs(gate - drain)
            vgate.append(max(vgs, vgd))
            sides.append("Vgs" if vgs >= vgd else "Vgd")
        i, j = int(np.argmax(vds)), int(np.argmax(vgate))
        result.append(Stress(device, vds[i], STATES[i][1], vgate[j], sides[j], STATES[j][1]))
    return result


def report(rows):
    """The table and the figures, as lines."""
    width = max(len("device"), *(len(row.device.name) for row in rows))
    lines = [f"{'device':<{width}}  {'kind':<12}  {'|Vds| V':>7}  {'worst in':<12}  {'gate V':>6}  {'from':<4}  "
             f"{'worst in':<12}  limit V"]
    for row in sorted(rows, key=lambda row: (row.device.kind, row.device.name)):
        limit = LIMIT_V[row.device.group]
        over = "  over" if max(row.vds, row.vgate) > limit else ""
        lines.append(f"{row.device.name:<{width}}  {row.device.kind:<12}  {row.vds:7.3f}  {row.vds_state:<12}  "
                     f"{row.vgate:6.3f}  {row.vgate_side:<4}  {row.vgate_state:<12}  {limit:.1f}{over}")

    lines.append("")
    where = []
    for group in LIMIT_V:
        mine = [row for row in rows if row.device.group == group]
        vds = max(mine, key=lambda row: row.vds)
        gate = max(mine, key=lambda row: row.vgate)
        lines.append(f"stress_{group}_vds_v = {vds.vds:.4f}")
        lines.append(f"stress_{group}_vgs_v = {gate.vgate:.4f}")
        where.append(f"stress_{group}_vds_v: {vds.device.name} in {vds.vds_state}")
        where.append(f"stress_{group}_vgs_v: {gate.device.name} in {gate.vgate_state} ({gate.vgate_side})")
    return lines + where


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m haydrive.stress DIR", file=sys.stderr)
        return 2
    folder = Path(args[0])
    try:
        found = devices(folder / "stress_listing.txt")
        nodes = sorted({node for device in found for node in device.nodes})
        finals = {}
        for key, label in STATES:
            path = folder / f"stress_{key}.raw"
            if not path.is_file():
                raise StressError(f"the {label} state is missing: no {path}")
            finals[key] = final_voltages(path, label, key, nodes)
        lines = report(stresses(found, finals))
    except (StressError, rawfile.RawFileError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
