"""Tests of haydrive.multitone on synthetic records of the multitone bench's drive.

The records follow benches/multitone.sp: 16 tones of equal power at 2.44 GHz + k 1.25 MHz, 20 dB
below the test level up to 900 ns, then at it after a 0.5 ns ramp, to 1950 ns, on uneven time points
of about 64 a carrier cycle. The outputs are made from the source EMF by laws with known answers.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from haydrive import evm, multitone

ROOT = Path(__file__).resolve().parents[1]
LEVEL_DBM = -17.0
STEPS_DBM = np.array([-44, -40, -36, -32, -28, -24, -20, -16, -12, -10.5, -9.5, -8.5, -8, -7.5, -7, -6.5, -6,
                      -5.5, -5, -4.5, -4, -3.5, -2, -1, 0, 1, 2, 3, 8], dtype=float)


def times(stop=1950e-9, per_cycle=64, seed=3):
    rng = np.random.default_rng(seed)
    step = 1 / (per_cycle * multitone.F0)
    t = np.cumsum(np.r_[0.0, step * rng.uniform(0.6, 1.0, int(stop / step * 1.3))])
    return np.unique(np.r_[t[t < stop], stop, 900e-9, 900.5e-9])


def emf(t, level_dbm=LEVEL_DBM, step_db=20.0):
    """The bench's source EMF, v(sp) - v(sn)."""
    pav = level_dbm - step_db + step_db * np.clip((t - 900e-9) / 0.5e-9, 0, 1)
    tones = sum(np.sin(2 * np.pi * f * t + phase) for f, phase in zip(multitone.frequencies(), multitone.phases()))
    return np.sqrt(0.05) * 10 ** (pav / 20) * tones


def cubic_rows(gain, cubic):
    """Sweep rows of v_out = gain v - cubic v^3 for a CW EMF amplitude A behind 100 ohm into 50 ohm:
    the output's fundamental is gain A - 0.75 cubic A^3, at the input's phase."""
    amplitude = np.sqrt(8 * 100 * 1e-3 * 10 ** (STEPS_DBM / 10))
    pout = 10 * np.log10((gain * amplitude - 0.75 * cubic * amplitude ** 3) ** 2 / (2 * 50) / 1e-3)
    return np.column_stack([STEPS_DBM, pout, pout - STEPS_DBM, np.zeros(len(STEPS_DBM)),
                            np.full(len(STEPS_DBM), -50.0)])


@pytest.fixture(scope="module")
def t():
    return times()


# ---- known answers ----

def test_pure_delay_reads_no_memory(t):
    delay = 0.7321e-9
    result, _ = multitone.read(t, emf(t), 3.2 * emf(t - delay))
    assert result["mt_tone_evm_db"] < -80
    assert result["mt_delay_ns"] == pytest.approx(0.7321, abs=1e-4)
    # 20 log10(3.2) + 10 log10(8 * 100 / (2 * 50)) = 10.1030 + 9.0309
    assert result["mt_small_gain_db"] == pytest.approx(19.1339, abs=1e-3)
    assert result["mt_pin_dbm"] == pytest.approx(LEVEL_DBM, abs=1e-3)
    assert result["mt_pout_dbm"] == pytest.approx(LEVEL_DBM + 19.1339, abs=1e-3)
    assert result["mt_settle_low_db"] < -80 and result["mt_settle_test_db"] < -80


def test_delay_of_the_other_sign_and_a_gain_slope_read_no_memory(t):
    # the tones' own gains rise 0.1 dB a tone and lead by 0.25 ns: a linear response, not memory
    out = np.zeros_like(t)
    pav = LEVEL_DBM - 20 + 20 * np.clip((t - 900e-9) / 0.5e-9, 0, 1)
    for k, (f, phase) in enumerate(zip(multitone.frequencies(), multitone.phases())):
        out += 10 ** (0.1 * k / 20) * np.sin(2 * np.pi * f * (t + 0.25e-9) + phase)
    out *= np.sqrt(0.05) * 10 ** (pav / 20)
    result, _ = multitone.read(t, emf(t), out)
    assert result["mt_tone_evm_db"] < -80
    assert result["mt_delay_ns"] == pytest.approx(-0.25, abs=1e-4)


def third_order(cubic):
    """Tone phasors of 5 x - 0.75 cubic |x|^2 x, the in-band output of 5 v - cubic v^3, computed from the
    source tones product by product (k1 + k2 - k3 = k)."""
    amplitude = np.sqrt(0.05) * 10 ** (LEVEL_DBM / 20)
    tones = amplitude * np.exp(1j * (multitone.phases() - np.pi / 2))  # sin(wt + phase)
    index = {k: n for n, k in enumerate(multitone.OFFSETS)}
    products = np.zeros(len(tones), complex)
    for a, ka in enumerate(multitone.OFFSETS):
        for b, kb in enumerate(multitone.OFFSETS):
            for c, kc in enumerate(multitone.OFFSETS):
                if ka + kb - kc in index:
                    products[index[ka + kb - kc]] += tones[a] * tones[b] * np.conj(tones[c])
    return tones, 5 * tones - 0.75 * cubic * products


@pytest.mark.parametrize("cubic", [2.0, 4.0])
def test_memoryless_cubic_reads_as_computed_and_as_its_estimate(t, cubic):
    # v_out = 5 v - cubic v^3 has no memory: the tones read as the products give them, and as the
    # memoryless estimate of its own sweep
    vin = emf(t)
    result, tones = multitone.read(t, vin, 5 * vin - cubic * vin ** 3)
    source, direct = third_order(cubic)
    assert tones == pytest.approx(source, rel=1e-4)
    # the low level keeps a hundredth of the distortion, which its gain takes out: 20 log10(0.99) dB
    assert result["mt_tone_evm_db"] == pytest.approx(evm.evm_db(source, direct) - 0.0873, abs=0.01)
    # the sweep's steps lie 4 dB apart below -12 dBm, where most of this drive is, and the estimate's
    # straight lines between them compress a little more than the cubic: 0.16 dB more EVM
    estimate, pout = multitone.memoryless(evm.Table(cubic_rows(5.0, cubic)), tones)
    assert result["mt_tone_evm_db"] == pytest.approx(estimate - 0.16, abs=0.05)
    assert result["mt_pout_dbm"] == pytest.approx(pout, abs=0.02)


def test_twice_the_cubic_reads_6_db_worse(t):
    vin = emf(t)
    once, twice = (multitone.read(t, vin, 5 * vin - c * vin ** 3)[0]["mt_tone_evm_db"] for c in (1.0, 2.0))
    assert twice - once == pytest.approx(6.02, abs=0.1)


def test_drive_of_a_linear_table():
    rows = cubic_rows(5.0, 0.0)
    assert rows[0, 2] == pytest.approx(23.0103, abs=1e-4)  # 20 log10(5) + 10 log10(8)
    assert multitone.drive_dbm(evm.Table(rows), 0.0) == pytest.approx(-23.0103, abs=1e-4)


def test_drive_of_a_compressing_table_gives_the_output_asked_for():
    table = evm.Table(cubic_rows(5.0, 2.0))
    level = multitone.drive_dbm(table, 0.0)
    assert level > -23.0103 + 0.01  # compression asks for more drive
    amplitude = np.sqrt(8 * 100 * 1e-3 * 10 ** (level / 10) / 16)
    _, pout = multitone.memoryless(table, amplitude * np.exp(1j * multitone.phases()))
    assert pout == pytest.approx(0.0, abs=1e-6)


# ---- records that can't give the figures ----

def test_unsettled_test_level_fails(t):
    vin = emf(t)
    drift = 1 + 0.2 * np.exp(-np.clip(t - 900e-9, 0, None) / 100e-9) * (t > 900e-9)
    with pytest.raises(multitone.MultitoneError, match="the test level is unsettled"):
        multitone.read(t, vin, 3 * vin * drift)


def test_truncated_record_fails():
    t = times(stop=1500e-9)
    with pytest.raises(multitone.MultitoneError, match="truncated"):
        multitone.read(t, emf(t), emf(t))


@pytest.mark.parametrize("source, message", [
    (lambda t: np.sin(2 * np.pi * 2.44e9 * t), "holds 0.00% of its power"),
    (lambda t: emf(t, step_db=10.0), "10.00 dB above the low one"),
])
def test_wrong_drive_fails(t, source, message):
    with pytest.raises(multitone.MultitoneError, match=message):
        multitone.read(t, source(t), 2 * source(t))


def test_sparse_record_fails():
    t = times(per_cycle=24)
    with pytest.raises(multitone.MultitoneError, match="fewer than 32"):
        multitone.read(t, emf(t), emf(t))


# ---- the deck and the command ----

def test_deck_drives_the_tones_read():
    deck = (ROOT / "benches" / "multitone.sp").read_text()
    assert multitone.unit_line() in deck
    assert "pwl(time, 0,0, 900n,0, 900.5n,20, 1950n,20)" in deck and "{level - 20}" in deck
    assert "tran $&ts 1950n 0 $&ts" in deck and "let ts = 1/(64*2.44e9)" in deck
    assert "0.5*sqrt(0.05)*pow(10, v(pav)/20)*v(mt)" in deck
    assert multitone.STOP == 1950e-9 and multitone.LOW_END < 900e-9
    assert len(multitone.frequencies()) == 16
    assert multitone.frequencies().max() - multitone.frequencies().min() == pytest.approx(20e6)


def test_read_command_prints_the_figures_and_fails_with_one_line(t, tmp_path, writer):
    vin = emf(t)
    vectors = {"time": t, "v(sp)": vin / 2, "v(sn)": -vin / 2, "v(out)": 2 * vin}
    path = writer(tmp_path / "multitone.raw", vectors)
    done = subprocess.run([sys.executable, "-m", "haydrive.multitone", "read", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["mt_pin_dbm", "mt_pout_dbm", "mt_small_gain_db", "mt_delay_ns", "mt_tone_evm_db",
                     "mt_settle_low_db", "mt_settle_test_db"]
    cut = tmp_path / "cut.raw"
    cut.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    done = subprocess.run([sys.executable, "-m", "haydrive.multitone", "read", str(cut)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "truncated" in done.stderr


def test_runs_are_found_by_their_range(tmp_path):
    for name, value in (("typ_range_hi_1.0", "1.0"), ("typ_range_hi_0.0", "0.0")):
        folder = tmp_path / "spec" / "sweep" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.param vdd=1.2\n.param range_hi={value}\n")
    found = multitone.runs(tmp_path, "sweep")
    assert found == {1: tmp_path / "spec/sweep/typ_range_hi_1.0", 0: tmp_path / "spec/sweep/typ_range_hi_0.0"}
    (tmp_path / "spec/sweep/typ_range_hi_0.0/run.sp").write_text(".param range_hi=1\n")
    with pytest.raises(multitone.MultitoneError, match="two runs of sweep at range_hi=1"):
        multitone.runs(tmp_path, "sweep")
    (tmp_path / "spec/sweep/typ_range_hi_0.0/run.sp").write_text(".param vdd=1.2\n")
    with pytest.raises(multitone.MultitoneError, match="no .param range_hi"):
        multitone.runs(tmp_path, "sweep")
    with pytest.raises(multitone.MultitoneError, match="not 0 and 1"):
        multitone.runs(tmp_path, "multitone")
