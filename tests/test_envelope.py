"""Tests of haydrive.envelope on a synthetic carrier ramp.

Powers: the available power of an EMF of amplitude A behind 100 ohms is A^2 / 800; the output power
of an amplitude B across 50 ohms is B^2 / 100.
"""
import numpy as np
import pytest

from haydrive import envelope

F0 = 2.44e9


def uneven_times(stop, per_cycle, seed):
    """Time points from 0 to stop, spaced 0.25 to 1.75 of the mean spacing, at random."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.25, 1.75, int(stop * F0 * per_cycle * 1.1)) / (per_cycle * F0)
    t = np.cumsum(np.r_[0.0, dt])
    return t[t < stop]


def ramp_waves(law_deg, delay=0.0, per_cycle=32, seed=5):
    """A carrier whose available power rises linearly in dB from -40 to -10 dBm in 1 us and falls back
    in 1 us; the output is 10 dB up, its phase law_deg of the input power `delay` earlier."""
    stop = 2e-6
    t = uneven_times(stop, per_cycle, seed)
    power = lambda s: -10 - 30 * np.abs(s - 1e-6) / 1e-6
    w = 2 * np.pi * F0
    vin = np.sqrt(800e-3 * 10 ** (power(t) / 10)) * np.cos(w * t + 0.3)
    vout = np.sqrt(100e-3 * 10 ** ((power(t) + 10) / 10)) * np.cos(w * t + 0.3 + np.radians(law_deg(power(t - delay))))
    return t, vin, vout


def saleh(pin_dbm):
    # 5 deg per 0.1 mW of input
    return 5 * 10 ** (pin_dbm / 10) / 0.1


def test_envelope_memoryless_law_is_the_same_both_ways():
    rows = envelope.cycles(*ramp_waves(saleh))
    figures, change, direction = envelope.envelope_record(rows)
    assert figures["top_pin_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figures["top_pout_dbm"] == pytest.approx(0.0, abs=0.01)
    # from -20 dBm output (-30 dBm input) to the top: 5 - 0.05 deg
    assert figures["ampm_rising_deg"] == pytest.approx(4.95, abs=0.01)
    assert figures["ampm_falling_deg"] == pytest.approx(4.95, abs=0.01)
    # a cycle's fit lags its power by about 0.15 cycle of phase change, either way: 0.001 deg a
    # direction at the top
    assert figures["largest_difference_deg"] == pytest.approx(0.0, abs=0.006)
    assert set(direction) == {"rising", "falling"}


def test_envelope_lagging_law_shows_the_difference():
    # 10 ns at 30 dB per us: the phase follows the input power 0.3 dB behind, rising, and 0.3 dB
    # ahead, falling
    rows = envelope.cycles(*ramp_waves(saleh, delay=10e-9))
    figures, _, _ = envelope.envelope_record(rows)
    # rising: saleh(-10.3) - saleh(-30.3); falling: saleh(-10) - saleh(-30.3)
    assert figures["ampm_rising_deg"] == pytest.approx(4.6196, abs=0.01)
    assert figures["ampm_falling_deg"] == pytest.approx(4.9533, abs=0.015)
    # largest at -10.3 dBm input: saleh(-10.6) - saleh(-10)
    assert figures["largest_difference_deg"] == pytest.approx(-0.6452, abs=0.02)
    assert figures["difference_at_pin_dbm"] == pytest.approx(-10.3, abs=0.07)


def test_envelope_that_only_rises_fails():
    t, vin, vout = ramp_waves(saleh)
    half = t < 0.9e-6
    with pytest.raises(envelope.RecordError, match="does not rise and fall"):
        envelope.envelope_record(envelope.cycles(t[half], vin[half], vout[half]))
