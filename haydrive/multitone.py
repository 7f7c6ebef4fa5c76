"""A multitone through the whole driver on transistors, held against the memoryless estimate.

    python3 -m haydrive.multitone drive SWEEP [--sweep-bench NAME]              the bench's --at options
    python3 -m haydrive.multitone read RAW                                      the bench's post
    python3 -m haydrive.multitone compare SWEEP MULTITONE [--sweep-bench NAME]  both, range by range

The `multitone` bench (benches/multitone.sp) drives 16 equal tones at 2.44 GHz + k 1.25 MHz,
k = -8..-1 and 1..8 (20 MHz from the lowest to the highest, the centre empty), with phases from a
fixed seed, so the envelope repeats every 800 ns. The drive is first 20 dB below the test level and
then at it, and the last 800 ns of each level are read (the low window ends 5 ns before the level
changes). Each tone's phasor comes from an FFT of the record resampled onto an even grid of 64 points
a carrier cycle by a cubic spline.

Each output tone at the test level is divided by the driver's small-signal gain at its own frequency,
the ratio of output to source EMF of the same tone at the low level, so that the driver's delay and
its gain's slope over the band are not booked as distortion. The tone EVM is then taken as for the
OFDM frame (haydrive.evm): one least-squares complex gain over the tones, 10 log10 of the error's
power over the reference's. The low level still carries a hundredth of the test level's third-order
distortion (relative to its tones), and that share is taken for gain, so a third-order EVM reads
0.09 dB low. The memoryless estimate is read the same way. The delay is the slope of the
small-signal gain's phase against frequency. A second pair of windows, 40 ns earlier, must give the
same tones to -55 dB (their difference against them), or the read fails.

`drive` reads a `signoff sim` folder of the sweep deck in both ranges (bench `sweep` unless
--sweep-bench names another), finds the average output power at which the memoryless estimate of
the OFDM frame gives -40 dB, and prints the --at options that put the
multitone at that average output power in the memoryless estimate. `compare` applies the memoryless
estimate of each range's sweep to the source tones that the bench measured, at the same drive, and
prints it beside the transistors' tone EVM.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from haydrive import ampm, evm, rawfile

F0 = 2.44e9
SPACING = 1.25e6
OFFSETS = np.r_[np.arange(-8, 0), np.arange(1, 9)]
SEED = 1952
PERIOD = 1 / SPACING
LOW_DB = 20.0               # the reference level below the test level
LOW_END = 895e-9            # end of the low window; the level changes from 900 ns
STOP = 1950e-9              # end of the record and of the test-level window
EARLIER = 40e-9             # the settling check's windows start this much earlier
SETTLE_DB = -55.0           # largest difference of the two windows' tones, against the tones
POINTS_PER_CYCLE = 64
MIN_POINTS_PER_CYCLE = 32
ZONE = 100e6                # the output power is summed over f0 +- ZONE
ENVELOPE_POINTS = 2048      # one envelope period of the memoryless estimate
RSOURCE = 100.0
RLOAD = 50.0
TARGET_DB = -40.0


class MultitoneError(ValueError):
    """A record or run folder that can't give the figures: the message says why."""


def phases():
    """The tones' fixed-seed phases in radians, to four decimals as the deck types them."""
    return np.round(np.random.default_rng(SEED).uniform(0, 2 * np.pi, len(OFFSETS)), 4)


def frequencies():
    return F0 + OFFSETS * SPACING


def unit_line():
    """The deck's unit multitone, sum of sin(2 pi f t + phase), as one B-source line."""
    terms = [f"sin(2*pi*{f / 1e6:.3f}e6*time+{phase:.4f})" for f, phase in zip(frequencies(), phases())]
    lines = ["bmt mt 0 v = " + " + ".join(terms[:2])]
    lines += ["+ + " + " + ".join(terms[k:k + 2]) for k in range(2, len(terms), 2)]
    return "\n".join(lines)


def envelope(tones, points=ENVELOPE_POINTS):
    """Samples of one period of the complex envelope of source-EMF tone phasors (volts, peak), in
    sqrt(mW) of available power: a lone tone of phasor X gives |X|^2 / (8 Rs) W."""
    t = np.arange(points) * PERIOD / points
    scale = np.sqrt(1e3 / (8 * RSOURCE))
    return scale * np.exp(2j * np.pi * np.outer(t, OFFSETS * SPACING)) @ np.asarray(tones)


def envelope_tones(samples):
    """The tone phasors of one period of envelope samples, in the same units."""
    spectrum = np.fft.fft(samples) / len(samples)
    return spectrum[OFFSETS % len(samples)]


def window_tones(t, v, start, frequencies_hz):
    """Phasors (peak, against time zero) at frequencies_hz of v over [start, start + PERIOD]."""
    stop = start + PERIOD
    if t[0] > start + 1e-15 or t[-1] < stop - 1e-15:
        raise MultitoneError(f"the record spans {t[0] * 1e9:.1f} to {t[-1] * 1e9:.1f} ns, not the window "
                             f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns (truncated?)")
    lo, hi = np.searchsorted(t, start, "left"), np.searchsorted(t, stop, "right")
    density = (hi - lo - 1) / (PERIOD * F0)
    if density < MIN_POINTS_PER_CYCLE:
        raise MultitoneError(f"the window from {start * 1e9:.1f} ns holds {density:.1f} time points a carrier "
                             f"cycle, fewer than {MIN_POINTS_PER_CYCLE}")
    lo, hi = max(lo - 4, 0), min(hi + 4, len(t))
    count = int(round(PERIOD * F0 * POINTS_PER_CYCLE))
    grid = start + np.arange(count) * PERIOD / count
    spectrum = np.fft.rfft(CubicSpline(t[lo:hi], v[lo:hi])(grid)) * 2 / count
    bins = np.asarray(frequencies_hz) * PERIOD
    if np.any(np.abs(bins - np.round(bins)) > 1e-6):
        raise MultitoneError("a frequency read is not a whole number of cycles in the period")
    return spectrum[np.round(bins).astype(int)] * np.exp(-2j * np.pi * np.asarray(frequencies_hz) * start)


def difference_db(first, second):
    """10 log10(sum |first - second|^2 / sum |second|^2)."""
    ratio = np.sum(np.abs(first - second) ** 2) / np.sum(np.abs(second) ** 2)
    return 10 * np.log10(max(ratio, 1e-30))


def read(t, vin, vout):
    """{name: value} of the transistors' multitone, and the source tones at the test level."""
    if np.any(np.diff(t) <= 0):
        raise MultitoneError("time does not increase from point to point (garbled raw file)")
    tones = frequencies()
    zone = np.arange(np.ceil((F0 - ZONE) * PERIOD), np.floor((F0 + ZONE) * PERIOD) + 1) / PERIOD
    found = {}
    for name, end in (("low", LOW_END), ("test", STOP)):
        for shift in (0.0, EARLIER):
            start = end - PERIOD - shift
            source = window_tones(t, vin, start, zone)
            output = window_tones(t, vout, start, zone)
            found[name, shift] = source, output
    at_tones = np.isin(np.round(zone * PERIOD), np.round(tones * PERIOD))
    low_source, low_output = found["low", 0.0]
    test_source, test_output = found["test", 0.0]
    for name, source in (("low", low_source), ("test", test_source)):
        share = np.sum(np.abs(source[at_tones]) ** 2) / np.sum(np.abs(source) ** 2)
        if share < 0.999:
            raise MultitoneError(f"the source at the {name} level holds {100 * share:.2f}% of its power in the "
                                 f"{len(tones)} tones: not this multitone")
    step = 10 * np.log10(np.sum(np.abs(test_source[at_tones]) ** 2) / np.sum(np.abs(low_source[at_tones]) ** 2))
    if abs(step - LOW_DB) > 0.1:
        raise MultitoneError(f"the test level is {step:.2f} dB above the low one, not {LOW_DB:g} dB")

    small = low_output[at_tones] / low_source[at_tones]
    corrected = test_output[at_tones] / small
    result = {
        "mt_pin_dbm": _dbm(np.sum(np.abs(test_source[at_tones]) ** 2) / (8 * RSOURCE)),
        "mt_pout_dbm": _dbm(np.sum(np.abs(test_output) ** 2) / (2 * RLOAD)),
        "mt_small_gain_db": 10 * np.log10(np.mean(np.abs(small) ** 2) * 8 * RSOURCE / (2 * RLOAD)),
        "mt_delay_ns": delay(tones, small) * 1e9,
        "mt_tone_evm_db": evm.evm_db(test_source[at_tones], corrected),
    }
    for name in ("low", "test"):
        source, output = found[name, EARLIER]
        now_source, now_output = found[name, 0.0]
        result[f"mt_settle_{name}_db"] = difference_db(output[at_tones] / source[at_tones],
                                                      now_output[at_tones] / now_source[at_tones])
    unsettled = [name for name in ("low", "test") if result[f"mt_settle_{name}_db"] > SETTLE_DB]
    if unsettled:
        name = unsettled[0]
        raise MultitoneError(f"the {name} level is unsettled: its tones {EARLIER * 1e9:g} ns earlier differ by "
                             f"{result[f'mt_settle_{name}_db']:.1f} dB (at most {SETTLE_DB:g} dB); start it earlier")
    return result, test_source[at_tones]


def delay(frequencies_hz, gain):
    """Group delay (s) of a gain over frequencies: minus the slope of its phase against 2 pi f."""
    phase = np.unwrap(np.angle(gain))
    slope = np.polyfit(2 * np.pi * (np.asarray(frequencies_hz) - F0), phase, 1)[0]
    return -slope


def memoryless(table, tones):
    """(tone EVM in dB, average output power in dBm) of the memoryless estimate driven by the source
    tones (EMF phasors, volts peak), each tone divided by its gain at the low level as read() does."""
    outputs = []
    for scale in (10 ** (-LOW_DB / 20), 1.0):
        samples = envelope(scale * np.asarray(tones))
        outputs.append(samples * table.gain(samples))
    small = envelope_tones(outputs[0]) / envelope_tones(envelope(10 ** (-LOW_DB / 20) * np.asarray(tones)))
    corrected = envelope_tones(outputs[1]) / small
    return evm.evm_db(tones, corrected), _dbm(np.mean(np.abs(outputs[1]) ** 2) * 1e-3)


def drive_dbm(table, pout_dbm):
    """The multitone's total average available power (dBm) at which the memoryless estimate gives an
    average output power of pout_dbm."""
    samples = envelope(np.exp(1j * phases()))
    return evm.drive_for(table, samples, pout_dbm, evm.highest_drive(table, samples))


def _dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def runs(folder, bench):
    """{range_hi: run folder} of a signoff sim folder's runs of the bench, each from its run.sp."""
    found = {}
    for deck in sorted(Path(folder, "spec", bench).glob("*/run.sp")):
        match = re.search(r"^\.param\s+range_hi\s*=\s*(\S+)", deck.read_text(), re.M | re.I)
        if not match:
            raise MultitoneError(f"{deck}: no .param range_hi")
        value = int(float(match[1]))
        if value in found:
            raise MultitoneError(f"{folder}: two runs of {bench} at range_hi={value}")
        found[value] = deck.parent
    if set(found) != {0, 1}:
        raise MultitoneError(f"{folder}: runs of {bench} at range_hi {sorted(found) or 'none'}, not 0 and 1")
    return found


def sweep_table(folder, bench="sweep"):
    """{range_hi: evm.Table} of a sweep bench's run folder."""
    return {value: evm.Table(evm.read_rows(run / "sweep.raw")) for value, run in runs(folder, bench).items()}


def read_raw(path):
    vectors = rawfile.read(path)
    return read(vectors["time"], ampm.voltage(vectors, "sp,sn"), ampm.voltage(vectors, "out"))


def main(argv=None):
    summary, _, details = __doc__.partition("\n\n")
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.multitone", description=summary,
                                     epilog=details.partition("\n\n")[2],
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    drive = commands.add_parser("drive", help="the bench's --at options")
    drive.add_argument("sweep", help="signoff sim folder of the sweep, both ranges")
    commands.add_parser("read", help="the bench's post").add_argument("raw")
    compare = commands.add_parser("compare", help="transistors and memoryless estimate, by range")
    compare.add_argument("sweep", help="signoff sim folder of the sweep, both ranges")
    compare.add_argument("multitone", help="signoff sim folder of the multitone bench, both ranges")
    for command in (drive, compare):
        command.add_argument("--sweep-bench", default="sweep", help="the sweep's bench name (default sweep)")
    args = parser.parse_args(argv)
    try:
        if args.command == "drive":
            options = []
            for value, run in sorted(runs(args.sweep, args.sweep_bench).items(), reverse=True):
                rows = evm.read_rows(run / "sweep.raw")
                target = evm.figures(rows)[0][f"pout_evm{-TARGET_DB:g}_dbm"]
                options.append(f"--at mt_{'hi' if value else 'lo'}_dbm={drive_dbm(evm.Table(rows), target):.3f}")
            print(" ".join(options))
        elif args.command == "read":
            result, _ = read_raw(args.raw)
            for name, value in result.items():
                print(f"{name} = {value:.4f}")
        else:
            print_compare(args.sweep, args.multitone, args.sweep_bench)
    except (rawfile.RawFileError, ampm.AmpmError, evm.EvmError, MultitoneError, OSError) as error:
        print(f"multitone: {error}", file=sys.stderr)
        return 1
    return 0


def print_compare(sweep, multitone, bench="sweep"):
    tables = sweep_table(sweep, bench)
    lines = ["| RANGE | average output, transistors / memoryless (dBm) | tone EVM, transistors (dB) | "
             "memoryless estimate (dB) | small-signal gain (dB) | delay (ns) |", "|---|---|---|---|---|---|"]
    figures = {}
    for value, run in sorted(runs(multitone, "multitone").items(), reverse=True):
        label = "hi" if value else "lo"
        result, tones = read_raw(run / "multitone.raw")
        estimate, pout = memoryless(tables[value], tones)
        lines.append(f"| {label} | {result['mt_pout_dbm']:.2f} / {pout:.2f} | {result['mt_tone_evm_db']:.2f} | "
                     f"{estimate:.2f} | {result['mt_small_gain_db']:.2f} | {result['mt_delay_ns']:.3f} |")
        figures.update({f"{name}_{label}": number for name, number in result.items()})
        figures[f"mt_memoryless_evm_db_{label}"] = estimate
        figures[f"mt_memoryless_pout_dbm_{label}"] = pout
    print("\n".join(lines))
    for name, number in figures.items():
        print(f"{name} = {number:.4f}")


if __name__ == "__main__":
    sys.exit(main())
