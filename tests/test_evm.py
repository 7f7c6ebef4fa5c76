"""Tests of haydrive.evm: the frame, the memoryless gain, the EVM and the command on synthetic sweeps.

Tables are rows (pin_dbm, pout_dbm, gain_db, phase_deg, hd2_dbc) at the sweep bench's own drive
steps. Small distortion k p x of an envelope x (p = |x|^2 in mW) leaves, after the least-squares gain,
a part of power k^2 (E p^3 - (E p^2)^2 / E p) uncorrelated with x, of which 2/3 falls on the used
tones (the triple convolution of a flat band). With the frame's moments (E p^2 = 1.9397 and
E p^3 = 5.5805 at unit power) EVM = 0.8354 dB + 20 log10(k P), P the average power in mW.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from haydrive import ampm, evm

ROOT = Path(__file__).resolve().parents[1]
STEPS_DBM = np.array([-44, -40, -36, -32, -28, -24, -20, -16, -12, -10.5, -9.5, -8.5, -8, -7.5, -7, -6.5, -6,
                      -5.5, -5, -4.5, -4, -3.5, -2, -1, 0, 1, 2, 3, 8], dtype=float)


def table(compress=0.0, turn=0.0, gain=15.0, phase=37.0, pins=STEPS_DBM):
    """Rows of a law: output amplitude G a (1 - compress p), phase phase + turn p (rad per mW)."""
    p = 10 ** (pins / 10)
    pout = pins + gain + 20 * np.log10(1 - compress * p)
    return np.column_stack([pins, pout, pout - pins, phase + np.degrees(turn * p), np.full(len(pins), -50.0)])


def direct_evm(frame, envelope):
    """EVM of the frame with envelope(x) applied to its samples at -10 dBm average, demodulated here."""
    x = frame.samples * np.sqrt(0.1)
    symbols = envelope(x).reshape(-1, 320)[:, 64:]
    bins = [k % 256 for k in range(-26, 27) if k not in (0, -21, -7, 7, 21)]
    received = np.fft.fft(symbols, axis=1)[:, bins].ravel()
    reference = frame.data.ravel()
    gain = np.sum(received * reference.conj()) / np.sum(np.abs(reference) ** 2)
    return 10 * np.log10(np.sum(np.abs(received / gain - reference) ** 2) / np.sum(np.abs(reference) ** 2))


@pytest.fixture(scope="module")
def frame():
    return evm.Frame()


def table_evm(frame, rows, part="both"):
    return evm.evm_db(frame.data, frame.tones(evm.through(evm.Table(rows), frame.samples, -10.0, part)))


# ---- the frame ----

def test_qam64_is_gray_mapped_at_unit_power():
    points = evm.qam64(np.arange(64))
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0, abs=1e-12)
    # each rail: three bits, neighbouring levels one bit apart (I is the upper three bits)
    for values, rail in ((np.arange(8) << 3, points.real), (np.arange(8), points.imag)):
        levels = np.round(rail[values] * np.sqrt(42), 9)
        assert sorted(levels) == [-7, -5, -3, -1, 1, 3, 5, 7]
        ordered = values[np.argsort(levels)]
        assert all(bin(a ^ b).count("1") == 1 for a, b in zip(ordered, ordered[1:]))
    assert evm.qam64([0])[0] == pytest.approx((-7 - 7j) / np.sqrt(42))
    # Gray order 000 001 011 010 110 111 101 100: 010 is the fourth level (-1), 110 the fifth (+1)
    assert evm.qam64([0b010110])[0] == pytest.approx((-1 + 1j) / np.sqrt(42))
    with pytest.raises(evm.EvmError):
        evm.qam64([64])


def test_frame_numerology(frame):
    assert frame.data.shape == (48, 48)
    assert len(frame.samples) == 48 * 320                       # 48 symbols of 256 + 64 at 80 Msps
    assert np.mean(np.abs(frame.samples) ** 2) == pytest.approx(1.0, abs=1e-12)
    assert frame.papr_db == pytest.approx(9.7792, abs=1e-3)
    p = np.abs(frame.samples) ** 2
    assert np.mean(p ** 2) == pytest.approx(1.9397, abs=1e-4)
    assert np.mean(p ** 3) == pytest.approx(5.5805, abs=1e-4)
    symbols = frame.samples.reshape(48, 320)
    assert symbols[:, :64] == pytest.approx(symbols[:, -64:], abs=1e-15)  # the guard is the symbol's end
    spectrum = np.fft.fft(symbols[:, 64:], axis=1)
    used = np.zeros(256, bool)
    used[[k % 256 for k in range(-26, 27) if k]] = True
    assert np.max(np.abs(spectrum[:, ~used])) < 1e-12               # DC and outside +-26 are empty
    pilots = spectrum[:, [k % 256 for k in (-21, -7, 7, 21)]]
    scale = np.abs(pilots[0, 0])
    assert np.abs(pilots) == pytest.approx(np.full((48, 4), scale), rel=1e-12)
    assert (pilots / pilots[:, :1]).real == pytest.approx(np.tile([1, 1, 1, -1], (48, 1)), abs=1e-12)
    assert frame.tones(frame.samples) == pytest.approx(frame.data * scale, abs=1e-12)


def test_frame_is_fixed():
    assert evm.Frame().samples == pytest.approx(evm.Frame().samples, abs=0)
    assert not np.allclose(evm.Frame(seed=1).samples, evm.Frame().samples)


# ---- the EVM against known answers ----

def test_linear_gain_reads_the_floor(frame):
    assert table_evm(frame, table(gain=21.3)) < -200


def test_constant_phase_rotation_reads_the_floor(frame):
    assert table_evm(frame, table(phase=-153.0)) < -200
    assert table_evm(frame, table(phase=171.0, gain=-3.0)) < -200


@pytest.mark.parametrize("compress, expected", [(0.05, -45.185), (0.1, -39.165)])
def test_am_am_law_against_a_direct_computation(frame, compress, expected):
    # 0.8354 + 20 log10(0.05 * 0.1) = -45.185, and 6.02 dB more for twice the law
    got = table_evm(frame, table(compress=compress))
    assert got == pytest.approx(direct_evm(frame, lambda x: x * (1 - compress * np.abs(x) ** 2)), abs=0.2)
    assert got == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("turn, expected", [(0.05, -45.185), (0.1, -39.165)])
def test_am_pm_law_against_a_direct_computation(frame, turn, expected):
    # first order as for the AM-AM law; the exponential's second order adds about 0.17 dB
    got = table_evm(frame, table(turn=turn))
    assert got == pytest.approx(direct_evm(frame, lambda x: x * np.exp(1j * turn * np.abs(x) ** 2)), abs=0.2)
    assert got == pytest.approx(expected, abs=0.25)


@pytest.mark.parametrize("law", ["compress", "turn"])
def test_twice_the_law_reads_6_db_worse(frame, law):
    once, twice = (table_evm(frame, table(**{law: k})) for k in (0.05, 0.1))
    assert twice - once == pytest.approx(6.02, abs=0.15)


def test_parts_keep_the_other_law_out(frame):
    both = table(compress=0.05, turn=0.1)
    assert table_evm(frame, both, "amam") == pytest.approx(table_evm(frame, table(compress=0.05)), abs=1e-9)
    assert table_evm(frame, both, "ampm") == pytest.approx(table_evm(frame, table(turn=0.1)), abs=1e-9)
    with pytest.raises(evm.EvmError, match="part 'am'"):
        evm.Table(both).gain(np.array([0.1]), "am")


# ---- the gain table ----

def test_gain_is_interpolated_in_input_amplitude():
    rows = np.array([(-20.0, -5.0, 15.0, 10.0, -50), (0.0, 12.0, 12.0, 16.0, -50)])
    gain = evm.Table(rows)
    # amplitudes 0.1 and 1 sqrt(mW), outputs 0.562341 and 3.981072, phases 10 and 16 deg
    at = np.array([0.05, 0.1, 0.55, 1.0])
    got = gain.gain(at)
    output = np.abs(got) * at
    assert output == pytest.approx([0.281171, 0.562341, 2.271706, 3.981072], abs=1e-6)  # to zero below
    assert np.degrees(np.angle(got)) == pytest.approx([10.0, 10.0, 13.0, 16.0], abs=1e-9)
    with pytest.raises(evm.EvmError, match="past the last step's 0.00 dBm"):
        gain.gain(np.array([1.001]))


@pytest.mark.parametrize("rows, message", [
    (table()[:1], "1 step"),
    (table()[:, :3], "not rows of"),
    (table()[::-1], "does not rise"),
    (np.where(np.arange(29)[:, None] == 7, np.nan, table()), "not a number"),
    (table() + np.array([0, 0.5, 0, 0, 0]), "not its output less its input"),
    (table() + np.array([0, 0, 0, 1, 0]) * (np.arange(29)[:, None] >= 20) * 180, "jumps"),
])
def test_garbled_table_fails(rows, message):
    with pytest.raises(evm.EvmError, match=message):
        evm.Table(rows)


def test_table_cut_short_fails(frame):
    # a sweep that stops at -12 dBm holds neither the peaks of a -10 dBm average drive nor compression
    rows = table(compress=0.1)[:9]
    with pytest.raises(evm.EvmError, match="past the last step"):
        evm.through(evm.Table(rows), frame.samples, -10.0)
    with pytest.raises((evm.EvmError, ampm.AmpmError)):
        evm.figures(rows, frame)


# ---- crossings ----

# two rises through -40 dB, -42 to -38 (halfway) and -41 to -30 (1/11 of the way), in either order
@pytest.mark.parametrize("evm_db, expected", [
    ([-50, -42, -38, -45, -41, -30], 2.5),
    ([-50, -41, -30, -45, -42, -38], 2 + 1 / 11),
])
def test_crossing_takes_the_first_rise_through_the_level(evm_db, expected):
    pout = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) + 1.0
    where, reached = evm.crossing(pout, np.array(evm_db, float), -40.0)
    assert reached and where == pytest.approx(expected, abs=1e-9)


def test_crossing_not_reached_and_already_past():
    pout = np.array([1.0, 2.0, 3.0])
    assert evm.crossing(pout, np.array([-60.0, -50.0, -45.0]), -40.0) == (3.0, False)
    with pytest.raises(evm.EvmError, match="already past"):
        evm.crossing(pout, np.array([-39.0, -30.0, -20.0]), -40.0)


# ---- figures and the command ----

def test_figures_of_an_am_am_law(frame):
    rows = table(compress=0.1)
    got, notes, _ = evm.figures(rows, frame)
    op1db = ampm.figures(rows)["op1db_dbm"]
    assert got["evm_bo9_pout_dbm"] == pytest.approx(op1db - 9, abs=1e-9)
    assert got["evm_bo4_db"] > got["evm_bo9_db"] > got["evm_bo14_db"]
    # -10 dBm average drive reads -39.17 dB, at 5 + 10 log10(1 - 0.2 P E p^2 + 0.01 P^2 E p^3) = 4.8307 dBm
    # average output (P = 0.1 mW): -40 dB lies below it and -35 dB above
    assert got["pout_evm40_dbm"] < 4.8307 < got["pout_evm35_dbm"]
    # third order: the EVM rises 2 dB a dB of drive, and the output a little less than the drive
    assert got["pout_evm35_dbm"] - got["pout_evm40_dbm"] == pytest.approx(2.3, abs=0.2)
    assert got["pout_evm40_amam_dbm"] == pytest.approx(got["pout_evm40_dbm"], abs=1e-9)
    assert got["pout_evm40_ampm_reached"] == 0.0 and got["pout_evm40_amam_reached"] == 1.0
    assert any("AM-PM alone" in note and "pout_evm40_ampm_dbm is a lower bound" in note for note in notes)


def test_one_names_list_for_unlike_sweeps(frame):
    first = evm.figures(table(compress=0.1), frame)[0]
    second = evm.figures(table(compress=0.07, turn=0.2, gain=9.0), frame)[0]
    assert list(first) == list(second)
    assert list(first) == ["evm_papr_db", "evm_bo4_db", "evm_bo4_pout_dbm", "evm_bo9_db", "evm_bo9_pout_dbm",
                           "evm_bo14_db", "evm_bo14_pout_dbm",
                           "pout_evm35_dbm", "pout_evm35_amam_dbm", "pout_evm35_amam_reached",
                           "pout_evm35_ampm_dbm", "pout_evm35_ampm_reached",
                           "pout_evm40_dbm", "pout_evm40_amam_dbm", "pout_evm40_amam_reached",
                           "pout_evm40_ampm_dbm", "pout_evm40_ampm_reached"]


def run(*args):
    return subprocess.run([sys.executable, "-m", "haydrive.evm", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def law_rows(compress=0.1):
    return [(pin, pout, phase, hd2) for pin, pout, _, phase, hd2 in table(compress=compress)]


def test_command_reads_the_sweep_as_ampm_does(raw, frame):
    path = raw(law_rows())
    done = run(path, "--in", "inp,inn", "--out", "outp,outn")
    assert done.returncode == 0, done.stderr
    assert "memoryless estimate" in done.stdout.splitlines()[0]
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}
    rows = evm.read_rows(path, "inp,inn", "outp,outn")
    assert rows[:, :4] == pytest.approx(table(compress=0.1)[:, :4], abs=1e-4)
    expected = evm.figures(rows, frame)[0]
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=1e-4), name


@pytest.mark.parametrize("case, message", [
    ("truncated", "truncated"),
    ("node", "node 'outx' is not in the raw file"),
    ("short", "past the last step"),
])
def test_command_fails_with_one_line(raw, tmp_path, case, message):
    rows = law_rows()
    path = raw(rows[:26] if case == "short" else rows)  # short: the sweep stops at +1 dBm
    out = "outp,outn"
    if case == "truncated":
        data = path.read_bytes()
        path = tmp_path / "cut.raw"
        path.write_bytes(data[:len(data) * 2 // 3])
    if case == "node":
        out = "outp,outx"
    done = run(path, "--in", "inp,inn", "--out", out)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert len(done.stderr.splitlines()) == 1 and message in done.stderr, done.stderr
