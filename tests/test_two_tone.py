"""Tests of haydrive.two_tone on synthetic waveforms.

Powers: the available power of an EMF of amplitude A behind 100 ohms is A^2 / 800; the output power
of an amplitude B across 50 ohms is B^2 / 100. Two tones of amplitude A each, A (sin w1 t + sin w2 t),
have the complex envelope -2jA cos(dw t) about f0; a cubic a1 x + a3 x^3 turns them into tones of
a1 A + 9/4 a3 A^3 and third-order products of 3/4 a3 A^3.
"""
import numpy as np
import pytest

from haydrive import two_tone

F0 = 2.44e9
OFFSET = 10e6
PERIOD = 1 / (2 * OFFSET)   # envelope period, 50 ns


def uneven_times(stop, per_cycle, seed):
    """Time points from 0 to stop, spaced 0.25 to 1.75 of the mean spacing, at random."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.25, 1.75, int(stop * F0 * per_cycle * 1.1)) / (per_cycle * F0)
    t = np.cumsum(np.r_[0.0, dt])
    return t[t < stop]


def two_tone_waves(amplitudes, output, per_cycle=32, seed=3):
    """(t, EMF, output, step node) of a stepped two-tone run like benches/two_tone.sp's. Each step ends
    at an envelope null, the first after 2.5 envelope periods and the others after 3 more, and the
    level changes over a 0.5 ns edge. output(t, x, envelope) is the amplifier."""
    ends = 25e-9 + PERIOD * (2 + 3 * np.arange(len(amplitudes)))
    t = np.unique(np.r_[uneven_times(ends[-1], per_cycle, seed), ends, ends[:-1] + 0.5e-9])
    corners = np.r_[0.0, np.column_stack([ends[:-1], ends[:-1] + 0.5e-9]).ravel(), ends[-1]]
    levels = np.r_[0, np.repeat(np.arange(len(amplitudes) - 1), 2) + np.tile([0, 1], len(amplitudes) - 1),
                   len(amplitudes) - 1]
    step = np.interp(t, corners, levels)
    a = np.interp(step, np.arange(len(amplitudes)), amplitudes)
    w1, w2 = 2 * np.pi * (F0 - OFFSET), 2 * np.pi * (F0 + OFFSET)
    x = a * (np.sin(w1 * t) + np.sin(w2 * t))
    envelope = -2j * a * np.cos(2 * np.pi * OFFSET * t)
    return t, x, output(t, x, envelope), step


def cubic(t, x, envelope):
    # the square term lands in zones 0 and 2 only, which the fit must keep out of the tones
    return 5.0 * x + 0.8 * x ** 2 - 20.0 * x ** 3


def phase_law(t, x, envelope):
    # gain 3, phase advance 1 rad per V^2 of envelope
    w = 2 * np.pi * F0
    return np.real(3.0 * envelope * np.exp(1j * np.abs(envelope) ** 2) * np.exp(1j * w * t))


def test_two_tone_cubic_gives_known_im3():
    t, x, y, step = two_tone_waves([3e-3, 1e-2, 3e-2], cubic)
    steps = two_tone.two_tone(t, x, y, step)
    rows, _ = two_tone.two_tone_record(steps)
    # total available power 10 log(2 A^2 / 800 / 1 mW)
    assert rows[:, 0] == pytest.approx([-46.4782, -36.0206, -26.4782], abs=1e-3)
    # total output power 10 log(2 (a1 A + 9/4 a3 A^3)^2 / 100 / 1 mW)
    assert rows[:, 1] == pytest.approx([-23.4686, -13.0181, -3.5385], abs=1e-3)
    # IM3 20 log(|3/4 a3 A^3| / |a1 A + 9/4 a3 A^3|), the same on both sides
    assert rows[:, 3] == pytest.approx([-91.372, -70.450, -51.302], abs=2e-3)
    assert rows[:, 4] == pytest.approx([-91.372, -70.450, -51.302], abs=2e-3)
    # a memoryless real law has no AM-PM
    assert rows[:, 5] == pytest.approx([0, 0, 0], abs=1e-6)


def test_two_tone_envelope_phase_follows_the_law():
    t, x, y, step = two_tone_waves([1e-4, 0.1, 0.2], phase_law)
    rows, curves = two_tone.two_tone_record(two_tone.two_tone(t, x, y, step))
    # at the envelope peak |X| = 2A, so the phase is (2A)^2 rad: 0, 2.2918 and 9.1673 deg
    assert rows[:, 5] == pytest.approx([0.0, 2.2918, 9.1673], abs=2e-3)
    # a phase law alone gives equal products on both sides
    assert rows[:, 3] == pytest.approx(rows[:, 4], abs=1e-3)
    # along the envelope the phase is |X|^2, and |X|^2 / 2 A^2 = 2 cos^2 is the input power against
    # the peak's: at the top step, phase = 0.16 rad * 10^((pin - peak) / 10)
    top = np.array([c for c in curves if c[0] == 2])
    pin, phase = top[:, 1].astype(float), top[:, 3].astype(float)
    expected = np.degrees(0.16 * 10 ** ((pin - pin.max()) / 10))
    assert phase == pytest.approx(expected, abs=2e-3)
    assert {"rising", "falling"} == set(top[:, 4])


def test_two_tone_unsettled_step_fails():
    def creeping(t, x, envelope):
        return (1 + 0.01 * t / 1e-7) * x    # gain rising 0.09 dB an envelope period
    t, x, y, step = two_tone_waves([0.01, 0.02], creeping)
    with pytest.raises(two_tone.RecordError, match="unsettled"):
        two_tone.two_tone(t, x, y, step)
