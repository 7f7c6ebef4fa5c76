"""Tests of haydrive.noise: two tiny ngspice decks with known noise figures (tests/cases/noise_gain.cir,
noise_attenuator.cir), the silent-source check on a made-up netlist, and bad input that must fail.

k T0 at 290 K is -173.975 dBm/Hz, and 4 k T0 x 100 ohm is 1.6016e-18 V^2/Hz.
"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import write_raw

from haydrive import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SOURCE = 4 * 1.380649e-23 * 290 * 100
LOSS_DB = 20 * math.log10(1 + math.sqrt(2))   # 7.6555 dB, the pad's loss


def ngspice(folder, deck, temp=None):
    """Run a case deck in folder (at another .temp if given); returns its raw file and log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it"
    text = (CASES / deck).read_text()
    if temp is not None:
        text, count = re.subn(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
        assert count == 1
    (folder / deck).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={"PATH": shutil.os.environ["PATH"], "HOME": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return folder / "noise_1.raw", folder / "run.log"


def run(*args):
    return subprocess.run([sys.executable, "-m", "haydrive.noise", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


# ---- known answers from ngspice ----

def test_noiseless_gain_is_0_db(tmp_path):
    raw, log = ngspice(tmp_path, "noise_gain.cir")
    done = run(raw, "--log", log)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    for name in ("nf_2p40_db", "nf_2p44_db", "nf_2p50_db", "nf_band_db"):
        assert found[name] == pytest.approx(0.0, abs=1e-4)
    assert found["gain_db"] == pytest.approx(10 * math.log10(32), abs=1e-4)          # 8 |2|^2
    assert found["onoise_dbm_hz"] == pytest.approx(-173.9753 + 15.0515, abs=1e-3)    # k T0 G


def test_matched_attenuator_gives_its_loss(tmp_path):
    raw, log = ngspice(tmp_path, "noise_attenuator.cir")
    done = run(f"hi={raw}", "--log", log)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    for name in ("nf_2p40_hi_db", "nf_2p44_hi_db", "nf_2p50_hi_db", "nf_band_hi_db"):
        assert found[name] == pytest.approx(LOSS_DB, abs=1e-3)
    assert found["gain_hi_db"] == pytest.approx(-LOSS_DB, abs=1e-3)
    # a matched passive network at T0 delivers k T0
    assert found["onoise_hi_dbm_hz"] == pytest.approx(-173.9753, abs=1e-3)


def test_hot_attenuator_against_a_source_at_t0(tmp_path):
    # at 85 C the pad's own noise grows with T / T0 while the source stays at 290 K:
    # F = 1 + (L - 1) 358.15 / 290 = 6.9631, 8.4280 dB
    raw, _ = ngspice(tmp_path, "noise_attenuator.cir", temp=85)
    found = noise.figures(noise.spectra(raw))
    assert found["nf_2p44_db"] == pytest.approx(8.4280, abs=1e-3)


# ---- the arithmetic on typed-in spectra ----

def spectrum(inoise=math.sqrt(SOURCE), gain=3.0, frequency=None, extra=None):
    """A noise plot: inoise flat, onoise = gain x inoise, and the ac gain."""
    f = np.linspace(2.40e9, 2.50e9, 11) if frequency is None else np.asarray(frequency)
    vectors = {"frequency": f, "inoise_spectrum": np.full(len(f), inoise),
               "onoise_spectrum": np.full(len(f), gain * inoise), "v(gain)": np.full(len(f), gain)}
    vectors.update(extra or {})
    return vectors


def test_driver_noise_equal_to_the_source_is_3_db():
    found = noise.figures(spectrum())
    assert found["nf_2p44_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    # F k T0 G with F = 2 and G = 8 x 9
    assert found["onoise_dbm_hz"] == pytest.approx(-173.9753 + 3.0103 + 10 * math.log10(72), abs=1e-3)


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_band_figure_is_the_worst_point(rising):
    # excess noise 1 at one band edge to 3 at the other: noise figures 3.01 and 6.02 dB
    excess = np.linspace(1.0, 3.0, 11) if rising else np.linspace(3.0, 1.0, 11)
    vectors = spectrum()
    vectors["inoise_spectrum"] = np.sqrt(excess * SOURCE)
    vectors["onoise_spectrum"] = 3.0 * vectors["inoise_spectrum"]
    found = noise.figures(vectors)
    assert found["nf_band_db"] == pytest.approx(10 * math.log10(4), abs=1e-9)
    assert found["nf_2p44_db"] == pytest.approx(10 * math.log10(1 + (1.8 if rising else 2.2)), abs=1e-9)


def test_fifty_ohm_source_doubles_the_excess():
    found = noise.figures(spectrum(), rsource=50.0)
    assert found["nf_2p44_db"] == pytest.approx(10 * math.log10(3), abs=1e-9)


def test_inoise_referred_to_another_source_fails():
    vectors = spectrum()
    vectors["v(gain)"] = vectors["v(gain)"] * 2
    with pytest.raises(noise.NoiseError, match="another source"):
        noise.figures(vectors)


def test_missing_frequency_point_fails():
    # 25 MHz steps pass by 2.44 GHz
    with pytest.raises(noise.NoiseError, match="2.44 GHz"):
        noise.figures(spectrum(frequency=np.linspace(2.40e9, 2.50e9, 5)))


def test_no_gain_vector_fails(tmp_path):
    vectors = spectrum()
    del vectors["v(gain)"]
    path = write_raw(tmp_path / "n.raw", vectors, plotname="Noise Spectral Density Curves")
    with pytest.raises(noise.NoiseError, match="gain"):
        noise.spectra(path)


def test_truncated_and_garbled_raw_fail(tmp_path):
    path = write_raw(tmp_path / "n.raw", spectrum(), plotname="Noise Spectral Density Curves")
    data = path.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-20])
    done = run(tmp_path / "cut.raw")
    assert done.returncode == 1 and "truncated" in done.stderr
    (tmp_path / "bad.raw").write_bytes(data.replace(b"No. Points: 11", b"No. Points: x1"))
    done = run(tmp_path / "bad.raw")
    assert done.returncode == 1 and "no. points" in done.stderr
    assert done.stdout == ""


def test_transient_plot_is_no_noise_plot(tmp_path):
    path = write_raw(tmp_path / "t.raw", {"time": np.arange(3.0), "v(out)": np.zeros(3)})
    with pytest.raises(noise.NoiseError, match="no noise spectral density"):
        noise.spectra(path)


# ---- the silent-source check ----

NETLIST = """* two blocks
.subckt blk_a a b vss
X1 a b vss rppd l=1u w=1u
X2 a b vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
X3 a vss cap_cmim l=5u w=5u
.ends blk_a
.subckt blk_b a vss
X7 a vss vss rppd l=1u w=1u
X8 vss vss vss rppd l=1u w=1u
X9 a a vss vss sg13_hv_pmos w=1u l=0.45u
.ends blk_b
"""


def summary(quiet=(), drop=()):
    """Spectra with per-device vectors for the NETLIST blocks under xdut.xa and xdut.xb, each device
    0.1 x the output noise (x8 always silent); quiet devices give zero, dropped ones are left out."""
    devices = {"xdut.xa.x1": "nr1", "xdut.xa.x2": "nsg13_lv_nmos", "xdut.xb.x7": "nr1",
               "xdut.xb.x8": "nr1", "xdut.xb.x9": "nsg13_hv_pmos"}
    vectors = spectrum()
    out = vectors["onoise_spectrum"]
    for path, device in devices.items():
        if path in drop:
            continue
        level = 0.0 if path in quiet or path == "xdut.xb.x8" else 0.1
        vectors[f"onoise_n.{path}.{device}"] = out * level
        vectors[f"onoise_n.{path}.{device}_thermal"] = out * level
    vectors["onoise_r.xdut.xa.x3.r1"] = out * 0.01
    return vectors


BLOCKS = [("xdut.xa", "blk_a"), ("xdut.xb", "blk_b")]


def test_every_block_makes_noise(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    rows = noise.silent_check(summary(), tmp_path / "cells.spice", BLOCKS)
    table = {(r[1], r[2]): r[3:5] for r in rows}
    assert table == {("blk_a", "rppd"): (1, 1), ("blk_a", "MOS"): (1, 1),
                     ("blk_b", "rppd"): (1, 2), ("blk_b", "MOS"): (1, 1)}
    assert rows[0][5] == pytest.approx(0.01, rel=1e-9)


def test_silent_rppd_fails_from_the_command_line(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    path = write_raw(tmp_path / "n.raw", summary(quiet=["xdut.xb.x7"]),
                     plotname="Noise Spectral Density Curves")
    done = run(f"hi={path}", "--cells", tmp_path / "cells.spice", "--block", "xdut.xa=blk_a",
               "--block", "xdut.xb=blk_b")
    assert done.returncode == 1
    assert printed(done.stdout)["noise_silent_hi"] == 1
    assert "make no noise" in done.stderr


def test_silent_mos_fails_but_a_quiet_share_still_counts(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    rows = noise.silent_check(summary(quiet=["xdut.xa.x2"]), tmp_path / "cells.spice", BLOCKS)
    assert [r[3] for r in rows] == [1, 0, 1, 1]
    vectors = summary()
    # 1e-5 of the output density is 1e-10 of its power: below the share that counts
    vectors["onoise_n.xdut.xb.x9.nsg13_hv_pmos"] = vectors["onoise_spectrum"] * 1e-5
    rows = noise.silent_check(vectors, tmp_path / "cells.spice", BLOCKS)
    assert [r[3] for r in rows] == [1, 1, 1, 0]


def test_device_without_a_summary_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(noise.NoiseError, match="pts_per_summary"):
        noise.silent_check(summary(drop=["xdut.xa.x1"]), tmp_path / "cells.spice", BLOCKS)


def test_missing_or_truncated_block_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(noise.NoiseError, match="no .subckt blk_c"):
        noise.silent_check(summary(), tmp_path / "cells.spice", [("xdut.xc", "blk_c")])
    (tmp_path / "cut.spice").write_text(NETLIST.rsplit(".ends", 1)[0])
    with pytest.raises(noise.NoiseError, match="truncated"):
        noise.silent_check(summary(), tmp_path / "cut.spice", BLOCKS)
    with pytest.raises(noise.NoiseError, match="can't read"):
        noise.silent_check(summary(), tmp_path / "none.spice", BLOCKS)


def test_block_without_a_kind_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("X9 a a vss vss sg13_hv_pmos w=1u l=0.45u\n", ""))
    with pytest.raises(noise.NoiseError, match="no MOS instance"):
        noise.silent_check(summary(), tmp_path / "cells.spice", BLOCKS)


def test_klu_in_the_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")
    with pytest.raises(noise.NoiseError, match="KLU"):
        noise.solver_check(log)
    log.write_text("no analysis here\n")
    with pytest.raises(noise.NoiseError, match="linear solver"):
        noise.solver_check(log)


def test_bench_deck_keeps_source_and_load_noiseless():
    deck = (ROOT / "benches" / "noise.sp").read_text().lower()
    for name in ("rsp", "rsn", "rload"):
        card = re.search(rf"^{name}\s.*$", deck, flags=re.M)
        assert card and "noisy=0" in card.group(0), name
    assert re.search(r"^\.option.*\bsparse\b", deck, flags=re.M)
    assert re.search(r"^\s*noise v\(out\) vsrc lin 11 2\.40e9 2\.50e9 1\s*$", deck, flags=re.M)
