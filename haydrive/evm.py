"""EVM of a 20 MHz 802.11 OFDM frame through the driver's swept gain: a memoryless estimate.

    python3 -m haydrive.evm RAW --in P[,N] --out P[,N] [--step-node step] [--f0 2.44e9]
                            [--rsource 100] [--rload 50] [--cycles 4] [--settle-gap NS]

RAW is the `sweep` bench's raw file, read into per-step rows exactly as haydrive.ampm reads it (same
options). The frame is fixed: 64-point FFT at 20 Msps, 52 used tones (48 data tones of Gray-mapped
64-QAM at unit average power, BPSK pilots at -21, -7, 7 and 21, DC empty), a 16-sample guard and 48
symbols from a fixed seed, oversampled four times (256-point IFFT, 80 Msps).

Every sample of the frame's complex envelope is multiplied by the driver's gain at its own
amplitude. The gain is the sweep's: the output amplitude (AM-AM) and the phase (AM-PM) of each step
against its available input amplitude, interpolated linearly in input amplitude between steps. Below
the first step the first step's gain holds (the output amplitude runs linearly to zero). The frame's
peak must stay inside the last step, so the highest average drive examined puts the peak exactly
there, and a drive past it fails. This is a memoryless estimate: whatever the driver remembers
(bias that follows the envelope, the band's own slope) is not in it.

After the driver the guard is dropped, each symbol goes through the FFT, and the 48 data tones are
compared with the reference after one least-squares complex gain over the whole frame (no pilot
tracking).
EVM = 10 log10(sum |error|^2 / sum |reference|^2), in dB.

It prints the EVM at three average output powers, set by their back-off from the sweep's output
P1dB (evm_bo<B>_db, with that power as evm_bo<B>_pout_dbm), then the average output power at which
the EVM rises through -35 and -40 dB (pout_evm35_dbm, pout_evm40_dbm), also with the AM-AM alone
(the phase held at the first step's) and with the AM-PM alone (the gain held at the first step's),
read on the whole driver's output power at the same drive (_amam, _ampm). A part that stays under
the level up to the highest drive gives that drive's output power, a lower bound, and its
_reached figure is 0 (1 where it crossed). Errors exit non-zero with one line on stderr.
"""
import argparse
import sys

import numpy as np

from haydrive import ampm, rawfile

FFT = 64
OVERSAMPLE = 4
GUARD = 16
SYMBOLS = 48
SEED = 80211
PILOTS = (-21, -7, 7, 21)
PILOT_SIGNS = np.array([1, 1, 1, -1])
USED = [k for k in range(-26, 27) if k != 0]
DATA = [k for k in USED if k not in PILOTS]
BACKOFFS_DB = (4, 9, 14)          # below the output P1dB, for the three EVM figures
LEVELS_DB = (-35, -40)            # the crossings
GRID_SPAN_DB = 30.0               # average drives examined below the highest one
GRID_STEP_DB = 0.25
PARTS = ("both", "amam", "ampm")
PART_NAMES = {"amam": "AM-AM", "ampm": "AM-PM"}


class EvmError(ValueError):
    """A step table or frame that can't give the figures: the message says why."""


def qam64(values):
    """Gray-mapped 64-QAM of integers 0..63 (three bits a rail, I high), unit average power."""
    values = np.asarray(values)
    if np.any((values < 0) | (values > 63)):
        raise EvmError("a 64-QAM symbol is an integer 0 to 63")
    return (_gray_level(values >> 3) + 1j * _gray_level(values & 7)) / np.sqrt(42)


def _gray_level(bits):
    # inverse Gray code: level index i has gray(i) = i ^ (i >> 1) = bits
    index = bits ^ (bits >> 1) ^ (bits >> 2)
    return 2.0 * index - 7


class Frame:
    """The fixed-seed frame: samples (unit average power, oversampled) and its data symbols."""

    def __init__(self, symbols=SYMBOLS, seed=SEED, oversample=OVERSAMPLE):
        rng = np.random.default_rng(seed)
        self.size = FFT * oversample
        self.guard = GUARD * oversample
        self.data = qam64(rng.integers(0, 64, (symbols, len(DATA))))
        polarity = rng.choice([-1.0, 1.0], symbols)
        spectrum = np.zeros((symbols, self.size), complex)
        spectrum[:, np.array(DATA) % self.size] = self.data
        spectrum[:, np.array(PILOTS) % self.size] = polarity[:, None] * PILOT_SIGNS
        body = np.fft.ifft(spectrum, axis=1)
        with_guard = np.hstack([body[:, -self.guard:], body])
        samples = with_guard.ravel()
        self.samples = samples / np.sqrt(np.mean(np.abs(samples) ** 2))

    @property
    def papr_db(self):
        power = np.abs(self.samples) ** 2
        return 10 * np.log10(power.max() / power.mean())

    def tones(self, samples):
        """The data tones of each symbol of a received frame (guard dropped), symbols by tones."""
        length = self.size + self.guard
        if len(samples) != len(self.samples):
            raise EvmError(f"the received frame has {len(samples)} samples, not {len(self.samples)}")
        body = samples.reshape(-1, length)[:, self.guard:]
        return np.fft.fft(body, axis=1)[:, np.array(DATA) % self.size]


def evm_db(reference, received):
    """EVM in dB of received against reference after one least-squares complex gain."""
    reference, received = np.ravel(reference), np.ravel(received)
    gain = np.vdot(reference, received) / np.vdot(reference, reference)
    if gain == 0:
        raise EvmError("nothing of the reference is in the received symbols")
    error = received / gain - reference
    ratio = np.sum(np.abs(error) ** 2) / np.sum(np.abs(reference) ** 2)
    return 10 * np.log10(max(ratio, 1e-30))


class Table:
    """The driver's gain against input amplitude, from per-step rows of haydrive.ampm.sweep.

    Amplitudes are sqrt(mW): a constant envelope of amplitude a is a * a mW available.
    """

    def __init__(self, rows):
        rows = np.asarray(rows, dtype=float)
        if rows.ndim != 2 or rows.shape[1] < 4:
            raise EvmError("the step table is not rows of pin_dbm pout_dbm gain_db phase_deg")
        if len(rows) < 2:
            raise EvmError(f"the step table has {len(rows)} step: it needs at least two")
        if not np.all(np.isfinite(rows[:, :4])):
            raise EvmError("the step table holds a value that is not a number")
        pin, pout, gain, phase = rows[:, :4].T
        if np.any(np.diff(pin) <= 0):
            raise EvmError("the step table's input power does not rise from step to step")
        if np.any(np.abs(pout - pin - gain) > 1e-3):
            raise EvmError("the step table's gain is not its output less its input power")
        if np.any(np.abs(np.diff(phase)) > 90):
            raise EvmError("the step table's phase jumps by more than 90 degrees between steps")
        self.pin_dbm = pin
        self.amplitude = np.sqrt(10 ** (pin / 10))
        self.output = np.sqrt(10 ** (pout / 10))
        self.phase = np.radians(phase)

    @property
    def top(self):
        return self.amplitude[-1]

    def gain(self, amplitude, part="both"):
        """Complex gain at each input amplitude; part "amam" holds the phase at the first step's,
        "ampm" holds the gain magnitude at the first step's."""
        amplitude = np.abs(amplitude)
        if amplitude.max() > self.top * (1 + 1e-12):
            raise EvmError(f"the drive's peak of {_dbm(amplitude.max() ** 2):.2f} dBm available is past the "
                           f"last step's {self.pin_dbm[-1]:.2f} dBm")
        small = self.output[0] / self.amplitude[0]
        if part in ("both", "amam"):
            output = np.interp(amplitude, np.r_[0.0, self.amplitude], np.r_[0.0, self.output])
            magnitude = np.divide(output, amplitude, out=np.full_like(amplitude, small), where=amplitude > 0)
        elif part == "ampm":
            magnitude = np.full_like(amplitude, small)
        else:
            raise EvmError(f"part {part!r} is not one of {', '.join(PARTS)}")
        phase = np.interp(amplitude, self.amplitude, self.phase) if part != "amam" else self.phase[0]
        return magnitude * np.exp(1j * phase)


def _dbm(milliwatts):
    return 10 * np.log10(milliwatts)


def through(table, samples, pin_dbm, part="both"):
    """The samples scaled to an average available power of pin_dbm, times the driver's gain."""
    drive = samples * np.sqrt(10 ** (pin_dbm / 10) / np.mean(np.abs(samples) ** 2))
    return drive * table.gain(drive, part)


def highest_drive(table, samples):
    """The average available power (dBm) that puts the samples' peak on the last step."""
    power = np.abs(samples) ** 2
    return table.pin_dbm[-1] - 10 * np.log10(power.max() / power.mean())


def curve(table, frame, drives, part="both"):
    """(average output power in dBm of the whole driver, EVM in dB of `part`) at each average drive."""
    pout, evm = [], []
    for pin in drives:
        pout.append(_dbm(np.mean(np.abs(through(table, frame.samples, pin)) ** 2)))
        evm.append(evm_db(frame.data, frame.tones(through(table, frame.samples, pin, part))))
    return np.array(pout), np.array(evm)


def crossing(pout, evm, level):
    """(power, reached): the lowest output power at which evm rises to level, interpolated in dB
    between the grid's points; where it never does, the grid's highest power and False."""
    above = np.nonzero(evm >= level)[0]
    if not len(above):
        return pout[-1], False
    i = above[0]
    if i == 0:
        raise EvmError(f"the EVM is {evm[0]:.2f} dB at the lowest drive examined, already past {level:g} dB")
    f = (level - evm[i - 1]) / (evm[i] - evm[i - 1])
    return pout[i - 1] + f * (pout[i] - pout[i - 1]), True


def drive_for(table, samples, pout_dbm, top):
    """The average drive (dBm, up to top) at which the whole driver's average output is pout_dbm."""
    def output(pin):
        return _dbm(np.mean(np.abs(through(table, samples, pin)) ** 2))
    lo, hi = top - GRID_SPAN_DB - 20, top
    if output(hi) < pout_dbm:
        raise EvmError(f"{pout_dbm:.2f} dBm average output needs peaks past the last step "
                       f"(at most {output(hi):.2f} dBm)")
    if output(lo) > pout_dbm:
        raise EvmError(f"{pout_dbm:.2f} dBm average output lies below the drives examined")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if output(mid) < pout_dbm else (lo, mid)
    return (lo + hi) / 2


def figures(rows, frame=None):
    """({name: value}, notes) of the estimate from the sweep's rows; notes say which parts never
    reach a level."""
    frame = frame or Frame()
    table = Table(rows)
    op1db = ampm.figures(np.asarray(rows, dtype=float))["op1db_dbm"]
    top = highest_drive(table, frame.samples)
    result, notes = {"evm_papr_db": frame.papr_db}, []
    for backoff in BACKOFFS_DB:
        pout = op1db - backoff
        pin = drive_for(table, frame.samples, pout, top)
        result[f"evm_bo{backoff}_db"] = evm_db(frame.data, frame.tones(through(table, frame.samples, pin)))
        result[f"evm_bo{backoff}_pout_dbm"] = pout
    drives = np.r_[np.arange(top - GRID_SPAN_DB, top, GRID_STEP_DB), top]
    pout, _ = curve(table, frame, drives)
    levels = {part: curve(table, frame, drives, part)[1] for part in PARTS}
    for level in LEVELS_DB:
        for part in PARTS:
            where, reached = crossing(pout, levels[part], level)
            name = f"pout_evm{-level:g}" + ("" if part == "both" else f"_{part}")
            result[f"{name}_dbm"] = where
            if part == "both" and not reached:
                raise EvmError(f"the EVM stays under {level:g} dB up to the highest drive whose peaks stay "
                               f"inside the steps ({where:.2f} dBm average output)")
            if part != "both":
                result[f"{name}_reached"] = float(reached)
                if not reached:
                    notes.append(f"with the {PART_NAMES[part]} alone the EVM stays under {level:g} dB up to "
                                 f"{where:.2f} dBm average output, the highest drive whose peaks stay inside "
                                 f"the steps, so {name}_dbm is a lower bound")
    return result, notes, (pout, levels)


def main(argv=None):
    summary, _, details = __doc__.partition("\n\n")
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.evm", description=summary,
                                     epilog=details.partition("\n\n")[2],
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    ampm.sweep_arguments(parser)
    args = parser.parse_args(argv)
    ampm.check_sweep_arguments(parser, args)
    try:
        rows = read_rows(args.raw, args.inp, args.out, args.step_node, args.f0, args.rsource, args.rload,
                         args.cycles, args.settle_gap * 1e-9)
        result, notes, (pout, levels) = figures(rows)
    except (rawfile.RawFileError, ampm.AmpmError, EvmError, OSError) as error:
        print(f"evm: {error}", file=sys.stderr)
        return 1
    print("evm: a memoryless estimate, from the sweep's AM-AM and AM-PM; the driver's memory is not in it")
    print("pout_dBm  evm_dB  amam_dB  ampm_dB")
    for k in range(0, len(pout), 4):
        print(f"{pout[k]:8.3f} {levels['both'][k]:7.2f} {levels['amam'][k]:8.2f} {levels['ampm'][k]:8.2f}")
    for note in notes:
        print(f"evm: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


def read_rows(raw, inp="sp,sn", out="out", step_node=None, f0=2.44e9, rsource=100.0, rload=50.0, cycles=4,
              settle_gap=0.0):
    """The sweep's per-step rows, read from the raw file as haydrive.ampm reads them."""
    vectors = rawfile.read(raw)
    t = vectors["time"]
    vin, vout = ampm.voltage(vectors, inp), ampm.voltage(vectors, out)
    node, source = ampm.step_source(vectors, t, vin, step_node, f0)
    return ampm.sweep(t, vin, vout, node, f0, rsource, rload, cycles, settle_gap, source)


if __name__ == "__main__":
    sys.exit(main())
