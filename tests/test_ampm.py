"""Tests of haydrive.ampm on sines and on synthetic sweeps written as ngspice raw files (conftest.py).

Powers: the available power of an EMF of amplitude A behind 100 ohms is A^2 / 800; the output power
of an amplitude B across 50 ohms is B^2 / 100. The sweeps are built from those powers in dBm, so every
expected value below is worked out from the table or law beside it.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from haydrive import ampm, rawfile

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
W = 2 * np.pi * F0


def uneven_times(cycles, per_cycle, seed):
    """Time points from 0.2 to 1.8 times the mean spacing, at random."""
    rng = np.random.default_rng(seed)
    return np.cumsum(rng.uniform(0.2, 1.8, cycles * per_cycle)) / (per_cycle * F0)


def figures_of(path, inp="inp,inn", out="outp,outn", **options):
    vectors = rawfile.read(path)
    rows = ampm.sweep(vectors["time"], ampm.voltage(vectors, inp), ampm.voltage(vectors, out),
                      vectors["step"], **options)
    return rows, ampm.figures(rows)


# Law sweep: gain 20 dB below an input knee of -10 dBm; above it the gain falls by ((pin + 10)/3)^2 dB.
# Output phase 37 deg - 5 deg * Pin / (0.1 mW), a phase lag growing with input power (Saleh-like AM-PM).
# Second harmonic pin + 10 - 30 dBc (a square law: 1 dB per dB).
LAW_PINS = [-43, -40, -34, -28, -22, -16, -13, -11, -10, -8.5, -7, -5.5]


def law(pins=LAW_PINS):
    rows = []
    for pin in pins:
        compression = ((pin + 10) / 3) ** 2 if pin > -10 else 0.0
        rows.append((pin, pin + 20 - compression, 37 - 5 * 10 ** ((pin + 10) / 10), pin + 10 - 30))
    return rows


# ---- the fit ----

def test_fit_sine_known_amplitude_and_phase():
    t = uneven_times(4, 32, seed=1)
    # 0.1 V + 0.5 V sin(wt + 30 deg) = 0.1 + 0.5 cos(wt - 60 deg); 0.05 V second harmonic at -45 deg
    v = 0.1 + 0.5 * np.sin(W * t + np.radians(30)) + 0.05 * np.cos(2 * W * t - np.radians(45))
    tw, vw, weight = ampm.window(t, v, t[-1] - 4 / F0, t[-1])
    dc, v1, v2 = ampm.fit(tw, vw, F0, weight)
    assert dc == pytest.approx(0.1, abs=1e-12)
    assert abs(v1) == pytest.approx(0.5, rel=1e-12)
    assert np.degrees(np.angle(v1)) == pytest.approx(-60.0, abs=1e-9)
    assert abs(v2) == pytest.approx(0.05, rel=1e-10)
    assert np.degrees(np.angle(v2)) == pytest.approx(-45.0, abs=1e-8)


def test_fit_exact_on_uneven_points_with_or_without_weights():
    t = uneven_times(8, 12, seed=2)  # 12 points a cycle on average, spacings 0.2 to 1.8 of that
    v = -0.3 + 1.2 * np.cos(W * t + 2.0) + 0.4 * np.cos(2 * W * t - 1.0)
    for weight in (None, ampm.window(t, v, t[0], t[-1])[2]):
        dc, v1, v2 = ampm.fit(t, v, F0, weight)
        assert dc == pytest.approx(-0.3, abs=1e-12)
        assert v1 == pytest.approx(1.2 * np.exp(2.0j), abs=1e-12)
        assert v2 == pytest.approx(0.4 * np.exp(-1.0j), abs=1e-12)


def test_weighted_fit_keeps_third_harmonic_out_on_uneven_points():
    t = uneven_times(12, 64, seed=3)
    v = np.cos(W * t + 0.3) + 0.1 * np.cos(3 * W * t + 1.0)  # third harmonic at -20 dBc
    tw, vw, weight = ampm.window(t, v, t[-1] - 4 / F0, t[-1])
    _, v1, _ = ampm.fit(tw, vw, F0, weight)
    # the time-weighted sum is the Fourier integral to O(spacing^2): measured leakage is below 4e-4
    assert abs(v1) == pytest.approx(1.0, abs=1e-3)
    assert np.degrees(np.angle(v1)) == pytest.approx(np.degrees(0.3), abs=0.06)


def test_fit_exact_with_third_to_fifth_harmonics_on_uneven_points():
    # harmonics 3 to 5 are fitted (and not reported), so on uneven points they leave the first two exact
    t = uneven_times(8, 32, seed=5)
    v = 0.2 + np.cos(W * t + 0.3) + 0.05 * np.cos(2 * W * t - 0.4) + 0.1 * np.cos(3 * W * t + 1.0) \
        + 0.03 * np.cos(4 * W * t) + 0.02 * np.cos(5 * W * t - 2.0)
    tw, vw, weight = ampm.window(t, v, t[-1] - 4 / F0, t[-1])
    dc, v1, v2 = ampm.fit(tw, vw, F0, weight)
    assert dc == pytest.approx(0.2, abs=1e-9)
    assert v1 == pytest.approx(np.exp(0.3j), abs=1e-9)
    assert v2 == pytest.approx(0.05 * np.exp(-0.4j), abs=1e-9)


def test_too_few_points_per_cycle_fail():
    # 8 points a cycle cannot resolve the fifth harmonic that the fit takes out: the step is refused
    t = np.arange(0, 40 * 8) / (8 * F0)
    v = np.cos(W * t)
    with pytest.raises(ampm.AmpmError, match="time points per cycle"):
        ampm.sweep(t, v, v, np.zeros_like(t))


def test_window_weights_cover_the_window():
    t = np.array([0.0, 1.0, 1.5, 3.0, 4.0, 7.0])
    tw, vw, weight = ampm.window(t, t * 2, 0.5, 4.0)
    assert list(tw) == [1.0, 1.5, 3.0, 4.0]
    # each point stands for the span to the midpoints beside it, clipped to [0.5, 4.0]
    assert list(weight) == [0.75, 1.0, 1.25, 0.5]


# ---- steps ----

def test_steps_end_before_their_edges():
    t = np.arange(12.0)
    # step 0 holds to t = 3, its edge passes 0.01 (already moving) at t = 4; step 1 holds from t = 6 to 8;
    # step 2 from t = 10 to the end
    node = np.array([0, 0, 0, 0, 0.01, 0.6, 1, 1, 1, 1.4, 2, 2])
    assert ampm.steps(t, node) == [(0, 0.0, 3.0), (1, 6.0, 8.0), (2, 10.0, 11.0)]


def test_steps_out_of_order_fail():
    with pytest.raises(ampm.AmpmError, match="reads 0, 2, 1: expected 0, 1, 2"):
        ampm.steps(np.arange(6.0), np.array([0, 0, 2, 2, 1, 1]))


# ---- sweeps ----

@pytest.mark.parametrize("binary", [True, False])
def test_law_sweep_figures(raw, binary):
    rows, got = figures_of(raw(law(), binary=binary))
    assert got["gain_db"] == pytest.approx(20.0, abs=1e-4)       # first step -43 dBm is below the knee
    assert got["op1db_dbm"] == pytest.approx(12.0, abs=1e-4)     # ((pin+10)/3)^2 = 1 at pin -7: -7 + 20 - 1
    # -20 dBm output is pin -40; op1db - 3 = 9 dBm is pin -11 (no compression there):
    # 5 * (10^(-0.1) - 10^(-3.0)) = 5 * (0.794328 - 0.001) = 3.966641
    assert got["ampm_deg"] == pytest.approx(3.966641, abs=1e-4)
    assert got["hd2_dbc"] == pytest.approx(-31.0, abs=1e-4)      # -11 + 10 - 30


def test_law_sweep_with_third_harmonic_on_uneven_points(raw):
    # a -20 dBc third harmonic, which the fit does not model, on 64 uneven points a cycle: the time
    # weights keep its leakage to a few mdB and hundredths of a degree (unweighted: about 0.5 deg)
    _, got = figures_of(raw(law(), hd3_dbc=-20.0, per_cycle=64))
    assert got["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert got["op1db_dbm"] == pytest.approx(12.0, abs=0.01)
    assert got["ampm_deg"] == pytest.approx(3.966641, abs=0.05)
    assert got["hd2_dbc"] == pytest.approx(-31.0, abs=0.1)


def test_law_sweep_rows(raw):
    rows, _ = figures_of(raw(law()))
    pin, pout, gain, phase, hd2 = rows[9]  # pin -8.5 dBm: compression (1.5/3)^2 = 0.25 dB
    assert pin == pytest.approx(-8.5, abs=1e-4)
    assert pout == pytest.approx(11.25, abs=1e-4)  # -8.5 + 20 - 0.25
    assert gain == pytest.approx(19.75, abs=1e-4)
    assert phase == pytest.approx(29.937315, abs=1e-4)  # 37 - 5 * 10^0.15 = 37 - 7.062685
    assert hd2 == pytest.approx(-28.5, abs=1e-4)


def test_source_and_load_resistances_scale_the_powers(raw):
    path = raw(law())
    _, got = figures_of(path, rload=100.0)
    assert got["gain_db"] == pytest.approx(16.9897, abs=1e-3)    # 20 - 10 log10(2)
    assert got["op1db_dbm"] == pytest.approx(8.9897, abs=1e-3)   # 12 - 10 log10(2)
    _, got = figures_of(path, rsource=50.0)
    assert got["gain_db"] == pytest.approx(16.9897, abs=1e-3)    # available power up by 3.0103 dB
    assert got["op1db_dbm"] == pytest.approx(12.0, abs=1e-3)     # the output is untouched


def test_swapped_output_pair_flips_the_phase_only(raw):
    path = raw(law())
    rows, got = figures_of(path)
    swapped_rows, swapped = figures_of(path, out="outn,outp")
    assert swapped_rows[:, 2] == pytest.approx(rows[:, 2], abs=1e-9)  # gain stays
    turn = (swapped_rows[:, 3] - rows[:, 3]) % 360
    assert turn == pytest.approx(np.full(len(rows), 180.0), abs=1e-9)
    assert swapped_rows[0, 3] == pytest.approx(37 - 0.002506 - 180, abs=1e-4)  # 37 - 5 * 10^(-3.3) - 180
    for name in got:
        assert swapped[name] == pytest.approx(got[name], abs=1e-9)


# Table sweep for the order of the AM-PM extremes: (pin, pout, phase, hd2). Gain 15 dB, then 0.5 dB and
# 1 dB compression at steps 5 and 6, so op1db = 2.0 dBm and the AM-PM range is -20 to -1 dBm. The phase at
# -20 dBm lies between steps 1 and 2 (both 0); steps 2, 3, 4 are inside; -1 dBm lies 2/3.5 of the way from
# step 4 (-3 dBm) to step 5 (0.5 dBm), where the phase is ph4 * 3/7.
def order_table(ph3, ph4):
    return [(-39, -24, 0, -40), (-36, -21, 0, -40), (-30, -15, 0, -40), (-24, -9, ph3, -40),
            (-18, -3, ph4, -40), (-14, 0.5, 0, -40), (-12, 2.0, 0, -40), (-10, 3.0, 0, -40)]


@pytest.mark.parametrize("ph3, ph4", [(1, -3), (-3, 1), (-1, 3), (3, -1)])
def test_worst_phase_step_found_in_either_order(raw, ph3, ph4):
    _, got = figures_of(raw(order_table(ph3, ph4)))
    assert got["op1db_dbm"] == pytest.approx(2.0, abs=1e-4)
    assert got["ampm_deg"] == pytest.approx(3.0, abs=1e-4)  # max(|ph3|, |ph4|, |ph4| * 3/7)


# Table sweep whose AM-PM ends both fall between steps: (pin, pout, phase, hd2).
BETWEEN = [(-32, -22.0, 0.0, -50), (-28, -18.0, 1.0, -46), (-24, -14.0, 2.0, -42), (-20, -10.2, 3.0, -38),
           (-16, -6.5, 4.5, -34), (-12, -2.8, 6.0, -30), (-10, -1.4, 7.0, -28), (-8, -0.5, 8.0, -26)]


def test_window_ends_between_steps(raw):
    _, got = figures_of(raw(BETWEEN))
    assert got["gain_db"] == pytest.approx(10.0, abs=1e-4)
    # compression 0.8 dB at step 5 (-2.8 dBm), 1.4 dB at step 6 (-1.4 dBm): -2.8 + (0.2/0.6) * 1.4
    assert got["op1db_dbm"] == pytest.approx(-2.333333, abs=1e-4)
    # -20 dBm is halfway from step 0 to 1: phase 0.5. op1db - 3 = -5.333333 is 1.166667/3.7 = 0.315315 of
    # the way from step 4 to 5: phase 4.5 + 0.315315 * 1.5 = 4.972973; 4.972973 - 0.5 = 4.472973
    assert got["ampm_deg"] == pytest.approx(4.472973, abs=1e-4)
    assert got["hd2_dbc"] == pytest.approx(-32.738739, abs=1e-4)  # -34 + 0.315315 * 4


# ---- failures ----

def test_sweep_starting_above_minus_20_dbm_fails(raw):
    path = raw(law([-39.5] + LAW_PINS[2:]))  # first step -39.5 dBm in, -19.5 dBm out (the law sweep starts at -23)
    with pytest.raises(ampm.AmpmError, match="starts too high.*-19.50 dBm"):
        figures_of(path)


def test_sweep_never_reaching_compression_fails(raw):
    path = raw(law(LAW_PINS[:10]))  # stops at pin -8.5, 0.25 dB compressed
    with pytest.raises(ampm.AmpmError, match="never reaches 1 dB compression.*0.25 dB"):
        figures_of(path)


@pytest.mark.parametrize("drift, settled", [
    ((5, 0.03, 0.0), False), ((5, 0.0, 0.08), False),   # 0.03 dB or 0.08 deg between the windows: unsettled
    ((5, -0.03, 0.0), False), ((5, 0.0, -0.08), False),
    ((5, 0.01, 0.0), True), ((5, 0.0, 0.03), True),     # within 0.02 dB and 0.05 deg: settled
])
def test_unsettled_step_fails(raw, drift, settled):
    path = raw(law(), drift=drift)
    if settled:
        figures_of(path)
    else:
        with pytest.raises(ampm.AmpmError, match="step 5 is unsettled"):
            figures_of(path)


def test_step_too_short_fails():
    t = np.arange(0, 14 / F0, 1 / (32 * F0))
    step = (t > 7.2 / F0).astype(float)  # step 0 holds 7.2 cycles: two 4-cycle windows need 8
    vectors = {"time": t, "v(in)": np.cos(W * t), "v(out)": np.cos(W * t), "step": step}
    with pytest.raises(ampm.AmpmError, match="step 0 holds 7.2 cycles: too short"):
        ampm.sweep(t, vectors["v(in)"], vectors["v(out)"], step)


def test_single_step_fails():
    t = np.arange(0, 20 / F0, 1 / (32 * F0))
    with pytest.raises(ampm.AmpmError, match="at least two"):
        ampm.sweep(t, np.cos(W * t), np.cos(W * t), np.zeros_like(t))


def test_missing_nodes_fail(raw):
    vectors = rawfile.read(raw(law()))
    with pytest.raises(ampm.AmpmError, match="'outq' is not in the raw file"):
        ampm.voltage(vectors, "outp,outq")
    assert ampm.voltage(vectors, "OUTP,v(outn)") == pytest.approx(vectors["v(outp)"] - vectors["v(outn)"])
    assert ampm.voltage(vectors, "step,0") == pytest.approx(vectors["step"])


# ---- the command ----

def run(*args):
    return subprocess.run([sys.executable, "-m", "haydrive.ampm", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_rows_then_the_four_figures(raw):
    done = run(raw(BETWEEN), "--in", "inp,inn", "--out", "outp,outn")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    figures = [line for line in lines if "=" in line]
    assert [f.split(" = ")[0] for f in figures] == ["gain_db", "op1db_dbm", "ampm_deg", "hd2_dbc"]
    values = [float(f.split(" = ")[1]) for f in figures]
    assert values == pytest.approx([10.0, -2.3333, 4.4730, -32.7387], abs=2e-4)
    assert len(lines) == 1 + len(BETWEEN) + 4  # a title line, a row per step, the figures


def cut(path, keep):
    data = path.read_bytes()
    path.write_bytes(data[:keep(len(data))])
    return path


def garble(path, old, new):
    path.write_bytes(path.read_bytes().replace(old, new, 1))
    return path


@pytest.mark.parametrize("case, args, message", [
    ("truncated binary", lambda raw: [cut(raw(law()), lambda n: n - 1000)], "truncated"),
    ("truncated ascii", lambda raw: [cut(raw(law(), binary=False), lambda n: n * 2 // 3)], "truncated"),
    ("garbled header", lambda raw: [garble(raw(law()), b"No. Points: ", b"No. Points: x")], "no valid 'no. points'"),
    ("garbled variables", lambda raw: [garble(raw(law()), b"\t2\tv(inn)", b"\t7 v(inn)")], "garbled variable line 2"),
    ("missing node", lambda raw: [raw(law()), "--out", "outp,outx"], "'outx' is not in the raw file"),
    ("missing step node", lambda raw: [raw(law()), "--step-node", "stp"], "step node 'stp' is not in the raw file"),
    ("starts high", lambda raw: [raw(law([-39.5] + LAW_PINS[2:]))], "starts too high"),
    ("no compression", lambda raw: [raw(law(LAW_PINS[:10]))], "never reaches 1 dB compression"),
    ("unsettled", lambda raw: [raw(law(), drift=(3, 0.05, 0.0))], "step 3 is unsettled"),
    ("no file", lambda raw: ["/nonexistent/sweep.raw"], "No such file"),
])
def test_command_fails_with_one_line(raw, case, args, message):
    given = args(raw)
    if "--out" not in given:
        given += ["--out", "outp,outn"]
    done = run(*given, "--in", "inp,inn")
    assert done.returncode == 1, case
    assert "=" not in done.stdout  # rows at most, never a figure
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("ampm: "), done.stderr
    assert message in done.stderr


# ---- probes: a swing inside the circuit at op1db ----

def test_probe_reads_a_swing_at_op1db(raw):
    path = raw(law())
    vectors = rawfile.read(path)
    rows, _ = figures_of(path)
    # one side of the output pair carries half the differential load voltage; at op1db = 12 dBm
    # the load amplitude is sqrt(2 * 50 * 1e-3 * 10^1.2) = 1.258925 V, so one side swings 0.629463 V
    amplitude = ampm.probe(vectors["time"], ampm.voltage(vectors, "outp"), vectors["step"])
    got = ampm.figures(rows, {"swing_v": amplitude})
    assert got["swing_v"] == pytest.approx(0.629463, abs=1e-4)
    assert got["op1db_dbm"] == pytest.approx(12.0, abs=1e-4)


def test_probe_through_the_command(raw, capsys):
    path = raw(law())
    assert ampm.main([str(path), "--in", "inp,inn", "--out", "outp,outn", "--probe", "swing_v=outp"]) == 0
    assert "swing_v = 0.6295" in capsys.readouterr().out


@pytest.mark.parametrize("spec, message", [("swing_v", "not NAME=P"), ("2x=outp", "not NAME=P"),
                                           ("swing_v=nowhere", "'nowhere' is not in the raw file")])
def test_bad_probe_fails(raw, capsys, spec, message):
    path = raw(law())
    assert ampm.main([str(path), "--in", "inp,inn", "--out", "outp,outn", "--probe", spec]) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "swing_v =" not in captured.out


# ---- steps found from the input's own envelope (no step node saved) ----

def envelope_rows(vectors, inp="inp,inn", out="outp,outn"):
    t, vin = vectors["time"], ampm.voltage(vectors, inp)
    node = ampm.envelope_node(t, vin)
    return ampm.steps(t, node), ampm.sweep(t, vin, ampm.voltage(vectors, out), node)


def assert_same_spans(found, given, edge):
    assert [s[0] for s in found] == [s[0] for s in given]
    for (_, start, end), (_, given_start, given_end) in zip(found, given):
        assert abs(start - given_start) <= edge and abs(end - given_end) <= edge


@pytest.mark.parametrize("binary, edge", [(True, 50e-12), (False, 50e-12), (True, 0.5e-9)])
def test_envelope_steps_give_the_step_node_figures(raw, binary, edge):
    vectors = rawfile.read(raw(law(), binary=binary, edge=edge))
    found, rows = envelope_rows(vectors)
    given_rows, given = figures_of(raw(law(), binary=binary, edge=edge))
    assert_same_spans(found, ampm.steps(vectors["time"], vectors["step"]), edge)
    assert rows == pytest.approx(given_rows, abs=1e-9)
    got = ampm.figures(rows)
    for name in ("gain_db", "op1db_dbm", "ampm_deg", "hd2_dbc"):
        assert got[name] == pytest.approx(given[name], abs=1e-9)
    # the law sweep's figures, as in test_law_sweep_figures
    assert [got["gain_db"], got["op1db_dbm"], got["ampm_deg"], got["hd2_dbc"]] == \
        pytest.approx([20.0, 12.0, 3.966641, -31.0], abs=1e-4)


def test_command_without_a_step_node_prints_the_same(raw):
    options = ["--in", "inp,inn", "--out", "outp,outn", "--probe", "swing_v=outp"]
    with_node = run(raw(law()), *options)
    without = run(raw(law(), step_node=False), *options)
    assert without.returncode == 0, without.stderr
    assert without.stdout == with_node.stdout
    figures = dict(line.split(" = ") for line in without.stdout.splitlines() if " = " in line)
    assert [float(figures[name]) for name in ("gain_db", "op1db_dbm", "ampm_deg", "hd2_dbc", "swing_v")] == \
        pytest.approx([20.0, 12.0, 3.9666, -31.0, 0.6295], abs=2e-4)


# 2 dB and 0.5 dB steps in turn, either first: gain 20 dB, phase 10 deg, HD2 -40 dBc throughout
UNEQUAL = {"2 dB first": [-30, -28, -27.5, -25.5, -25, -23],
           "0.5 dB first": [-30, -29.5, -27.5, -27, -25, -24.5]}


@pytest.mark.parametrize("order", UNEQUAL)
@pytest.mark.parametrize("edge", [50e-12, 0.5e-9])
def test_unequal_steps_found_in_either_order(raw, order, edge):
    pins = UNEQUAL[order]
    vectors = rawfile.read(raw([(pin, pin + 20, 10.0, -40) for pin in pins], edge=edge))
    found, rows = envelope_rows(vectors)
    assert_same_spans(found, ampm.steps(vectors["time"], vectors["step"]), edge)
    assert rows[:, 0] == pytest.approx(pins, abs=1e-9)
    assert rows[:, 2] == pytest.approx(np.full(len(pins), 20.0), abs=1e-9)
    assert rows[:, 3] == pytest.approx(np.full(len(pins), 10.0), abs=1e-9)


def test_envelope_steps_end_before_their_edges():
    # 32 even points a cycle; the amplitude steps from 1 to 1.2 V at once after point 240 (7.5 cycles, at
    # the carrier's trough), so step 0 ends there and step 1 starts at the next point
    t = np.arange(0, 20 * 32) / (32 * F0)
    vin = np.where(t < 7.51 / F0, 1.0, 1.2) * np.cos(W * t)
    found = ampm.steps(t, ampm.envelope_node(t, vin))
    assert [index for index, _, _ in found] == [0, 1]
    points = [(start * F0 * 32, end * F0 * 32) for _, start, end in found]
    assert np.ravel(points) == pytest.approx([0, 240, 241, 639], abs=1e-9)


def test_envelope_step_ends_before_an_edge_that_starts_at_a_zero_crossing():
    # the amplitude ramps from 1 to 1.2 V over 1.2 cycles from 8.249 cycles. Point 264 (8.25 cycles) is
    # on the ramp but at the carrier's zero crossing, where it still matches the sine, so step 0 ends at
    # point 262 (8.1875 cycles, carrier at 0.38 of its amplitude; point 263 is at 0.195, under a quarter).
    # Step 1 starts at point 303 (9.46875 cycles), the first after the ramp.
    t = np.arange(0, 24 * 32) / (32 * F0)
    vin = (1 + 0.2 * np.clip((t * F0 - 8.249) / 1.2, 0, 1)) * np.cos(W * t)
    found = ampm.steps(t, ampm.envelope_node(t, vin))
    points = [(start * F0 * 32, end * F0 * 32) for _, start, end in found]
    assert np.ravel(points) == pytest.approx([0, 262, 303, 767], abs=1e-9)


@pytest.mark.parametrize("hold, message", [
    ([12, 7.2, 12, 12], r"step 1 holds 7\.\d cycles: too short for two windows"),
    ([12, 3.5, 12, 12], r"step 1 holds 3\.\d cycles: too short for two windows"),
    # 1.9 cycles hold no two whole cycles, so the step is not found: 1.9 + 2 edges of 0.12 = 2.1 cycles
    ([12, 1.9, 12, 12], r"changes for 2\.1 cycles before step 1"),
])
def test_envelope_steps_too_short_fail(raw, hold, message):
    vectors = rawfile.read(raw([(pin, pin + 20, 0.0, -40) for pin in (-30, -28, -26, -24)], hold=hold))
    with pytest.raises(ampm.AmpmError, match=message):
        envelope_rows(vectors)


def test_envelope_steps_need_points_enough():
    t = np.arange(0, 40 * 8) / (8 * F0)  # 8 points a cycle, as in test_too_few_points_per_cycle_fail
    with pytest.raises(ampm.AmpmError, match="8.0 time points per cycle"):
        ampm.envelope_node(t, np.cos(W * t))


def test_envelope_steps_unsettled_fail(raw):
    vectors = rawfile.read(raw(law(), drift=(5, 0.03, 0.0), step_node=False))
    with pytest.raises(ampm.AmpmError, match="step 5 is unsettled"):
        envelope_rows(vectors)


def test_single_level_is_no_sweep(raw):
    vectors = rawfile.read(raw([(-30, -10, 0.0, -40)] * 3, step_node=False))
    with pytest.raises(ampm.AmpmError, match="single level: no sweep"):
        envelope_rows(vectors)


@pytest.mark.parametrize("case, args, message", [
    ("one level", lambda raw: [raw([(-30, -10, 0.0, -40)] * 3, step_node=False)], "no sweep"),
    ("no carrier", lambda raw: [raw(law(), step_node=False), "--in", "inp,inp"], "no carrier"),
    ("unsettled", lambda raw: [raw(law(), drift=(3, 0.05, 0.0), step_node=False)], "step 3 is unsettled"),
    ("too short", lambda raw: [raw(law(LAW_PINS[:4]), hold=[12, 7.2, 12, 12], step_node=False)],
     "step 1 holds 7."),
    ("named step node", lambda raw: [raw(law(), step_node=False), "--step-node", "step"],
     "step node 'step' is not in the raw file"),
])
def test_command_without_a_step_node_fails_with_one_line(raw, case, args, message):
    given = args(raw)
    if "--in" not in given:
        given += ["--in", "inp,inn"]
    done = run(*given, "--out", "outp,outn")
    assert done.returncode == 1, case
    assert "=" not in done.stdout
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("ampm: "), done.stderr
    assert message in done.stderr


# ---- peaks at the overdrive step ----

# The law sweep, then four steps more at -3, -1.5, 0.5 and 2 dBm available, where the output creeps up
# (so the figures stay the law sweep's). The input P1dB is -7 dBm (1 dB compression exactly at that
# step), so the first step at least 6 dB past it is the one at 0.5 dBm (index 14), 7.5 dB past.
OVERDRIVE = law() + [(-3, 12.6, 30.0, -20), (-1.5, 12.8, 28.0, -18), (0.5, 13.0, 26.0, -16),
                     (2, 13.1, 24.0, -14)]


def stress_vectors(path):
    """The sweep's vectors with probe nodes: da and db carry 1 V + 0.5 V cos(wt) (1.5 V at most) and one
    spike in the middle of some steps; da also spikes to 5.5 V across the edge into step 14. xa is 0.4 V."""
    vectors = rawfile.read(path)
    t, step = vectors["time"], vectors["step"]
    da, db = 1.0 + 0.5 * np.cos(W * t), 1.0 + 0.5 * np.cos(W * t)
    middle = lambda k: np.nonzero(step == k)[0][np.count_nonzero(step == k) // 2]
    for k, value in ((13, 3.9), (14, 4.2), (15, 4.9)):
        da[middle(k)] = value
    for k, value in ((14, 4.4), (15, 6.0)):
        db[middle(k)] = value
    edge = (step > 13.1) & (step < 13.9)
    assert np.any(edge)
    da[edge] = 5.5
    vectors.update({"v(da)": da, "v(db)": db, "v(xa)": np.full_like(t, 0.4)})
    return vectors


def test_overdrive_step_and_its_peak(raw):
    vectors = stress_vectors(raw(OVERDRIVE))
    t = vectors["time"]
    rows, got = figures_of(raw(OVERDRIVE))
    assert got["op1db_dbm"] == pytest.approx(12.0, abs=1e-4)
    index, past = ampm.overdrive_step(rows)
    assert index == 14
    assert past == pytest.approx(7.5, abs=1e-6)
    found = ampm.envelope_node(t, ampm.voltage(vectors, "inp,inn"))
    for node in (vectors["step"], found):
        assert ampm.peak(t, vectors["v(da)"], node, 14) == pytest.approx(4.2, abs=1e-12)
        assert ampm.peak(t, vectors["v(db)"], node, 15) == pytest.approx(6.0, abs=1e-12)


@pytest.mark.parametrize("step_node", [True, False])
def test_peaks_through_the_command(raw, writer, tmp_path, step_node):
    vectors = stress_vectors(raw(OVERDRIVE))
    if not step_node:
        del vectors["step"]
    path = writer(tmp_path / "stress.raw", vectors)
    done = run(path, "--in", "inp,inn", "--out", "outp,outn", "--peak", "a=da", "--peak", "hv=da,xa")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert list(figures) == ["gain_db", "op1db_dbm", "ampm_deg", "hd2_dbc", "a", "hv", "overdrive_db"]
    assert float(figures["a"]) == pytest.approx(4.2, abs=1e-9)   # not 3.9 before, 4.9 after, 5.5 on the edge
    assert float(figures["hv"]) == pytest.approx(3.8, abs=1e-9)  # 4.2 - 0.4
    assert float(figures["overdrive_db"]) == pytest.approx(7.5, abs=1e-4)  # 0.5 dBm - (-7 dBm)
    assert float(figures["op1db_dbm"]) == pytest.approx(12.0, abs=1e-4)


@pytest.mark.parametrize("order", [("vds=da", "vds=db"), ("vds=db", "vds=da")])
def test_repeated_peak_name_takes_the_larger(raw, writer, tmp_path, order):
    path = writer(tmp_path / "stress.raw", stress_vectors(raw(OVERDRIVE)))
    done = run(path, "--in", "inp,inn", "--out", "outp,outn", "--peak", order[0], "--peak", order[1])
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("vds = ")]
    assert lines == ["vds = 4.4000"]  # db's 4.4 V over da's 4.2 V at step 14


@pytest.mark.parametrize("extra, message", [
    # the sweep stops at -1.5 dBm, 5.5 dB past the input P1dB
    ((), "stops 5.50 dB past the input P1dB of -7.00 dBm"),
    (("--peak", "gain_db=outn"), "peak name 'gain_db' is already a figure"),
    (("--peak", "2x=outn"), "not NAME=P"),
])
def test_peaks_fail_with_one_line(raw, extra, message):
    path = raw(OVERDRIVE if extra else OVERDRIVE[:-2])
    done = run(path, "--in", "inp,inn", "--out", "outp,outn", "--peak", "a=outp", *extra)
    assert done.returncode == 1
    assert "=" not in done.stdout  # rows at most, never a figure
    assert len(done.stderr.splitlines()) == 1 and message in done.stderr, done.stderr


# ---- settling with a gap between the windows ----

def settling_record(deviation_deg, count=2, tau=20e-9, cycles=40):
    """count steps of `cycles` cycles at 32 even points a cycle, 1 V in and 0.5 V out. The output phase of
    every step but the first approaches its final value as deviation_deg * exp(-(t - end)/tau), so at
    the step's end it is still deviation_deg off."""
    t = np.arange(0, count * cycles * 32 + 1) / (32 * F0)
    step = np.minimum(np.floor(t * F0 / cycles), count - 1)
    end = (step + 1) * cycles / F0
    deviation = np.where(step > 0, deviation_deg * np.exp(-(t - end) / tau), 0.0)
    return t, np.cos(W * t), 0.5 * np.cos(W * t + np.radians(deviation)), step


def test_slow_settling_passes_adjacent_windows_and_fails_the_gap():
    # 0.3 deg short of final with tau = 20 ns: adjacent windows, centres 1.64 ns apart, differ by about
    # 0.3 * (exp(2.46/20) - exp(0.82/20)) = 0.027 deg, and windows 10 ns apart by about
    # 0.3 * (exp(12.46/20) - exp(0.82/20)) = 0.247 deg
    t, vin, vout, step = settling_record(0.3)
    rows = ampm.sweep(t, vin, vout, step)
    assert rows[1, 3] == pytest.approx(0.3, abs=0.02)
    with pytest.raises(ampm.AmpmError, match=r"step 1 is unsettled: its last two windows, 10 ns apart, differ "
                                             r"by [+-]0\.000 dB and -0\.24\d deg .*; hold it longer$"):
        ampm.sweep(t, vin, vout, step, settle_gap=10e-9)


def test_settled_step_passes_the_gap():
    t, vin, vout, step = settling_record(0.0)
    rows = ampm.sweep(t, vin, vout, step, settle_gap=10e-9)
    assert rows[:, 3] == pytest.approx([0.0, 0.0], abs=1e-9)
    # 0.5 V across 50 ohm is 2.5 mW; a 1 V EMF behind 100 ohm offers 1.25 mW
    assert rows[:, 2] == pytest.approx([3.0103, 3.0103], abs=1e-4)


def test_gap_longer_than_the_step_fails():
    # 40 cycles are 16.4 ns: two 4-cycle windows and 14 ns need 17.3 ns
    t, vin, vout, step = settling_record(0.0)
    with pytest.raises(ampm.AmpmError, match=r"step 0 holds 40\.0 cycles: too short for two windows of 4 cycles, "
                                             r"14 ns apart"):
        ampm.sweep(t, vin, vout, step, settle_gap=14e-9)


def test_every_unsettled_step_is_named():
    t, vin, vout, step = settling_record(0.3, count=4)
    with pytest.raises(ampm.AmpmError, match=r"step 1 is unsettled: .* \(so are steps 2, 3\); hold them longer$"):
        ampm.sweep(t, vin, vout, step, settle_gap=10e-9)


def test_settle_gap_through_the_command(writer, tmp_path):
    t, vin, vout, step = settling_record(0.3)
    path = writer(tmp_path / "slow.raw", {"time": t, "v(in)": vin, "v(out)": vout, "step": step})
    done = run(path, "--in", "in", "--out", "out", "--settle-gap", "10")
    assert done.returncode == 1
    assert done.stderr.startswith("ampm: step 1 is unsettled: its last two windows, 10 ns apart")
    done = run(path, "--in", "in", "--out", "out", "--settle-gap", "-1")
    assert done.returncode == 2 and "must not be negative" in done.stderr


# ---- the phase budget ----

def test_stage_terms_of_typed_in_phasors():
    # three steps; node phases in degrees against the input, with gate b wrapping past 180 deg
    def node(amplitude, degrees):
        return amplitude * np.exp(1j * np.radians(degrees))
    chain = [("in", [node(1.0, [0, 0, 0])]),
             ("input", [node(0.8, [100, 99, 97])]),
             ("gate", [node(0.3, [-80, -80.5, -81]), node(0.3, [179, -179, -177])]),
             ("x", [node(0.1, [90, 88, 85]), node(0.1, [10, 14, 18])]),
             ("y", [node(2.0, [-100, -101, -102])]),
             ("output", [node(5.0, [30, 29.5, 29])])]
    terms = ampm.stage_terms(chain)
    assert list(terms) == ["input", "gate_a", "gate_b", "x_a", "x_b", "y_a", "y_b", "output"]
    expected = {"input": [100, 99, 97], "gate_a": [-180, -179.5, -178], "gate_b": [79, 82, 86],
                "x_a": [170, 168.5, 166], "x_b": [-169, -167, -165], "y_a": [-190, -189, -187],
                "y_b": [-110, -115, -120], "output": [130, 130.5, 131]}
    for name, degrees in expected.items():
        change = terms[name] - terms[name][0]
        assert change == pytest.approx(np.subtract(degrees, degrees[0]), abs=1e-9), name
    # either branch adds up to the output's phase: 30, 29.5, 29
    for branch in "ab":
        total = sum(terms[name] for name in ("input", f"gate_{branch}", f"x_{branch}", f"y_{branch}", "output"))
        assert (total - total[0]) == pytest.approx([0, -0.5, -1], abs=1e-9)


# The order table with ph3 = -3, ph4 = 1: the drift peaks at step 3 (-9 dBm output, -3 deg), ahead of the
# range's end (-1 dBm, 3/7 deg). Two terms per step, typed in so that they add up to the phase.
ORDER_ROWS = np.array([(pin, pout, pout - pin, phase, hd2) for pin, pout, phase, hd2 in order_table(-3, 1)])
ORDER_TERMS = {"first": np.array([5, 5, 5, 3, 9, 5, 5, 5.0]), "second": np.array([-5, -5, -5, -6, -8, -5, -5, -5.0])}


def test_budget_at_the_range_end_and_at_the_peak_step():
    got = ampm.budget(ORDER_ROWS, ORDER_TERMS)
    # the range's end lies 2/3.5 of the way from step 4 to step 5: first 9 - 4 * 4/7, second -8 + 3 * 4/7
    assert got["budget_first_deg"] == pytest.approx(12 / 7, abs=1e-9)     # 6.714286 - 5
    assert got["budget_second_deg"] == pytest.approx(-9 / 7, abs=1e-9)    # -6.285714 + 5
    assert got["ampm_signed_deg"] == pytest.approx(3 / 7, abs=1e-9)
    assert got["budget_first_peak_deg"] == pytest.approx(-2.0, abs=1e-9)  # step 3
    assert got["budget_second_peak_deg"] == pytest.approx(-1.0, abs=1e-9)
    assert got["ampm_signed_peak_deg"] == pytest.approx(-3.0, abs=1e-9)
    assert got["ampm_peak_pout_dbm"] == pytest.approx(-9.0, abs=1e-9)
    assert abs(got["ampm_signed_peak_deg"]) == pytest.approx(ampm.figures(ORDER_ROWS)["ampm_deg"], abs=1e-12)
    assert list(got) == ["budget_first_deg", "budget_second_deg", "ampm_signed_deg", "budget_first_peak_deg",
                         "budget_second_peak_deg", "ampm_signed_peak_deg", "ampm_peak_pout_dbm"]


# Node phases against the input for the law sweep, with u = 10^((pin + 10)/10) (1 at the knee): each
# stage adds a constant and a drift in u, and the output is the law's 37 - 5u. The budget's changes are
# the drifts times u(-11 dBm) - u(-40 dBm) = 0.794328 - 0.001 = 0.793328 (the window end sets ampm_deg).
BUDGET_DRIFT = {"input": -0.4, "gate_a": 0.3, "gate_b": -0.2, "x_a": -2.0, "x_b": 1.0, "y_a": 1.5, "y_b": -1.0,
                "drain": -1.0, "output": -3.4}
STAGES = ["--stage", "input=ip,in", "--stage", "gate=gpa,gna/gpb,gnb", "--stage", "x=xpa,xna/xpb,xnb",
          "--stage", "y=yp,yn", "--stage", "drain=dp,dn"]


def budget_vectors(path, levels=None):
    """The law sweep's vectors with the stages' node pairs, each carrying its phase against the input.

    levels {node: dB per unit u} makes each node follow the input's amplitude, moved by that many dB
    per unit u (none given: every node holds its amplitude).
    """
    vectors = rawfile.read(path)
    t, step = vectors["time"], vectors["step"]
    pins = np.array(LAW_PINS, dtype=float)
    u = np.interp(step, np.arange(len(pins)), 10 ** ((pins + 10) / 10))
    phases = {"input": 90 - 0.4 * u}
    phases["ga"] = phases["input"] + 180 + 0.3 * u
    phases["gb"] = phases["input"] + 180 - 0.2 * u
    phases["xa"] = phases["ga"] + 170 - 2.0 * u
    phases["xb"] = phases["gb"] + 170 + 1.0 * u
    phases["y"] = phases["xa"] + 5 + 1.5 * u
    phases["d"] = phases["y"] - 100 - 1.0 * u
    pairs = {"input": ("ip", "in"), "ga": ("gpa", "gna"), "gb": ("gpb", "gnb"), "xa": ("xpa", "xna"),
             "xb": ("xpb", "xnb"), "y": ("yp", "yn"), "d": ("dp", "dn")}
    theta = np.radians(20.0)  # the input's own phase in sweep_waves
    # the EMF's amplitude against the first step's, as sweep_waves blends it over the edges
    follow = np.interp(step, np.arange(len(pins)), 10 ** ((pins - pins[0]) / 20))
    for amplitude, (key, (p, n)) in zip(np.linspace(0.1, 0.7, len(pairs)), pairs.items()):
        if levels is not None:
            amplitude = amplitude * follow * 10 ** (levels.get(key, 0.0) * u / 20)
        swing = amplitude * np.cos(W * t + theta + np.radians(phases[key]))
        vectors[f"v({p})"], vectors[f"v({n})"] = 0.5 + swing / 2, 0.5 - swing / 2
    return vectors


def test_budget_known_answer_through_the_command(raw, writer, tmp_path):
    path = writer(tmp_path / "budget.raw", budget_vectors(raw(law())))
    done = run(path, "--in", "inp,inn", "--out", "outp,outn", *STAGES)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}
    names = [f"budget_{name}_deg" for name in ("input", "gate_a", "gate_b", "x_a", "x_b", "y_a", "y_b", "drain",
                                                "output")]
    gains = [name.replace("_deg", "_gain_db") for name in names]
    assert list(figures) == ["gain_db", "op1db_dbm", "ampm_deg", "hd2_dbc", *names, "ampm_signed_deg",
                             *[name.replace("_deg", "_peak_deg") for name in names], "ampm_signed_peak_deg",
                             "ampm_peak_pout_dbm", *gains, "gain_change_db",
                             *[name.replace("_gain_db", "_peak_gain_db") for name in gains], "gain_change_peak_db"]
    for term, drift in BUDGET_DRIFT.items():
        # -0.4 * 0.793328 = -0.317331 and so on
        assert figures[f"budget_{term}_deg"] == pytest.approx(drift * 0.793328, abs=2e-4), term
        assert figures[f"budget_{term}_peak_deg"] == pytest.approx(drift * 0.793328, abs=2e-4), term
    assert figures["ampm_signed_deg"] == pytest.approx(-3.966641, abs=2e-4)
    assert figures["ampm_deg"] == pytest.approx(3.966641, abs=2e-4)
    assert figures["ampm_peak_pout_dbm"] == pytest.approx(9.0, abs=2e-4)  # op1db - 3 dB
    for branch in "ab":
        chain = ("input", f"gate_{branch}", f"x_{branch}", f"y_{branch}", "drain", "output")
        assert sum(figures[f"budget_{name}_deg"] for name in chain) == pytest.approx(-3.966641, abs=1e-3)


# Gain terms on the order table, typed in so that they add up to its gain (15 dB to step 4, then 14.5,
# 14, 13). -20 dBm output lies 1/6 of the way from step 1 to step 2, the range's end 4/7 of the way from
# step 4 to step 5, and the drift peaks at step 3.
ORDER_GAINS = {"first": np.array([2, 2, 2.6, 3, 3.5, 1, 0, 0.0]),
               "second": np.array([13, 13, 12.4, 12, 11.5, 13.5, 14, 13.0])}


def test_gain_budget_at_the_range_end_and_at_the_peak_step():
    got = ampm.gain_budget(ORDER_ROWS, ORDER_GAINS)
    # at -20 dBm: first 2.1, second 12.9; at the end: first 3.5 - 2.5 * 4/7, second 11.5 + 2 * 4/7
    assert got["budget_first_gain_db"] == pytest.approx(-1 / 35, abs=1e-9)   # 2.071429 - 2.1
    assert got["budget_second_gain_db"] == pytest.approx(-9 / 35, abs=1e-9)  # 12.642857 - 12.9
    assert got["gain_change_db"] == pytest.approx(-2 / 7, abs=1e-9)          # 15 - 0.5 * 4/7 - 15
    assert got["budget_first_peak_gain_db"] == pytest.approx(0.9, abs=1e-9)  # step 3: 3 - 2.1
    assert got["budget_second_peak_gain_db"] == pytest.approx(-0.9, abs=1e-9)
    assert got["gain_change_peak_db"] == pytest.approx(0.0, abs=1e-9)
    assert list(got) == ["budget_first_gain_db", "budget_second_gain_db", "gain_change_db",
                         "budget_first_peak_gain_db", "budget_second_peak_gain_db", "gain_change_peak_db"]


def test_stage_gains_of_typed_in_phasors():
    def node(amplitude, degrees):
        return np.asarray(amplitude) * np.exp(1j * np.radians(degrees))
    chain = [("in", [node([1.0, 1.0], [0, 0])]),
             ("gate", [node([0.5, 0.5], [10, 12]), node([0.25, 0.2], [-170, 175])]),
             ("output", [node([2.0, 1.0], [30, 29])])]
    gains = ampm.stage_gains(chain)
    assert list(gains) == ["gate_a", "gate_b", "output_a", "output_b"]
    assert gains["gate_a"] == pytest.approx([-6.020600, -6.020600], abs=1e-6)   # 20 log10(0.5)
    assert gains["gate_b"] == pytest.approx([-12.041200, -13.979400], abs=1e-6)  # 0.25, 0.2
    assert gains["output_a"] == pytest.approx([12.041200, 6.020600], abs=1e-6)  # 2 / 0.5, 1 / 0.5
    assert gains["output_b"] == pytest.approx([18.061800, 13.979400], abs=1e-6)  # 2 / 0.25, 1 / 0.2
    # the phases of the same chain are untouched by the gains
    assert ampm.stage_terms(chain)["gate_b"] == pytest.approx([-170, 175 - 360], abs=1e-9)


# Node levels against the input in dB per unit u, on the law sweep, whose gain is flat up to the range's
# end (pin -11 dBm): each term's change is its own level change times 0.793328, the output's takes the
# drain's back, and every branch sums to the sweep's gain change, 0.
LEVELS = {"input": -0.3, "ga": 0.2, "gb": -0.5, "xa": 1.0, "xb": 0.4, "y": -0.6, "d": 0.8}
GAIN_TERMS = {"input": -0.3, "gate_a": 0.5, "gate_b": -0.2, "x_a": 0.8, "x_b": 0.9, "y_a": -1.6, "y_b": -1.0,
              "drain": 1.4, "output": -0.8}


def test_gain_budget_known_answer_through_the_command(raw, writer, tmp_path):
    path = writer(tmp_path / "levels.raw", budget_vectors(raw(law()), LEVELS))
    done = run(path, "--in", "inp,inn", "--out", "outp,outn", *STAGES)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}
    for term, level in GAIN_TERMS.items():
        # -0.3 * 0.793328 = -0.237998 and so on
        assert figures[f"budget_{term}_gain_db"] == pytest.approx(level * 0.793328, abs=2e-4), term
        assert figures[f"budget_{term}_peak_gain_db"] == pytest.approx(level * 0.793328, abs=2e-4), term
    assert figures["gain_change_db"] == pytest.approx(0.0, abs=2e-4)
    for branch in "ab":
        chain = ("input", f"gate_{branch}", f"x_{branch}", f"y_{branch}", "drain", "output")
        assert sum(figures[f"budget_{name}_gain_db"] for name in chain) == pytest.approx(figures["gain_change_db"],
                                                                                         abs=1e-3)
    # the phase terms are those of the sweep with fixed levels
    for term, drift in BUDGET_DRIFT.items():
        assert figures[f"budget_{term}_deg"] == pytest.approx(drift * 0.793328, abs=2e-4), term


@pytest.mark.parametrize("stage, message", [
    ("gate=gpa,gna/gpb,gnx", "stage 'gate', branch b: node 'gnx' is not in the raw file"),
    ("gate=gpa,gna/gpb,gnb/gpa,gna", "split stages have 2 and 3 branches"),
    ("output=dp,dn", "stage name 'output' is taken"),
    ("x=xpa,xna", "stage name 'x' is taken"),
    ("gate=gpa,gna/", "is not NAME=P[,N][/P[,N]...]"),
])
def test_bad_stage_fails_with_one_line(raw, writer, tmp_path, stage, message):
    path = writer(tmp_path / "budget.raw", budget_vectors(raw(law())))
    stages = STAGES[:2] + ["--stage", stage] + STAGES[4:]
    done = run(path, "--in", "inp,inn", "--out", "outp,outn", *stages)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert len(done.stderr.splitlines()) == 1 and message in done.stderr, done.stderr


# ---- a record that runs past its last level ----

# An outside-shaped sweep: eight steps of about 15 cycles with sharp edges, no step node, about 40 uneven
# points a cycle, and 0.6 cycles of a ninth level at the end of the record. (pin, pout, phase, hd2):
# gain 15 dB, compressed 0.5 dB at step 4 and 1 dB at step 5, so op1db = -3 dBm and the AM-PM range is
# -20 dBm (step 1, phase 10) to -6 dBm, 4/4.5 of the way from step 3 to step 4: phase 11.888889,
# HD2 -35 + 5 * 4/4.5 = -30.555556. The last level's index is odd, so the tail's half index rounds up.
TAIL_TABLE = [(-40, -25, 10.0, -50), (-35, -20, 10.0, -45), (-30, -15, 10.5, -40), (-25, -10, 11.0, -35),
              (-20, -5.5, 12.0, -30), (-17, -3.0, 13.0, -28), (-14, -1.0, 14.0, -26), (-11, 0.5, 15.0, -24)]
TAIL_HOLDS = [15.3, 14.7, 15.6, 15.1, 14.9, 15.4, 14.6, 15.2]


def outside_sweep(tail_cycles=0.6, seed=11):
    rng = np.random.default_rng(seed)
    edges = np.cumsum(TAIL_HOLDS) / F0
    stop = edges[-1] + tail_cycles / F0
    t = np.cumsum(np.r_[0.0, rng.uniform(0.5, 1.5, int(stop * F0 * 40 * 1.1))]) / (40 * F0)
    t = t[t <= stop]
    k = np.searchsorted(edges, t, side="right")
    pin, pout, phase, hd2 = (np.r_[np.asarray(column, dtype=float), np.nan] for column in zip(*TAIL_TABLE))
    pin[-1], pout[-1], phase[-1], hd2[-1] = -8.0, 1.0, 15.5, -23.0  # the level the record cuts short
    ain = np.sqrt(0.8 * 10 ** (pin[k] / 10))   # EMF behind 100 ohm
    aout = np.sqrt(0.1 * 10 ** (pout[k] / 10))  # across 50 ohm
    carrier = W * t + 0.4
    out_phase = carrier + np.radians(phase[k])
    vout = aout * np.cos(out_phase) + aout * 10 ** (hd2[k] / 20) * np.cos(2 * out_phase + 0.7)
    return {"time": t, "v(vin)": ain * np.cos(carrier), "v(voutp)": 1.5 + vout / 2, "v(voutn)": 1.5 - vout / 2}


def test_tail_after_the_last_level_is_no_step(writer, tmp_path):
    path = writer(tmp_path / "outside.raw", outside_sweep())
    done = run(path, "--in", "vin", "--out", "voutp,voutn")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 1 + len(TAIL_TABLE) + 4
    rows = np.array([[float(x) for x in line.split()[1:]] for line in lines[1:1 + len(TAIL_TABLE)]])
    assert rows[:, 0] == pytest.approx([row[0] for row in TAIL_TABLE], abs=1e-3)
    assert rows[:, 1] == pytest.approx([row[1] for row in TAIL_TABLE], abs=1e-3)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert [float(figures[name]) for name in ("gain_db", "op1db_dbm", "ampm_deg", "hd2_dbc")] == \
        pytest.approx([15.0, -3.0, 1.888889, -30.555556], abs=2e-4)


def test_step_messages_name_what_was_read():
    t = np.arange(8.0)
    node = np.array([0, 0, 0.6, 1.4, 2, 2, 2, 2])  # step 1 never holds
    with pytest.raises(ampm.AmpmError, match="step 1 never holds its level on the input's envelope"):
        ampm.steps(t, node, "the input's envelope")
    with pytest.raises(ampm.AmpmError, match="^the step node reads 0, 2: expected"):
        ampm.steps(t, np.array([0, 0, 0, 2, 2, 2, 2, 2.0]))
    # a last run that never holds is the record's tail
    assert ampm.steps(t, np.array([0, 0, 0, 1, 1, 1, 1.3, 1.6])) == [(0, 0.0, 2.0), (1, 3.0, 5.0)]


def test_failing_steps_listed_with_runs_shortened():
    assert ampm._listed([(1,), (2,), (3,), (5,), (7,), (8,), (10,), (11,), (12,), (13,)]) == "1 to 3, 5, 7, 8, 10 to 13"
    assert ampm._listed([]) == ""


def test_terms_at_reads_another_sweeps_budget_at_a_given_output_power():
    # gain flat to step 4, then compressing; the two terms share the phase change
    pin = np.arange(-40.0, 4.0, 4.0)
    gain = np.array([18.0, 18.0, 18.0, 18.0, 17.8, 17.4, 16.9, 16.2, 15.0, 14.0, 13.0])
    phase = np.array([0.0, 0.0, 0.01, 0.05, 0.2, 0.5, 0.9, 1.5, 2.5, 3.0, 3.5])
    rows = np.column_stack([pin, pin + gain, gain, phase, np.full(len(pin), -50.0)])
    terms = {"gate": 0.25 * phase + 10.0, "drain": 0.75 * phase - 40.0}
    found = ampm.terms_at(rows, terms, 0.0)
    assert found["total"] == pytest.approx(found["gate"] + found["drain"])
    assert found["gate"] == pytest.approx(0.25 * found["total"])
    # past the first step beyond 1 dB compression the output no longer rises: no reading there
    with pytest.raises(ampm.AmpmError, match="outside the sweep"):
        ampm.terms_at(rows, terms, rows[7, 1] + 0.1)
    with pytest.raises(ampm.AmpmError, match="outside the sweep"):
        ampm.terms_at(rows, terms, -25.0)
