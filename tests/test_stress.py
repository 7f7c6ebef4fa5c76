"""The static stress figures: a made-up listing (tests/cases/stress_listing.txt) with typed-in node
voltages in the three pin states, and bad input that must fail."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import write_raw

from haydrive import stress

ROOT = Path(__file__).resolve().parents[1]
LISTING = Path(__file__).resolve().parent / "cases" / "stress_listing.txt"

# node: (EN=0, EN=1 RANGE=0, EN=1 RANGE=1)
VOLTAGES = {
    "vdd": (1.2, 1.2, 1.2),
    "vddhv": (3.3, 3.3, 3.3),
    "en": (0.0, 1.2, 1.2),
    "range": (1.2, 0.0, 1.2),
    "xdut.da": (3.3, 3.2, 3.1),
    "xdut.db": (3.28, 3.25, 3.1),
    "xdut.vcas": (1.5, 2.2, 2.2),
    "xdut.xa": (0.4, 0.7, 0.69),
    "xdut.xb": (0.6, 1.6, 0.7),
    "xdut.xbias.pg": (3.3, 2.5, 1.2),
    "xdut.gpa": (0.0, 0.62, 0.63),
    "xdut.xbias.out": (0.0, 1.19, 1.18),
    "xdut.xbias.enb": (1.15, 0.0, 0.02),
}
STATES = ("off", "lo", "hi")


def make_run(folder, changes=None, drop=(), ripple=None, listing=LISTING, length=2e-6, binary=True):
    """A run folder: the listing and a raw file a state, each holding the last 0.2 us of its run.

    changes = {node: (three values)}; drop = [(state, node)] leaves a vector out; ripple = (state,
    node, volts) adds a ramp of that height over the window, ending at the node's value."""
    folder.mkdir(exist_ok=True)
    shutil.copy(listing, folder / "stress_listing.txt")
    voltages = {**VOLTAGES, **(changes or {})}
    time = np.linspace(length - 0.2e-6, length, 41)
    for i, state in enumerate(STATES):
        vectors = {"time": time}
        for node, values in voltages.items():
            if (state, node) in drop:
                continue
            wave = np.full_like(time, values[i])
            if ripple and ripple[:2] == (state, node):
                wave += ripple[2] * (time - time[-1]) / (time[-1] - time[0])
            vectors[f"v({node})"] = wave
        write_raw(folder / f"stress_{state}.raw", vectors, binary)
    return folder


def figures(text):
    values = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    where = dict(line.split(": ", 1) for line in text.splitlines() if line.startswith("stress_") and ": " in line)
    return {name: float(value) for name, value in values.items()}, where


def table(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("xdut.")}


# ---- known answers ----

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_known_worst_devices(tmp_path, capsys, binary):
    assert stress.main([str(make_run(tmp_path / "run", binary=binary))]) == 0
    out = capsys.readouterr().out
    values, where = figures(out)
    assert values == pytest.approx({"stress_hv_vds_v": 2.9, "stress_hv_vgs_v": 2.1,
                                    "stress_lv_vds_v": 1.2, "stress_lv_vgs_v": 1.2}, abs=1e-4)
    assert where == {"stress_hv_vds_v": "xdut.xcore.xcc_a in EN=0",
                     "stress_hv_vgs_v": "xdut.xbias.xref_p in EN=1 RANGE=1 (Vgs)",
                     "stress_lv_vds_v": "xdut.xbias.xsw in EN=0",
                     "stress_lv_vgs_v": "xdut.xbias.xsw in EN=1 RANGE=0 (Vgs)"}


def test_table_has_a_row_per_device(tmp_path, capsys):
    assert stress.main([str(make_run(tmp_path / "run"))]) == 0
    rows = table(capsys.readouterr().out)
    # the resistor and the capacitor of the listing are no MOS; x3 is flat, as in an extracted core
    assert sorted(rows) == ["xdut.xbias.xref_p", "xdut.xbias.xsw", "xdut.xcore.x3", "xdut.xcore.xcc_a",
                            "xdut.xcore.xcc_b"]
    # xcc_a: Vgd = 1.5 - 3.3 V at EN=0 beats its largest Vgs (1.51 V)
    assert rows["xdut.xcore.xcc_a"][1:] == ["sg13_hv_nmos", "2.900", "EN=0", "1.800", "Vgd", "EN=0", "3.3"]
    assert rows["xdut.xcore.xcc_b"][1:] == ["sg13_hv_nmos", "2.680", "EN=0", "1.780", "Vgd", "EN=0", "3.3"]
    # pmos: Vds = Vgs = -2.1 V read as 2.1 V
    assert rows["xdut.xbias.xref_p"][1:] == ["sg13_hv_pmos", "2.100", "EN=1", "RANGE=1", "2.100", "Vgs",
                                             "EN=1", "RANGE=1", "3.3"]
    assert rows["xdut.xcore.x3"][1:] == ["sg13_lv_nmos", "0.700", "EN=1", "RANGE=0", "0.630", "Vgs",
                                         "EN=1", "RANGE=1", "1.5"]
    assert rows["xdut.xbias.xsw"][1:] == ["sg13_lv_pmos", "1.200", "EN=0", "1.200", "Vgs", "EN=1", "RANGE=0",
                                          "1.5"]


@pytest.mark.parametrize("xa, xb, device, vds", [(0.4, 0.6, "xdut.xcore.xcc_a", 2.9),
                                                 (0.6, 0.4, "xdut.xcore.xcc_b", 2.88)])
def test_worst_vds_found_in_either_order(tmp_path, capsys, xa, xb, device, vds):
    changes = {"xdut.xa": (xa, 0.7, 0.69), "xdut.xb": (xb, 1.6, 0.7)}
    assert stress.main([str(make_run(tmp_path / "run", changes))]) == 0
    values, where = figures(capsys.readouterr().out)
    assert values["stress_hv_vds_v"] == pytest.approx(vds, abs=1e-4)
    assert where["stress_hv_vds_v"] == f"{device} in EN=0"


@pytest.mark.parametrize("gate, device, value, state, over", [
    (0.63, "xdut.xbias.xsw", 1.2, "EN=1 RANGE=0 (Vgs)", False),   # pmos: Vgs = 0 - 1.2 V
    (1.3, "xdut.xcore.x3", 1.3, "EN=1 RANGE=1 (Vgs)", False),    # nmos: Vgs = 1.3 V
    (1.6, "xdut.xcore.x3", 1.6, "EN=1 RANGE=1 (Vgs)", True),     # above the lv rule
])
def test_worst_gate_between_nmos_and_pmos(tmp_path, capsys, gate, device, value, state, over):
    assert stress.main([str(make_run(tmp_path / "run", {"xdut.gpa": (0.0, 0.62, gate)}))]) == 0
    out = capsys.readouterr().out
    values, where = figures(out)
    assert values["stress_lv_vgs_v"] == pytest.approx(value, abs=1e-4)
    assert where["stress_lv_vgs_v"] == f"{device} in {state}"
    assert (table(out)["xdut.xcore.x3"][-1] == "over") == over


def test_small_ripple_is_steady_and_the_final_value_counts(tmp_path, capsys):
    run = make_run(tmp_path / "run", ripple=("off", "xdut.da", 0.008))
    assert stress.main([str(run)]) == 0
    assert figures(capsys.readouterr().out)[0]["stress_hv_vds_v"] == pytest.approx(2.9, abs=1e-4)


# ---- bad input: one line on stderr, no figure ----

def cut(path, keep):
    data = path.read_bytes()
    path.write_bytes(data[:keep(len(data))])


def garble(path, old, new):
    path.write_bytes(path.read_bytes().replace(old, new, 1))


def cut_card(path, device, words):
    """Keeps only the first words of the device's card."""
    lines = []
    for line in path.read_text().splitlines():
        if device in line:
            number, card = line.split(" : ")
            line = f"{number} : {' '.join(card.split()[:words])}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def listing_without(folder, word):
    path = folder / f"without_{word}.txt"
    path.write_text("\n".join(line for line in LISTING.read_text().splitlines() if word not in line) + "\n")
    return path


@pytest.mark.parametrize("case, make, message", [
    ("missing node", lambda f: make_run(f, drop=[("lo", "xdut.gpa")]),
     "stress_lo.raw: node xdut.gpa is not among the saved voltages"),
    ("missing state", lambda f: (make_run(f) / "stress_hi.raw").unlink(),
     "the EN=1 RANGE=1 state is missing"),
    ("missing listing", lambda f: (make_run(f) / "stress_listing.txt").unlink(), "can't read the listing"),
    ("not settled", lambda f: make_run(f, ripple=("hi", "xdut.xb", 0.05)),
     "the EN=1 RANGE=1 state is not settled: xdut.xb moves 50.0 mV"),
    ("wrong state", lambda f: make_run(f, {"en": (1.2, 1.2, 1.2)}), "not the EN=0 state: EN is at 1.200 V"),
    ("short run", lambda f: make_run(f, length=1.5e-6), "ends at 1.5 us, before 2 us"),
    ("truncated raw", lambda f: cut(make_run(f) / "stress_off.raw", lambda n: n - 100), "truncated"),
    ("garbled raw", lambda f: garble(make_run(f, binary=False) / "stress_lo.raw", b"No. Points: ", b"No. Points: x"),
     "no valid 'no. points'"),
    ("garbled listing", lambda f: garble(make_run(f) / "stress_listing.txt", b"  1047 : n.xdut.xcore.xcc_a",
                                         b"n.xdut.xcore.xcc_a"), "line 6 is not a numbered card"),
    ("cut listing", lambda f: cut(make_run(f) / "stress_listing.txt", lambda n: n - 20), "does not end with .end"),
    ("device card short", lambda f: cut_card(make_run(f) / "stress_listing.txt", "xsw.nsg13_lv_pmos", 2),
     "n.xdut.xbias.xsw.nsg13_lv_pmos has 1 fields"),
    ("no device", lambda f: make_run(f, listing=listing_without(f.parent, "nsg13_")), "no MOS device of the kit"),
    ("no hv device", lambda f: make_run(f, listing=listing_without(f.parent, "nsg13_hv")), "no hv MOS device"),
])
def test_bad_input_fails_with_one_line(tmp_path, capsys, case, make, message):
    folder = tmp_path / "run"
    make(folder)
    assert stress.main([str(folder)]) == 1, case
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("stress: "), captured.err
    assert message in captured.err


def test_command_line(tmp_path):
    run = make_run(tmp_path / "run")
    done = subprocess.run([sys.executable, "-m", "haydrive.stress", str(run)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "stress_hv_vds_v = 2.9000" in done.stdout.splitlines()
    (run / "stress_off.raw").unlink()
    done = subprocess.run([sys.executable, "-m", "haydrive.stress", str(run)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 1 and "EN=0 state is missing" in done.stderr
