"""Law, range, drift, envelope bandwidth, ripple, loading and device peaks of hd_detect, from the `detect` bench.

    python3 -m haydrive.detect LAW_RAW [--am-bottom RAW --am-top RAW] [--reference=A0,A1,...]
                               [--reference-file FILE] [--write-law FILE]
                               [--peaks RAW --cells CELLS --deck DECK --block PATH]
    python3 -m haydrive.detect --in-driver SWEEP_RAW --reference-file FILE

The law is y = 20 log10(det - detref / 1 V) as a polynomial in x = P / 10, with P the output power
in dBm: y = a0 + a1 x + a2 x^2 + ... (degree 4 by default). It is fitted by least squares on the drive
steps of LAW_RAW up to --law-top, and the power read back through it must lie within 1 dB of the
step's own power. The range is the widest run of adjacent steps that all read back within that, in
dB from its lowest step to its highest. A reference law (the typical corner's) gives the range read
through it and the drift, the power it reads back less the true power over this run's own range.

Each step is read over its last --cycles carrier cycles, and again over as many cycles ending
--settle-gap ns earlier. A step whose two readings differ by more than --settle-db, through the local
slope of the steps, is unsettled and fails the run. Errors exit non-zero with one line on stderr.

With --in-driver, SWEEP_RAW is the whole driver's sweep, with out loaded by 50 ohm: det - detref on
each step held at least --driver-hold ns is read through the reference law, against the output power
at the carrier in the same window, over the steps whose output power lies in the reference's range.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from haydrive import ampm, netlist, rawfile

F0 = 2.44e9
TOLERANCE_DB = 1.0
DRIFT_REACH_DB = 10.0
TONES_MHZ = (2, 6, 10, 16, 24, 32, 40, 50, 64, 80, 100, 130, 170, 250)
HARMONICS = 5
LV_MODELS = re.compile(r"sg13_lv_[np]mos$")


class DetectError(ValueError):
    """A detector run that can't give the figures: the message says why."""


# steps of the law sweep

def read_steps(vectors, cycles=12, settle_gap=10e-9, f0=F0, path="raw file"):
    """Rows (power in dBm, det - detref, the same ending settle_gap earlier, out/emf phasor), one a step."""
    t = vectors["time"]
    try:
        node = ampm.voltage(vectors, "step")
        pav = ampm.voltage(vectors, "pav")
        out = ampm.voltage(vectors, "out")
        emf = ampm.voltage(vectors, "emf")
        detected = ampm.voltage(vectors, "det,detref")
        spans = ampm.steps(t, node)
    except ampm.AmpmError as error:
        raise DetectError(f"{path}: {error}") from None
    length = cycles / f0
    rows = []
    for index, start, end in spans:
        if end - start < 2 * length + settle_gap:
            raise DetectError(f"{path}: step {index} is held {(end - start) * 1e9:.1f} ns, shorter than two "
                              f"windows of {cycles} cycles and the {settle_gap * 1e9:g} ns gap")
        last = _mean(t, detected, end - length, end)
        early = _mean(t, detected, end - 2 * length - settle_gap, end - length - settle_gap)
        power = _mean(t, pav, end - length, end)
        ratio = _phasor(t, out, end - length, end, f0) / _phasor(t, emf, end - length, end, f0)
        rows.append((power, last, early, ratio, start, end))
    if len(rows) < 3:
        raise DetectError(f"{path}: {len(rows)} drive steps: a law needs more")
    powers = np.array([r[0] for r in rows])
    if np.any(np.diff(powers) <= 0):
        raise DetectError(f"{path}: the drive steps do not rise in power")
    return rows


def _segment(t, v, ta, tb):
    lo, hi = np.searchsorted(t, ta, side="left"), np.searchsorted(t, tb, side="right")
    return ampm.window(t[lo:hi], v[lo:hi], ta, tb)


def _mean(t, v, ta, tb):
    tw, vw, weight = _segment(t, v, ta, tb)
    return float(np.sum(vw * weight) / np.sum(weight))


def _phasor(t, v, ta, tb, f0):
    tw, vw, weight = _segment(t, v, ta, tb)
    return ampm.fit(tw, vw, f0, weight)[1]


def settle_check(powers, last, early, limit_db, path="raw file"):
    """Fails the first step whose two windows differ by more than limit_db through the local slope."""
    slope = np.gradient(last, powers)
    for power, a, b, s in zip(powers, last, early, slope):
        if s <= 0:
            raise DetectError(f"{path}: det - detref does not rise with power at {power:+.1f} dBm")
        moved = abs(a - b) / s
        if moved > limit_db:
            raise DetectError(f"{path}: the step at {power:+.1f} dBm is unsettled: its last window reads "
                              f"{moved:.3f} dB off the earlier one (at most {limit_db:g} dB)")


# the law

def fit_law(powers, detected, degree=4, passes=4):
    """Coefficients a0, a1, ... of 20 log10(det - detref) against x = P / 10, on the steps above zero.

    The fit is weighted to least squares in power rather than in dBV: each pass weighs a step by the
    inverse of the last pass's slope there (dBV per dB), so that the steps at the bottom, where the
    pair's offset takes det - detref near zero and its logarithm far down, do not bend the whole law.
    """
    powers, detected = np.asarray(powers, float), np.asarray(detected, float)
    usable = detected > 0
    if usable.sum() < degree + 2:
        raise DetectError(f"{usable.sum()} steps with det above detref: a law of degree {degree} needs "
                          f"{degree + 2}")
    x = powers[usable] / 10
    y = 20 * np.log10(detected[usable])
    weight = np.ones_like(x)
    for _ in range(passes):
        coefficients = np.polynomial.polynomial.polyfit(x, y, degree, w=weight)
        slope = np.polynomial.polynomial.polyval(x, np.polynomial.polynomial.polyder(coefficients)) / 10
        weight = 1 / np.clip(slope, 0.05, None)
    return list(coefficients)


def read_back(coefficients, powers, detected, reach=TOLERANCE_DB, tolerance=TOLERANCE_DB):
    """Power read back through the law for each step (inf where it can't be read), less the step's own.

    The law is inverted over the longest stretch on which it rises, within the steps' span widened by
    reach. A fitted law can turn over near an end of the sweep (a sample whose pair offset bends its
    bottom), so the steps it can't read there count as off and only shorten the range. A reading
    beyond the stretch is more than the tolerance off in any case when reach is the tolerance.
    """
    powers, detected = np.asarray(powers, float), np.asarray(detected, float)
    reach = max(reach, tolerance)
    grid = np.linspace(powers[0] - reach, powers[-1] + reach, 20001)
    law = np.polynomial.polynomial.polyval(grid / 10, coefficients)
    rising = np.diff(law) > 0
    first, last, best = 0, -1, 0
    run_start = None
    for i, up in enumerate(np.r_[rising, False]):
        if up and run_start is None:
            run_start = i
        elif not up and run_start is not None:
            if i - run_start > best:
                first, last, best = run_start, i, i - run_start
            run_start = None
    if best == 0:
        raise DetectError(f"the law does not rise anywhere over {grid[0]:+.1f} to {grid[-1]:+.1f} dBm")
    grid, law = grid[first:last + 1], law[first:last + 1]
    error = np.full(len(powers), np.inf)
    positive = detected > 0
    level = 20 * np.log10(np.where(positive, detected, 1.0))
    inside = positive & (level >= law[0]) & (level <= law[-1]) & (powers >= grid[0]) & (powers <= grid[-1])
    error[inside] = np.interp(level[inside], law, grid) - powers[inside]
    return error


def widest_span(powers, error, tolerance=TOLERANCE_DB):
    """(span in dB, lowest power, highest power) of the widest run of adjacent steps within the
    tolerance; the lower run wins a tie. (0, nan, nan) when no step reads back within it."""
    best = (0.0, math.nan, math.nan)
    first = None
    for i, good in enumerate(np.abs(error) <= tolerance):
        if good and first is None:
            first = i
        if first is not None and (not good or i == len(error) - 1):
            last = i if good else i - 1
            span = powers[last] - powers[first]
            if span > best[0] or math.isnan(best[1]):
                best = (float(span), float(powers[first]), float(powers[last]))
            first = None
    return best


def worst(values):
    """The value of largest magnitude; the first one wins a tie."""
    values = list(values)
    if not values:
        raise DetectError("no value to take the worst of")
    return max(values, key=abs)


def load_reference(coefficients=None, path=None):
    if coefficients:
        try:
            found = [float(c) for c in coefficients.split(",")]
        except ValueError:
            raise DetectError(f"reference {coefficients!r} is not a list of numbers a0,a1,...") from None
    else:
        try:
            found = json.loads(Path(path).read_text())["coefficients"]
        except OSError as error:
            raise DetectError(f"{path}: can't read the reference law ({error.strerror})") from None
        except (ValueError, KeyError, TypeError):
            raise DetectError(f"{path}: no coefficients in the reference law file") from None
    if len(found) < 2 or not all(math.isfinite(c) for c in found):
        raise DetectError("the reference law needs two or more finite coefficients")
    return found


# envelope response

def envelope_bandwidth(vectors, tones_mhz=TONES_MHZ, path="raw file"):
    """(-3 dB frequency in Hz, [(tone in Hz, response against the lowest tone)])."""
    t = vectors["time"]
    try:
        envelope = ampm.voltage(vectors, "env")
        detected = ampm.voltage(vectors, "det,detref")
    except ampm.AmpmError as error:
        raise DetectError(f"{path}: {error}") from None
    tones = np.array(sorted(tones_mhz), float) * 1e6
    period = 1 / (math.gcd(*[int(round(f)) for f in tones]))
    if t[-1] - t[0] < period:
        raise DetectError(f"{path}: {(t[-1] - t[0]) * 1e9:.0f} ns of record, shorter than the tones' "
                          f"common period of {period * 1e9:.0f} ns")
    grid = np.linspace(t[-1] - period, t[-1], 16384, endpoint=False)
    # a slope beside the tones takes up what the detector still settles over the window
    columns = [np.ones_like(grid), (grid - grid.mean()) / period]
    for f in tones:
        columns += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    basis = np.column_stack(columns)

    def amplitudes(v):
        coef, *_ = np.linalg.lstsq(basis, np.interp(grid, t, v), rcond=None)
        return coef[2::2] - 1j * coef[3::2]

    drive, answer = amplitudes(envelope), amplitudes(detected)
    for f, d in zip(tones, drive):
        if abs(d) < 1e-6:
            raise DetectError(f"{path}: the envelope has no tone at {f / 1e6:g} MHz")
    response = list(np.abs(answer / drive))
    relative = np.array(response) / response[0]
    level = 20 * np.log10(np.maximum(relative, 1e-12))
    below = np.nonzero(level < -10 * math.log10(2))[0]
    if not len(below) or below[0] == 0:
        raise DetectError(f"{path}: the envelope response has no -3 dB point between "
                          f"{tones[0] / 1e6:g} and {tones[-1] / 1e6:g} MHz")
    k = below[0]
    f3 = math.exp(np.interp(-10 * math.log10(2), [level[k], level[k - 1]],
                            [math.log(tones[k]), math.log(tones[k - 1])]))
    return f3, list(zip(tones, relative))


# carrier ripple

def carrier_ripple(t, v, ta, tb, f0=F0, harmonics=HARMONICS):
    """Peak-to-peak over a carrier period of the carrier and its harmonics in v over [ta, tb]."""
    tw, vw, weight = _segment(t, v, ta, tb)
    w = 2 * np.pi * f0
    columns = [np.ones_like(tw)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * w * tw), np.sin(k * w * tw)]
    root = np.sqrt(weight)
    coef, *_ = np.linalg.lstsq(np.column_stack(columns) * root[:, None], vw * root, rcond=None)
    phase = np.linspace(0, 2 * np.pi, 721)
    wave = sum(coef[2 * k - 1] * np.cos(k * phase) + coef[2 * k] * np.sin(k * phase)
               for k in range(1, harmonics + 1))
    return float(wave.max() - wave.min())


# device peaks

def lv_devices(cells, subckt):
    """(ports, [(instance, drain, gate, source)]) of the lv MOS in one .subckt of a netlist."""
    ports, found = netlist.subckt(cells, subckt, DetectError)
    devices = []
    for name, names in found:
        if not names:
            raise DetectError(f"{cells}: garbled instance line {name!r}")
        if LV_MODELS.search(names[-1]):
            if len(names) != 5:
                raise DetectError(f"{cells}: {name} has {len(names) - 1} terminals, a MOS has four")
            devices.append((name, *names[:3]))
    if not devices:
        raise DetectError(f"{cells}: .subckt {subckt} has no lv MOS")
    return ports, devices


def instance(deck, block):
    """(nets, subckt) of the instance named block in a deck."""
    for words in netlist.cards(deck, DetectError):
        if words[0] == block.lower():
            names = [w for w in words[1:] if "=" not in w]
            return names[:-1], names[-1]
    raise DetectError(f"{deck}: no instance {block}")


def device_peaks(vectors, block, nets, ports, devices):
    """Rows (largest |V|, instance, pair), one a device and pair (vds, vgs, vgd), largest first."""
    if len(nets) != len(ports):
        raise DetectError(f"{block} connects {len(nets)} nets to {len(ports)} ports")
    outside = dict(zip(ports, nets))

    def node(name):
        try:
            return ampm.voltage(vectors, outside.get(name, f"{block}.{name}"))
        except ampm.AmpmError as error:
            raise DetectError(f"{block}: {error}") from None

    rows = []
    for name, drain, gate, source in devices:
        d, g, s = node(drain), node(gate), node(source)
        for pair, value in (("vds", d - s), ("vgs", g - s), ("vgd", g - d)):
            rows.append((float(np.max(np.abs(value))), name, pair))
    return sorted(rows, key=lambda row: -row[0])


# the detector in the whole driver

def driver_readings(vectors, reference, low_dbm, high_dbm, hold=35e-9, cycles=12, f0=F0, path="raw file"):
    """Rows (output power in dBm, power read through the reference law less it), one a step held at
    least hold whose output power lies from low_dbm to high_dbm."""
    t = vectors["time"]
    try:
        spans = ampm.steps(t, ampm.voltage(vectors, "step"))
        out = ampm.voltage(vectors, "out")
        detected = ampm.voltage(vectors, "det,detref")
    except ampm.AmpmError as error:
        raise DetectError(f"{path}: {error}") from None
    length = cycles / f0
    rows = []
    for index, start, end in spans:
        if end - start < hold:
            continue
        amplitude = abs(_phasor(t, out, end - length, end, f0))
        power = 10 * math.log10(amplitude ** 2 / (2 * 50) * 1e3)
        if not low_dbm <= power <= high_dbm:
            continue
        level = _mean(t, detected, end - length, end)
        error = read_back(reference, np.array([power]), np.array([level]), reach=DRIFT_REACH_DB)[0]
        rows.append((power, error))
    if not rows:
        raise DetectError(f"{path}: no step held {hold * 1e9:g} ns with its output power from "
                          f"{low_dbm:+.1f} to {high_dbm:+.1f} dBm")
    return rows


def in_driver(args):
    vectors = rawfile.read(args.raw)
    try:
        found = json.loads(Path(args.reference_file).read_text())
        low, high = found["range_dbm"]
    except OSError as error:
        raise DetectError(f"{args.reference_file}: can't read the reference law ({error.strerror})") from None
    except (ValueError, KeyError, TypeError):
        raise DetectError(f"{args.reference_file}: no range_dbm in the reference law file") from None
    reference = load_reference(path=args.reference_file)
    rows = driver_readings(vectors, reference, low, high, args.driver_hold * 1e-9, args.cycles, path=args.raw)
    if not all(math.isfinite(error) for _, error in rows):
        lost = [power for power, error in rows if not math.isfinite(error)][0]
        raise DetectError(f"{args.raw}: at {lost:+.1f} dBm out the reference law reads nothing")
    print("  Pout_dBm  read_through_typ_law_dB")
    for power, error in rows:
        print(f"{power:10.2f} {error:24.3f}")
    print(f"driver_det_err_db = {worst(error for _, error in rows):.4f}")
    print(f"driver_det_steps = {len(rows)}")


# the run

def figures(rows, law, reference=None, ripple_dbm=-15.0, load_top_dbm=10.0, path="raw file"):
    """({name: value} of the law sweep, read-back errors through the own law, through the reference).

    The drift is read through the reference law over this run's own range, within DRIFT_REACH_DB.
    """
    powers = np.array([r[0] for r in rows])
    last = np.array([r[1] for r in rows])
    error = read_back(law, powers, last)
    span, low, high = widest_span(powers, error)
    if span <= 0:
        raise DetectError(f"{path}: no two adjacent steps read back within {TOLERANCE_DB:g} dB: no range")
    result = {"range_db": span, "range_low_dbm": low, "range_high_dbm": high}
    through = None
    if reference is not None:
        through = read_back(reference, powers, last, reach=DRIFT_REACH_DB)
        result["range_typ_law_db"] = widest_span(powers, through)[0]
        own = (powers >= low) & (powers <= high)
        if not np.isfinite(through[own]).all():
            lost = powers[own][~np.isfinite(through[own])][0]
            raise DetectError(f"{path}: at {lost:+.1f} dBm the reference law reads nothing within "
                              f"{DRIFT_REACH_DB:g} dB: no drift")
        result["drift_db"] = worst(through[own])
        result["drift_min_db"] = float(through[own].min())
        result["drift_max_db"] = float(through[own].max())
    swing = last[powers == high][0] - last[powers == low][0]
    near = np.nonzero(np.abs(powers - ripple_dbm) < 0.05)[0]
    if not len(near):
        raise DetectError(f"{path}: no step at {ripple_dbm:+g} dBm for the ripple")
    result["swing_mv"] = swing * 1e3
    result["ripple_step"] = int(near[0])
    loaded = np.array([r[3] for r in rows if r[0] <= load_top_dbm + 0.05])
    gain = 20 * np.log10(np.abs(loaded))
    phase = np.degrees(np.unwrap(np.angle(loaded)))
    result["load_gain_db"] = float(gain.max() - gain.min())
    result["load_phase_deg"] = float(phase.max() - phase.min())
    return result, error, through


def _arguments():
    summary, _, details = __doc__.partition("\n\n")
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.detect", description=summary,
                                     epilog=details.partition("\n\n")[2],
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("raw", metavar="LAW_RAW", help="the law sweep (detect_law.raw), or with --in-driver the sweep")
    parser.add_argument("--in-driver", action="store_true", help="read the whole driver's sweep through the reference law")
    parser.add_argument("--driver-hold", type=float, default=35.0, metavar="NS",
                        help="shortest step that --in-driver reads (35 ns, five settling constants)")
    parser.add_argument("--am-bottom", metavar="RAW", help="the AM run at the bottom of the range")
    parser.add_argument("--am-top", metavar="RAW", help="the AM run at the top of the range")
    parser.add_argument("--law-top", type=float, default=14.0, metavar="DBM",
                        help="highest step of the law; steps above it are left out (14 dBm)")
    parser.add_argument("--degree", type=int, default=4, help="degree of the law (4)")
    parser.add_argument("--reference", metavar="A0,A1,...", help="the typical corner's law")
    parser.add_argument("--reference-file", metavar="FILE", help="the typical corner's law, as --write-law writes it")
    parser.add_argument("--write-law", metavar="FILE", help="write this run's law as JSON")
    parser.add_argument("--cycles", type=int, default=12, help="carrier cycles a window (12)")
    parser.add_argument("--settle-gap", type=float, default=10.0, metavar="NS",
                        help="time between a step's two windows (10 ns)")
    parser.add_argument("--settle-db", type=float, default=0.05, metavar="DB",
                        help="largest difference between a step's two windows (0.05 dB)")
    parser.add_argument("--ripple-dbm", type=float, default=-15.0, help="step of the ripple (-15 dBm)")
    parser.add_argument("--load-top", type=float, default=10.0, metavar="DBM",
                        help="highest step of the loading figures (10 dBm)")
    parser.add_argument("--peaks", metavar="RAW", help="the overdrive run, every node saved")
    parser.add_argument("--cells", help="netlist holding the detector's .subckt (cells.spice)")
    parser.add_argument("--deck", help="the deck that places it (run.sp)")
    parser.add_argument("--block", default="xdut", help="the detector's instance in the deck (xdut)")
    return parser


def main(argv=None):
    parser = _arguments()
    args = parser.parse_args(argv)
    if args.reference and args.reference_file:
        parser.error("give --reference or --reference-file, not both")
    if args.in_driver:
        if not args.reference_file:
            parser.error("--in-driver needs --reference-file")
        try:
            in_driver(args)
        except (rawfile.RawFileError, DetectError, OSError) as error:
            print(f"detect: {error}", file=sys.stderr)
            return 1
        return 0
    if bool(args.am_bottom) != bool(args.am_top):
        parser.error("--am-bottom and --am-top go together")
    if args.peaks and not (args.cells and args.deck):
        parser.error("--peaks needs --cells and --deck")
    if args.degree < 1 or args.cycles < 1 or args.settle_gap < 0 or args.settle_db <= 0:
        parser.error("--degree and --cycles must be positive, --settle-gap not negative, --settle-db positive")
    try:
        vectors = rawfile.read(args.raw)
        rows = [r for r in read_steps(vectors, args.cycles, args.settle_gap * 1e-9, path=args.raw)
                if r[0] <= args.law_top + 0.05]
        powers = np.array([r[0] for r in rows])
        last = np.array([r[1] for r in rows])
        settle_check(powers, last, np.array([r[2] for r in rows]), args.settle_db, args.raw)
        law = fit_law(powers, last, args.degree)
        reference = None
        if args.reference or args.reference_file:
            reference = load_reference(args.reference, args.reference_file)
        result, error, through = figures(rows, law, reference, args.ripple_dbm, args.load_top, args.raw)
        step = rows[result.pop("ripple_step")]
        t = vectors["time"]
        length = args.cycles / F0
        ripple = carrier_ripple(t, ampm.voltage(vectors, "det,detref"), step[5] - length, step[5])
        result["ripple_pct"] = 100 * ripple / (result["swing_mv"] * 1e-3)
        if args.am_bottom:
            for name, path in (("bw_bottom_mhz", args.am_bottom), ("bw_top_mhz", args.am_top)):
                result[name] = envelope_bandwidth(rawfile.read(path), path=path)[0] / 1e6
        peaks = None
        if args.peaks:
            ports, devices = lv_devices(args.cells, instance(args.deck, args.block)[1])
            nets, _ = instance(args.deck, args.block)
            peaks = device_peaks(rawfile.read(args.peaks), args.block, nets, ports, devices)
            result["lv_peak_v"] = peaks[0][0]
        if args.write_law:
            Path(args.write_law).write_text(json.dumps({
                "law": "20 log10(det - detref) in dBV = a0 + a1 x + ..., x = P / 10, P in dBm",
                "coefficients": law, "range_dbm": [result["range_low_dbm"], result["range_high_dbm"]]}, indent=1))
    except (rawfile.RawFileError, DetectError, OSError) as error:
        print(f"detect: {error}", file=sys.stderr)
        return 1
    except ampm.AmpmError as error:
        print(f"detect: {args.raw}: {error}", file=sys.stderr)
        return 1
    print("  P_dBm  det-detref_mV  read_back_dB" + ("  typ_law_dB" if through is not None else ""))
    for k, (power, value) in enumerate(zip(powers, last)):
        line = f"{power:7.2f} {value * 1e3:14.4f} {error[k]:13.3f}"
        print(line + (f" {through[k]:11.3f}" if through is not None else ""))
    print("law: " + ",".join(f"{c:.9g}" for c in law) + "  (a0,a1,... of 20 log10(det - detref) against P/10)")
    if peaks:
        value, name, pair = peaks[0]
        print(f"largest lv voltage: {pair} of {args.block}.{name}, {value:.3f} V")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
