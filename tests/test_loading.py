"""haydrive.loading: the top without its detector, and the comparison table of the two runs."""
from pathlib import Path

import pytest

from haydrive import loading

ROOT = Path(__file__).resolve().parents[1]


def test_bare_top_drops_the_detector_and_holds_its_pins():
    text = (ROOT / "cells" / "haydrive.sp").read_text()
    bare = loading.bare_top(text, ROOT / "cells")
    assert "hd_detect\n" not in bare.split(".subckt haydrive")[1]
    assert "rdet   det vss 1meg" in bare and "rdetref detref vss 1meg" in bare
    assert f".include {ROOT / 'cells' / 'hd_core.sp'}" in bare
    assert bare.count("\n") == text.count("\n") + 1


def test_top_without_one_detector_fails():
    with pytest.raises(loading.LoadingError, match="no single xdet"):
        loading.bare_top(".subckt haydrive a b\n.ends\n", ROOT / "cells")


def run_folder(folder, figures):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_compare_prints_the_change(tmp_path, capsys):
    for bench, value in (("sparam", 16.0), ("sparam_bare", 16.01)):
        run_folder(tmp_path / "sparam" / "spec" / bench / "typ",
                   {"gain_hi_db": value, "gain_lo_db": value - 6, "s22_hi_db": -5, "s22_lo_db": -6})
    for bench, value in (("sweep_ampm", 1.20), ("sweep_bare", 1.18)):
        for range_hi in (0, 1):
            run_folder(tmp_path / "sweep" / "spec" / bench / f"typ_range_hi_{range_hi}",
                       {"gain_db": 16, "ampm_deg": value})
    loading.compare(tmp_path, ["typ"])
    table = capsys.readouterr().out
    assert "| typ | RANGE=hi | small-signal gain at 2.44 GHz (dB) | 16.0000 | 16.0100 | -0.0100 |" in table
    assert "| typ | RANGE=lo | AM-PM to P1dB - 3 dB (deg) | 1.2000 | 1.1800 | +0.0200 |" in table


def test_compare_fails_on_a_missing_run(tmp_path):
    run_folder(tmp_path / "sparam" / "spec" / "sparam" / "typ", {"gain_hi_db": 16})
    with pytest.raises(loading.LoadingError, match="no single run"):
        loading.compare(tmp_path, ["typ"])
