"""make typ: its short table, from a made-up signoff folder with typed-in figures, and its own
sweep's deck and configuration, written from the project's sweep bench."""
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from haydrive import model, table, typ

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


def make_out(folder, values=VALUES, hi=HI, lo=LO, bench="sweep"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    for range_hi, log in (("1.0", hi), ("0.0", lo)):
        if log is not None:
            run = spec / bench / f"typ_range_hi_{range_hi}"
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


def test_other_bench(tmp_path, capsys):
    out = make_out(tmp_path / "typ", bench="sweep_typ")
    assert table.main([str(out), "--bench", "sweep_typ"]) == 0
    assert capsys.readouterr().out.splitlines() == EXPECTED
    assert table.main([str(out)]) == 1
    assert "sweep/typ_range_hi_1.0/post.log: can't read it" in capsys.readouterr().err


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


# segment B's branch where B carries no signal (RANGE=lo): large and opposite at x and y
BRANCH_B_LO = """budget_gate_b_deg = 0.0005
budget_x_b_deg = -6.4307
budget_y_b_deg = 5.7245
budget_gate_b_peak_deg = 0.0005
budget_x_b_peak_deg = -6.4307
budget_y_b_peak_deg = 5.7245
"""

BRANCH_B_HI = """budget_gate_b_deg = 0.0213
budget_y_b_deg = 0.3002
budget_gate_b_peak_deg = 0.0131
budget_y_b_peak_deg = 0.0512
"""


def test_budget_gives_segment_b_in_range_hi_only(tmp_path, capsys):
    hi = HI + BUDGET_HI + BRANCH_B_HI
    lo = LO + BUDGET_LO + BRANCH_B_LO
    assert table.main([str(make_out(tmp_path / "typ", hi=hi, lo=lo))]) == 0
    assert capsys.readouterr().out.splitlines()[len(EXPECTED) + 3:] == [
        "| input | -0.004 | -0.004 | 0.000 | -0.030 |",
        "| x_a | -1.600 | -1.600 | -1.394 | -1.500 |",
        "| x_b | -1.627 | -1.627 | - | - |",
        "| gate_b | 0.021 | 0.013 | - | - |",
        "| y_b | 0.300 | 0.051 | - | - |",
        "| sum (signed AM-PM) | 0.111 | 0.111 | 1.015 | -1.200 |",
    ]


def test_segment_b_only_in_range_lo_gives_no_row(tmp_path, capsys):
    out = make_out(tmp_path / "typ", hi=HI + BUDGET_HI, lo=LO + BUDGET_LO + BRANCH_B_LO)
    assert table.main([str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert not any(line.startswith(("| gate_b ", "| y_b ")) for line in lines)
    assert "| x_b | -1.627 | -1.627 | - | - |" in lines


def test_range_lo_keeps_segment_a_and_the_common_terms(tmp_path, capsys):
    lo = LO + BRANCH_B_LO + "budget_y_a_deg = 0.6984\nbudget_y_a_peak_deg = 0.7001\n"
    hi = HI + "budget_y_a_deg = 0.2731\nbudget_y_a_peak_deg = 0.0270\n" + BRANCH_B_HI
    assert table.main([str(make_out(tmp_path / "typ", hi=hi, lo=lo))]) == 0
    assert capsys.readouterr().out.splitlines()[len(EXPECTED) + 3:] == [
        "| y_a | 0.273 | 0.027 | 0.698 | 0.700 |",
        "| gate_b | 0.021 | 0.013 | - | - |",
        "| y_b | 0.300 | 0.051 | - | - |",
        "| sum (signed AM-PM) | - | - | - | - |",
    ]


@pytest.mark.parametrize("name, branch_b", [
    ("budget_x_b_deg", True), ("budget_x_b_peak_deg", True), ("budget_gate_b_deg", True),
    ("budget_x_a_deg", False), ("budget_x_a_peak_deg", False), ("budget_drain_deg", False),
    ("ampm_signed_deg", False), ("gain_db", False), ("budget_x_b", False),
])
def test_segment_b_terms(name, branch_b):
    assert table.segment_b(name) is branch_b


# ---- make typ's own sweep: the sweep bench stopped after a drive step ----

def test_drive_stopped_after_the_step():
    text, stop = typ.drive(-4.5)
    full = (ROOT / "benches" / "sweep_drive.inc").read_text()
    assert stop == pytest.approx(581.5e-9)
    assert "tran $&ts 581.5n 0 $&ts" in text.splitlines()
    assert full.split("tran $&ts")[0] in text
    assert "write sweep.raw" in text and text.rstrip().endswith(".endc")
    assert "echo" not in text and "vecmax" not in text


def test_drive_step_not_in_the_grid():
    with pytest.raises(typ.TypError, match="-4.25 dBm step"):
        typ.drive(-4.25)


def test_drive_keeps_no_other_control_line(monkeypatch):
    text, stop = model.sweep_drive(-4.5)
    edited = text.replace(".endc", "meas tran late find v(out) at=500n\n.endc")
    monkeypatch.setattr(model, "sweep_drive", lambda last_dbm: (edited, stop))
    with pytest.raises(typ.TypError, match="not a peak read-out"):
        typ.drive(-4.5)


def test_deck_includes_resolve_from_its_folder(tmp_path):
    folder = tmp_path / "build" / "typ"
    lines = typ.deck(folder).splitlines()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[-1] == "sweep_drive.inc"
    assert all((folder / path).resolve().is_file() for path in includes[:-1])
    assert lines[0].startswith("* ") and lines[-1] == ".end"


def written(tmp_path, last_dbm=-4.5):
    folder = tmp_path / "typ"
    stop = typ.write(folder, last_dbm)
    return folder, stop, tomllib.loads((folder / "typ.toml").read_text())


def test_configuration_bench(tmp_path):
    folder, stop, config = written(tmp_path)
    assert config["include"] == "signoff/haydrive.toml"
    (bench,) = config["bench"]
    sweep = next(b for b in tomllib.loads((ROOT / "signoff/haydrive.toml").read_text())["bench"]
                 if b["name"] == "sweep")
    assert bench["name"] == "sweep_typ"
    assert (ROOT / bench["deck"]).resolve() == (folder / "sweep.sp").resolve()
    assert "--peak" in sweep["post"] and "--peak" not in bench["post"]
    extractor, evm, detector = sweep["post"].split(" && ")
    assert evm.startswith("python3 -m haydrive.evm ") and "haydrive.evm" not in bench["post"]
    assert detector.startswith("python3 -m haydrive.detect --in-driver ") and "haydrive.detect" not in bench["post"]
    assert bench["post"] == " ".join(w for k, w in enumerate(extractor.split())
                                     if w != "--peak" and extractor.split()[k - 1] != "--peak")
    assert "--stage y=xdut.xcore.yp,xdut.xcore.yn" in bench["post"]
    assert {path.name for path in folder.iterdir()} == {"typ.toml", "sweep.sp", "sweep_drive.inc"}


def test_configuration_rows(tmp_path):
    _, stop, config = written(tmp_path)
    rows = {row["name"]: row for row in config["spec"]}
    assert set(rows) == {f"{name}.sweep_typ" for name in
                         ("op1db_hi", "ampm_hi", "ampm_lo", "ampm_hi_stretch", "ampm_lo_stretch", "hd2_hi", "hd2_lo")}
    op1db = rows["op1db_hi.sweep_typ"]
    assert op1db["figure"] == "sweep_typ.op1db_dbm" and op1db["min"] == 5 and op1db["at"] == {"range_hi": 1}
    assert rows["hd2_lo.sweep_typ"]["stretch"] is True and rows["hd2_lo.sweep_typ"]["max"] == -40
    assert all("after its -4.5 dBm step" in row["about"] for row in rows.values())
    assert rows["ampm_lo_stretch.sweep_typ"]["about"].startswith("ampm_lo_stretch (make typ's sweep")


def test_typ_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "haydrive.typ", str(tmp_path / "typ"), "--last-dbm", "-4.5"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "581.5 ns, after its -4.5 dBm step" in done.stdout
    done = subprocess.run([sys.executable, "-m", "haydrive.typ", str(tmp_path / "bad"), "--last-dbm", "-4.25"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("typ: ") and not (tmp_path / "bad").exists()
