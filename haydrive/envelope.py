"""The modulated-envelope record: AM-PM cycle by cycle over a rising and falling envelope."""
import numpy as np

from haydrive import ampm
from haydrive.record_base import F0, RLOAD, RSOURCE, RecordError, dbm


def cycles(t, vin, vout, f0=F0, rsource=RSOURCE, rload=RLOAD):
    """Per whole carrier cycle (time at its middle, pin_dbm, pout_dbm, phase_deg), phase unwrapped."""
    count = int((t[-1] - t[0]) * f0 * (1 + 1e-12))
    if count < 2:
        raise RecordError(f"the record holds {count} carrier cycles")
    edges = t[0] + np.arange(count + 1) / f0
    rows = []
    for a, b in zip(edges[:-1], edges[1:]):
        lo, hi = np.searchsorted(t, a, side="left"), np.searchsorted(t, b, side="right")
        if hi - lo < ampm.MIN_POINTS_PER_CYCLE:
            raise RecordError(f"the cycle at {a:.4g} s has {hi - lo} time points: fewer than "
                              f"{ampm.MIN_POINTS_PER_CYCLE}")
        tw, xw, weight = ampm.window(t[lo:hi], vin[lo:hi], a, b)
        _, ow, _ = ampm.window(t[lo:hi], vout[lo:hi], a, b)
        x1 = ampm.fit(tw, xw, f0, weight)[1]
        y1 = ampm.fit(tw, ow, f0, weight)[1]
        if x1 == 0 or y1 == 0:
            raise RecordError(f"no carrier in the cycle at {a:.4g} s")
        rows.append(((a + b) / 2, dbm(abs(x1) ** 2 / (8 * rsource)), dbm(abs(y1) ** 2 / (2 * rload)),
                     np.angle(y1 / x1)))
    rows = np.array(rows)
    rows[:, 3] = np.degrees(np.unwrap(rows[:, 3]))
    return rows


def envelope_record(rows):
    """AM-PM of a rising and falling envelope, from cycles(): each cycle's phase change against the
    rising envelope's phase at -20 dBm output, and the figures over the cycles from -20 dBm output
    up: each direction's largest change (signed) and the largest difference between them at equal
    input power (signed, rising minus falling), with the input power where it lies."""
    pin, pout, phase = rows[:, 1], rows[:, 2], rows[:, 3]
    apex = int(np.argmax(pin))
    if apex == 0 or apex == len(pin) - 1:
        raise RecordError("the envelope does not rise and fall")
    rising, falling = np.arange(apex + 1), np.arange(apex, len(pin))
    lo = ampm.AMPM_FROM_DBM
    if pout[rising].min() > lo or pout[falling].min() > lo:
        raise RecordError(f"the envelope stays above {lo:g} dBm output in one direction")
    order = rising[np.argsort(pout[rising])]
    change = phase - np.interp(lo, pout[order], phase[order])
    read = pout >= lo
    biggest = lambda part: change[part][np.argmax(np.abs(change[part]))]
    up, down = rising[read[rising]], falling[read[falling]]
    grid = np.linspace(max(pin[up].min(), pin[down].min()), pin[apex], 400)
    by = lambda part: np.interp(grid, pin[part][np.argsort(pin[part])], change[part][np.argsort(pin[part])])
    difference = by(up) - by(down)
    k = int(np.argmax(np.abs(difference)))
    figures = {"top_pin_dbm": pin[apex], "top_pout_dbm": pout[apex], "ampm_rising_deg": biggest(up),
               "ampm_falling_deg": biggest(down), "largest_difference_deg": difference[k],
               "difference_at_pin_dbm": grid[k]}
    direction = np.where(np.arange(len(pin)) <= apex, "rising", "falling")
    return figures, change, direction
