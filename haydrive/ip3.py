"""Output third-order intercept from the `ip3` bench: two equal tones at two levels.

    python3 -m haydrive.ip3 RAW RAW [--in sp,sn] [--out out] [--f1 2.435e9] [--f2 2.445e9]
                            [--rsource 100] [--rload 50] [--periods 1]

Each RAW is the transient of one level, started from the operating point. Its last two windows of
--periods envelope periods (1 / (f2 - f1)) are fitted, by weighted least squares on the simulator's own
time points, to dc and every product m f1 + n f2 up to the third order, and to the fifth-order products
beside the tones. --in is the source EMF behind --rsource, which must hold exactly the two tones, of
equal level; --out is the voltage across --rload. The last window gives the level's values, and the
earlier one must agree with it within 0.02 dB on each output tone and 0.1 dB on each IM3 product.

IM3 at 2f1 - f2 is read against f1 and IM3 at 2f2 - f1 against f2, and each side's intercept is
Pout + (Pout - P_IM3) / 2. Per level, named by its available power a tone (m30 for -30 dBm), it prints
pout_<level>_dbm (the tones' mean in dBm), im3_<level>_dbc (the worse side) and oip3_<level>_dbm (the
lower side's intercept), then oip3_dbm, the lower level's, and im3_slope, the rise of that side's IM3
against its tone from the lower level to the higher (3 in the 3:1 region). Errors exit non-zero with
one line on stderr.
"""
import argparse
import sys

import numpy as np

from haydrive import ampm, rawfile

SETTLE_TONE_DB = 0.02   # largest change of an output tone between the two windows
SETTLE_IM3_DB = 0.1     # largest change of an IM3 product between them
EQUAL_INPUT_DB = 0.1    # the source's two tones must agree to this
INPUT_RESIDUAL = 1e-4   # and hold nothing else: rms residual over the tone amplitude
OUTPUT_TONES_DB = 1.0   # the output tones may differ by this much over 10 MHz
MIN_LEVEL_STEP_DB = 1.0  # two levels at least this far apart give the slope


class Ip3Error(ValueError):
    """A two-tone run that can't give the figures: the message says why."""


def products(f1, f2):
    """{(m, n): frequency} of the fitted products m f1 + n f2: dc, every one up to the third order at
    zero or positive frequency, and IM5 beside the tones."""
    found = {(0, 0): 0.0}
    for m in range(-3, 4):
        for n in range(-3, 4):
            frequency = m * f1 + n * f2
            if 0 < abs(m) + abs(n) <= 3 and frequency > 0:
                found[(m, n)] = frequency
    found[(3, -2)], found[(-2, 3)] = 3 * f1 - 2 * f2, 3 * f2 - 2 * f1
    return found


def fit(t, v, frequencies, weight):
    """{key: phasor V} with v(t) = sum Re(V exp(j 2 pi f t)), by weighted least squares (dc real)."""
    columns, keys = [], []
    for key, f in frequencies.items():
        w = 2 * np.pi * f
        if f == 0:
            columns.append(np.ones_like(t))
        else:
            columns += [np.cos(w * t), np.sin(w * t)]
        keys.append(key)
    root = np.sqrt(weight)
    coef, *_ = np.linalg.lstsq(np.column_stack(columns) * root[:, None], v * root, rcond=None)
    result, k = {}, 0
    for key in keys:
        if frequencies[key] == 0:
            result[key], k = complex(coef[k]), k + 1
        else:
            result[key], k = complex(coef[k], -coef[k + 1]), k + 2
    return result, columns, coef


def window(t, vin, vout, ta, tb, f1, f2, rsource, rload):
    """(pin, pout, pim3) of one window, each (lower side, upper side) in dBm: the available power of
    each source tone, each output tone, and the IM3 beside it (2f1 - f2, 2f2 - f1)."""
    tw, vinw, weight = ampm.window(t, vin, ta, tb)
    _, voutw, _ = ampm.window(t, vout, ta, tb)
    per_cycle = len(tw) / ((tb - ta) * f2)
    if per_cycle < ampm.MIN_POINTS_PER_CYCLE:
        raise Ip3Error(f"the window ending at {tb * 1e9:.1f} ns has {per_cycle:.1f} time points a cycle: "
                       f"fewer than {ampm.MIN_POINTS_PER_CYCLE}")
    tones = {(1, 0): f1, (0, 1): f2}
    source, columns, coef = fit(tw, vinw, tones, weight)
    amplitude = np.array([abs(source[(1, 0)]), abs(source[(0, 1)])])
    if amplitude.min() <= 0:
        raise Ip3Error(f"the source holds no tone at {tones[(1, 0) if amplitude[0] <= 0 else (0, 1)] / 1e9:g} GHz")
    residual = vinw - np.column_stack(columns) @ coef
    rms = np.sqrt(np.sum(weight * residual ** 2) / np.sum(weight))
    if rms > INPUT_RESIDUAL * amplitude.min():
        raise Ip3Error(f"the source holds more than its two tones at {f1 / 1e9:g} and {f2 / 1e9:g} GHz "
                       f"(residual {rms / amplitude.min():.2g} of a tone): a tone is missing or elsewhere")
    pin = ampm.dbm(amplitude ** 2 / (8 * rsource))
    if abs(pin[0] - pin[1]) > EQUAL_INPUT_DB:
        raise Ip3Error(f"the source's tones differ by {abs(pin[0] - pin[1]):.2f} dB: they must be equal")

    output, _, _ = fit(tw, voutw, products(f1, f2), weight)
    power = lambda key: ampm.dbm(max(abs(output[key]), 1e-30) ** 2 / (2 * rload))
    pout = np.array([power((1, 0)), power((0, 1))])
    if abs(pout[0] - pout[1]) > OUTPUT_TONES_DB:
        raise Ip3Error(f"the output tones differ by {abs(pout[0] - pout[1]):.2f} dB, more than "
                       f"{OUTPUT_TONES_DB:g} dB: a tone is missing at the output")
    pim3 = np.array([power((2, -1)), power((-1, 2))])
    return pin, pout, pim3


def level(t, vin, vout, f1, f2, rsource=100.0, rload=50.0, periods=1):
    """(pin, pout, pim3) of one level from its last window, after the settling check."""
    if f1 <= 0 or f2 <= f1:
        raise Ip3Error(f"the tones must satisfy 0 < f1 < f2 (given {f1:g} and {f2:g} Hz)")
    if np.any(np.diff(t) <= 0):
        raise Ip3Error("time does not increase from point to point (garbled raw file)")
    span = periods / (f2 - f1)
    end = t[-1]
    if end - 2 * span < t[0]:
        raise Ip3Error(f"the record is {(end - t[0]) * 1e9:.1f} ns long: too short for two windows of "
                       f"{span * 1e9:g} ns")
    before = window(t, vin, vout, end - 2 * span, end - span, f1, f2, rsource, rload)
    last = window(t, vin, vout, end - span, end, f1, f2, rsource, rload)
    tone_moved = np.abs(last[1] - before[1]).max()
    im3_moved = np.abs(last[2] - before[2]).max()
    if tone_moved > SETTLE_TONE_DB or im3_moved > SETTLE_IM3_DB:
        raise Ip3Error(f"the level at {last[0].mean():.2f} dBm a tone is unsettled: its last two windows "
                       f"differ by {tone_moved:.3f} dB on a tone and {im3_moved:.3f} dB on IM3 (limits "
                       f"{SETTLE_TONE_DB} and {SETTLE_IM3_DB} dB): start the windows later")
    return last


def tag(pin_dbm):
    """m30 for -30 dBm, m27p5 for -27.5 dBm, 3 for +3 dBm."""
    text = f"{round(pin_dbm, 1):g}".replace("-", "m").replace(".", "p")
    return "0" if text == "m0" else text


def figures(levels):
    """The printed figures from two levels' (pin, pout, pim3), in either order."""
    if len(levels) != 2:
        raise Ip3Error(f"{len(levels)} levels given: the slope needs exactly two")
    low, high = sorted(levels, key=lambda x: x[0].mean())
    if high[0].mean() - low[0].mean() < MIN_LEVEL_STEP_DB:
        raise Ip3Error(f"the levels are {high[0].mean() - low[0].mean():.2f} dB apart: at least "
                       f"{MIN_LEVEL_STEP_DB:g} dB are needed for the slope")
    result = {}
    for pin, pout, pim3 in (low, high):
        name = tag(pin.mean())
        if f"pout_{name}_dbm" in result:
            raise Ip3Error(f"two levels are named {name}")
        result[f"pout_{name}_dbm"] = pout.mean()
        result[f"im3_{name}_dbc"] = (pim3 - pout).max()
        result[f"oip3_{name}_dbm"] = intercepts(pout, pim3).min()
    side = int(np.argmin(intercepts(low[1], low[2])))
    result["oip3_dbm"] = intercepts(low[1], low[2])[side]
    result["im3_slope"] = (high[2][side] - low[2][side]) / (high[1][side] - low[1][side])
    return result


def intercepts(pout, pim3):
    return pout + (pout - pim3) / 2


def main(argv=None):
    summary, _, details = __doc__.partition("\n\n")
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.ip3", description=summary,
                                     epilog=details.partition("\n\n")[2],
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("raw", nargs="+", help="ngspice raw file of one level's transient")
    parser.add_argument("--in", dest="inp", default="sp,sn", help="source EMF, P[,N]")
    parser.add_argument("--out", default="out", help="voltage across the load, P[,N]")
    parser.add_argument("--f1", type=float, default=2.435e9, help="lower tone in Hz")
    parser.add_argument("--f2", type=float, default=2.445e9, help="upper tone in Hz")
    parser.add_argument("--rsource", type=float, default=100.0, help="source resistance in ohms")
    parser.add_argument("--rload", type=float, default=50.0, help="load resistance in ohms")
    parser.add_argument("--periods", type=int, default=1, help="envelope periods a window")
    args = parser.parse_args(argv)
    if args.rsource <= 0 or args.rload <= 0 or args.periods < 1:
        parser.error("--rsource, --rload and --periods must be positive")
    try:
        levels = []
        for path in args.raw:
            vectors = rawfile.read(path)
            try:
                found = level(vectors["time"], ampm.voltage(vectors, args.inp), ampm.voltage(vectors, args.out),
                              args.f1, args.f2, args.rsource, args.rload, args.periods)
            except (Ip3Error, ampm.AmpmError) as error:
                raise Ip3Error(f"{path}: {error}") from None
            levels.append(found)
        print("pin_dBm  pout_lower  pout_upper  im3_lower_dBc  im3_upper_dBc  oip3_lower  oip3_upper")
        for pin, pout, pim3 in sorted(levels, key=lambda x: x[0].mean()):
            lower, upper = intercepts(pout, pim3)
            print(f"{pin.mean():7.2f} {pout[0]:11.3f} {pout[1]:11.3f} {pim3[0] - pout[0]:14.2f} "
                  f"{pim3[1] - pout[1]:14.2f} {lower:11.3f} {upper:11.3f}")
        result = figures(levels)
    except (rawfile.RawFileError, Ip3Error, OSError) as error:
        print(f"ip3: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
