"""The Touchstone views: a real sparam run at typ read back with scikit-rf against the bench's own
figures, and known networks written through the converter."""
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf

from haydrive import touchstone

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"(\w+) = (\S+)")
VECTORS = [f"s_{i}_{k}" for i in (1, 2, 3) for k in (1, 2, 3)]
# the sparam bench's sweeps: 2.0-3.0 GHz in 10 MHz steps, and 40 points a decade over 0.1-10 GHz
BAND = np.linspace(2.0e9, 3.0e9, 101)
WIDE = 0.1e9 * 10 ** (np.arange(81) / 40)


def db(x):
    return 20 * np.log10(np.abs(x))


def differential(s):
    """(|Ssd|, Sdd11, |Sds|) of single-ended matrices (inp, inn, out), in dB."""
    ssd = (s[..., 2, 0] - s[..., 2, 1]) / math.sqrt(2)
    sdd11 = (s[..., 0, 0] - s[..., 0, 1] - s[..., 1, 0] + s[..., 1, 1]) / 2
    sds = (s[..., 0, 2] - s[..., 1, 2]) / math.sqrt(2)
    return db(ssd), db(sdd11), db(sds)


def to_printed_digits(value, text):
    """Whether value rounds to the printed figure, at the figure's own last digit."""
    decimals = len(text.partition(".")[2])
    return abs(value - float(text)) <= 0.5 * 10 ** -decimals * (1 + 1e-9)


def printed(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            found[match[1]] = match[2]
    return found


# ---- a real run of the sparam bench at typ ----

def test_views_of_a_typ_run_equal_the_bench(tmp_path):
    config = tomllib.loads((ROOT / "signoff" / "haydrive.toml").read_text())
    drawn = {cell["name"]: cell["extracted"] for cell in config["cell"]}
    missing = [path for path in drawn.values() if not (ROOT / path).is_file()]
    if missing:
        pytest.fail(f"the extracted netlists {', '.join(missing)} are missing: make {' '.join(missing)}")

    run = tmp_path / "run"
    done = subprocess.run(["signoff", "sim", "signoff/haydrive.toml", "sparam", "--corner", "typ",
                           "--samples", "0", "--out", str(run)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    folder = run / "spec" / "sparam" / "typ"
    cells = (folder / "cells.spice").read_text()
    for name in drawn:
        assert f"* {name}, extracted by the project" in cells
    figures = printed(folder / "run.log")

    paths = touchstone.write(run, tmp_path / "views")
    assert sorted(path.name for path in paths) == ["haydrive_typ_hi.s3p", "haydrive_typ_lo.s3p"]
    worst_s11 = []
    for label in ("hi", "lo"):
        path = tmp_path / "views" / f"haydrive_typ_{label}.s3p"
        comments = [line for line in path.read_text().splitlines() if line.startswith("!")]
        assert any("written by python3 -m haydrive.touchstone" in line and str(folder) in line for line in comments)
        assert "! port order: 1 inp, 2 inn, 3 out" in comments

        network = skrf.Network(str(path))
        assert network.nports == 3 and len(network.f) == 182
        assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
        assert np.all(network.z0 == 50)
        gain, s11, sds = differential(network.s)
        (carrier,) = np.flatnonzero(np.abs(network.f - 2.44e9) < 1)
        assert to_printed_digits(gain[carrier], figures[f"gain_{label}_db"])
        assert to_printed_digits(s11[carrier], figures[f"s11_carrier_{label}_db"])

        band = (network.f > 2.40e9 - 1) & (network.f < 2.50e9 + 1)
        assert band.sum() == 11
        assert to_printed_digits(db(network.s[band, 2, 2]).max(), figures[f"s22_{label}_db"])
        assert to_printed_digits(-sds[band].max(), figures[f"iso_{label}_db"])
        worst_s11.append(s11[band].max())
        if label == "hi":
            assert to_printed_digits(gain[band].min(), figures["gain_band_hi_db"])
    assert to_printed_digits(max(worst_s11), figures["s11_db"])


# ---- known networks through the converter ----

def data_file(path, frequencies, s):
    """A wrdata file of the nine complex s_i_k, as ngspice writes it with numdgt=10."""
    lines = [" frequency " + " ".join(f"{name} {name}" for name in VECTORS)]
    for f, matrix in zip(frequencies, s):
        values = [f] + [part for x in matrix.ravel() for part in (x.real, x.imag)]
        lines.append(" " + " ".join(f"{v: .10e}" for v in values))
    path.write_text("\n".join(lines) + "\n")


def fake_run(root, matrices):
    """A run folder of the sparam bench with the deck itself and {file name: (frequencies, s)}."""
    folder = root / "spec" / "sparam" / "typ"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "sparam.sp", folder / "run.sp")
    for name, (frequencies, s) in matrices.items():
        data_file(folder / name, frequencies, s)
    return folder


def as_written(frequencies, s):
    """The values as the data file's digits give them."""
    text = lambda v: float(f"{v:.10e}")
    return (np.array([text(f) for f in frequencies]),
            np.vectorize(lambda x: complex(text(x.real), text(x.imag)))(s))


def random_matrices(count, seed):
    rng = np.random.default_rng(seed)
    return 0.9 * rng.uniform(0, 1, (count, 3, 3)) * np.exp(2j * np.pi * rng.uniform(0, 1, (count, 3, 3)))


def known_run(root):
    """Range hi: a random matrix, not reciprocal, so that a transposed port pair shows. Range lo: a
    matched balun-like network with s31 = -s32 = 0.5 and a reverse leak of 0.01j, -0.01j."""
    known = np.array([[0.2, -0.1, 0.01j], [-0.1, 0.2, -0.01j], [0.5, -0.5, 0.3]])
    matrices = {}
    for seed, (stem, frequencies) in enumerate((("band", BAND), ("wide", WIDE)), 1):
        matrices[f"sparam3_{stem}_1.dat"] = (frequencies, random_matrices(len(frequencies), seed))
        matrices[f"sparam3_{stem}_0.dat"] = (frequencies, np.broadcast_to(known, (len(frequencies), 3, 3)))
    return fake_run(root, matrices), matrices


def test_random_matrix_reads_back_to_its_digits(tmp_path):
    _, matrices = known_run(tmp_path / "run")
    touchstone.write(tmp_path / "run", tmp_path / "views")
    network = skrf.Network(str(tmp_path / "views" / "haydrive_typ_hi.s3p"))
    frequencies, s = zip(*(as_written(*matrices[f"sparam3_{stem}_1.dat"]) for stem in ("band", "wide")))
    frequencies, s = np.concatenate(frequencies), np.concatenate(s)
    order = np.argsort(frequencies)
    assert np.array_equal(network.f, frequencies[order])
    assert np.array_equal(network.s, s[order])
    assert np.all(np.diff(network.f) > 0)
    assert not np.allclose(network.s, np.swapaxes(network.s, 1, 2))


def test_known_network_has_its_mixed_mode_figures(tmp_path):
    known_run(tmp_path / "run")
    touchstone.write(tmp_path / "run", tmp_path / "views")
    network = skrf.Network(str(tmp_path / "views" / "haydrive_typ_lo.s3p"))
    gain, s11, sds = differential(network.s)
    # |0.5 + 0.5|/sqrt2, (0.2 + 0.1 + 0.1 + 0.2)/2 and |0.01j + 0.01j|/sqrt2
    assert gain == pytest.approx(np.full(182, -3.0103), abs=1e-4)
    assert s11 == pytest.approx(np.full(182, -10.4576), abs=1e-4)
    assert -sds == pytest.approx(np.full(182, 36.9897), abs=1e-4)


def test_file_heading(tmp_path):
    known_run(tmp_path / "run")
    touchstone.write(tmp_path / "run", tmp_path / "views")
    lines = (tmp_path / "views" / "haydrive_typ_lo.s3p").read_text().splitlines()
    heading = lines[:lines.index("# Hz S RI R 50")]
    assert all(line.startswith("! ") for line in heading)
    assert heading[0] == "! haydrive, RANGE=lo: single-ended S-parameters of the whole driver"
    assert f"from the sparam run {tmp_path / 'run' / 'spec' / 'sparam' / 'typ'}" in heading[2]
    assert heading[3] == "! (sparam3_band_0.dat, sparam3_wide_0.dat)"
    assert heading[-1] == "! port order: 1 inp, 2 inn, 3 out"
    assert len(lines) == len(heading) + 1 + 3 * 182


def test_every_corner_folder_gives_two_views(tmp_path):
    folder, _ = known_run(tmp_path / "run")
    shutil.copytree(folder, folder.parent / "slow_hot")
    paths = touchstone.write(tmp_path / "run", tmp_path / "views")
    assert sorted(path.name for path in paths) == [
        "haydrive_slow_hot_hi.s3p", "haydrive_slow_hot_lo.s3p", "haydrive_typ_hi.s3p", "haydrive_typ_lo.s3p"]


def test_truncated_view_does_not_read_back(tmp_path):
    known_run(tmp_path / "run")
    touchstone.write(tmp_path / "run", tmp_path / "views")
    path = tmp_path / "views" / "haydrive_typ_hi.s3p"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        skrf.Network(str(path))


# ---- garbled, truncated or missing inputs fail, and write nothing ----

def cut_mid_row(text):
    return text[:text.rstrip().rfind(" ") - 3]


def drop_last_row(text):
    return "\n".join(text.splitlines()[:-1]) + "\n"


def garble(text):
    lines = text.splitlines()
    lines[40] = lines[40].replace("e-0", "x-0", 1)
    return "\n".join(lines) + "\n"


def not_finite(text):
    lines = text.splitlines()
    words = lines[7].split()
    words[5] = "nan"
    lines[7] = " ".join(words)
    return "\n".join(lines) + "\n"


def swap_heading(text):
    lines = text.splitlines()
    lines[0] = lines[0].replace("s_1_2 s_1_2 s_1_3 s_1_3", "s_1_3 s_1_3 s_1_2 s_1_2")
    return "\n".join(lines) + "\n"


def shift_frequency(text):
    lines = text.splitlines()
    lines[12] = lines[12].replace(" 2.1100000000e+09", " 2.1200000000e+09")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, edit, message", [
    ("sparam3_wide_0.dat", cut_mid_row, "sparam3_wide_0.dat:82: 18 columns, not 19"),
    ("sparam3_band_1.dat", drop_last_row, "sparam3_band_1.dat: 100 points, where its sweep has 101"),
    ("sparam3_band_0.dat", garble, "sparam3_band_0.dat:41: "),
    ("sparam3_wide_1.dat", not_finite, "sparam3_wide_1.dat:8: 'nan' is not a number"),
    ("sparam3_band_1.dat", swap_heading, "the first line is not 'frequency' and each s_i_k twice"),
    ("sparam3_band_1.dat", shift_frequency, "the frequencies are not those of its sweep"),
    ("sparam3_wide_0.dat", lambda text: "", "the first line is not"),
])
def test_bad_data_file_fails(tmp_path, capsys, name, edit, message):
    folder, _ = known_run(tmp_path / "run")
    path = folder / name
    path.write_text(edit(path.read_text()))
    assert touchstone.main([str(tmp_path / "run"), str(tmp_path / "views")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err
    assert captured.err.startswith("touchstone: ") and captured.err.count("\n") == 1
    assert not (tmp_path / "views").exists()


def test_missing_data_file_fails(tmp_path, capsys):
    folder, _ = known_run(tmp_path / "run")
    (folder / "sparam3_wide_0.dat").unlink()
    assert touchstone.main([str(tmp_path / "run"), str(tmp_path / "views")]) == 1
    assert "sparam3_wide_0.dat: can't read it" in capsys.readouterr().err


def test_deck_that_writes_no_matrix_fails(tmp_path, capsys):
    folder, _ = known_run(tmp_path / "run")
    deck = folder / "run.sp"
    deck.write_text("".join(line + "\n" for line in deck.read_text().splitlines() if "sparam3_" not in line))
    assert touchstone.main([str(tmp_path / "run"), str(tmp_path / "views")]) == 1
    assert "writes no sparam3 file" in capsys.readouterr().err


def test_matrix_written_in_another_order_fails(tmp_path, capsys):
    folder, _ = known_run(tmp_path / "run")
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("s_1_1 s_1_2 s_1_3 s_2_1", "s_1_1 s_2_1 s_1_3 s_1_2", 1))
    assert touchstone.main([str(tmp_path / "run"), str(tmp_path / "views")]) == 1
    assert "does not hold s_1_1 s_1_2" in capsys.readouterr().err


def test_sweeps_on_one_grid_fail(tmp_path, capsys):
    folder, matrices = known_run(tmp_path / "run")
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("sp dec 40 0.1e9 10e9", "sp lin 101 2.0e9 3.0e9", 1))
    for loop_value in ("1", "0"):
        data_file(folder / f"sparam3_wide_{loop_value}.dat", BAND, matrices[f"sparam3_band_{loop_value}.dat"][1])
    assert touchstone.main([str(tmp_path / "run"), str(tmp_path / "views")]) == 1
    assert "two sweeps share a frequency" in capsys.readouterr().err


def test_run_without_sparam_folder_fails_on_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "haydrive.touchstone", str(tmp_path / "nowhere"),
                           str(tmp_path / "views")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("touchstone: ") and done.stderr.count("\n") == 1
    assert "spec/sparam: no run folder" in done.stderr
