"""The gm/ID table: known answers from a synthetic sweep, and bad input that must fail."""
import numpy as np
import pytest

from haydrive import gmid


def square_law_sweep(path, vt=0.4, k=2e-3):
    """A wrdata-style file of a square-law device: ID = k/2 (Vgs - Vt)^2 above Vt, so gm/ID = 2/(Vgs - Vt).

    gm/gds is 20 throughout and Cgg 10 fF, so fT = gm / (2 pi 10 fF)."""
    vgs = np.arange(0, 1.2001, 0.001)
    vov = np.clip(vgs - vt, 0, None)
    ids = np.where(vov > 0, k / 2 * vov ** 2, 0.0)
    gm = k * vov
    columns = [vgs, ids, gm, gm / 20, np.full_like(vgs, 10e-15), np.full_like(vgs, vt)]
    # with wr_singlescale (as gmid/gmid.sp sets it) wrdata writes the scale once, then each vector
    np.savetxt(path, np.column_stack([vgs] + columns[1:]), header="v-sweep ids gm gds cgg vth", comments="")
    return path


def test_table_reads_vgs_and_density_at_gm_over_id(tmp_path):
    vgs, ids, gm, gds, cgg, vth = gmid.read_sweep(square_law_sweep(tmp_path / "x.dat"))
    rows = {round(r[0]): r for r in gmid.table(vgs, ids, gm, gds, cgg)}
    # gm/ID = 10 at Vov = 0.2 V: Vgs 0.6 V; ID = 1e-3 * 0.04 = 40 uA over 10 um = 4 uA/um;
    # fT = 2e-3 * 0.2 / (2 pi 10 fF) = 6.366 GHz
    target, vgs10, density, intrinsic, ft = rows[10]
    assert vgs10 == pytest.approx(0.6, abs=1e-3)
    assert density == pytest.approx(4.0, rel=1e-2)
    assert intrinsic == pytest.approx(20.0, rel=1e-6)
    assert ft == pytest.approx(6.366, rel=1e-2)
    # gm/ID = 6 at Vov = 1/3 V: Vgs 0.7333 V, a larger density than at 10 (the order is kept)
    assert rows[6][1] == pytest.approx(0.7333, abs=1e-3)
    assert rows[6][2] > density


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        gmid.read_sweep(tmp_path / "absent.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("v-sweep ids gm\n0 1 2\n0.1 1 2\n")
    with pytest.raises(ValueError, match="6 columns"):
        gmid.read_sweep(bad)


def test_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        gmid.main([str(tmp_path)])
