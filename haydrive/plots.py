"""The datasheet's curves, from the run folders that `signoff run` (make test) or `make corners` leaves.

    python3 -m haydrive.plots RUNS OUT      RUNS is a signoff output folder (build/signoff/haydrive)

Writes OUT/ampm.png (gain and output phase against output power, both ranges, each corner, from the
sweep bench's per-step rows) and OUT/sparam.png (transducer gain and differential S11 against
frequency, both ranges, each corner, and mu from 0.1 to 10 GHz, from the sparam bench's data files). Every curve is from the
schematic with estimated wire loads, and the plots say so.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
STYLE = {"typ": "-", "slow_hot": "--", "slow_cold": ":", "fast_cold": "-."}
RANGES = {1: ("RANGE=hi", "tab:blue"), 0: ("RANGE=lo", "tab:orange")}


def sweep_rows(path):
    """(pout_dbm, gain_db, phase_deg) of each step row of an ampm post.log."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 6 and words[0].isdigit():
            rows.append([float(w) for w in words[1:]])
    if not rows:
        raise SystemExit(f"plots: {path} holds no step rows")
    rows = np.array(rows)
    return rows[:, 1], rows[:, 2], rows[:, 3]


def plot_ampm(runs, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNERS:
        for rng, (label, colour) in RANGES.items():
            pout, gain, phase = sweep_rows(runs / "spec/sweep" / f"{corner}_range_hi_{rng}" / "post.log")
            ref = np.interp(-20.0, pout, phase)
            top.plot(pout, gain, STYLE[corner], color=colour, label=f"{label} {corner}")
            bottom.plot(pout, phase - ref, STYLE[corner], color=colour)
    top.set_ylabel("transducer gain (dB)")
    bottom.set_ylabel("output phase change from -20 dBm (deg)")
    bottom.set_xlabel("output power into 50 ohm (dBm)")
    bottom.axhspan(-4, 4, color="0.92", zorder=0)
    top.legend(fontsize=7, ncol=2)
    top.set_title("haydrive AM-AM and AM-PM at 2.44 GHz (schematic, estimated wire loads)", fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "ampm.png", dpi=90)


def plot_sparam(runs, out):
    fig, (top, bottom, stab) = plt.subplots(3, 1, figsize=(6.4, 8.0))
    for corner in CORNERS:
        for rng, (label, colour) in RANGES.items():
            path = runs / "spec/sparam" / corner / f"sparam_{rng}.dat"
            data = np.loadtxt(path, skiprows=1)
            freq, gain, s11 = data[:, 0] / 1e9, data[:, 1], data[:, 2]
            top.plot(freq, gain, STYLE[corner], color=colour, label=f"{label} {corner}")
            bottom.plot(freq, s11, STYLE[corner], color=colour)
            mu = np.loadtxt(runs / "spec/sparam" / corner / f"mu_{rng}.dat", skiprows=1)
            stab.semilogx(mu[:, 0] / 1e9, mu[:, 1], STYLE[corner], color=colour)
    stab.axhline(1.0, color="k", lw=0.8)
    stab.set_ylabel("mu (Edwards-Sinsky)")
    stab.set_xlabel("frequency (GHz)")
    stab.grid(True, which="both", alpha=0.3)
    top.set_ylabel("transducer gain |Ssd| (dB)")
    bottom.set_ylabel("differential S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    for axis in (top, bottom):
        axis.axvspan(2.40, 2.50, color="0.92", zorder=0)
        axis.grid(True, alpha=0.3)
    top.legend(fontsize=7, ncol=2)
    top.set_title("haydrive small-signal response (schematic, estimated wire loads)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "sparam.png", dpi=90)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m haydrive.plots RUNS OUT")
    runs, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    plot_ampm(runs, out)
    plot_sparam(runs, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
