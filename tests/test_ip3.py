"""Tests of haydrive.ip3 on synthetic two-tone runs written as ngspice raw files.

A tone of P dBm available has an EMF amplitude of sqrt(0.8) 10^(P/20) behind 100 ohms, and an output
of P dBm across 50 ohms an amplitude of sqrt(0.1) 10^(P/20). Every expected value below is worked out
from the levels typed in beside it.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import write_raw

from haydrive import ip3, rawfile

ROOT = Path(__file__).resolve().parents[1]
F1, F2 = 2.435e9, 2.445e9

# output tones and IM3 in dBm, lower side then upper side, at -30 and -25 dBm a tone:
# intercepts -12 + 58/2 = 17.0 and -12.6 + 59.4/2 = 17.1 at -30 dBm; -7 + 48.5/2 = 17.25 and
# -7.6 + 49.4/2 = 17.1 at -25 dBm; the lower side's IM3 rises 14.5 dB for 5 dB of tone (slope 2.9)
LOW = dict(pin=-30.0, tones=(-12.0, -12.6), im3=(-70.0, -72.0))
HIGH = dict(pin=-25.0, tones=(-7.0, -7.6), im3=(-55.5, -57.0))


def mirrored(case):
    return dict(pin=case["pin"], tones=case["tones"][::-1], im3=case["im3"][::-1])


def amplitude(dbm):
    return np.sqrt(0.1) * 10 ** (np.asarray(dbm) / 20)


def two_tone(pin, tones, im3, length=250e-9, per_cycle=64, seed=5, drift_db=0.0, source=(F1, F2),
             source_db=(0.0, 0.0)):
    """Vectors of one level on uneven time points, with dc, second-order products, IM5 and an
    unfitted IM7 beside the tones and IM3; drift_db moves the upper IM3 by that much over the record."""
    rng = np.random.default_rng(seed)
    step = 1 / (per_cycle * 2.44e9)
    t = np.cumsum(np.r_[0.0, step * rng.uniform(0.25, 1.75, int(1.2 * length / step))])
    t = np.r_[t[t < length], length]
    w1, w2 = 2 * np.pi * F1, 2 * np.pi * F2
    emf = np.sqrt(0.8) * 10 ** ((pin + np.asarray(source_db)) / 20)
    vin = emf[0] * np.sin(2 * np.pi * source[0] * t) - emf[1] * np.sin(2 * np.pi * source[1] * t)
    a1, a2 = amplitude(tones)
    b1, b2 = amplitude(im3)
    b2 = b2 * 10 ** (drift_db * (t / length - 1) / 20)
    vout = (a1 * np.cos(w1 * t + 0.3) + a2 * np.cos(w2 * t - 0.4)
            + b1 * np.cos((2 * w1 - w2) * t + 1.1) + b2 * np.cos((2 * w2 - w1) * t - 0.7)
            + 0.01 + amplitude(-60) * np.cos((w1 + w2) * t) + amplitude(-65) * np.cos(2 * w1 * t + 0.2)
            + amplitude(-50) * np.cos((w2 - w1) * t) + amplitude(-85) * np.cos((3 * w1 - 2 * w2) * t)
            + amplitude(-95) * np.cos((4 * w1 - 3 * w2) * t + 0.5))
    return {"time": t, "v(sp)": 0.6 + vin / 2, "v(sn)": 0.6 - vin / 2, "v(out)": vout}


def measured(vectors):
    v = vectors
    return ip3.level(v["time"], v["v(sp)"] - v["v(sn)"], v["v(out)"], F1, F2)


def run(*args):
    return subprocess.run([sys.executable, "-m", "haydrive.ip3", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


# ---- known answers ----

def test_one_level_reads_its_tones_and_products():
    pin, pout, pim3 = measured(two_tone(**LOW))
    assert pin == pytest.approx([-30.0, -30.0], abs=1e-6)
    assert pout == pytest.approx([-12.0, -12.6], abs=1e-4)
    assert pim3 == pytest.approx([-70.0, -72.0], abs=1e-3)


@pytest.mark.parametrize("order", ["lower side worse", "upper side worse"])
def test_known_intercept_and_slope(tmp_path, order):
    low, high = (LOW, HIGH) if order == "lower side worse" else (mirrored(LOW), mirrored(HIGH))
    # the higher level first: the order of the files must not matter
    paths = [write_raw(tmp_path / f"{name}.raw", two_tone(**case)) for name, case in (("a", high), ("b", low))]
    done = run(*paths)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    expected = {"pout_m30_dbm": -12.3, "im3_m30_dbc": -58.0, "oip3_m30_dbm": 17.0,
                "pout_m25_dbm": -7.3, "im3_m25_dbc": -48.5, "oip3_m25_dbm": 17.1,
                "oip3_dbm": 17.0, "im3_slope": 2.9}
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=2e-3), name


def test_three_to_one_gives_equal_intercepts():
    levels = [measured(two_tone(-30, (-12, -12), (-72, -72))), measured(two_tone(-24, (-6, -6), (-54, -54)))]
    found = ip3.figures(levels)
    assert found["im3_slope"] == pytest.approx(3.0, abs=1e-3)
    assert found["oip3_m30_dbm"] == pytest.approx(18.0, abs=1e-3)
    assert found["oip3_m24_dbm"] == pytest.approx(18.0, abs=1e-3)


def test_level_names():
    assert [ip3.tag(x) for x in (-30.0, -25.04, -27.5, 3.0, -0.02)] == ["m30", "m25", "m27p5", "3", "0"]


# ---- tones missing, swapped or elsewhere ----

def test_source_missing_a_tone_fails():
    with pytest.raises(ip3.Ip3Error, match="tone"):
        measured(two_tone(**LOW, source_db=(0.0, -200.0)))


def test_source_tones_elsewhere_fail():
    # the two_tone record's spacing, 2.43 and 2.45 GHz, read as 2.435 and 2.445 GHz
    with pytest.raises(ip3.Ip3Error, match="more than its two tones"):
        measured(two_tone(**LOW, source=(2.43e9, 2.45e9)))


def test_unequal_source_tones_fail():
    with pytest.raises(ip3.Ip3Error, match="differ by 0.50 dB"):
        measured(two_tone(**LOW, source_db=(0.0, -0.5)))


def test_output_missing_a_tone_fails():
    with pytest.raises(ip3.Ip3Error, match="missing at the output"):
        measured(two_tone(pin=-30, tones=(-12.0, -80.0), im3=(-70.0, -72.0)))


def test_swapped_tone_frequencies_fail():
    v = two_tone(**LOW)
    with pytest.raises(ip3.Ip3Error, match="f1 < f2"):
        ip3.level(v["time"], v["v(sp)"] - v["v(sn)"], v["v(out)"], F2, F1)


# ---- settling and record length ----

def test_settled_drift_passes_and_unsettled_fails():
    # the upper IM3 drifts 0.1 dB over 250 ns, 0.04 dB from window to window: within 0.1 dB
    pin, pout, pim3 = measured(two_tone(**LOW, drift_db=0.1))
    assert pim3[1] == pytest.approx(-72.02, abs=0.01)
    # 0.5 dB over the record, 0.2 dB a window
    with pytest.raises(ip3.Ip3Error, match="unsettled"):
        measured(two_tone(**LOW, drift_db=0.5))


def test_short_record_fails():
    with pytest.raises(ip3.Ip3Error, match="too short"):
        measured(two_tone(**LOW, length=180e-9))


def test_sparse_points_fail():
    with pytest.raises(ip3.Ip3Error, match="time points a cycle"):
        measured(two_tone(**LOW, per_cycle=8))


def test_levels_too_close_or_one_level_fail():
    level = measured(two_tone(**LOW))
    with pytest.raises(ip3.Ip3Error, match="apart"):
        ip3.figures([level, measured(two_tone(-29.5, (-11.5, -12.1), (-68.5, -70.5)))])
    with pytest.raises(ip3.Ip3Error, match="exactly two"):
        ip3.figures([level])


# ---- bad raw files ----

def test_truncated_raw_fails(tmp_path):
    good = write_raw(tmp_path / "good.raw", two_tone(**HIGH))
    cut = tmp_path / "cut.raw"
    cut.write_bytes(good.read_bytes()[:-1000])
    done = run(good, cut)
    assert done.returncode == 1 and "truncated" in done.stderr
    assert "oip3_dbm" not in done.stdout


def test_garbled_raw_fails(tmp_path):
    good = write_raw(tmp_path / "good.raw", two_tone(**HIGH))
    bad = tmp_path / "bad.raw"
    bad.write_bytes(good.read_bytes().replace(b"Variables:\n\t0\ttime", b"Variables:\n\t7\ttime"))
    done = run(good, bad)
    assert done.returncode == 1 and "garbled variable line" in done.stderr
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_time_going_back_fails(tmp_path):
    vectors = two_tone(**LOW)
    vectors["time"][5000:5002] = vectors["time"][5001:4999:-1]
    done = run(write_raw(tmp_path / "back.raw", vectors), write_raw(tmp_path / "high.raw", two_tone(**HIGH)))
    assert done.returncode == 1 and "time does not increase" in done.stderr


def test_missing_node_fails(tmp_path):
    vectors = two_tone(**LOW)
    del vectors["v(out)"]
    done = run(write_raw(tmp_path / "a.raw", vectors), write_raw(tmp_path / "b.raw", two_tone(**HIGH)))
    assert done.returncode == 1 and "'out' is not in the raw file" in done.stderr
