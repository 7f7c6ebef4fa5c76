"""Gain compression, AM-PM and second harmonic from a stepped-drive transient.

    python3 -m haydrive.ampm RAW --in P[,N] --out P[,N] [--f0 2.44e9] [--rsource 100]
                             [--rload 50] [--step-node step] [--cycles 4] [--settle-gap NS]
                             [--probe NAME=P[,N] ...] [--peak NAME=P[,N] ...]
                             [--stage NAME=P[,N][/P[,N]...] ...]

RAW is an ngspice raw file (binary or ASCII) of the `sweep` bench. "P,N" reads v(P) - v(N); a node
may be saved as `v(out)` or `out`, and "0" is ground. --in is the source's open-circuit EMF behind
--rsource, so the available power is |V1in|^2 / (8 Rs); --out is the voltage across --rload, so the
output power is |V1out|^2 / (2 RL) (peak phasors).

The drive steps are read from the step node when the file holds one (`step`, or the node named by
--step-node, which must then be there). The step node holds the drive step's index 0, 1, 2, ...
(rounded to the nearest integer); a step ends at its last time point within 1 mV of the integer, so
the drive must hold its amplitude until the step node leaves it. Without a step node the steps are
found from the input's own envelope. The carrier phasor of --in is fitted cycle by cycle, and two or
more equal cycles in a row make a step. Each step then spans the time points at which the input still
matches the sine fitted over it, to 1e-5 of its amplitude, and ends where the carrier is at least a
quarter of its amplitude (nearer its zero crossings an edge barely shows). An edge between steps must
take less than two carrier cycles, because a longer one could hide a step too short to find. An input
of one level or without a carrier fails. A record that runs on past its last held level (into an edge
or a level too short to find) ends with a tail that is no step, whichever way the steps were read.

At the end of each step two windows of --cycles carrier cycles are fitted, by weighted least squares
on the simulator's own (uneven) time points, to dc and the first five harmonics (the third to fifth
are fitted so that they don't leak into the first two, and not reported). The last window gives the
step's values. The earlier window ends --settle-gap ns before the last one starts (0 by default, so
the two are adjacent), and a step whose two windows differ by more than 0.02 dB in gain or 0.05
degrees in phase is unsettled and fails the run. Set the gap to about the slowest time constant of
the bias, because adjacent windows can't show a drift that slow. A step shorter than two windows and
the gap fails as well.

It prints a row per step, then gain_db (the first step's gain), op1db_dbm (output power at 1 dB
compression), ampm_deg (largest |phase change| from -20 dBm output to op1db - 3 dB) and hd2_dbc (second
harmonic at op1db - 3 dB), each as "name = number", and for each --probe NAME=P[,N] the fundamental
amplitude of that voltage at op1db as "NAME = volts". Errors exit non-zero with one line on stderr;
when the steps were measured but the figures can't be read from them, the rows are printed first.

Each --peak NAME=P[,N] prints NAME = the largest v(P) - v(N) over the first step whose available
input power is at least 6 dB above the input P1dB (the input power at op1db, interpolated alike). The
step's own span counts, without its edges. A NAME given more than once gets the largest of its
voltages. overdrive_db then tells how far that step is past the input P1dB. A sweep that stops short
of 6 dB past the input P1dB fails, and no figure is printed.

Each --stage NAME=P[,N] adds a node to the phase budget, in signal order from --in to --out. Voltages
split by / are branches a, b, ... driven side by side (the output stage's segments), and every split
stage has as many. Each term is the phase of a stage's fundamental against the stage before it on the
same branch, named after the stage, with _a, _b, ... where this stage or the one before is split. The
last term, output, is --out against the last stage. Along every branch the terms therefore add up to
the phase of --out against --in. That sum is an identity and checks nothing, and the budget's worth
is where it puts the phase. Relative to its value at -20 dBm output, each term's signed change is
printed at op1db - 3 dB as budget_<term>_deg, with their sum ampm_signed_deg, and again at the step
that sets ampm_deg as budget_<term>_peak_deg and ampm_signed_peak_deg, with that step's output power
ampm_peak_pout_dbm (op1db - 3 dB itself when the range's end sets it). Each term's gain change in dB
follows at the same two points, after every figure above, as budget_<term>_gain_db and
budget_<term>_peak_gain_db, with the sweep's own gain change gain_change_db and gain_change_peak_db,
which the terms of every branch add up to. For this driver

    --stage input=xdut.xin.dp,xdut.xin.dn --stage gate=xdut.gpa,xdut.gna/xdut.gpb,xdut.gnb
    --stage x=xdut.xcore.xpa,xdut.xcore.xna/xdut.xcore.xpb,xdut.xcore.xnb
    --stage y=xdut.xcore.yp,xdut.xcore.yn --stage drain=xdut.dp,xdut.dn

gives the terms input, gate_a, gate_b, x_a, x_b, y_a, y_b, drain and output. Read node voltages, not
currents at a block's ports: past the output stage's port current every ratio spans linear passives
and never moves.
"""
import argparse
import sys

import numpy as np

from haydrive import rawfile

SETTLE_DB = 0.02      # largest gain change between a step's last two windows (design review R6)
SETTLE_DEG = 0.05     # largest phase change between them
SETTLE_GAP = 0.0      # time between the two windows' facing ends (0: adjacent windows)
FLAT = 1e-3           # the step node counts as held while within this of its integer (1 mV)
HOLD = 1e-5           # the input holds a step while it matches its sine to this share of the amplitude
MAX_EDGE_CYCLES = 2.0  # longest edge between steps found from the input (the bench's take 1.2 cycles)
NO_CARRIER = 1e-6     # an input whose carrier stays below this share of its peak has none
AMPM_FROM_DBM = -20.0  # AM-PM is read from this output power up to op1db - 3 dB
HARMONICS = 5         # harmonics fitted; only the first two are reported
MIN_POINTS_PER_CYCLE = 12  # the fit resolves 5 f0: fewer points per cycle than this is too sparse
OVERDRIVE_DB = 6.0    # the peaks are read this far past the input P1dB, or more (finding R8)


class AmpmError(ValueError):
    """A sweep that can't give the figures: the message says why."""


def voltage(vectors, spec):
    """v(P) - v(N) for spec "P,N" (or v(P) for "P"); a node is found as `v(name)` or `name`."""
    nodes = [n.strip().lower() for n in spec.split(",")]
    if len(nodes) > 2 or not all(nodes):
        raise AmpmError(f"node spec {spec!r} is not P or P,N")
    p = _node(vectors, nodes[0])
    return p - _node(vectors, nodes[1]) if len(nodes) == 2 else p


def _node(vectors, name):
    if name in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
    for key in (name, f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise AmpmError(f"node {name!r} is not in the raw file (saved: {', '.join(sorted(vectors))})")


def steps(t, node, source="the step node"):
    """(index, start, end) of each drive step: the span over which the step node holds its integer.

    source names what the node was read from, for the messages.
    """
    k = np.rint(node).astype(int)
    change = np.nonzero(np.diff(k))[0] + 1
    found = []
    for first, last in zip(np.r_[0, change], np.r_[change, len(t)]):
        index = k[first]
        flat = np.nonzero(np.abs(node[first:last] - index) <= FLAT)[0]
        if not len(flat):
            # a record that stops on its way out of the last level ends in a run that never holds
            if last == len(t) and found:
                break
            raise AmpmError(f"step {index} never holds its level on {source}")
        found.append((index, t[first + flat[0]], t[first + flat[-1]]))
    indices = [s[0] for s in found]
    if indices != list(range(len(found))):
        shown = ", ".join(map(str, indices[:8])) + (", ..." if len(indices) > 8 else "")
        raise AmpmError(f"{source} reads {shown}: expected 0, 1, 2, ...")
    return found


def envelope_node(t, vin, f0=2.44e9):
    """A step node found from the input's own envelope, for a raw file that saves none.

    It reads each step's index over the span that held_spans() finds, and halfway to the next index
    (never within FLAT of an integer) over the edge that follows.
    """
    spans = held_spans(t, vin, f0)
    if len(spans) < 2:
        raise AmpmError("the input holds a single level: no sweep of drive steps")
    starts, ends = np.array(spans).T
    gaps = (starts - np.r_[t[0], ends[:-1]]) * f0
    for index, gap in enumerate(gaps):
        if gap > MAX_EDGE_CYCLES:
            raise AmpmError(f"the input changes for {gap:.1f} cycles before step {index}, longer than an "
                            f"edge ({MAX_EDGE_CYCLES:g} at most): a step too short to find may lie there")
    index = np.maximum(np.searchsorted(starts, t, side="right") - 1, 0)
    held = (t >= starts[index]) & (t <= ends[index])
    return np.where(held, index, index + 0.5)


def held_spans(t, v, f0=2.44e9):
    """(start, end) of each span over which v holds one carrier level, in time order.

    Two or more whole cycles in a row with equal phasors (to HOLD) make a level. The sine fitted over
    the level's inner cycles is then followed point by point, either way, as far as v matches it to
    HOLD of its amplitude.
    """
    period = 1 / f0
    count = int((t[-1] - t[0]) / period)
    if count < 2:
        raise AmpmError(f"the record holds {count} carrier cycles: no sweep of drive steps")
    density = (len(t) - 1) / ((t[-1] - t[0]) * f0)
    if density < MIN_POINTS_PER_CYCLE:
        raise AmpmError(f"the input has {density:.1f} time points per cycle: "
                        f"fewer than {MIN_POINTS_PER_CYCLE} to find the steps")
    starts = t[0] + period * np.arange(count)
    phasors = []
    for start in starts:
        tw, vw, weight = _segment(t, v, start, start + period)
        phasors.append(fit(tw, vw, f0, weight)[1])
    phasors = np.array(phasors)
    if np.abs(phasors).max() <= NO_CARRIER * np.abs(v).max():
        raise AmpmError(f"the input has no carrier at {f0:g} Hz: no sweep of drive steps")
    same = np.abs(np.diff(phasors)) <= HOLD * np.abs(phasors[:-1])
    marks = np.diff(np.r_[0, same.astype(int), 0])
    runs = zip(np.nonzero(marks == 1)[0], np.nonzero(marks == -1)[0])  # cycles first to last, inclusive
    spans = [_follow(t, v, f0, starts[0], first, last) for first, last in runs]
    if not spans:
        raise AmpmError("the input holds no level for two cycles: no sweep of drive steps "
                        "(is --f0 the carrier?)")
    return spans


def _follow(t, v, f0, origin, first, last):
    """(start, end) of the level over cycles first to last, as far as v matches its sine."""
    period = 1 / f0
    # an edge may graze the run's end cycles, so the sine is fitted without them
    inner = (first + 1, last) if last - first >= 2 else (first, last + 1)
    ta, tb = origin + period * np.array(inner)
    tw, vw, weight = _segment(t, v, ta, tb)
    coef = _coefficients(tw, vw, f0, weight)
    lo, hi = np.searchsorted(t, [origin + (first - 1) * period, origin + (last + 2) * period])
    near, basis = t[lo:hi], _basis(t[lo:hi], f0)
    amplitude = np.hypot(coef[1], coef[2])
    off = np.abs(v[lo:hi] - basis @ coef) > HOLD * amplitude
    inside = np.nonzero((near >= ta) & (near <= tb))[0]
    before = np.nonzero(off[:inside[0]])[0]
    after = np.nonzero(off[inside[-1]:])[0]
    first_held = before[-1] + 1 if len(before) else 0
    last_held = inside[-1] + after[0] - 1 if len(after) else len(near) - 1
    # near a zero crossing of the carrier an edge has barely begun to show, so the span starts and
    # ends at points where the carrier is at least a quarter of its amplitude
    telling = np.abs(basis[:, 1:3] @ coef[1:3]) >= amplitude / 4
    counted = first_held + np.nonzero(telling[first_held:last_held + 1])[0]
    return near[counted[0]], near[counted[-1]]


def _segment(t, v, ta, tb):
    """window() on a long record, cut down by bisection first."""
    lo, hi = np.searchsorted(t, ta, side="left"), np.searchsorted(t, tb, side="right")
    return window(t[lo:hi], v[lo:hi], ta, tb)


def window(t, v, ta, tb):
    """The time points in [ta, tb], their values, and the time each stands for (its share of [ta, tb])."""
    inside = (t >= ta) & (t <= tb)
    tw = t[inside]
    edges = np.r_[ta, (tw[1:] + tw[:-1]) / 2, tb]
    return tw, v[inside], np.diff(edges)


def fit(t, v, f0, weight=None):
    """dc, V1, V2 with v(t) = dc + Re(V1 exp(j w t)) + Re(V2 exp(j 2 w t)) + ..., w = 2 pi f0.

    Least squares on the given time points to dc and harmonics 1 to HARMONICS; the third and higher
    are fitted only so that they don't leak into the first two on uneven points, and are not reported.
    Weighted by the time each point stands for, the sum approaches the integral over the window, so
    that over whole cycles the fit becomes the Fourier projection for harmonics above those fitted too.
    """
    dc, a1, b1, a2, b2 = _coefficients(t, v, f0, weight)[:5]
    # a cos(wt) + b sin(wt) = Re((a - j b) exp(j w t))
    return dc, a1 - 1j * b1, a2 - 1j * b2


def _coefficients(t, v, f0, weight=None):
    root = np.sqrt(np.ones_like(t) if weight is None else weight)
    coef, *_ = np.linalg.lstsq(_basis(t, f0) * root[:, None], v * root, rcond=None)
    return coef


def _basis(t, f0):
    """Columns 1, cos(w t), sin(w t), cos(2 w t), sin(2 w t), ... up to HARMONICS."""
    w = 2 * np.pi * f0
    columns = [np.ones_like(t)]
    for k in range(1, HARMONICS + 1):
        columns += [np.cos(k * w * t), np.sin(k * w * t)]
    return np.column_stack(columns)


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def measure(t, vin, vout, ta, tb, f0, rsource, rload):
    """(pin_dbm, pout_dbm, gain_db, phase_deg, hd2_dbc) of one window [ta, tb]."""
    tw, vinw, weight = window(t, vin, ta, tb)
    _, vin1, _ = fit(tw, vinw, f0, weight)
    _, voutw, _ = window(t, vout, ta, tb)
    _, vout1, vout2 = fit(tw, voutw, f0, weight)
    if vin1 == 0 or vout1 == 0:
        side = "input" if vin1 == 0 else "output"
        raise AmpmError(f"no carrier at the {side} in the window ending at {tb:.4g} s")
    pin = dbm(abs(vin1) ** 2 / (8 * rsource))
    pout = dbm(abs(vout1) ** 2 / (2 * rload))
    phase = np.degrees(np.angle(vout1 / vin1))
    hd2 = 20 * np.log10(max(abs(vout2), 1e-15 * abs(vout1)) / abs(vout1))
    return pin, pout, pout - pin, phase, hd2


def sweep(t, vin, vout, node, f0=2.44e9, rsource=100.0, rload=50.0, cycles=4, settle_gap=SETTLE_GAP,
          source="the step node"):
    """Per step (pin_dbm, pout_dbm, gain_db, phase_deg, hd2_dbc) as rows of an array, phase unwrapped.

    Each step's values come from its last window of `cycles` carrier cycles, which ends at the step's
    end. An earlier window, ending settle_gap seconds before the last one starts, must agree with it
    within SETTLE_DB and SETTLE_DEG.
    """
    if np.any(np.diff(t) < 0):
        raise AmpmError("time does not increase from point to point (garbled raw file)")
    span = cycles / f0
    apart = f", {settle_gap * 1e9:g} ns apart" if settle_gap else ""
    rows, short, unsettled = [], [], []
    for index, start, end in steps(t, node, source):
        if end - 2 * span - settle_gap < start:
            short.append((index, (end - start) * f0))
            continue
        earlier = end - 2 * span - settle_gap
        n = (np.count_nonzero((t > earlier) & (t < earlier + span))
             + np.count_nonzero((t > end - span) & (t < end)))
        if n < 2 * cycles * MIN_POINTS_PER_CYCLE:
            raise AmpmError(f"step {index} has {n / (2 * cycles):.1f} time points per cycle: "
                            f"fewer than {MIN_POINTS_PER_CYCLE}")
        before = measure(t, vin, vout, earlier, earlier + span, f0, rsource, rload)
        last = measure(t, vin, vout, end - span, end, f0, rsource, rload)
        dgain = last[2] - before[2]
        dphase = (last[3] - before[3] + 180) % 360 - 180
        if abs(dgain) > SETTLE_DB or abs(dphase) > SETTLE_DEG:
            unsettled.append((index, dgain, dphase))
        rows.append(last)

    # every step that fails is named, so that one run shows what a longer hold or a shorter gap must fix
    problems = []
    if short:
        (index, held), others = short[0], _listed(short[1:])
        problems.append(f"step {index} holds {held:.1f} cycles: too short for two windows of {cycles} cycles"
                        f"{apart}" + (f" (so do steps {others})" if others else ""))
    if unsettled:
        (index, dgain, dphase), others = unsettled[0], _listed(unsettled[1:])
        windows = f"two windows{apart}," if apart else "two windows"
        problems.append(f"step {index} is unsettled: its last {windows} differ by {dgain:+.3f} dB and "
                        f"{dphase:+.3f} deg (limits {SETTLE_DB} dB, {SETTLE_DEG} deg)"
                        + (f" (so are steps {others})" if others else ""))
    if problems:
        raise AmpmError("; ".join(problems) + ("; hold them longer" if len(short) + len(unsettled) > 1
                                               else "; hold it longer"))
    rows = np.array(rows)
    if len(rows) < 2:
        raise AmpmError(f"{len(rows)} drive step found: a sweep needs at least two")
    rows[:, 3] = np.degrees(np.unwrap(np.radians(rows[:, 3])))
    return rows


def phasors(t, v, node, f0=2.44e9, cycles=4):
    """Carrier phasor V1 of v in the last window of each step, as sweep() reads --in and --out."""
    found = []
    for _, _, end in steps(t, node):
        tw, vw, weight = window(t, v, end - cycles / f0, end)
        found.append(fit(tw, vw, f0, weight)[1])
    return np.array(found)


def _listed(failures):
    """Step indices of (index, ...) tuples, with runs of three or more written as first to last."""
    indices = [f[0] for f in failures]
    runs, first = [], 0
    for k in range(1, len(indices) + 1):
        if k == len(indices) or indices[k] != indices[k - 1] + 1:
            run = indices[first:k]
            runs.append(f"{run[0]} to {run[-1]}" if len(run) >= 3 else ", ".join(map(str, run)))
            first = k
    return ", ".join(runs)


def probe(t, v, node, f0=2.44e9, cycles=4):
    """Fundamental amplitude |V1| of v in the last window of each step (a swing inside the circuit)."""
    return np.abs(phasors(t, v, node, f0, cycles))


def figures(rows, probes=None):
    """gain_db, op1db_dbm, ampm_deg, hd2_dbc from the per-step rows of sweep(), and each probe's
    amplitude (one a step, from probe()) at op1db, under the probe's name."""
    gain, phase, hd2 = rows[:, 2], rows[:, 3], rows[:, 4]
    op1db, lo, hi, at = ampm_range(rows)
    _, drift = drift_peak(rows)
    result = {"gain_db": gain[0], "op1db_dbm": op1db, "ampm_deg": abs(drift), "hd2_dbc": at(hi, hd2)}
    # each probed swing at op1db, interpolated like the figures above
    result.update({name: at(op1db, amplitude) for name, amplitude in (probes or {}).items()})
    return result


def ampm_range(rows):
    """(op1db, lo, hi, at): the AM-PM range lo to hi in output power, and at(x, y), which reads a
    per-step quantity y at output power x, interpolated over the steps up to compression."""
    pout = rows[:, 1]
    if pout[0] > AMPM_FROM_DBM:
        raise AmpmError(f"the sweep starts too high: the first step's output is {pout[0]:.2f} dBm, "
                        f"above {AMPM_FROM_DBM:g} dBm")
    i, f = compression_point(rows)
    op1db = pout[i - 1] + f * (pout[i] - pout[i - 1])
    lo, hi = AMPM_FROM_DBM, op1db - 3.0
    if hi <= lo:
        raise AmpmError(f"op1db - 3 dB = {hi:.2f} dBm is not above {lo:g} dBm: no AM-PM range")
    below = slice(0, i + 1)  # the steps up to compression, where pout rises
    return op1db, lo, hi, lambda x, y: np.interp(x, pout[below], y[below])


def drift_peak(rows):
    """(step, deg): the step inside the AM-PM range whose phase drifts furthest from its value at lo,
    or None for the range's end (op1db - 3 dB), and the signed drift there."""
    pout, phase = rows[:, 1], rows[:, 3]
    _, lo, hi, at = ampm_range(rows)
    inside = np.nonzero((pout > lo) & (pout < hi))[0]
    drift = np.r_[at(hi, phase), phase[inside]] - at(lo, phase)
    k = np.argmax(np.abs(drift))
    return (None if k == 0 else inside[k - 1]), drift[k]


def stage_terms(chain):
    """{term: phase in degrees, one a step, unwrapped} along a signal path.

    chain lists (name, [V1 a step, ...]) from the path's input to its output, each entry with one
    phasor array or one per branch; the first entry is the reference and has no term. Each term is
    the phase of a stage's voltage against the one before it on the same branch, named after the
    stage, with _a, _b, ... where this stage or the one before is split. Along every branch the
    terms add up to the phase of the output against the input.
    """
    return {label: np.degrees(np.unwrap(np.angle(ratio))) for label, ratio in _stage_ratios(chain).items()}


def stage_gains(chain):
    """{term: voltage gain in dB, one a step} along a signal path, named as stage_terms() names them.

    Along every branch the terms add up to the gain of the output against the input.
    """
    return {label: 20 * np.log10(np.abs(ratio)) for label, ratio in _stage_ratios(chain).items()}


def _stage_ratios(chain):
    """{term: phasor of a stage against the one before it on the same branch, one a step}."""
    widths = {len(branches) for _, branches in chain if len(branches) > 1}
    if len(widths) > 1:
        raise AmpmError(f"split stages have {' and '.join(map(str, sorted(widths)))} branches: "
                        "every split must have as many")
    ratios = {}
    for (_, before), (name, after) in zip(chain, chain[1:]):
        count = max(len(before), len(after))
        for b in range(count):
            label = f"{name}_{chr(ord('a') + b)}" if count > 1 else name
            ratios[label] = after[min(b, len(after) - 1)] / before[min(b, len(before) - 1)]
    return ratios


def budget(rows, terms):
    """Each term's signed change from lo (-20 dBm output) to op1db - 3 dB and to the peak drift.

    Gives budget_<term>_deg and ampm_signed_deg at op1db - 3 dB, then budget_<term>_peak_deg,
    ampm_signed_peak_deg and ampm_peak_pout_dbm at the step that sets ampm_deg.
    """
    result, peak = _changes(rows, terms, "deg", "ampm_signed", rows[:, 3])
    result["ampm_peak_pout_dbm"] = peak(rows[:, 1])
    return result


def gain_budget(rows, gains):
    """Each stage's gain change from lo (-20 dBm output) to op1db - 3 dB and to the step of peak
    drift, read at the same points as budget().

    Gives budget_<term>_gain_db and gain_change_db (the rows' own gain change, which the terms of
    every branch add up to), then budget_<term>_peak_gain_db and gain_change_peak_db.
    """
    return _changes(rows, gains, "gain_db", "gain_change", rows[:, 2], total_unit="db")[0]


def _changes(rows, terms, unit, total_name, total, total_unit=None):
    """({budget_<term><suffix>_<unit>: change, <total_name><suffix>_<total_unit>: change}, peak): each
    term's and the total's change from lo (-20 dBm output) to op1db - 3 dB (suffix "") and to the step
    of peak drift (suffix _peak), with peak the reader of that step."""
    _, lo, hi, at = ampm_range(rows)
    step, _ = drift_peak(rows)
    end = lambda y: at(hi, y)
    peak = end if step is None else (lambda y: y[step])
    result = {}
    for read, suffix in ((end, ""), (peak, "_peak")):
        for name, term in terms.items():
            result[f"budget_{name}{suffix}_{unit}"] = read(term) - at(lo, term)
        result[f"{total_name}{suffix}_{total_unit or unit}"] = read(total) - at(lo, total)
    return result, peak


def terms_at(rows, terms, pout_dbm):
    """Each term's signed change from lo (-20 dBm output) to the output power pout_dbm, read as
    budget() reads, with "total" the phase change of the rows themselves (the terms' sum).

    Another sweep's budget is read at the same output power this way (the model's at the
    transistors' P1dB - 3 dB). pout_dbm must lie between lo and the output power of the first step
    past 1 dB compression, where the output still rises.
    """
    pout, phase = rows[:, 1], rows[:, 3]
    i, _ = compression_point(rows)
    lo = AMPM_FROM_DBM
    if pout[0] > lo:
        raise AmpmError(f"the sweep starts too high: the first step's output is {pout[0]:.2f} dBm, "
                        f"above {lo:g} dBm")
    if not lo <= pout_dbm <= pout[i]:
        raise AmpmError(f"{pout_dbm:.2f} dBm output is outside the sweep's {lo:g} to {pout[i]:.2f} dBm, "
                        "where its output rises")
    at = lambda x, y: np.interp(x, pout[:i + 1], y[:i + 1])
    result = {name: at(pout_dbm, term) - at(lo, term) for name, term in terms.items()}
    result["total"] = at(pout_dbm, phase) - at(lo, phase)
    return result


def chain(t, vin, vout, node, stages, f0=2.44e9, cycles=4):
    """stage_terms() of the path from vin through `stages` ([(name, [voltage of each branch])]) to
    vout, each voltage's phasor read at every step as sweep() reads --in and --out."""
    return stage_terms(path_phasors(t, vin, vout, node, stages, f0, cycles))


def path_phasors(t, vin, vout, node, stages, f0=2.44e9, cycles=4):
    """The path that stage_terms() and stage_gains() take: (name, [V1 a step of each branch]) from
    vin through `stages` to vout."""
    read = lambda v: phasors(t, v, node, f0, cycles)
    path = [("in", [read(vin)])] + [(name, [read(v) for v in branches]) for name, branches in stages]
    return path + [("output", [read(vout)])]


# the driver's budget nodes, as the sweep bench's post line gives them (--stage)
DRIVER_STAGES = [
    ("input", ["xdut.xin.dp,xdut.xin.dn"]),
    ("gate", ["xdut.gpa,xdut.gna", "xdut.gpb,xdut.gnb"]),
    ("x", ["xdut.xcore.xpa,xdut.xcore.xna", "xdut.xcore.xpb,xdut.xcore.xnb"]),
    ("y", ["xdut.xcore.yp,xdut.xcore.yn"]),
    ("drain", ["xdut.dp,xdut.dn"]),
]


def driver_terms(vectors, node, f0=2.44e9, cycles=4):
    """The driver's stage terms (DRIVER_STAGES) from the raw vectors of a sweep of it."""
    stages = [(name, [_stage_voltage(vectors, name, b, spec) for b, spec in enumerate(specs)])
              for name, specs in DRIVER_STAGES]
    return chain(vectors["time"], voltage(vectors, "sp,sn"), voltage(vectors, "out"), node, stages, f0, cycles)


def compression_point(rows):
    """(i, f): 1 dB compression lies the fraction f of the way from step i - 1 to step i."""
    pout, gain = rows[:, 1], rows[:, 2]
    compression = gain[0] - gain
    past = np.nonzero(compression >= 1.0)[0]
    if not len(past):
        raise AmpmError(f"the sweep never reaches 1 dB compression (at most {compression.max():.2f} dB, "
                        f"at {pout[np.argmax(compression)]:.2f} dBm output)")
    i = past[0]
    if np.any(np.diff(pout[:i + 1]) <= 0):
        raise AmpmError("the output power does not rise from step to step below 1 dB compression")
    return i, (1.0 - compression[i - 1]) / (compression[i] - compression[i - 1])


def overdrive_step(rows, past=OVERDRIVE_DB):
    """(index, dB) of the first step whose available input power is at least `past` dB above the
    input P1dB, and how far above it that step is."""
    pin = rows[:, 0]
    i, f = compression_point(rows)
    ip1db = pin[i - 1] + f * (pin[i] - pin[i - 1])
    beyond = np.nonzero(pin >= ip1db + past)[0]
    if not len(beyond):
        raise AmpmError(f"the sweep stops {pin.max() - ip1db:.2f} dB past the input P1dB of {ip1db:.2f} dBm: "
                        f"the peaks need a step {past:g} dB past it")
    return beyond[0], pin[beyond[0]] - ip1db


def peak(t, v, node, index):
    """Largest value of v over step `index`, within the span that steps() gives it (edges left out)."""
    return v[_held(t, node, index)].max()


def _held(t, node, index):
    """The time points of step `index`'s span, edges left out."""
    _, start, end = steps(t, node)[index]
    return (t >= start) & (t <= end)


def sweep_arguments(parser):
    """The options that say how a sweep's raw file is read into step rows (haydrive.evm takes them too)."""
    parser.add_argument("raw", help="ngspice raw file of the sweep transient")
    parser.add_argument("--in", dest="inp", required=True, help="source EMF, P[,N]")
    parser.add_argument("--out", required=True, help="voltage across the load, P[,N]")
    parser.add_argument("--f0", type=float, default=2.44e9, help="carrier in Hz")
    parser.add_argument("--rsource", type=float, default=100.0, help="source resistance in ohms")
    parser.add_argument("--rload", type=float, default=50.0, help="load resistance in ohms")
    parser.add_argument("--step-node", help="node holding the step index (default: step, when saved; "
                                             "without one the steps are found from the input)")
    parser.add_argument("--cycles", type=int, default=4, help="carrier cycles per window")
    parser.add_argument("--settle-gap", type=float, default=SETTLE_GAP * 1e9, metavar="NS",
                        help="time from the end of the earlier settling window to the start of the last "
                             "(ns; default 0, adjacent windows)")


def check_sweep_arguments(parser, args):
    if args.f0 <= 0 or args.rsource <= 0 or args.rload <= 0 or args.cycles < 1:
        parser.error("--f0, --rsource, --rload and --cycles must be positive")
    if args.settle_gap < 0:
        parser.error("--settle-gap must not be negative")


def step_source(vectors, t, vin, step_node=None, f0=2.44e9):
    """(node, what it is) that marks the steps: the step node if given or saved, else the input's
    envelope."""
    if step_node is None and not {"step", "v(step)"} & set(vectors):
        return envelope_node(t, vin, f0), "the input's envelope"
    return _step_node(vectors, step_node or "step"), "the step node"


def main(argv=None):
    summary, _, details = __doc__.partition("\n\n")
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.ampm", description=summary,
                                     epilog=details.partition("\n\n")[2],
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    sweep_arguments(parser)
    parser.add_argument("--probe", action="append", default=[], metavar="NAME=P[,N]",
                        help="also print NAME = the fundamental amplitude of P[,N] at op1db (volts, peak)")
    parser.add_argument("--peak", action="append", default=[], metavar="NAME=P[,N]",
                        help="also print NAME = the largest P[,N] over the first step 6 dB past the input "
                             "P1dB (volts; a NAME given again takes the larger), and overdrive_db")
    parser.add_argument("--stage", action="append", default=[], metavar="NAME=P[,N][/P[,N]...]",
                        help="a node of the phase budget, in order from --in to --out; branches split by /")
    args = parser.parse_args(argv)
    check_sweep_arguments(parser, args)
    try:
        vectors = rawfile.read(args.raw)
        t = vectors["time"]
        vin, vout = voltage(vectors, args.inp), voltage(vectors, args.out)
        node, source = step_source(vectors, t, vin, args.step_node, args.f0)
        stages = [(name, [_stage_voltage(vectors, name, b, spec) for b, spec in enumerate(specs)])
                  for name, specs in _stage_specs(args.stage)]
        rows = sweep(t, vin, vout, node, args.f0, args.rsource, args.rload, args.cycles,
                     args.settle_gap * 1e-9, source)
        probes = {name: probe(t, voltage(vectors, spec), node, args.f0, args.cycles)
                  for name, spec in (_named_spec(text, "probe") for text in args.probe)}
        stresses = [(name, voltage(vectors, spec))
                    for name, spec in (_named_spec(text, "peak") for text in args.peak)]
        # the rows come first, so that a sweep that can't give the figures still shows where it went
        print("step  pin_dBm  pout_dBm  gain_dB  phase_deg  hd2_dBc")
        for index, (pin, pout, gain, phase, hd2) in enumerate(rows):
            print(f"{index:4d} {pin:8.3f} {pout:9.3f} {gain:8.3f} {phase:10.3f} {hd2:8.2f}")
        result = figures(rows, probes)
        if stresses:
            result.update(_peaks(t, node, rows, stresses, taken=set(result)))
        if stages:
            path = path_phasors(t, vin, vout, node, stages, args.f0, args.cycles)
            result.update(budget(rows, stage_terms(path)))
            result.update(gain_budget(rows, stage_gains(path)))
    except (rawfile.RawFileError, AmpmError, OSError) as error:
        print(f"ampm: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


def _peaks(t, node, rows, stresses, taken):
    """{NAME: largest voltage at the overdrive step, ..., "overdrive_db": dB past the input P1dB}."""
    index, past = overdrive_step(rows)
    held = _held(t, node, index)
    peaks = {}
    for name, v in stresses:
        value = v[held].max()
        peaks[name] = max(value, peaks.get(name, value))
    peaks["overdrive_db"] = past
    clash = sorted(taken & set(peaks))
    if clash:
        raise AmpmError(f"peak name {clash[0]!r} is already a figure or a probe")
    return peaks


def _stage_specs(texts):
    """[(name, [spec of each branch])] of the --stage options, checked."""
    found = []
    for text in texts:
        name, _, specs = text.partition("=")
        branches = specs.split("/")
        if not name.isidentifier() or not all(branches):
            raise AmpmError(f"stage {text!r} is not NAME=P[,N][/P[,N]...]")
        if name in ("in", "output") or name in (f[0] for f in found):
            raise AmpmError(f"stage name {name!r} is taken: choose another")
        found.append((name, branches))
    return found


def _stage_voltage(vectors, name, branch, spec):
    try:
        return voltage(vectors, spec)
    except AmpmError as error:
        raise AmpmError(f"stage {name!r}, branch {chr(ord('a') + branch)}: {error}") from None


def _named_spec(text, option):
    name, _, spec = text.partition("=")
    if not name.isidentifier() or not spec:
        raise AmpmError(f"{option} {text!r} is not NAME=P[,N]")
    return name, spec


def _step_node(vectors, name):
    try:
        return _node(vectors, name.lower())
    except AmpmError:
        raise AmpmError(f"step node {name!r} is not in the raw file: save it in the bench, "
                        "or leave out --step-node to find the steps from the input") from None


if __name__ == "__main__":
    sys.exit(main())
