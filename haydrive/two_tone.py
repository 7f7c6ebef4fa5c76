"""The two-tone record: the tones and third-order products of a stepped two-tone run."""
import numpy as np

from haydrive import ampm
from haydrive.record_base import F0, RLOAD, RSOURCE, RecordError, dbm

OFFSET = 10e6           # each two-tone tone sits this far from f0
SPAN = 9                # two-tone products are fitted up to f0 + 9 offsets, in four zones
ENVELOPE_FLOOR = 0.1    # envelope points below this share of the peak carry no phase
IM3_SETTLE_DB = 0.1     # two-tone IM3 may move this much between a step's last two periods
IM3_FLOOR_DBC = -60.0   # below it IM3 is not held to IM3_SETTLE_DB


def products():
    """(zone, k) of every product m f0 + k offset that two tones at f0 +- offset make, zones 0 to 3."""
    found = []
    for m in range(4):
        for k in range(-SPAN, SPAN + 1):
            if (k - m) % 2 == 0 and (m > 0 or k >= 0):
                found.append((m, k))
    return found


def tone_fit(t, v, ta, tb, f0=F0, offset=OFFSET):
    """{k: complex amplitude} of the first zone's products f0 + k offset over [ta, tb].

    Over half the beat period the zones of odd and even order are not orthogonal, so every product
    of zones 0 to 3 is fitted together, by least squares weighted as in haydrive.ampm.
    """
    lo, hi = np.searchsorted(t, ta, side="left"), np.searchsorted(t, tb, side="right")
    tw, vw, weight = ampm.window(t[lo:hi], v[lo:hi], ta, tb)
    columns, first = [], {}
    for m, k in products():
        f = m * f0 + k * offset
        if f == 0:
            columns.append(np.ones_like(tw))
            continue
        first[(m, k)] = len(columns)
        columns += [np.cos(2 * np.pi * f * tw), np.sin(2 * np.pi * f * tw)]
    basis = np.column_stack(columns)
    if len(tw) < 2 * basis.shape[1]:
        raise RecordError(f"{len(tw)} time points in [{ta:.4g}, {tb:.4g}] s: too few for the two-tone fit")
    root = np.sqrt(weight)
    coef, *_ = np.linalg.lstsq(basis * root[:, None], vw * root, rcond=None)
    return {k: coef[i] - 1j * coef[i + 1] for (m, k), i in first.items() if m == 1}


def tones(t, vin, vout, ta, tb, f0=F0, offset=OFFSET, rsource=RSOURCE, rload=RLOAD):
    x = tone_fit(t, vin, ta, tb, f0, offset)
    y = tone_fit(t, vout, ta, tb, f0, offset)
    if min(abs(x[-1]), abs(x[1]), abs(y[-1]), abs(y[1])) == 0:
        raise RecordError(f"a tone is missing in the window ending at {tb:.4g} s")
    pin = dbm((abs(x[-1]) ** 2 + abs(x[1]) ** 2) / (8 * rsource))
    pout = dbm((abs(y[-1]) ** 2 + abs(y[1]) ** 2) / (2 * rload))
    floor = lambda a: max(a, 1e-15)
    return {"pin_dbm": pin, "pout_dbm": pout, "gain_db": pout - pin,
            "im3_low_dbc": 20 * np.log10(floor(abs(y[-3])) / abs(y[-1])),
            "im3_high_dbc": 20 * np.log10(floor(abs(y[3])) / abs(y[1])),
            "input": x, "output": y}


def two_tone(t, vin, vout, node, f0=F0, offset=OFFSET, rsource=RSOURCE, rload=RLOAD):
    """Per drive step the tones() of its last envelope period, which must agree with the period before."""
    period = 1 / (2 * offset)
    found = []
    for index, start, end in ampm.steps(t, node):
        if end - 2 * period < start:
            raise RecordError(f"two-tone step {index} holds {(end - start) / period:.2f} envelope periods: "
                              "too short for two")
        before = tones(t, vin, vout, end - 2 * period, end - period, f0, offset, rsource, rload)
        last = tones(t, vin, vout, end - period, end, f0, offset, rsource, rload)
        for k in (-1, 1):
            moved = (last["output"][k] / last["input"][k]) / (before["output"][k] / before["input"][k])
            db, deg = 20 * np.log10(abs(moved)), np.degrees(np.angle(moved))
            if abs(db) > ampm.SETTLE_DB or abs(deg) > ampm.SETTLE_DEG:
                raise RecordError(f"two-tone step {index} is unsettled: the tone at f0 {k:+d} offset moves "
                                  f"{db:+.3f} dB and {deg:+.3f} deg between its last two envelope periods")
        for side in ("im3_low_dbc", "im3_high_dbc"):
            if max(last[side], before[side]) > IM3_FLOOR_DBC and abs(last[side] - before[side]) > IM3_SETTLE_DB:
                raise RecordError(f"two-tone step {index} is unsettled: {side} moves "
                                  f"{last[side] - before[side]:+.3f} dB between its last two envelope periods")
        found.append(last)
    if len(found) < 2:
        raise RecordError("a two-tone run needs at least two steps")
    return found


def envelope_curve(step, reference, offset=OFFSET, rsource=RSOURCE, rload=RLOAD, points=400):
    """(pin_dbm, pout_dbm, phase_deg, rising) over one envelope period of a two-tone step.

    The phase is the output envelope's against the input envelope as the driver's small-signal
    response `reference` ({k: H} of the tones at f0 + k offset) would pass it. This takes out the
    small-signal group delay, which turns the two tones 3.6 deg apart (typ, hi). Powers are
    instantaneous (envelope) powers.
    """
    tau = np.arange(points) / (2 * offset * points)
    beat = {k: np.exp(2j * np.pi * k * offset * tau) for k in step["output"]}
    x = sum(step["input"][k] * beat[k] for k in (-1, 1))
    linear = sum(reference[k] * step["input"][k] * beat[k] for k in (-1, 1))
    y = sum(step["output"][k] * beat[k] for k in step["output"])
    keep = np.abs(x) >= ENVELOPE_FLOOR * np.abs(x).max()
    rising = np.gradient(np.abs(x)) > 0
    return (dbm(np.abs(x[keep]) ** 2 / (8 * rsource)), dbm(np.abs(y[keep]) ** 2 / (2 * rload)),
            np.degrees(np.angle(y[keep] / linear[keep])), rising[keep])


def two_tone_record(steps, offset=OFFSET):
    """Rows per step (pin, pout, gain, im3 low, im3 high, envelope phase at its peak) and the curves."""
    first = steps[0]
    reference = {k: first["output"][k] / first["input"][k] for k in (-1, 1)}
    rows, curves = [], []
    for index, step in enumerate(steps):
        pin, pout, phase, rising = envelope_curve(step, reference, offset)
        peak = np.argmax(pin)
        rows.append((step["pin_dbm"], step["pout_dbm"], step["gain_db"], step["im3_low_dbc"],
                     step["im3_high_dbc"], phase[peak]))
        curves += [(index, a, b, c, "rising" if r else "falling") for a, b, c, r in zip(pin, pout, phase, rising)]
    return np.array(rows), curves
