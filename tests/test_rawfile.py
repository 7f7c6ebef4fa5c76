"""Tests of haydrive.rawfile on files written by ngspice itself (tests/cases/sine.cir) and by the
test writer in conftest.py."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from haydrive import ampm, rawfile

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    """sine_binary.raw and sine_ascii.raw, written by `ngspice -b` from tests/cases/sine.cir."""
    folder = tmp_path_factory.mktemp("ngspice")
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it"
    done = subprocess.run(["ngspice", "-b", str(CASES / "sine.cir")], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "sine_binary.raw", folder / "sine_ascii.raw"


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_ngspice_sine(ngspice_files, which):
    vectors = rawfile.read(ngspice_files[which])
    assert list(vectors) == ["time", "v(a)", "v(b)"]
    t = vectors["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(5e-9, rel=1e-12)
    spacing = np.diff(t)
    assert spacing.min() < spacing.max() / 10  # the pulse's edges make the points uneven
    assert vectors["v(a)"][0] == pytest.approx(0.35, abs=1e-12)  # 0.1 + 0.5 sin(30 deg)
    assert vectors["v(b)"] == pytest.approx(vectors["v(a)"] / 2, abs=1e-12)
    tw, vw, weight = ampm.window(t, vectors["v(a)"], 1e-9, 1e-9 + 8 / F0)
    dc, v1, v2 = ampm.fit(tw, vw, F0, weight)
    assert dc == pytest.approx(0.1, abs=1e-9)
    assert abs(v1) == pytest.approx(0.5, abs=1e-9)
    assert np.degrees(np.angle(v1)) == pytest.approx(-60.0, abs=1e-7)  # sin(x + 30) = cos(x - 60)
    assert abs(v2) < 1e-9


def test_ngspice_binary_and_ascii_agree(ngspice_files):
    binary, ascii = (rawfile.read(path) for path in ngspice_files)
    assert list(binary) == list(ascii)
    for name in binary:
        assert ascii[name] == pytest.approx(binary[name], rel=1e-14, abs=1e-24)


def test_ngspice_file_cut_short_fails(ngspice_files, tmp_path):
    for path in ngspice_files:
        data = path.read_bytes()
        short = tmp_path / path.name
        short.write_bytes(data[:len(data) - 100])
        with pytest.raises(rawfile.RawFileError, match="truncated"):
            rawfile.read(short)


@pytest.mark.parametrize("binary", [True, False])
def test_written_vectors_read_back(tmp_path, writer, binary):
    t = np.array([0.0, 1e-12, 3.5e-12, 4e-12])
    vectors = {"time": t, "v(out)": np.array([0.5, -1.25, 3e-7, 2.0]), "step": np.array([0.0, 0.0, 1.0, 1.0])}
    got = rawfile.read(writer(tmp_path / "x.raw", vectors, binary))
    assert list(got) == ["time", "v(out)", "step"]
    for name in vectors:
        assert list(got[name]) == list(vectors[name])


@pytest.fixture
def small(tmp_path, writer):
    """small(binary=True, plotname=...) -> a three-point raw file of time and v(a)."""
    def make(binary=True, plotname="Transient Analysis"):
        vectors = {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([1.0, 2.0, 3.0])}
        return writer(tmp_path / "small.raw", vectors, binary, plotname)
    return make


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 3", b"No. Points: 4", "truncated: header says 4 points, file holds 3"),
    (b"No. Variables: 2", b"No. Variables: two", "no valid 'no. variables'"),
    (b"No. Variables: 2", b"No. Variables: 3", "garbled variable line 2"),
    (b"\t1\tv(a)\tvoltage", b"\t1\tv(a)", "garbled variable line 1"),
    (b"Flags: real", b"Flags real", "garbled header line"),
    (b"Flags: real", b"Flags: complex", "complex data"),
    (b"Plotname: Transient Analysis", b"Plotname: AC Analysis", "no transient analysis"),
    (b"\t0\ttime\ttime", b"\t0\tfrequency\tfrequency", "first vector is not time"),
])
def test_bad_header_fails(small, binary, old, new, message):
    path = small(binary)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(rawfile.RawFileError, match=message):
        rawfile.read(path)


def test_garbled_values_fail(small):
    for old, new, message in [
            (b"\t2.000000000000000e+00\n\n", b"\t2.00000#000000000e+00\n\n", "garbled value in point 1"),
            (b"\n 2\t", b"\n 5\t", "point 2 is numbered"),
            (b"\t3.000000000000000e+00\n", b"\t3.000000000000000e+00\t4.0\n", "more values than 3 points")]:
        path = small(binary=False)
        data = path.read_bytes()
        assert old in data
        path.write_bytes(data.replace(old, new, 1))
        with pytest.raises(rawfile.RawFileError, match=message):
            rawfile.read(path)
    path = small(binary=True)
    data = bytearray(path.read_bytes())
    data[-8:] = np.array([np.nan]).tobytes()
    path.write_bytes(bytes(data))
    with pytest.raises(rawfile.RawFileError, match="non-finite"):
        rawfile.read(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_bytes((CASES / "sine.cir").read_bytes())
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(path)


def test_last_transient_plot_of_several_is_read(tmp_path, small):
    first = small(plotname="Operating Point").read_bytes()
    second = small(binary=False).read_bytes()
    path = tmp_path / "two.raw"
    path.write_bytes(first + second)
    plots = rawfile.read_plots(path)
    assert [p["plotname"] for p in plots] == ["Operating Point", "Transient Analysis"]
    assert list(rawfile.read(path)["v(a)"]) == [1.0, 2.0, 3.0]
