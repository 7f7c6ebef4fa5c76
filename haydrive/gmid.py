"""gm/ID sizing tables from the sweep deck gmid/gmid.sp.

    python3 -m haydrive.gmid DIR      DIR holds the deck's wrdata files (xn1.dat ...)

For each device it prints, at a few gm/ID values, the gate-source voltage, the current density
ID/W, the intrinsic gain gm/gds and the transit frequency fT = gm / (2 pi Cgg), and it writes the
whole sweep as DIR/NAME.csv. Every device in the deck is 10 um wide.
"""
import sys
from pathlib import Path

import numpy as np

WIDTH_UM = 10.0
# (file, device, length in um, |Vds| in V), as drawn in gmid/gmid.sp
DEVICES = [
    ("xn1", "sg13_lv_nmos", 0.13, 0.6), ("xn2", "sg13_lv_nmos", 0.2, 0.6), ("xn3", "sg13_lv_nmos", 0.5, 0.6),
    ("xh1", "sg13_hv_nmos", 0.45, 1.5), ("xh2", "sg13_hv_nmos", 0.6, 1.5), ("xh3", "sg13_hv_nmos", 1.0, 1.5),
    ("xp1", "sg13_lv_pmos", 0.13, 0.6), ("xp2", "sg13_lv_pmos", 0.5, 0.6),
    ("xq1", "sg13_hv_pmos", 0.45, 1.5), ("xq2", "sg13_hv_pmos", 1.0, 1.5),
]
GM_ID = (6.0, 8.0, 10.0, 12.0, 15.0)


def read_sweep(path):
    """Columns vgs, ids, gm, gds, cgg, vth of one wrdata file, magnitudes for pmos."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 10:
        raise ValueError(f"{path}: expected a sweep of 6 columns, got shape {data.shape}")
    vgs, ids, gm, gds, cgg, vth = np.abs(data.T)
    return vgs, ids, gm, gds, cgg, vth


def table(vgs, ids, gm, gds, cgg):
    """Rows (gm/ID, Vgs, ID/W in uA/um, gm/gds, fT in GHz) at the GM_ID values, on the falling side of gm/ID."""
    on = ids > 1e-9
    gm_id = gm[on] / ids[on]
    rows = []
    for target in GM_ID:
        # gm/ID falls with Vgs above weak inversion: take the first crossing from above
        idx = np.nonzero((gm_id[:-1] >= target) & (gm_id[1:] < target))[0]
        if not len(idx):
            continue
        i = idx[0]
        f = (gm_id[i] - target) / (gm_id[i] - gm_id[i + 1])
        pick = lambda q: q[on][i] + f * (q[on][i + 1] - q[on][i])
        rows.append((target, pick(vgs), pick(ids) / WIDTH_UM * 1e6, pick(gm) / pick(gds),
                     pick(gm) / (2 * np.pi * pick(cgg)) / 1e9))
    return rows


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m haydrive.gmid DIR")
    folder = Path(argv[0])
    for name, device, length, vds in DEVICES:
        path = folder / f"{name}.dat"
        if not path.is_file():
            sys.exit(f"gmid: {path} is missing: run gmid/gmid.sp in {folder} first")
        vgs, ids, gm, gds, cgg, vth = read_sweep(path)
        np.savetxt(folder / f"{name}.csv", np.column_stack([vgs, ids, gm, gds, cgg]), delimiter=",",
                   header="vgs_v,id_a,gm_s,gds_s,cgg_f (W = 10 um)", comments="")
        print(f"{device} L = {length} um, |Vds| = {vds} V, W = {WIDTH_UM:g} um, Vth = {vth[-1]:.3f} V")
        print("  gm/ID   Vgs(V)  ID/W(uA/um)  gm/gds  fT(GHz)")
        for row in table(vgs, ids, gm, gds, cgg):
            print("  %5.1f  %6.3f  %11.2f  %6.1f  %7.1f" % row)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
