"""The datasheet's EVM and detector plots read the tables that haydrive.evm and haydrive.detect print in
the benches' post.log."""
import pytest

from haydrive import plots

TABLE = """gain_db = 17.9
evm: a memoryless estimate, from the sweep's AM-AM and AM-PM; the driver's memory is not in it
pout_dBm  evm_dB  amam_dB  ampm_dB
 -13.822  -62.24   -62.35   -78.55
 -12.825  -60.50   -60.60   -76.96
evm_papr_db = 9.7792
"""


def test_evm_rows_stop_at_the_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(TABLE)
    pout, level, amam, ampm = plots.evm_rows(path)
    assert list(pout) == [-13.822, -12.825]
    assert list(level) == [-62.24, -60.50]
    assert list(ampm) == [-78.55, -76.96]


def test_evm_plot_of_every_corner_and_range(tmp_path):
    for corner in plots.CORNERS:
        for rng in (1, 0):
            folder = tmp_path / "spec/sweep" / f"{corner}_range_hi_{rng}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(TABLE)
    plots.RUN["name"] = "T1"
    plots.plot_evm(tmp_path, tmp_path)
    assert (tmp_path / "evm.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


DETECT = """  P_dBm  det-detref_mV  read_back_dB  typ_law_dB
 -20.00         2.1000        -0.400      -0.500
 -19.00         2.6000         0.100       0.200
 -18.00         3.2000         0.050       0.100
law: -53.6,8.0,0.1,0,0  (a0,a1,... of 20 log10(det - detref) against P/10)
range_db = 34.0000
"""


def test_detect_rows_read_the_table_and_law(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(DETECT)
    power, det, error, law = plots.detect_rows(path)
    assert list(power) == [-20.0, -19.0, -18.0]
    assert list(det) == [2.1, 2.6, 3.2]
    assert list(error) == [-0.4, 0.1, 0.05]
    assert law == [-53.6, 8.0, 0.1, 0.0, 0.0]


BROKEN = [("evm_rows", "gain_db = 17.9\n"), ("evm_rows", TABLE.replace(" -12.825  -60.50   -60.60   -76.96\n", "")),
          ("evm_rows", TABLE.replace("-60.50", "nan?")), ("detect_rows", "range_db = 34.0000\n"),
          ("detect_rows", DETECT.replace("law: ", "lawless ")), ("detect_rows", DETECT.replace("2.6000", "nan?")),
          ("detect_rows", DETECT.replace("-53.6,", "x,"))]


@pytest.mark.parametrize("reader, text", BROKEN)
def test_missing_short_or_garbled_table_fails(tmp_path, reader, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(SystemExit):
        getattr(plots, reader)(path)


def test_detect_plot_of_every_corner(tmp_path):
    for corner in plots.CORNERS:
        folder = tmp_path / "spec/detect" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(DETECT)
    plots.RUN["name"] = "T1"
    plots.plot_detect(tmp_path, tmp_path)
    assert (tmp_path / "detect.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
