"""Tests of haydrive.detect on synthetic law sweeps, AM runs and overdrive runs (conftest.write_raw).

The sweeps hold det - detref at a chosen level on every 1 dB step from -20 to +14 dBm, so that each
expected figure follows from the level table beside it.
"""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import write_raw

from haydrive import detect

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
POWERS = np.arange(-20.0, 15.0)
# 20 log10(det - detref) = -20 + 8 x - 4 x^2 + 0.6 x^3 + 0.5 x^4 dBV with x = P / 10 (rises over the span)
LAW = [-20.0, 8.0, -4.0, 0.6, 0.5]
HOLD = 24e-9
RAMP = 0.5e-9


def on_law(powers, coefficients=LAW):
    return 10 ** (np.polynomial.polynomial.polyval(np.asarray(powers) / 10, coefficients) / 20)


def sweep(levels, powers=POWERS, phase_deg=None, ripple=None, creep=None, per_cycle=16):
    """Vectors of a law sweep: each step held HOLD at det - detref = levels[k], then a RAMP to the next.

    phase_deg[k] turns out against the EMF on step k. ripple = (step, volts peak-to-peak) adds a
    carrier of that size to det on that step; creep = (step, volts) makes det on that step approach
    its level as an exponential of 10 ns that starts creep volts away.
    """
    count = len(levels)
    t = np.arange(int(count * (HOLD + RAMP) * F0 * per_cycle)) / (F0 * per_cycle)
    k = np.minimum((t // (HOLD + RAMP)).astype(int), count - 1)
    into = t - k * (HOLD + RAMP)
    ramping = (into > HOLD) & (k < count - 1)
    step = k + np.where(ramping, (into - HOLD) / RAMP, 0.0)
    power = np.interp(step, np.arange(count), powers)
    level = np.interp(step, np.arange(count), levels)
    phase = np.radians(np.interp(step, np.arange(count), phase_deg if phase_deg is not None else np.zeros(count)))
    w = 2 * np.pi * F0
    emf = math.sqrt(0.4) * 10 ** (power / 20) * np.sin(w * t)
    out = 0.5 * math.sqrt(0.4) * 10 ** (power / 20) * np.sin(w * t + phase)
    det = 0.6 + level
    if ripple is not None:
        index, size = ripple
        det = det + np.where(k == index, size / 2 * np.cos(w * t + 0.4), 0.0)
    if creep is not None:
        index, size = creep
        det = det + np.where((k == index) & ~ramping, size * np.exp(-into / 10e-9), 0.0)
    return {"time": t, "v(step)": step, "v(pav)": power, "v(emf)": emf, "v(out)": out,
            "v(det)": det, "v(detref)": np.full_like(t, 0.6)}


def run(*args):
    return subprocess.run([sys.executable, "-m", "haydrive.detect", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def steps_of(vectors):
    rows = detect.read_steps(vectors)
    return np.array([r[0] for r in rows]), np.array([r[1] for r in rows])


# the law and its range

def test_known_law_reads_its_whole_span(tmp_path):
    path = write_raw(tmp_path / "law.raw", sweep(on_law(POWERS)))
    done = run(path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["range_db"] == 34
    assert found["range_low_dbm"] == -20 and found["range_high_dbm"] == 14
    law = [float(c) for c in done.stdout.split("law: ")[1].split()[0].split(",")]
    assert law == pytest.approx(LAW, abs=1e-6)
    assert found["swing_mv"] == pytest.approx((on_law(14) - on_law(-20)) * 1e3, rel=1e-6)


def test_offset_at_the_bottom_does_not_bend_the_whole_law():
    # an offset of 97% of the -20 dBm level leaves det - detref near zero there; fitted in dBV the
    # law bends over the whole span, weighted to power it loses only the bottom steps
    levels = on_law(POWERS) - 0.97 * on_law(-20.0)
    plain = detect.fit_law(POWERS, levels, passes=1)
    weighted = detect.fit_law(POWERS, levels)
    span_plain = detect.widest_span(POWERS, detect.read_back(plain, POWERS, levels))[0]
    span, low, high = detect.widest_span(POWERS, detect.read_back(weighted, POWERS, levels))
    assert span_plain < 30 and span >= 31 and high == 14


def test_steps_off_the_law_end_the_range():
    # the steps from -20 to -15 dBm sit 3 dB above the law in power, so the widest span within 1 dB
    # runs from -14 to +14 dBm; the fit is made on them all, the reading through LAW itself
    levels = on_law(POWERS)
    levels[:6] = on_law(POWERS[:6] + 3)
    error = detect.read_back(LAW, POWERS, levels)
    assert error[:6] == pytest.approx(np.full(6, 3.0), abs=1e-6)
    assert detect.widest_span(POWERS, error) == (28.0, -14.0, 14.0)


@pytest.mark.parametrize("order", ["wide_first", "wide_last"])
def test_widest_span_is_picked_in_either_order(order):
    powers = np.arange(10.0)
    # runs of 3 dB (steps 0 to 3) and 4 dB (steps 5 to 9) around one bad step
    error = np.array([0, 0.2, -0.5, 0.9, 1.5, 0.1, 0, 0, -0.9, 0.3])
    if order == "wide_first":
        error, powers = error[::-1], -powers[::-1]
        assert detect.widest_span(powers, error) == (4.0, -9.0, -5.0)
    else:
        assert detect.widest_span(powers, error) == (4.0, 5.0, 9.0)


def test_equal_spans_take_the_lower_one():
    powers = np.arange(7.0)
    error = np.array([0, 0, 0, 2, 0, 0, 0])
    assert detect.widest_span(powers, error) == (2.0, 0.0, 2.0)


def test_reading_outside_the_law_counts_as_off():
    levels = on_law(POWERS)
    levels[0] = -1e-3                      # det below detref reads nothing
    levels[-1] = on_law(17.0)              # beyond the law's reach of 1 dB past the top step
    error = detect.read_back(LAW, POWERS, levels)
    assert np.isinf(error[0]) and np.isinf(error[-1])
    assert detect.widest_span(POWERS, error) == (32.0, -19.0, 13.0)


def test_falling_law_fails():
    with pytest.raises(detect.DetectError, match="does not rise"):
        detect.read_back([-20.0, -8.0], POWERS, on_law(POWERS))


def test_law_that_turns_over_at_the_top_shortens_the_range():
    # the quartic term turns -20 + 8 x - 2 x^2 over near x = 1 (about +10 dBm), so the steps above
    # its peak read nothing and the range ends on the last step below it
    law = [-20.0, 8.0, -2.0, 0.0, -0.9]
    grid = np.linspace(-2.1, 1.5, 3601)
    top = grid[np.argmax(np.polynomial.polynomial.polyval(grid, law))] * 10
    levels = on_law(POWERS, law)
    error = detect.read_back(law, POWERS, levels)
    assert np.isinf(error[POWERS > top + 1e-9]).all()
    assert np.abs(error[POWERS <= top - 0.05]).max() < 1e-3
    span, low, high = detect.widest_span(POWERS, error)
    assert low == -20.0 and top - 1 < high <= top


# drift through the reference law

def shifted(coefficients, shift_db):
    """The law moved by shift_db in power: y(P - shift_db)."""
    law = np.polynomial.Polynomial(coefficients)
    return list((law(np.polynomial.Polynomial([-shift_db / 10, 1]))).coef)


def test_drift_is_the_reference_law_shift(tmp_path):
    path = write_raw(tmp_path / "law.raw", sweep(on_law(POWERS)))
    reference = ",".join(f"{c:.12g}" for c in shifted(LAW, 2.5))
    found = printed(run(path, f"--reference={reference}").stdout)
    # the reference reads every level 2.5 dB high, so the range through it is empty of steps within 1 dB
    assert found["drift_db"] == pytest.approx(2.5, abs=1e-4)
    assert found["drift_min_db"] == pytest.approx(2.5, abs=1e-4)
    assert found["drift_max_db"] == pytest.approx(2.5, abs=1e-4)
    assert found["range_typ_law_db"] == 0
    assert found["range_db"] == 34


def test_reference_from_file_equals_coefficients(tmp_path):
    path = write_raw(tmp_path / "law.raw", sweep(on_law(POWERS)))
    law_file = tmp_path / "typ.json"
    assert run(path, "--write-law", law_file).returncode == 0
    assert json.loads(law_file.read_text())["coefficients"] == pytest.approx(LAW, abs=1e-6)
    moved = write_raw(tmp_path / "moved.raw", sweep(on_law(POWERS - 0.4)))
    by_file = printed(run(moved, "--reference-file", law_file).stdout)
    by_list = printed(run(moved, "--reference=" + ",".join(map(str, LAW))).stdout)
    assert by_file == by_list
    # 0.4 dB less det everywhere reads 0.4 dB low, and stays within the tolerance
    assert by_file["drift_db"] == pytest.approx(-0.4, abs=1e-4)
    assert by_file["range_typ_law_db"] == 34


@pytest.mark.parametrize("values, expected", [([0.3, -0.5, 0.1], -0.5), ([-0.5, 0.3, 0.1], -0.5),
                                              ([0.2, 0.7], 0.7), ([0.7, 0.2], 0.7)])
def test_worst_drift_is_the_largest_in_either_order(values, expected):
    assert detect.worst(values) == expected


def test_drift_past_the_reference_reach_fails():
    levels = on_law(POWERS + 12)
    rows = detect.read_steps(sweep(levels))
    law = detect.fit_law(POWERS, levels)
    with pytest.raises(detect.DetectError, match="no drift"):
        detect.figures(rows, law, reference=LAW)


def test_bad_reference_fails(tmp_path):
    path = write_raw(tmp_path / "law.raw", sweep(on_law(POWERS)))
    done = run(path, "--reference=1,x")
    assert done.returncode == 1 and "not a list of numbers" in done.stderr
    done = run(path, "--reference-file", tmp_path / "none.json")
    assert done.returncode == 1 and "can't read" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1


# reads that can't be made

def test_unsettled_step_fails(tmp_path):
    # 2 mV still creeping on the -5 dBm step: the windows 10 ns apart differ by about 0.1 dB
    path = write_raw(tmp_path / "law.raw", sweep(on_law(POWERS), creep=(15, 2e-3)))
    done = run(path)
    assert done.returncode == 1
    assert "-5.0 dBm is unsettled" in done.stderr
    assert done.stdout == ""


def test_small_creep_passes_the_settling_check():
    powers, last = steps_of(sweep(on_law(POWERS), creep=(15, 0.2e-3)))
    rows = detect.read_steps(sweep(on_law(POWERS), creep=(15, 0.2e-3)))
    detect.settle_check(powers, last, np.array([r[2] for r in rows]), 0.05)


def test_truncated_raw_fails(tmp_path):
    path = write_raw(tmp_path / "law.raw", sweep(on_law(POWERS)))
    data = path.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-1000])
    done = run(tmp_path / "cut.raw")
    assert done.returncode == 1 and "truncated" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1


def test_missing_vector_fails(tmp_path):
    vectors = sweep(on_law(POWERS))
    del vectors["v(detref)"]
    done = run(write_raw(tmp_path / "law.raw", vectors))
    assert done.returncode == 1 and "'detref' is not in the raw file" in done.stderr


def test_short_step_fails(tmp_path):
    vectors = sweep(on_law(POWERS))
    keep = vectors["time"] < 34 * (HOLD + RAMP) + 15e-9
    done = run(write_raw(tmp_path / "law.raw", {k: v[keep] for k, v in vectors.items()}))
    assert done.returncode == 1 and "step 34 is held" in done.stderr


def test_missing_ripple_step_fails(tmp_path):
    done = run(write_raw(tmp_path / "law.raw", sweep(on_law(POWERS))), "--ripple-dbm", "-15.5")
    assert done.returncode == 1 and "no step at -15.5 dBm" in done.stderr


# ripple and loading

def test_ripple_against_the_swing(tmp_path):
    path = write_raw(tmp_path / "law.raw", sweep(on_law(POWERS), ripple=(5, 0.5e-3)))
    found = printed(run(path).stdout)
    swing = on_law(14) - on_law(-20)
    assert found["ripple_pct"] == pytest.approx(100 * 0.5e-3 / swing, rel=2e-3)


def test_loading_figures():
    # out turns by 0.01 deg a step from -20 dBm: 0.3 deg from -20 to +10 dBm
    rows = detect.read_steps(sweep(on_law(POWERS), phase_deg=0.01 * np.arange(len(POWERS))))
    found, _, _ = detect.figures(rows, LAW)
    assert found["load_phase_deg"] == pytest.approx(0.3, abs=1e-6)
    assert found["load_gain_db"] == pytest.approx(0.0, abs=1e-9)


# envelope bandwidth

def am_run(levels_db, tones=detect.TONES_MHZ, span=560e-9, per_ns=40):
    """Vectors of an AM run: env with 1% tones, det - detref answering each at levels_db (dB)."""
    t = np.arange(int(span * per_ns * 1e9)) / (per_ns * 1e9)
    env = np.ones_like(t)
    det = np.full_like(t, 0.65)
    for k, (f, level) in enumerate(zip(tones, levels_db)):
        env += 0.01 * np.cos(2 * np.pi * f * 1e6 * t + k)
        det += 0.002 * 10 ** (level / 20) * np.cos(2 * np.pi * f * 1e6 * t + k - 0.1 * f / 10)
    return {"time": t, "v(env)": env, "v(det)": det, "v(detref)": np.full_like(t, 0.6)}


def test_bandwidth_between_tones():
    # flat to 32 MHz, -2 dB at 40 MHz, -4 dB at 50 MHz: -3.0103 dB at 40 (50/40)^0.50515 MHz
    levels = [0, 0, 0, 0, 0, 0, -2, -4, -6, -8, -10, -12, -14, -16]
    f3, response = detect.envelope_bandwidth(am_run(levels))
    assert f3 == pytest.approx(40e6 * 1.25 ** ((10 * math.log10(2) - 2) / 2), rel=1e-6)
    assert response[7][1] == pytest.approx(10 ** (-4 / 20), rel=1e-6)


def test_bandwidth_reference_is_the_lowest_tone():
    # everything 6 dB down but the 2 MHz tone: the first tone above it is already past -3 dB
    levels = [0] + [-6] * 13
    f3, _ = detect.envelope_bandwidth(am_run(levels))
    assert f3 == pytest.approx(math.exp(np.interp(-3.0103, [-6, 0], [math.log(6e6), math.log(2e6)])), rel=1e-4)


def test_no_3db_point_fails():
    with pytest.raises(detect.DetectError, match="no -3 dB point"):
        detect.envelope_bandwidth(am_run([0] * 13 + [-2]))


def test_short_am_run_fails():
    with pytest.raises(detect.DetectError, match="common period"):
        detect.envelope_bandwidth(am_run([0] * 14, span=400e-9))


def test_am_run_without_tones_fails():
    vectors = am_run([0] * 14)
    vectors["v(env)"] = np.ones_like(vectors["time"])
    with pytest.raises(detect.DetectError, match="no tone at 2 MHz"):
        detect.envelope_bandwidth(vectors)


# device peaks

CELLS = """* two lv devices, a resistor and an hv device
.subckt blk a b c vdd vss
xm1 a b mid vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
xm2 vdd c mid vdd sg13_lv_pmos w=2u l=0.13u
xr1 a b vss rppd w=1u l=1u
xh1 vdd a b vss sg13_hv_nmos w=1u l=0.45u
.ends blk
"""
DECK = "* a deck\nxdut n1 n2 n3 vdd 0 blk\n.end\n"


def peak_vectors(first, second):
    """m1's vgs (and vgd) peaks at first volts, m2's vgd at second, its vds and vgs at 0.7 V."""
    t = np.linspace(0, 4e-9, 401)
    wave = np.sin(2 * np.pi * F0 * t) ** 2
    return {"time": t, "v(n1)": np.full_like(t, 0.5), "v(n2)": 0.5 + first * wave,
            "v(n3)": 1.2 - second * wave, "v(vdd)": np.full_like(t, 1.2), "v(xdut.mid)": np.full_like(t, 0.5)}


@pytest.mark.parametrize("first, second", [(1.1, 1.4), (1.4, 1.1)])
def test_largest_device_voltage_in_either_order(tmp_path, first, second):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    ports, devices = detect.lv_devices(tmp_path / "cells.spice", "blk")
    assert ports == ["a", "b", "c", "vdd", "vss"]
    assert [d[0] for d in devices] == ["xm1", "xm2"]
    nets, subckt = detect.instance(tmp_path / "run.sp", "xdut")
    rows = detect.device_peaks(peak_vectors(first, second), "xdut", nets, ports, devices)
    value, name, pair = rows[0]
    assert value == pytest.approx(max(first, second), abs=1e-3)
    assert (name, pair) == (("xm1", "vgs") if first > second else ("xm2", "vgd"))


def test_peaks_from_the_command_line(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    law = write_raw(tmp_path / "law.raw", sweep(on_law(POWERS)))
    peaks = write_raw(tmp_path / "peak.raw", peak_vectors(1.2, 0.9))
    done = run(law, "--peaks", peaks, "--cells", tmp_path / "cells.spice", "--deck", tmp_path / "run.sp")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["lv_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert "vgs of xdut.xm1" in done.stdout


def test_peaks_need_every_node(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    vectors = peak_vectors(1.2, 0.9)
    del vectors["v(xdut.mid)"]
    ports, devices = detect.lv_devices(tmp_path / "cells.spice", "blk")
    with pytest.raises(detect.DetectError, match="'xdut.mid' is not in the raw file"):
        detect.device_peaks(vectors, "xdut", ["n1", "n2", "n3", "vdd", "0"], ports, devices)


def test_truncated_netlist_and_missing_instance_fail(tmp_path):
    (tmp_path / "cut.spice").write_text(CELLS.split(".ends")[0])
    with pytest.raises(detect.DetectError, match="truncated"):
        detect.lv_devices(tmp_path / "cut.spice", "blk")
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(detect.DetectError, match="no instance xother"):
        detect.instance(tmp_path / "run.sp", "xother")


def test_peaks_without_a_netlist_is_a_usage_error(tmp_path):
    law = write_raw(tmp_path / "law.raw", sweep(on_law(POWERS)))
    done = run(law, "--peaks", law)
    assert done.returncode == 2 and "--peaks needs --cells and --deck" in done.stderr


# the bench deck

def test_bench_decks_write_what_the_reader_reads():
    deck = (ROOT / "benches" / "detect.sp").read_text().lower()
    for name in ("detect_law.raw v(step) v(pav) v(emf) v(out) v(det) v(detref)",
                 "detect_am_bottom.raw v(env) v(det) v(detref)", "detect_am_top.raw v(env) v(det) v(detref)",
                 "write detect_peak.raw\n"):
        assert name in deck, name
    for figure in ("idd_ma", "ioff_ua", "load_ff"):
        assert f'echo "{figure} = ' in deck
    law = (ROOT / "benches" / "detect_law.sp").read_text().lower()
    assert "detect_law.raw v(step) v(pav) v(emf) v(out) v(det) v(detref)" in law
    drive = (ROOT / "benches" / "detect_drive.inc").read_text().lower()
    tones = drive.split("benv")[1].split("bsrc")[0]
    assert sorted(int(f) for f in re.findall(r"2\*pi\*(\d+)e6\*time", tones)) == list(detect.TONES_MHZ)


# the detector in the whole driver

def driver_sweep(levels, powers=POWERS, hold=HOLD):
    """A driver sweep: out carries the output power of each step into 50 ohm, det reads levels."""
    vectors = sweep(levels, powers)
    t, step = vectors["time"], vectors["v(step)"]
    power = np.interp(step, np.arange(len(powers)), powers)
    vectors["v(out)"] = np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)) * np.sin(2 * np.pi * F0 * t)
    return vectors


def test_driver_reads_its_own_power_through_the_law(tmp_path):
    law = tmp_path / "law.json"
    law.write_text(json.dumps({"coefficients": LAW, "range_dbm": [-15.5, 10.5]}))
    levels = on_law(POWERS)
    levels[POWERS == 0] = on_law(0.5)
    path = write_raw(tmp_path / "sweep.raw", driver_sweep(levels))
    done = run("--in-driver", path, "--reference-file", law, "--driver-hold", 20)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["driver_det_steps"] == 26
    assert found["driver_det_err_db"] == pytest.approx(0.5, abs=0.02)


def test_driver_steps_shorter_than_the_hold_are_left_out(tmp_path):
    law = tmp_path / "law.json"
    law.write_text(json.dumps({"coefficients": LAW, "range_dbm": [-15, 10]}))
    path = write_raw(tmp_path / "sweep.raw", driver_sweep(on_law(POWERS)))
    done = run("--in-driver", path, "--reference-file", law)
    assert done.returncode == 1 and "no step held 35 ns" in done.stderr


def test_driver_reading_needs_the_law_range(tmp_path):
    law = tmp_path / "law.json"
    law.write_text(json.dumps({"coefficients": LAW}))
    path = write_raw(tmp_path / "sweep.raw", driver_sweep(on_law(POWERS)))
    done = run("--in-driver", path, "--reference-file", law, "--driver-hold", 20)
    assert done.returncode == 1 and "no range_dbm" in done.stderr
