"""The records of the output-stage model through the whole driver (make model).

    python3 -m haydrive.records OUT --corners DIR [--osdi FILE] [-j N] [--case NAME ...] [--order NAME]

DIR holds a folder for each corner and range, CORNER_range_hi_X, with the header.spice and
cells.spice (hd_core as extracted) that signoff writes for a bench on hd_core. The model is fitted
for every case (corner and range) from that case's header into OUT/CASE/params.inc, and every
record of the case runs on those cards, with at most N ngspice runs at a time. The AM-PM split
switches the mechanisms off cumulatively and reads every sweep's phase budget at the transistors'
own P1dB - 3 dB; on the case named by --order (slow_cold_lo unless told, "none" for no case) every
subset of the four mechanisms is run as well. The tables go to OUT/records.md, which is also
printed, and OUT/records.csv, and the curves to CSV files beside them. When a simulation, fit or
read fails, the other records are still written and the exit status is 1. A model stage term
beyond STAGE_BOUND_DEG of the transistors' is listed as a miss and leaves the status alone.
"""
import argparse
import csv
import hashlib
import itertools
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from haydrive import ampm, fit, model, rawfile
from haydrive.envelope import cycles, envelope_record
from haydrive.record_base import F0, RecordError
from haydrive.split import (BRANCH_B, FEED_COIL_NH, FOUR, LABELS, PARTS, STAGES, drive_at, feed_coils,
                            linear_junction, order_effects, phase_change, read_cards, split, trap_cap, trap_short,
                            variant_name, variants, with_values)
from haydrive.two_tone import OFFSET, two_tone, two_tone_record

ROOT = model.ROOT
BENCHES = ROOT / "benches"
CORNERS = ("typ", "slow_cold")
RANGES = (1, 0)
RETUNE_DEG = 0.1        # the retuned drain load's phase at the reading drive
RETUNE_TRIES = 8
RETUNE_CYCLES = 8
# The sweeps stop at the end of sweep_drive.inc's -3.5 dBm step, the last that the input P1dB falls in
# at every corner. The steps past it only give the device peaks, and the model without drain-gate
# capacitance stops converging 8 dB past P1dB (typ, hi).
SWEEP_LAST_DBM = model.SWEEP_LAST_DBM
# every device of the model: its card, and its gate, source and drain nodes in the driver
DEVICES = {
    "hd_cs_pa": ("xdut.gpa", "0", "xdut.xcore.xpa"), "hd_cs_pb": ("xdut.gpb", "0", "xdut.xcore.xpb"),
    "hd_cs_na": ("xdut.gna", "0", "xdut.xcore.xna"), "hd_cs_nb": ("xdut.gnb", "0", "xdut.xcore.xnb"),
    "hd_cc_pa": ("xdut.vcas", "xdut.xcore.xpa", "xdut.xcore.yp"),
    "hd_cc_pb": ("xdut.vcas", "xdut.xcore.xpb", "xdut.xcore.yp"),
    "hd_cc_na": ("xdut.vcas", "xdut.xcore.xna", "xdut.xcore.yn"),
    "hd_cc_nb": ("xdut.vcas", "xdut.xcore.xnb", "xdut.xcore.yn"),
    "hd_cu_p": ("xdut.xcore.gup", "xdut.xcore.yp", "xdut.dp"),
    "hd_cu_n": ("xdut.xcore.gun", "xdut.xcore.yn", "xdut.dn"),
    "hd_cs_r": ("xdut.rg", "0", "xdut.xcore.xr"), "hd_cc_r": ("xdut.rc", "xdut.xcore.xr", "xdut.rc"),
}
# A stage's model error (transistors less model) may reach 0.25 deg. The core's phase forms in four
# stages (gate, x, y, drain), and four errors of this size in one direction make the 1 deg that the
# model row allows on the whole AM-PM, so a larger one is no longer small against what the row judges.
STAGE_BOUND_DEG = 0.25
ORDER_CASE = "slow_cold_lo"


# runs

class Case:
    """One corner and range: its header, the extracted core, and its own model cards."""

    def __init__(self, out, corner, range_hi, header, netlist, osdi, slots):
        self.corner, self.range_hi = corner, range_hi
        self.name = f"{corner}_{'hi' if range_hi else 'lo'}"
        self.folder = out / self.name
        self.header, self.netlist, self.osdi, self.slots = header, netlist, osdi, slots
        self.params = None
        self.wrapper = model.WRAPPER
        self.seconds = 0.0
        self.lock = threading.Lock()

    def simulate(self, run, deck, text, with_model=True):
        with self.slots:
            started = time.monotonic()
            try:
                return model.ngspice(run, deck, text, self.osdi if with_model else None, [run / "cells"])
            finally:
                with self.lock:
                    self.seconds += time.monotonic() - started

    def cells(self, run, core, edits=None):
        return model.driver_cells(run, core, edits)

    def model_core(self, params=None):
        return [params or self.params, self.wrapper]

    def driver_deck(self, title, cells, drive, params=()):
        return "\n".join([f"* {title}", f".include {self.header}", *params, f".include {cells / 'haydrive.sp'}",
                          model.TOP, f".include {drive}", ".end", ""])

    def sweep(self, name, core=None, edits=None, with_model=True):
        """(rows, terms) of the sweep bench, hd_core from `core` (the model by default), cells edited."""
        run = self.folder / name
        cells = self.cells(run, core or self.model_core(), edits)
        (run / "sweep_drive.inc").write_text(model.sweep_drive()[0])
        deck = self.driver_deck(f"whole-driver sweep ({name})", cells, run / "sweep_drive.inc")
        self.simulate(run, "sweep.sp", deck, with_model)
        return model.read_sweep(run / "sweep.raw")

    def bench(self, name):
        """The raw vectors of benches/NAME.sp run with the model."""
        run = self.folder / name
        cells = self.cells(run, self.model_core())
        lines = (BENCHES / f"{name}.sp").read_text().splitlines()
        include = ".include ../cells/haydrive.sp"
        if include not in lines:
            raise RecordError(f"benches/{name}.sp does not include {include[9:]}")
        lines[lines.index(include)] = f".include {cells / 'haydrive.sp'}"
        self.simulate(run, f"{name}.sp", "\n".join([lines[0], f".include {self.header}", *lines[1:], ""]))
        return rawfile.read(run / f"{name}.raw")

    def idle(self):
        """{card: (gate-source, drain-bulk voltage)} of every model device at the driver's idle."""
        run = self.folder / "idle"
        cells = self.cells(run, self.model_core())
        deck = "\n".join([
            "* idle operating point of the driver with the model", f".include {self.header}",
            f".include {cells / 'haydrive.sp'}", model.TOP,
            "vdd   vdd   0 {vdd}", "vddhv vddhv 0 {vddhv}", "ven   en_s  0 {vdd}", "ren   en_s  en 1k",
            "vrng  rng_s 0 {vdd*range_hi}", "rrng  rng_s range 1k", "rsp   inp 0 50", "rsn   inn 0 50",
            "rload out 0 50", ".control", "op", "write idle.raw", ".endc", ".end", ""])
        self.simulate(run, "idle.sp", deck)
        vectors = rawfile.read_plots(run / "idle.raw")[0]["vectors"]
        node = lambda name: 0.0 if name == "0" else float(ampm.voltage(vectors, name)[0])
        return {card: (node(gate) - node(source), node(drain)) for card, (gate, source, drain) in DEVICES.items()}

    def trap_reactance(self):
        """The 2f0 trap's reactance at f0 at this corner, in ohms."""
        run = self.folder / "trap"
        cells = self.cells(run, self.model_core())
        deck = "\n".join([
            "* the 2f0 trap's impedance at the carrier", f".include {self.header}",
            f".include {cells / 'hd_trap.sp'}", "xtrap d 0 hd_trap", "vtest d 0 dc 0 ac 1", ".control",
            f"ac lin 1 {F0:g} {F0:g}", "let z = -1/i(vtest)", "let zr = real(z)", "let zi = imag(z)",
            'echo "trap_ohm $&zr $&zi"', ".endc", ".end", ""])
        log = self.simulate(run, "trap.sp", deck, with_model=False)
        found = re.search(r"^trap_ohm\s+(\S+)\s+(\S+)", log, re.M)
        if not found:
            raise RecordError(f"{run / 'trap.sp'}: no trap impedance in the log")
        return float(found.group(2))

    def drain_angle(self, run, scale, drive_dbm, core, edits=None):
        """Phase of the load that the upper cascodes' channel current sees, at one drive, in degrees.

        The load is -V1(dp - dn) / I1(channel, p - n), with the channel currents the model devices'
        own (their ich probe nodes: the drain current and the drain's share of the channel charge),
        so the stack's own junction and drain-gate capacitances count as load, as the trap, the
        coils and the balun do.
        """
        text = feed_coils((ROOT / "cells" / "hd_balun.sp").read_text(), scale)
        cells = self.cells(run, core, {**(edits or {}), "hd_balun.sp": text})
        deck = self.driver_deck(f"drain load at {drive_dbm:.2f} dBm, feed coils x {scale:.4f}", cells,
                                BENCHES / "retune_drive.inc", [f".param drive_dbm={drive_dbm:.4f}"])
        self.simulate(run, "retune.sp", deck)
        vectors = rawfile.read(run / "retune.raw")
        t = vectors["time"]
        vd = ampm.voltage(vectors, "xdut.dp,xdut.dn")
        channel = 1e-3 * ampm.voltage(vectors, "n.xdut.xcore.ncu_p#ich,n.xdut.xcore.ncu_n#ich")
        angles = []
        for end in (t[-1] - RETUNE_CYCLES / F0, t[-1]):
            tw, vw, weight = ampm.window(t, vd, end - RETUNE_CYCLES / F0, end)
            _, iw, _ = ampm.window(t, channel, end - RETUNE_CYCLES / F0, end)
            angles.append(np.degrees(np.angle(-ampm.fit(tw, vw, F0, weight)[1] / ampm.fit(tw, iw, F0, weight)[1])))
        if abs(angles[1] - angles[0]) > ampm.SETTLE_DEG:
            raise RecordError(f"{run}: the drain load's phase moves {angles[1] - angles[0]:+.3f} deg "
                              "between the last two windows")
        return angles[1]

    def retune(self, folder, drive_dbm, core):
        """Feed-coil scale that puts the drain load in phase at drive_dbm (secant on 1/scale)."""
        tried = []
        x = [1.0]
        theta = [self.drain_angle(folder / "try0", 1.0, drive_dbm, core)]
        tried.append((1.0, theta[0]))
        # an inductive load (positive phase) needs more inductance
        x.append(0.9 if theta[0] > 0 else 1.1)
        for n in range(1, RETUNE_TRIES):
            theta.append(self.drain_angle(folder / f"try{n}", 1 / x[-1], drive_dbm, core))
            tried.append((1 / x[-1], theta[-1]))
            if abs(theta[-1]) <= RETUNE_DEG:
                return 1 / x[-1], tried
            if theta[-1] == theta[-2]:
                break
            step = theta[-1] * (x[-1] - x[-2]) / (theta[-1] - theta[-2])
            x.append(float(np.clip(x[-1] - step, 0.5, 2.0)))
        raise RecordError(f"{self.name}: the feed-coil search in {folder.name} did not reach {RETUNE_DEG} deg "
                          f"(tried {', '.join(f'x{s:.4f}: {a:+.2f} deg' for s, a in tried)})")

    def cards(self, parts, idle):
        """The model's cards with the card parts of `parts` switched off, written once a set."""
        changed = [name for name in ("cfix", "cgd0", "cp0", "cjlin") if name in parts]
        if not changed:
            return self.params
        path = self.folder / "cards" / f"{variant_name(changed)}.inc"
        with self.lock:
            if path.is_file():
                return path
            text = self.params.read_text()
            cards = read_cards(text)
            if set(cards) != set(DEVICES):
                raise RecordError(f"{self.params}: cards {sorted(cards)}, expected {sorted(DEVICES)}")
            values = {card: {} for card in cards}
            for card, value in values.items():
                vgs, vdb = idle[card]
                if "cfix" in changed:
                    value["cfix"] = float(fit.gate_capacitance(vgs, cards[card]))
                    if not value["cfix"] > 0:
                        raise RecordError(f"{card}: gate capacitance at idle is {value['cfix']:g} F")
                if "cgd0" in changed:
                    value["cgd"] = 0.0
                if "cp0" in changed:
                    value["cp"] = 0.0
                if "cjlin" in changed:
                    value.update(linear_junction(vdb, cards[card]))
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(with_values(text, values))
            return path


def header_value(header, pattern):
    found = re.search(pattern, Path(header).read_text(), re.M | re.I)
    if not found:
        raise RecordError(f"{header}: no match for {pattern!r}")
    return found.group(1)


def fit_case(case):
    """The cards fitted from the case's own header by haydrive.model --fit-only."""
    case.folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(case.header), SIGNOFF_NETLIST=str(case.netlist),
               SIGNOFF_VDDHV=header_value(case.header, r"^\.param\s+vddhv\s*=\s*(\S+)"),
               SIGNOFF_TEMP=header_value(case.header, r"^\.temp\s+(\S+)"))
    with case.slots:
        run = subprocess.run([sys.executable, "-m", "haydrive.model", "--fit-only", "--dir", str(case.folder),
                              "--osdi", str(case.osdi)], cwd=ROOT, env=env, capture_output=True, text=True)
    (case.folder / "fit.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise RecordError(f"the fit of {case.name} failed: "
                          f"{(run.stderr.strip() or 'no message').splitlines()[-1]}")
    return case.folder / "params.inc"


def fitted(case):
    case.params = fit_case(case)
    return case.params


def reading_point(jobs):
    return jobs["transistors"].result()["op1db_dbm"] - 3.0


def sweep_figures(rows, terms, jobs=None):
    """ampm's figures of a sweep with its signed AM-PM, and with jobs its terms at the reading point."""
    curve, op1db, end = phase_change(rows)
    result = ampm.figures(rows)
    result.update(signed_ampm_deg=end, curve=curve, rows=rows, terms=terms)
    if jobs is not None:
        result["read"] = ampm.terms_at(rows, terms, reading_point(jobs))
    return result


def after_fit(jobs, work, *args):
    def job():
        jobs["fit"].result()
        return work(*args)
    return job


def two_tone_job(case):
    vectors = case.bench("two_tone")
    steps = two_tone(vectors["time"], ampm.voltage(vectors, "sp,sn"), ampm.voltage(vectors, "out"),
                     ampm.voltage(vectors, "step"))
    rows, curves = two_tone_record(steps)
    return {"rows": rows, "curves": curves}


def envelope_job(case):
    vectors = case.bench("envelope")
    rows = cycles(vectors["time"], ampm.voltage(vectors, "sp,sn"), ampm.voltage(vectors, "out"))
    figures, change, direction = envelope_record(rows)
    return {"figures": figures, "cycles": rows, "change": change, "direction": direction}


def transistors_job(case):
    rows, terms = case.sweep("transistors", [case.netlist], with_model=False)
    result = sweep_figures(rows, terms)
    result["read"] = ampm.terms_at(rows, terms, result["op1db_dbm"] - 3.0)
    return result


def retune_key(parts):
    # the coils are searched with the gate-side changes only, and kept as the shorts, the
    # partition and the junctions are added, so that every variant with the same gate side
    # shares its coils
    return "retune_" + variant_name(parts & {"cfix", "cgd0"})


def edits(jobs, parts):
    found = {}
    if "short" in parts:
        found["hd_trap.sp"] = trap_short(jobs["trap"].result())
    if "retuned" in parts:
        scale = jobs[retune_key(parts)].result()["scale"]
        found["hd_balun.sp"] = feed_coils((ROOT / "cells" / "hd_balun.sp").read_text(), scale)
    return found


def variant_job(case, jobs, parts):
    cards = case.cards(parts, jobs["idle"].result())
    return sweep_figures(*case.sweep(variant_name(parts), case.model_core(cards), edits(jobs, parts)), jobs=jobs)


def search_job(case, jobs, gate_side):
    drive = drive_at(jobs[variant_name(gate_side)].result()["rows"], reading_point(jobs))
    core = case.model_core(case.cards(gate_side, jobs["idle"].result()))
    scale, tried = case.retune(case.folder / "retune" / variant_name(gate_side), drive, core)
    return {"scale": scale, "tried": tried, "drive_dbm": drive}


def shorted_load_job(case, jobs):
    # the retuned load again with the ideal shorts in: what the shorts leave of its phase
    gate_side = frozenset({"cfix", "cgd0"})
    found = jobs[retune_key(gate_side)].result()
    core = case.model_core(case.cards(gate_side, jobs["idle"].result()))
    return case.drain_angle(case.folder / "retune" / "shorted", found["scale"], found["drive_dbm"], core,
                            {"hd_trap.sp": trap_short(jobs["trap"].result())})


def cap_job(case, jobs):
    return sweep_figures(*case.sweep("cap", edits={"hd_trap.sp": trap_cap()}), jobs=jobs)


def run_case(case, pool, order=False):
    """{record: future} of every run of one case, each submitted after the runs it waits on, so that
    a job only ever waits on a job that has started or ended."""
    jobs = {}
    jobs["fit"] = pool.submit(fitted, case)
    jobs["transistors"] = pool.submit(transistors_job, case)
    jobs["idle"] = pool.submit(after_fit(jobs, case.idle))
    jobs["trap"] = pool.submit(after_fit(jobs, case.trap_reactance))
    for parts in variants(order):
        if "retuned" in parts and retune_key(parts) not in jobs:
            jobs[retune_key(parts)] = pool.submit(after_fit(jobs, search_job, case, jobs, parts & {"cfix", "cgd0"}))
        jobs[variant_name(parts)] = pool.submit(after_fit(jobs, variant_job, case, jobs, parts))
    jobs["shorted_load"] = pool.submit(after_fit(jobs, shorted_load_job, case, jobs))
    jobs["cap"] = pool.submit(after_fit(jobs, cap_job, case, jobs))
    jobs["envelope"] = pool.submit(after_fit(jobs, envelope_job, case))
    jobs["two_tone"] = pool.submit(after_fit(jobs, two_tone_job, case))
    return jobs


# tables

def _cell(value):
    return "failed" if value is None else value if isinstance(value, str) else f"{value:.2f}"


def signed(value):
    return None if value is None else f"{value:+.2f}"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(_cell(v) for v in row) + " |" for row in rows]
    return "\n".join(lines)



class Ledger:
    """The results of every case, and the numbers kept for records.csv in the order they were kept."""

    def __init__(self, results):
        self.results, self.rows = results, []

    def get(self, case, record, key=None):
        done = self.results.get(case.name, {}).get(record)
        return done if done is None or key is None else done.get(key)

    def keep(self, case, record, name, number):
        if number is not None:
            self.rows.append((case.corner, "hi" if case.range_hi else "lo", record, name, f"{number:.6g}"))
        return number


def heading(ledger, cases, params, osdi, source, command, seconds):
    text = ["# Records of the output-stage model", "",
            f"The Verilog-A model (models/hd_core.va, sha256 {source}, compiled to {_rel(osdi)}) stands in "
            "for hd_core in the whole driver, with the cards fitted for each case from the extracted core at "
            "that case's own corner and range:", ""]
    text += [f"- {name}: {_rel(path)} (sha256 {_digest(path)})" for name, path in params.items()]
    text += ["", f"Command: `{command}`, {seconds / 60:.1f} min. Powers are in dBm, available at the input and "
             "delivered to the 50-ohm load at the output. AM-PM is read from -20 dBm output up to each sweep's "
             "own P1dB - 3 dB. The signed value is the phase change there, and ampm_deg of haydrive.ampm is "
             "the largest magnitude of the change over that range. Every sweep is benches/sweep_drive.inc "
             f"stopped at {model.sweep_drive()[1] * 1e9:g} ns, after its {SWEEP_LAST_DBM:g} dBm step.", ""]
    text += [table(["case", "records", "ngspice time (min)"],
                   [[case.name, str(len(ledger.results.get(case.name, {}))), case.seconds / 60] for case in cases]),
             ""]
    return text


def single_tone_section(ledger, cases):
    text = ["## Single-tone sweep", ""]
    rows, far = [], []
    for case in cases:
        for record in ("model", "transistors"):
            rows.append([case.name, record] + [
                ledger.keep(case, record, key, ledger.get(case, record, key))
                for key in ("gain_db", "op1db_dbm", "ampm_deg")]
                + [signed(ledger.keep(case, record, "signed_ampm_deg", ledger.get(case, record, "signed_ampm_deg"))),
                   ledger.keep(case, record, "hd2_dbc", ledger.get(case, record, "hd2_dbc"))])
        mine, theirs = ledger.get(case, "model", "ampm_deg"), ledger.get(case, "transistors", "ampm_deg")
        if mine is not None and theirs is not None and abs(mine - theirs) > 1.0:
            far.append(f"{case.name} ({mine:.2f} against {theirs:.2f} deg)")
    text += [table(["case", "core", "gain (dB)", "OP1dB (dBm)", "AM-PM (deg)", "signed AM-PM (deg)",
                    "HD2 (dBc)"], rows), ""]
    if far:
        text += ["The model's AM-PM is more than 1 deg from the transistors' at " + ", ".join(far) + ".", ""]
    return text


def two_tone_section(ledger, cases):
    text = ["## Two-tone", "",
            f"Two equal tones at {F0 / 1e9:g} GHz +- {OFFSET / 1e6:g} MHz (benches/two_tone.sp), in steps of "
            "total available power. Powers are the total of both tones, and each IM3 is the third-order "
            "product against the tone beside it. The envelope phase is the output envelope's phase at the "
            "envelope peak, against the input envelope as the small-signal driver passes it (the first step), "
            "so it shows AM-PM as the two-tone sees it. two_tone_envelope.csv has it along the envelope.", ""]
    names = ("pin_dbm", "pout_dbm", "gain_db", "im3_low_dbc", "im3_high_dbc", "envelope_phase_deg")
    for case in cases:
        record = ledger.get(case, "two_tone")
        text += [f"{case.name}:", ""]
        if record is None:
            text += ["failed", ""]
            continue
        rows = []
        for index, row in enumerate(record["rows"]):
            for name, number in zip(names, row):
                ledger.keep(case, "two_tone", f"step{index}_{name}", number)
            rows.append([f"{row[0]:.1f}", row[1], row[2], f"{row[3]:.1f}", f"{row[4]:.1f}", signed(row[5])])
        text += [table(["Pin (dBm)", "Pout (dBm)", "gain (dB)", "IM3 low (dBc)", "IM3 high (dBc)",
                        "envelope phase (deg)"], rows), ""]
    return text


def envelope_section(ledger, cases):
    text = ["## Modulated envelope", "",
            "A 2.44 GHz carrier whose available power rises linearly in dB from -44 to -9 dBm in 1 us and falls "
            "back in 1 us (benches/envelope.sp). Each cycle's output phase is taken against its input, less the "
            "rising envelope's phase at -20 dBm output. AM-PM is the largest change from -20 dBm output up "
            "in each direction, and the difference is rising less falling at equal input power, largest "
            "where given.", ""]
    rows = []
    for case in cases:
        figures = (ledger.get(case, "envelope") or {}).get("figures", {})
        numbers = [ledger.keep(case, "envelope", name, figures.get(name)) for name in
                   ("top_pout_dbm", "ampm_rising_deg", "ampm_falling_deg", "largest_difference_deg",
                    "difference_at_pin_dbm")]
        rows.append([case.name, numbers[0], signed(numbers[1]), signed(numbers[2]), signed(numbers[3]), numbers[4]])
    text += [table(["case", "top Pout (dBm)", "AM-PM rising (deg)", "AM-PM falling (deg)",
                    "largest difference (deg)", "at Pin (dBm)"], rows), ""]
    return text


def trap_section(ledger, cases):
    text = ["## Trap against an equal capacitor", "",
            "The sweep with the 2f0 traps, and with each trap replaced by 0.709 pF (cap_cmim, the trap's "
            "reactance at the carrier, as in benches/trapcap.sp), both on the model.", ""]
    rows = []
    for case in cases:
        numbers = {(record, key): ledger.keep(case, "trapcap", f"{record}_{key}", ledger.get(case, record, key))
                   for record in ("model", "cap") for key in ("hd2_dbc", "ampm_deg", "signed_ampm_deg")}
        rows.append([case.name, numbers["model", "hd2_dbc"], numbers["cap", "hd2_dbc"], numbers["model", "ampm_deg"],
                     numbers["cap", "ampm_deg"], signed(numbers["model", "signed_ampm_deg"]),
                     signed(numbers["cap", "signed_ampm_deg"])])
    text += [table(["case", "HD2, traps (dBc)", "HD2, capacitors (dBc)", "AM-PM, traps (deg)",
                    "AM-PM, capacitors (deg)", "signed, traps (deg)", "signed, capacitors (deg)"], rows), ""]
    return text


def split_section(ledger, cases, splits, misses):
    """The phase budget and split of every case, each case's split added to splits and its misses to misses."""
    text = ["## Phase budget and the AM-PM split", "",
            "Every sweep of a case is read at one output power P, the transistors' own OP1dB - 3 dB, as the "
            "change of each stage's phase from -20 dBm output to P (haydrive.ampm, terms_at). The stages follow "
            "branch a, through segment A: the input stage (its drain against the source EMF), the gate (segment "
            "A's gate against the input stage's drain), the x node (A's x against its gate), the y node (y "
            "against A's x), the drain (against y) and the output (the load against the drain). Along the "
            "branch they add up to the output's phase change. Branch b passes segment B's gate and x node and "
            "shares every other node, so it differs from a only in how the phase from the input stage's drain "
            "to y is shared among its gate, x and y terms, whose sum is a's.", "",
            "The model's parts are then switched off cumulatively in a stated order, each variant on top of "
            "those before it, after chapter 4 of \"Identifying Mechanisms of AM-PM Distortion in Large Signal "
            "Amplifiers\": the gate capacitance held at each device's value at idle (section 4.1), the "
            "drain-gate capacitance removed (4.2), the feed coils scaled until the load that the upper "
            "cascodes' channel current sees is in phase at the drive that gives P with the first two off "
            "(4.3), and each trap made a lossless series LC at exactly 4.88 GHz with the trap's own reactance "
            "at the carrier (4.4). Outside the four follow the drain's share of the channel charge (cp = 0) "
            "and the drain junctions, held at their idle capacitance (cj (1 + vdb/pb)^-mj at each device's "
            "idle drain-bulk voltage, with mj = 0). The coils found with the first two off are kept for every "
            "later step. What a step removes in a stage is that stage's term before it less its term after it, "
            "and the rest is the last variant's term, named by its stage. The model error is the transistors' "
            "term less the model's, so in every row the model error, the six removals and the rest add up to "
            "the transistors' term.", ""]
    chain_names = [variant_name(frozenset(name for name, _ in PARTS[:k])) for k in range(len(PARTS) + 1)]
    for case in cases:
        text += [f"### {case.name}", ""]
        reads = [ledger.get(case, name, "read") for name in chain_names]
        measured = ledger.get(case, "transistors", "read")
        if measured is None or None in reads:
            missing = [name for name, read in zip(["transistors"] + chain_names, [measured] + reads) if read is None]
            text += [f"Not split: the {', '.join(missing)} sweep failed.", ""]
            continue
        point = ledger.keep(case, "split", "reading_pout_dbm", ledger.get(case, "transistors", "op1db_dbm") - 3.0)
        found = splits[case.name] = split(measured, reads)
        text += [f"P = {point:+.2f} dBm output. The transistors' phase change there is "
                 f"{measured['total']:+.2f} deg and the model's {reads[0]['total']:+.2f} deg.", ""]
        text += stage_table(ledger, case, found, misses)
        text += branch_table(ledger, case, measured, reads[0])
        text += retune_lines(ledger, case)
    return text


def stage_table(ledger, case, found, misses):
    columns = ["transistors", "model", "error"] + [name for name, _ in PARTS] + ["rest"]
    heads = ["stage", "transistors (deg)", "model (deg)", "model error"] + [LABELS[name] for name, _ in PARTS] + ["rest"]
    rows = []
    for term, label, rest in STAGES + [("total", "sum over the stages", "")]:
        for column in columns:
            ledger.keep(case, "split", f"{column}_{term}_deg", found[term][column])
        rows.append([label if term == "total" else f"{label} ({term})"]
                    + [signed(found[term][column]) for column in columns])
        if term != "total" and abs(found[term]["error"]) > STAGE_BOUND_DEG:
            misses.append(f"{case.name}, {label}: {found[term]['error']:+.2f} deg (transistors "
                          f"{found[term]['transistors']:+.2f}, model {found[term]['model']:+.2f})")
    return [table(heads, rows), ""]


def branch_table(ledger, case, measured, modelled):
    rows = []
    for a, b in zip(("gate_a", "x_a", "y_a"), BRANCH_B):
        numbers = [ledger.keep(case, "branch_b", f"{who}_{term}_deg", read[term])
                   for who, read in (("transistors", measured), ("model", modelled)) for term in (a, b)]
        rows.append([a[:-2]] + [signed(v) for v in numbers])
    text = ["Branch b beside a:", "",
            table(["stage", "transistors, a", "transistors, b", "model, a", "model, b"], rows), ""]
    if not case.range_hi:
        text += ["In RANGE=lo segment B sits off with its gate at vss, so its gate and x node carry only what "
                 "couples to them. Their phases are those of small residues, and the model is not held to "
                 "them.", ""]
    return text


def retune_lines(ledger, case):
    search = ledger.get(case, "retune_" + variant_name({"cfix", "cgd0"}))
    shorted = ledger.get(case, "shorted_load")
    if search is None:
        return []
    scale = ledger.keep(case, "split", "feed_coil_scale", search["scale"])
    ledger.keep(case, "split", "retune_pin_dbm", search["drive_dbm"])
    ledger.keep(case, "split", "drain_load_phase_deg", search["tried"][0][1])
    ledger.keep(case, "split", "trap_reactance_ohm", ledger.get(case, "trap"))
    line = (f"The feed coils were scaled by {scale:.4f} ({FEED_COIL_NH * scale:.3f} nH) in {len(search['tried'])} "
            f"runs at {search['drive_dbm']:.2f} dBm available, from a drain load phase of "
            f"{search['tried'][0][1]:+.2f} deg. The ideal traps have {ledger.get(case, 'trap'):.2f} ohm at the carrier")
    if shorted is not None:
        ledger.keep(case, "split", "shorted_load_phase_deg", shorted)
        line += f", and with them in place the retuned load's phase is {shorted:+.2f} deg"
    return [line + ".", ""]


def summary_section(splits):
    text = ["### Summary", "",
            "Each part summed over the stages of branch a. The model error, the six removals and the rest add "
            "up to the transistors' phase change at P.", ""]
    rows = [[name, signed(found["total"]["transistors"]), signed(found["total"]["error"])]
            + [signed(found["total"][part]) for part, _ in PARTS] + [signed(found["total"]["rest"])]
            for name, found in splits.items()]
    text += [table(["case", "transistors (deg)", "model error"] + [LABELS[name] for name, _ in PARTS] + ["rest"],
                   rows), ""]
    return text


def stage_terms_section(splits, misses):
    text = ["## The model's stage terms against the transistors'", "",
            f"A stage's model error may reach {STAGE_BOUND_DEG:g} deg. The core's phase forms in four stages "
            "(gate, x node, y node, drain), and four errors of that size in one direction make the 1 deg that the "
            "model row allows on the whole AM-PM.", ""]
    rows = [[name] + [signed(found[term]["error"]) for term, _, _ in STAGES]
            + [f"{max(abs(found[term]['error']) for term, _, _ in STAGES):.2f}"] for name, found in splits.items()]
    text += [table(["case"] + [label for _, label, _ in STAGES] + ["largest (deg)"], rows), ""]
    text += (["Misses:", ""] + [f"- {miss}" for miss in misses] if misses else
             [f"No stage is over {STAGE_BOUND_DEG:g} deg." if splits else "No case was split."]) + [""]
    return text


def order_section(ledger, cases, order):
    text = ["## Order of the mechanisms", ""]
    ordered = next((case for case in cases if case.name == order), None)
    if ordered is None:
        reason = "Not run in this record." if order in (None, "none") else f"{order} is not among the cases run."
        return text + [reason, ""]
    subsets = [frozenset(c) for k in range(len(FOUR) + 1) for c in itertools.combinations(FOUR, k)]
    reads = {subset: ledger.get(ordered, variant_name(subset), "read") for subset in subsets}
    failed = [variant_name(subset) for subset, read in reads.items() if read is None]
    text += [f"On {ordered.name} every subset of the four mechanisms is switched off, with the partition and "
             "the junctions as in the model, and each variant is read at P. A subset with the load retuned "
             "searches its coils with its own gate-side changes (held gate capacitance, no drain-gate "
             "capacitance) and the kit's traps, at the drive that gives P with those changes alone, so the "
             "four subsets with the same gate side share their coils and the stated order reproduces the "
             "split above. Along an order a mechanism removes the model's phase change at P before it less "
             "the change after it. Over the 24 orders each mechanism's removal spans the range given, and "
             "its average over them (the Shapley value) does not depend on the order; the four averages add "
             "up to the model's change less the change with all four off.", ""]
    if failed:
        return text + [f"Not run to the end: the {', '.join(failed)} sweep failed.", ""]
    return text + order_tables(ledger, ordered, subsets, reads)


def order_tables(ledger, ordered, subsets, reads):
    effects = order_effects({subset: read["total"] for subset, read in reads.items()})
    rows = []
    for m in FOUR:
        numbers = [ledger.keep(ordered, "order", f"{m}_{what}_deg", value)
                   for what, value in zip(("stated", "least", "most", "average"), effects[m])]
        rows.append([LABELS[m]] + [signed(v) for v in numbers])
    rows.append(["sum", signed(sum(effects[m][0] for m in FOUR)), "", "",
                 signed(sum(effects[m][3] for m in FOUR))])
    text = [table(["mechanism", "stated order (deg)", "least (deg)", "most (deg)", "average (deg)"], rows), ""]
    rows = [[LABELS[m]] for m in FOUR]
    for term, _, _ in STAGES:
        stage = order_effects({subset: read[term] for subset, read in reads.items()})
        for m, row in zip(FOUR, rows):
            row.append(signed(ledger.keep(ordered, "order", f"{m}_{term}_average_deg", stage[m][3])))
    text += ["Each mechanism's average over the orders, stage by stage:", "",
             table(["mechanism"] + [label for _, label, _ in STAGES], rows), ""]
    rows = [["".join("x" if m in subset else "-" for m in FOUR), variant_name(subset),
             signed(ledger.keep(ordered, "order", f"{variant_name(subset)}_total_deg", reads[subset]["total"]))]
            for subset in subsets]
    text += ["The subsets (x: switched off, in the order gate capacitance, drain-gate feedback, load "
             "mistuning, harmonics) and the model's phase change at P with each:", "",
             table(["off", "variant", "phase change (deg)"], rows), ""]
    return text


def write_records(out, cases, results, errors, params, osdi, source, command, seconds, order=None):
    """Write records.md, records.csv and the curves, and return the text of records.md."""
    ledger = Ledger(results)
    splits, misses = {}, []
    text = heading(ledger, cases, params, osdi, source, command, seconds)
    text += single_tone_section(ledger, cases)
    text += two_tone_section(ledger, cases)
    text += envelope_section(ledger, cases)
    text += trap_section(ledger, cases)
    text += split_section(ledger, cases, splits, misses)
    text += summary_section(splits)
    text += stage_terms_section(splits, misses)
    text += order_section(ledger, cases, order)
    if errors:
        text += ["## Failed", ""] + [f"- {name}: {message}" for name, message in errors] + [""]
    (out / "records.md").write_text("\n".join(text))
    with open(out / "records.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "record", "name", "value"])
        writer.writerows(ledger.rows)
    _curves(out, cases, results)
    return "\n".join(text)


def _curves(out, cases, results):
    tag = lambda case: [case.corner, "hi" if case.range_hi else "lo"]
    with open(out / "two_tone.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "step", "pin_dbm", "pout_dbm", "gain_db", "im3_low_dbc",
                         "im3_high_dbc", "envelope_phase_deg"])
        for case in cases:
            if "two_tone" in results.get(case.name, {}):
                for index, row in enumerate(results[case.name]["two_tone"]["rows"]):
                    writer.writerow(tag(case) + [index] + [f"{v:.5g}" for v in row])
    with open(out / "two_tone_envelope.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "step", "pin_dbm", "pout_dbm", "phase_deg", "direction"])
        for case in cases:
            if "two_tone" in results.get(case.name, {}):
                for index, pin, pout, phase, direction in results[case.name]["two_tone"]["curves"]:
                    writer.writerow(tag(case) + [index, f"{pin:.4f}", f"{pout:.4f}", f"{phase:.4f}", direction])
    with open(out / "envelope.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "time_ns", "direction", "pin_dbm", "pout_dbm", "phase_deg"])
        for case in cases:
            if "envelope" in results.get(case.name, {}):
                record = results[case.name]["envelope"]
                for row, change, direction in zip(record["cycles"], record["change"], record["direction"]):
                    writer.writerow(tag(case) + [f"{row[0] * 1e9:.3f}", direction, f"{row[1]:.4f}",
                                                 f"{row[2]:.4f}", f"{change:.4f}"])
    # every sweep's rows, and its stage terms step by step
    terms = ["input", "gate_a", "gate_b", "x_a", "x_b", "y_a", "y_b", "drain", "output"]
    with open(out / "sweeps.csv", "w", newline="") as handle, open(out / "budget.csv", "w", newline="") as other:
        writer, budget = csv.writer(handle), csv.writer(other)
        writer.writerow(["corner", "range", "sweep", "step", "pin_dbm", "pout_dbm", "gain_db", "phase_deg",
                         "hd2_dbc"])
        budget.writerow(["corner", "range", "sweep", "step", "pout_dbm"] + [f"{term}_deg" for term in terms])
        for case in cases:
            for name, record in results.get(case.name, {}).items():
                if isinstance(record, dict) and "rows" in record and "terms" in record:
                    for index, row in enumerate(record["rows"]):
                        writer.writerow(tag(case) + [name, index] + [f"{v:.5g}" for v in row])
                        budget.writerow(tag(case) + [name, index, f"{row[1]:.4f}"]
                                        + [f"{record['terms'][term][index]:.4f}" for term in terms])


def _rel(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


# command

def find_cases(folder):
    """{(corner, range_hi): (header, netlist)} of the signoff run folder, every one that is needed."""
    found = {}
    for corner in CORNERS:
        for range_hi in RANGES:
            hits = [d for d in Path(folder).glob(f"{corner}_range_hi_*")
                    if d.is_dir() and float(d.name.rsplit("_", 1)[1]) == range_hi]
            if len(hits) != 1:
                raise RecordError(f"{folder}: {len(hits)} folders for {corner} at range_hi={range_hi}, expected one")
            header, netlist = hits[0] / "header.spice", hits[0] / "cells.spice"
            for path in (header, netlist):
                if not path.is_file():
                    raise RecordError(f"{path} is missing")
            if float(header_value(header, r"^\.param\s+range_hi\s*=\s*(\S+)")) != range_hi:
                raise RecordError(f"{header}: range_hi is not {range_hi}")
            found[(corner, range_hi)] = (header, netlist)
    return found


def collect(case, jobs, results, errors):
    done = results.setdefault(case.name, {})
    for record, job in jobs.items():
        try:
            done[record] = job.result()
        except (RecordError, model.ModelError, ampm.AmpmError, rawfile.RawFileError, fit.FitError, OSError,
                ValueError) as error:
            errors.append((f"{case.name} {record}", str(error)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haydrive.records", description=__doc__.split("\n\n")[0])
    parser.add_argument("out", help="folder for the runs and the records")
    parser.add_argument("--corners", required=True, help="signoff's bench folder with CORNER_range_hi_X runs")
    parser.add_argument("--osdi", default=str(model.OSDI), help="the compiled model")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--case", action="append", default=[], metavar="NAME",
                        help="only this corner and range, such as typ_hi (may be given again)")
    parser.add_argument("--order", default=ORDER_CASE, metavar="NAME",
                        help=f"the case that runs every subset of the four mechanisms ({ORDER_CASE}; none for no case)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be at least 1")
    started = time.monotonic()
    out = Path(args.out).resolve()
    osdi = Path(args.osdi).resolve()
    errors, results = [], {}
    try:
        if not osdi.is_file():
            raise RecordError(f"{osdi}: the compiled model is missing")
        found = find_cases(args.corners)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    # the model is copied once, so that a rebuild or an edit while the records run can't mix versions
    source = _digest(ROOT / "models" / "hd_core.va")
    shutil.copy(osdi, out / "hd_core.osdi")
    shutil.copy(model.WRAPPER, out / "hd_core.sp")
    osdi = out / "hd_core.osdi"
    slots = threading.Semaphore(args.jobs)
    cases = [Case(out, corner, range_hi, header, netlist, osdi, slots)
             for (corner, range_hi), (header, netlist) in found.items()]
    for case in cases:
        case.wrapper = out / "hd_core.sp"
    names = {case.name for case in cases}
    unknown = sorted(set(args.case) - names)
    if unknown:
        parser.error(f"no case {', '.join(unknown)}")
    if args.order != "none" and args.order not in names:
        parser.error(f"no case {args.order} for --order")
    cases = [case for case in cases if not args.case or case.name in args.case]
    # jobs are submitted after the jobs they wait on, and the pool has a thread for every job, so a
    # waiting job never holds back one that it waits on
    with ThreadPoolExecutor(max_workers=64 * len(cases)) as pool:
        jobs = {case.name: run_case(case, pool, case.name == args.order) for case in cases}
        for case in cases:
            collect(case, jobs[case.name], results, errors)
    params = {case.name: case.params for case in cases if case.params is not None}
    command = "make model" if os.environ.get("MAKELEVEL") else "python3 -m haydrive.records " + " ".join(argv or sys.argv[1:])
    print(write_records(out, cases, results, errors, params, osdi, source, command, time.monotonic() - started,
                        args.order))
    if errors:
        print(f"records: {len(errors)} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
