"""Test helpers: an ngspice-format raw file writer and a synthetic stepped-drive sweep.

The sweep is a memoryless (envelope) amplifier: each drive step has an available input power, an
output power, an output phase relative to the input and a second harmonic, given either as a table
or by a law in the tests. The waveforms are written on uneven time points, with steps of unequal,
non-whole numbers of cycles joined by 50 ps edges, as the `sweep` bench would give them.
"""
from pathlib import Path

import numpy as np
import pytest

F0 = 2.44e9


def write_raw(path, vectors, binary=True, plotname="Transient Analysis"):
    """Write {name: array} (time first) as ngspice does: the same header, then float64 or text."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[n], dtype=float) for n in names])
    kinds = ["time" if n == "time" else "voltage" for n in names]
    head = ["Title: synthetic sweep", "Date: Mon Jan  1 00:00:00  2024", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(zip(names, kinds))]
    if binary:
        blob = "\n".join(head + ["Binary:"]).encode() + b"\n" + data.astype("<f8").tobytes()
    else:
        lines = head + ["Values:"]
        for i, row in enumerate(data):
            lines.append(f" {i}\t{row[0]:.15e}")
            lines += [f"\t{x:.15e}" for x in row[1:]]
            lines.append("")
        blob = ("\n".join(lines) + "\n").encode()
    Path(path).write_bytes(blob)
    return path


def sweep_waves(table, rsource=100.0, rload=50.0, f0=F0, drift=None, hd3_dbc=None, per_cycle=32, seed=7,
                edge=50e-12, hold=None, step_node=True):
    """Vectors of a stepped sweep; table rows are (pin_dbm, pout_dbm, phase_deg, hd2_dbc).

    drift = (step, dB per window, degrees per window): that step's output gain and phase still move
    at that rate (a window is 4 cycles), ending at the table's values at the step's end.
    hd3_dbc adds a third harmonic, which the fit leaves out. per_cycle is the mean number of time
    points a cycle. hold gives each step's length in cycles (edges not counted), and step_node=False
    leaves the step vector out, as a bench that saves none.
    """
    rng = np.random.default_rng(seed)
    period = 1 / f0
    if hold is None:
        hold = [11.3 + 1.7 * (k % 3) for k in range(len(table))]  # unequal, not whole cycles
    lengths = [cycles * period for cycles in hold]
    ends = np.cumsum(lengths) + edge * np.arange(len(table))
    # uneven time points, spaced 0.25 to 1.75 of period / per_cycle, plus the edges' corners as
    # ngspice's breakpoints
    dt = period / per_cycle * rng.uniform(0.25, 1.75, int(ends[-1] / period * per_cycle * 1.25))
    t = np.cumsum(np.r_[0.0, dt])
    t = np.unique(np.r_[t[t < ends[-1]], ends, ends[:-1] + edge])
    k = np.searchsorted(ends, t)  # step of each point; points in edge k-1 -> k get k
    k = np.minimum(k, len(table) - 1)
    into_edge = np.clip((t - (ends[k - 1] if len(table) else 0)) / edge, 0, 1)
    into_edge[k == 0] = 1.0
    step = k - 1 + into_edge

    pin, pout, phase, hd2 = (np.asarray(col, dtype=float) for col in zip(*table))
    ain = np.sqrt(8 * rsource * 1e-3 * 10 ** (pin / 10))     # EMF amplitude for the available power
    aout = np.sqrt(2 * rload * 1e-3 * 10 ** (pout / 10))     # load voltage amplitude
    a2 = aout * 10 ** (hd2 / 20)
    blend = lambda y: y[k - 1] + into_edge * (y[k] - y[k - 1])
    gain_drift = np.zeros_like(t)
    phase_drift = np.zeros_like(t)
    if drift:
        s, db, deg = drift
        mine = (k == s) & (into_edge == 1)
        gain_drift[mine] = db * (t[mine] - ends[s]) / (4 * period)
        phase_drift[mine] = deg * (t[mine] - ends[s]) / (4 * period)
    w, theta = 2 * np.pi * f0, np.radians(20.0)  # the input's own phase is arbitrary
    vin = blend(ain) * np.cos(w * t + theta)
    out_phase = theta + np.radians(blend(phase) + phase_drift)
    vout = (blend(aout) * 10 ** (gain_drift / 20) * np.cos(w * t + out_phase)
            + blend(a2) * np.cos(2 * w * t + 2 * out_phase + 0.7) + 0.02)
    if hd3_dbc is not None:
        vout += blend(aout) * 10 ** (hd3_dbc / 20) * np.cos(3 * w * t + 3 * out_phase - 1.1)
    vectors = {"time": t, "v(inp)": 0.6 + vin / 2, "v(inn)": 0.6 - vin / 2,
               "v(outp)": 1.5 + vout / 2, "v(outn)": 1.5 - vout / 2}
    if step_node:
        vectors["step"] = step
    return vectors


@pytest.fixture
def writer():
    """write_raw(path, vectors, binary=True, plotname="Transient Analysis") -> path."""
    return write_raw


@pytest.fixture
def raw(tmp_path):
    """raw(table, binary=True, **sweep options) -> path of a synthetic sweep's raw file."""
    count = iter(range(1000))

    def make(table, binary=True, **options):
        return write_raw(tmp_path / f"sweep{next(count)}.raw", sweep_waves(table, **options), binary)
    return make


# the terms of a phase budget along the two branches, from a seed, adding up along branch a
BUDGET_TERMS = ["input", "gate_a", "gate_b", "x_a", "x_b", "y_a", "y_b", "drain", "output"]


def budget_terms(seed):
    rng = np.random.default_rng(seed)
    found = dict(zip(BUDGET_TERMS, rng.normal(0, 1, len(BUDGET_TERMS))))
    found["total"] = sum(found[t] for t in ("input", "gate_a", "x_a", "y_a", "drain", "output"))
    return found
