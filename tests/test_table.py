"""The short table of `make typ`, from a made-up signoff folder with typed-in figures."""
import subprocess
import sys
from pathlib import Path

import pytest

from haydrive import table

ROOT = Path(__file__).resolve().parents[1]

VALUES = """row,where,value,unit,netlist
op1db_hi,typ range_hi=1.0,11.2549,dBm,schematic
ampm_hi,typ range_hi=1.0,0.1262,deg,schematic
ampm_lo,typ range_hi=0.0,1.021,deg,schematic
hd2_lo,typ range_hi=0.0,-45.3949,dBc,schematic
gain_hi,typ,17.74,dB,schematic
"""

HI = """step  pin_dBm  pout_dBm  gain_dB  phase_deg  hd2_dBc
   0  -44.000   -26.249   17.751   -133.765   -78.37
gain_db = 17.7515
op1db_dbm = 11.2549
ampm_deg = 0.1262
hd2_dbc = -45.1071
swing_input_v = 0.3492
overdrive_db = 6.4965
"""

LO = """gain_db = 11.3862
op1db_dbm = 3.6947
ampm_deg = 1.0210
hd2_dbc = -45.3949
"""

EXPECTED = [
    "| typ | gain (dB) | output P1dB (dBm) | AM-PM (deg) | HD2 (dBc) |",
    "|---|---|---|---|---|",
    "| RANGE=hi | 17.75 | 11.25 | 0.13 | -45.1 |",
    "| RANGE=lo | 11.39 | 3.69 | 1.02 | -45.4 |",
]


def make_out(folder, values=VALUES, hi=HI, lo=LO):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    for range_hi, log in (("1.0", hi), ("0.0", lo)):
        if log is not None:
            run = spec / "sweep" / f"typ_range_hi_{range_hi}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(log)
    return folder


def test_known_table(tmp_path, capsys):
    assert table.main([str(make_out(tmp_path / "typ"))]) == 0
    assert capsys.readouterr().out.splitlines() == EXPECTED


def test_other_corner(tmp_path, capsys):
    out = tmp_path / "corners"
    make_out(out, values=VALUES.replace("typ range", "slow_cold range"))
    for range_hi in ("1.0", "0.0"):
        (out / "spec" / "sweep" / f"typ_range_hi_{range_hi}").rename(out / "spec" / "sweep" / f"slow_cold_range_hi_{range_hi}")
    assert table.main([str(out), "--corner", "slow_cold"]) == 0
    assert capsys.readouterr().out.splitlines() == [EXPECTED[0].replace("| typ |", "| slow_cold |")] + EXPECTED[1:]


def test_place_written_as_integer(tmp_path, capsys):
    out = tmp_path / "typ"
    make_out(out, values=VALUES.replace("range_hi=1.0", "range_hi=1").replace("range_hi=0.0", "range_hi=0"))
    for range_hi in ("1", "0"):
        (out / "spec" / "sweep" / f"typ_range_hi_{range_hi}.0").rename(out / "spec" / "sweep" / f"typ_range_hi_{range_hi}")
    assert table.main([str(out)]) == 0
    assert capsys.readouterr().out.splitlines() == EXPECTED


def test_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "haydrive.table", str(make_out(tmp_path / "typ"))],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == EXPECTED


# ---- missing or bad figures fail, and print no table ----

@pytest.mark.parametrize("name", ["gain_db", "op1db_dbm", "ampm_deg", "hd2_dbc"])
def test_missing_figure(tmp_path, capsys, name):
    lo = "".join(line + "\n" for line in LO.splitlines() if not line.startswith(name))
    assert table.main([str(make_out(tmp_path / "typ", lo=lo))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"no '{name} = ...' line" in captured.err
    assert "typ_range_hi_0.0" in captured.err


@pytest.mark.parametrize("text", ["nan", "inf", "-", "1.2.3"])
def test_figure_not_a_number(tmp_path, capsys, text):
    hi = HI.replace("ampm_deg = 0.1262", f"ampm_deg = {text}")
    assert table.main([str(make_out(tmp_path / "typ", hi=hi))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"ampm_deg = {text} is not a number" in captured.err


def test_missing_log(tmp_path, capsys):
    assert table.main([str(make_out(tmp_path / "typ", hi=None))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "typ_range_hi_1.0/post.log: can't read it" in captured.err


def test_range_not_run(tmp_path, capsys):
    values = "".join(line + "\n" for line in VALUES.splitlines() if "range_hi=0.0" not in line)
    assert table.main([str(make_out(tmp_path / "typ", values=values))]) == 1
    assert "no row at typ range_hi=0 (RANGE=lo)" in capsys.readouterr().err


def test_missing_values_csv(tmp_path, capsys):
    assert table.main([str(tmp_path / "nowhere")]) == 1
    assert "values.csv: can't read it" in capsys.readouterr().err


def test_empty_values_csv(tmp_path, capsys):
    assert table.main([str(make_out(tmp_path / "typ", values=""))]) == 1
    assert "no rows with a 'where' column" in capsys.readouterr().err


# ---- the phase budget, when the sweeps print one ----

BUDGET_HI = """budget_input_deg = -0.0040
budget_x_a_deg = -1.6003
budget_x_b_deg = -1.6275
ampm_signed_deg = 0.1111
budget_input_peak_deg = -0.0040
budget_x_a_peak_deg = -1.6003
budget_x_b_peak_deg = -1.6275
ampm_signed_peak_deg = 0.1111
"""

BUDGET_LO = """budget_input_deg = -0.0001
budget_x_a_deg = -1.3940
ampm_signed_deg = 1.0154
budget_input_peak_deg = -0.0300
budget_x_a_peak_deg = -1.5000
ampm_signed_peak_deg = -1.2000
"""


def test_budget_follows_the_table(tmp_path, capsys):
    assert table.main([str(make_out(tmp_path / "typ", hi=HI + BUDGET_HI, lo=LO + BUDGET_LO))]) == 0
    assert capsys.readouterr().out.splitlines() == EXPECTED + [
        "",
        "| phase budget (deg) | RANGE=hi, P1dB - 3 dB | RANGE=hi, peak drift | RANGE=lo, P1dB - 3 dB | "
        "RANGE=lo, peak drift |",
        "|---|---|---|---|---|",
        "| input | -0.004 | -0.004 | 0.000 | -0.030 |",
        "| x_a | -1.600 | -1.600 | -1.394 | -1.500 |",
        "| x_b | -1.627 | -1.627 | - | - |",
        "| sum (signed AM-PM) | 0.111 | 0.111 | 1.015 | -1.200 |",
    ]
