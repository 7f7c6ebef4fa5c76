"""The `model` bench: fit the output-stage model at a corner and hold it against the transistors.

    python3 -m haydrive.model [--dir DIR] [--osdi FILE] [--fit-only]

It runs as signoff's command bench with cell = "hd_core", from the project's root, and reads the
corner from SIGNOFF_HEADER (whose .param range_hi sets the range), SIGNOFF_NETLIST (hd_core as
extracted), SIGNOFF_TEMP and SIGNOFF_DIR. The input stage, the bias block and the detector are taken
extracted, from the `extracted` keys of signoff/haydrive.toml.
In DIR it first reads the whole driver's operating point with no drive, then runs the DC and C-V
sweeps of hd_core and of the model's own passives about that point, fits every device
(haydrive.fit), then the whole driver's sweep (benches/sweep_drive.inc, up to -3.5 dBm available)
once with the model in place of hd_core and once with the transistors, each read by haydrive.ampm.
It prints the operating point, ampm_err_deg (the magnitude of the model's AM-PM minus the
transistors'), ampm_err_window_deg (the model's phase change against the transistors' over the
transistors' AM-PM window), the phase budget of both at the transistors' P1dB - 3 dB, and the
model's and the transistors' gain, output P1dB and AM-PM, each as "name = number". Any failed
simulation, fit or read exits non-zero.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from haydrive import ampm, fit, rawfile

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "models" / "hd_core.osdi"
WRAPPER = ROOT / "models" / "hd_core.sp"
CONFIG = ROOT / "signoff" / "haydrive.toml"
DRAWN = ("hd_input", "hd_bias", "hd_detect")
KIT_OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
F0 = 2.44e9
# the whole driver as every deck here places it, on the benches' node names
TOP = "xdut inp inn out det detref en range vdd vddhv 0 haydrive"
PORTS = ["gpa", "gna", "gpb", "gnb", "vcas", "dp", "dn", "rg", "rc"]
INNER = ["xpa", "xpb", "xna", "xnb", "yp", "yn", "gup", "gun", "xr"]
SIM_MINUTES = 40
BOOTSTRAP = 0.3                # share of the drain swing on the upper cascode gates
# The model's sweeps stop at the end of the -3.5 dBm step: every corner's input P1dB lies below it,
# and the steps above it only give the device peaks, which the sweep bench reads.
SWEEP_LAST_DBM = -3.5
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ModelError(RuntimeError):
    """A simulation, fit or read that failed: the message says which and why."""


def ref(node):
    """The node as the bench's top level reaches it: a port, or an inner net of xcore."""
    return node if node in PORTS else f"xcore.{node}"


def op_deck(header, cells):
    """The whole driver biased as benches/sweep_drive.inc biases it, with no drive: that file's
    sources and loads (the drive is zero at time zero), its own control block left out."""
    kept, inside = [], False
    for line in (ROOT / "benches" / "sweep_drive.inc").read_text().splitlines():
        if line.strip().lower().startswith(".control"):
            inside = True
        if not inside:
            kept.append(line)
        if line.strip().lower().startswith(".endc"):
            inside = False
    saved = " ".join(f"v(xdut.{ref(node)})" for node in PORTS + INNER)
    return "\n".join(["* operating point of the whole driver, no drive", f".include {header}",
                      f".include {cells / 'haydrive.sp'}", TOP,
                      *kept, ".control", "op", f"write op.raw {saved}", ".endc", ".end", ""])


def operating_point(run, header, netlist):
    """{node: volts} of every node of hd_core at the whole driver's operating point, the
    transistors of every block in place."""
    cells = driver_cells(run, [netlist])
    log = ngspice(run, "op.sp", op_deck(header, cells), paths=[cells])
    # ngspice falls back on a transient when Newton, gmin and source stepping all fail, and that
    # can leave the reference in its zero state, so the fallback counts as a failure
    fallback = [line for line in log.splitlines() if "transient op" in line.lower()]
    if fallback:
        raise ModelError(f"{run / 'op.sp'}: no DC operating point ({fallback[0].strip()})")
    vectors = rawfile.read_plots(run / "op.raw")[0]["vectors"]
    point = {}
    for node in PORTS + INNER:
        name = f"v(xdut.{ref(node)})"
        if name not in vectors:
            raise ModelError(f"{run / 'op.raw'}: {name} is missing")
        point[node] = float(vectors[name][0])
        if not np.isfinite(point[node]):
            raise ModelError(f"{run / 'op.raw'}: {name} is {point[node]}")
    return point


def middle(op, *nodes):
    return sum(op[node] for node in nodes) / len(nodes)


def dc_deck(header, core, op):
    """DC sweeps: each device family in turn, with the others held off.

    The four gates are tied to g, the x nodes to x, the y nodes to y, the upper gates to gu and the
    drains to d, each through a 0 V meter, so a meter reads one device's current. A held terminal
    sits at its node's operating point `op` (segment a's x node).
    """
    x, y, d = middle(op, "xpa", "xna"), middle(op, "yp", "yn"), middle(op, "dp", "dn")
    meters = "\n".join(f"vm_{n} {tie} {ref(n)} 0" for n, tie in
                       [("xpa", "x"), ("xpb", "x"), ("xna", "x"), ("xnb", "x"),
                        ("yp", "y"), ("yn", "y"), ("gup", "gu"), ("gun", "gu")])
    saved = "v(g) v(x) v(y) v(gu) v(d) v(vcas) " + " ".join(
        f"i(vm_{n})" for n in ["xpa", "xpb", "xna", "xnb", "yp", "yn"])
    return f"""* dc sweeps of hd_core for the model fit
.include {header}
.include {core}
xcore g g g g vcas d d rg rc 0 hd_core
vg g 0 0
vx x 0 0
vy y 0 {y:.6g}
vgu gu 0 0
vd d 0 {d:.6g}
vcas vcas 0 0
vrg rg 0 0
vrc rc 0 0
{meters}
.control
* cs: cascodes off
dc vx 0.05 1.5 0.05 vg 0 1.2 0.04
write dc_cs.raw {saved}
* lower cascodes: cs and upper cascodes off
alter vg dc = 0
dc vcas 0.3 3.3 0.05 vx 0.1 1.5 0.2
write dc_cc_gate.raw {saved}
alter vx dc = {x:.6g}
dc vy 0.05 3.5 0.1 vcas 1.2 3.2 0.25
write dc_cc_drain.raw {saved}
* upper cascodes: cs and lower cascodes off
alter vcas dc = 0
alter vx dc = 0
alter vd dc = {d:.6g}
dc vgu 0.5 5 0.05 vy 0.5 3.3 0.4
write dc_cu_gate.raw {saved}
alter vy dc = {y:.6g}
dc vd 0.05 5.5 0.1 vgu 2.5 4.5 0.25
write dc_cu_drain.raw {saved}
.endc
.end
"""


def cv_plan(op):
    """(sweep, bias, excited node) for every AC run of the C-V deck, in order, every node not swept
    at its operating point `op`."""
    base = dict(op)
    plan = []

    def add(sweep, values, moved, excited):
        for value in values:
            bias = dict(base)
            for node, rule in moved.items():
                bias[node] = rule(value)
            for node in excited:
                plan.append((sweep, bias, node))

    def grid(start, stop, step):
        count = int(round((stop - start) / step)) + 1
        return [round(start + k * step, 6) for k in range(count)]

    gates = ["gpa", "gpb", "gna", "gnb"]
    xs = ["xpa", "xpb", "xna", "xnb"]
    add("gate", grid(0, 1.2, 0.05), {g: (lambda v: v) for g in gates}, gates)
    add("vcas", grid(0.6, 3.3, 0.1), {"vcas": lambda v: v}, xs)
    # the cascodes keep their idle gate-source voltage while their source moves (segment a's for
    # the lower ones, since b idles apart from it in RANGE=lo), and the upper gates follow the
    # drains as the bootstrap divides them
    lift = op["vcas"] - middle(op, "xpa", "xna")
    add("x", grid(0.1, 1.5, 0.1), {**{x: (lambda v: v) for x in xs}, "vcas": lambda v: v + lift}, xs)
    add("y", grid(0.5, 3.3, 0.2), {"yp": lambda v: v, "yn": lambda v: v,
                                    "gup": lambda v: v + op["gup"] - op["yp"],
                                    "gun": lambda v: v + op["gun"] - op["yn"]}, ["yp", "yn"])
    add("gup", grid(1.5, 4.5, 0.1), {"gup": lambda v: v, "gun": lambda v: v}, ["yp", "yn"])
    add("dp", grid(0.5, 5.5, 0.25), {"dp": lambda v: v, "dn": lambda v: v,
                                      "gup": lambda v: op["gup"] + BOOTSTRAP * (v - op["dp"]),
                                      "gun": lambda v: op["gun"] + BOOTSTRAP * (v - op["dn"])}, ["dp", "dn"])
    return plan


def cv_deck(header, core, plan, out="cv.txt", real="gv.txt"):
    """AC runs at f0, one node excited at a time, every node of hd_core forced; each run appends a
    row of the charge that the excited node moves onto every node, vss too, per volt (on its own
    node: its total capacitance) to `out`, and the in-phase current per volt to `real`."""
    nodes = PORTS + INNER
    w = 2 * 3.141592653589793 * F0
    lines = [f"* c-v sweeps of hd_core at {F0:g} Hz for the model fit", f".include {header}",
             f".include {core}", "xcore gpa gna gpb gnb vcas dp dn rg rc vss hd_core", "v_vss vss 0 0"]
    lines += [f"v_{n} {ref(n)} 0 dc 0 ac 0" for n in nodes]
    lines += [".control", "set wr_singlescale", "set appendwrite"]
    held = {}
    for _, bias, excited in plan:
        for node in nodes:
            if held.get(node) != bias[node]:
                lines.append(f"alter v_{node} dc = {bias[node]:.6g}")
                held[node] = bias[node]
        lines.append(f"alter @v_{excited}[acmag] = 1")
        lines.append(f"ac lin 1 {F0:g} {F0:g}")
        lets, reals = [], []
        for node in nodes + ["vss"]:
            sign = "-" if node == excited else ""
            lines.append(f"let c_{node} = {sign}imag(i(v_{node}))/{w:.10g}")
            lines.append(f"let g_{node} = {sign}real(i(v_{node}))")
            lets.append(f"c_{node}")
            reals.append(f"g_{node}")
        lines.append(f"wrdata {out} {' '.join(lets)}")
        lines.append(f"wrdata {real} {' '.join(reals)}")
        # every ac run leaves a plot, and ngspice slows with each one it keeps (77 s against
        # 2.7 s for the 406 runs of a fit, the same numbers written)
        lines.append("destroy all")
        lines.append(f"alter @v_{excited}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_cv(path, plan):
    """{(sweep, excited): [(bias, {node: capacitance})...]} from the C-V deck's rows."""
    nodes = PORTS + INNER + ["vss"]
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise ModelError(f"{path}: unreadable row {line!r}")
        if len(values) != len(nodes) + 1:
            raise ModelError(f"{path}: a row of {len(values)} columns, expected {len(nodes) + 1}")
        rows.append(dict(zip(nodes, values[1:])))
    if len(rows) != len(plan):
        raise ModelError(f"{path}: {len(rows)} AC runs written, {len(plan)} planned")
    table = {}
    for (sweep, bias, excited), row in zip(plan, rows):
        table.setdefault((sweep, excited), []).append((bias, row))
    return table


def spiceinit(folder, osdi, paths=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    if osdi:
        lines.append(f"osdi {osdi}")
    found = " ".join(f"'{path}'" for path in [*paths, ROOT])
    lines.append(f"setcs sourcepath = ( $sourcepath {found} )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, deck, text, osdi=None, paths=(), minutes=SIM_MINUTES):
    """Run one deck in its own folder; an ngspice error, a time-out or a missing output fails."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, osdi, paths)
    (folder / deck).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True,
                             text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{folder / deck}: ngspice ran past {minutes} minutes")
    log = run.stdout + run.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "aborted" in line.lower() or "timestep too small" in line.lower()
           or "unrecognized parameter" in line.lower() or "errors occurred" in line.lower()]
    if run.returncode or bad:
        raise ModelError(f"{folder / deck}: ngspice failed ({bad[0] if bad else 'exit ' + str(run.returncode)})")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--osdi", default=str(OSDI))
    parser.add_argument("--fit-only", action="store_true")
    parser.add_argument("--gate-cv", action="store_true",
                        help="after the fit, only the compiled model's gate C-V against the transistors'")
    args = parser.parse_args(argv)
    try:
        header = Path(_env("SIGNOFF_HEADER"))
        netlist = Path(_env("SIGNOFF_NETLIST"))
        if not args.dir:
            raise ModelError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(args.dir).resolve()
        osdi = Path(args.osdi)
        if not osdi.is_file():
            raise ModelError(f"{osdi}: the compiled model is missing (make build/models/hd_core.osdi)")
        range_hi(header)  # a header without a range fails before the fit
        params, plan = run_fit(folder, header, netlist, osdi)
        if args.fit_only:
            return 0
        if args.gate_cv:
            print(f"gate_cv_err_pct = {100 * gate_cv(folder, header, params, plan, osdi):.3f}")
            return 0
        compare(folder, header, netlist, params, osdi)
    except (ModelError, fit.FitError, ampm.AmpmError, rawfile.RawFileError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    return 0


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: the bench runs under signoff, or set it by hand")
    return value


def run_fit(folder, header, netlist, osdi):
    """The driver's operating point, the DC and C-V sweeps of the extracted core and of the model's
    passives about it, then the fit; returns the model cards' file and the C-V plan."""
    op = operating_point(folder / "op", header, netlist)
    for node in PORTS + INNER:
        print(f"op_{node}_v = {op[node]:.4f}")
    plan = cv_plan(op)
    if (folder / "fit").exists():
        shutil.rmtree(folder / "fit")
    ngspice(folder / "fit", "dc.sp", dc_deck(header, netlist, op))
    ngspice(folder / "fit", "cv.sp", cv_deck(header, netlist, plan))
    null = folder / "fit" / "passives.sp"
    null.write_text(fit.null_models() + f".include {WRAPPER}\n")
    ngspice(folder / "fit", "cv_passives.sp",
            cv_deck(header, null, plan, out="cv_passives.txt", real="gv_passives.txt"), osdi=osdi)
    sweeps = {name: rawfile.read_plots(folder / "fit" / f"dc_{name}.raw")[0]["vectors"]
              for name in ("cs", "cc_gate", "cc_drain", "cu_gate", "cu_drain")}
    core = read_cv(folder / "fit" / "cv.txt", plan)
    passives = read_cv(folder / "fit" / "cv_passives.txt", plan)
    real = read_cv(folder / "fit" / "gv.txt", plan)
    real_passives = read_cv(folder / "fit" / "gv_passives.txt", plan)
    params, report = fit.fit_core(sweeps, core, passives, float(_env("SIGNOFF_TEMP")), op, real, real_passives)
    print(report)
    (folder / "params.inc").write_text(fit.model_cards(params))
    return folder / "params.inc", plan


GATES = ["gpa", "gna", "gpb", "gnb"]


def gate_cv(folder, header, params, plan, osdi):
    """The compiled model's C-V deck at the fit's own points, against the transistors' (gate_cv_error).
    It runs the model as ngspice does, so a slip in the Verilog-A that the fit's own equations don't
    share shows here."""
    model = folder / "fit" / "model.sp"
    model.write_text(f".include {params}\n.include {WRAPPER}\n")
    ngspice(folder / "fit", "cv_model.sp", cv_deck(header, model, plan, out="cv_model.txt", real="gv_model.txt"),
            osdi=osdi)
    return gate_cv_error(read_cv(folder / "fit" / "cv.txt", plan), read_cv(folder / "fit" / "cv_model.txt", plan))


def gate_cv_error(theirs, ours):
    """The largest, over the four output-stage gates, of the rms difference of the model's gate
    capacitance (`ours`, a read_cv table) from the transistors' (`theirs`) over the gate sweep, per
    the transistors' largest."""
    worst = 0.0
    for gate in GATES:
        if ("gate", gate) not in theirs or ("gate", gate) not in ours:
            raise ModelError(f"the C-V gate sweep with {gate} excited is missing")
        c = np.array([row[gate] for _, row in theirs[("gate", gate)]])
        m = np.array([row[gate] for _, row in ours[("gate", gate)]])
        if len(m) != len(c) or not (np.all(np.isfinite(m)) and np.all(np.isfinite(c)) and np.max(c) > 0):
            raise ModelError(f"the gate C-V of {gate} is unequal in length, not finite or not positive")
        worst = max(worst, float(np.sqrt(np.mean((m - c) ** 2)) / np.max(c)))
    return worst


TERMS = ["input", "gate_a", "gate_b", "x_a", "x_b", "y_a", "y_b", "drain", "output"]


def compare(folder, header, netlist, params, osdi):
    """The whole driver's sweep with the model and with the transistors, and the figures of both."""
    model_rows, model_terms = sweep(folder / "model", header, [params, WRAPPER], osdi)
    rows, terms = sweep(folder / "transistors", header, [netlist])
    model, transistors = ampm.figures(model_rows), ampm.figures(rows)
    for key in ("gain_db", "op1db_dbm", "ampm_deg"):
        print(f"model_{key} = {model[key]:.4f}")
        print(f"transistor_{key} = {transistors[key]:.4f}")
    print(f"ampm_err_deg = {abs(model['ampm_deg'] - transistors['ampm_deg']):.4f}")
    print(f"ampm_err_window_deg = {window_error(model_rows, rows):.4f}")

    _, _, end, _ = ampm.ampm_range(rows)
    theirs, ours = ampm.terms_at(rows, terms, end), ampm.terms_at(model_rows, model_terms, end)
    missing = [term for term in TERMS if term not in theirs or term not in ours]
    if missing:
        raise ModelError(f"the phase budget has no term {', '.join(missing)}")
    for term in TERMS:
        print(f"transistor_budget_{term}_deg = {theirs[term]:.4f}")
        print(f"model_budget_{term}_deg = {ours[term]:.4f}")
    # in RANGE=lo segment B's gates sit at vss, so its branch terms are phases of a residue
    both = range_hi(header) != 0
    compared = [term for term in TERMS if both or not term.endswith("_b")]
    print(f"budget_err_max_deg = {max(abs(ours[term] - theirs[term]) for term in compared):.4f}")


def range_hi(header):
    """The header's .param range_hi, as a number."""
    found = re.search(r"^\.param\s+range_hi\s*=\s*(\S+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise ModelError(f"{header}: no .param range_hi, so the sweep has no range")
    return float(found.group(1))


def window_error(model_rows, rows):
    """The largest magnitude of the model's phase change less the transistors', each from its own
    phase at -20 dBm output, at equal output power over the transistors' AM-PM window. Both are
    read piecewise linear in output power, so the largest lies on a step of one or the other."""
    _, lo, hi, _ = ampm.ampm_range(rows)
    powers = np.concatenate([[lo, hi], rows[:, 1], model_rows[:, 1]])
    powers = np.unique(powers[(powers >= lo) & (powers <= hi)])
    change = lambda table, pout: ampm.terms_at(table, {}, pout)["total"]
    return max(abs(change(model_rows, pout) - change(rows, pout)) for pout in powers)


def extracted_blocks(config=None):
    """{cell: path} of the extracted netlists of the drawn blocks besides hd_core, as the
    configuration's [[cell]] entries name them."""
    config = Path(config or CONFIG)
    try:
        cells = tomllib.loads(config.read_text()).get("cell", [])
    except tomllib.TOMLDecodeError as err:
        raise ModelError(f"{config}: {err}") from None
    named = {entry.get("name"): entry.get("extracted") for entry in cells}
    found = {}
    for name in DRAWN:
        if not named.get(name):
            raise ModelError(f"{config}: no extracted netlist named for {name}")
        path = ROOT / named[name]
        if not path.is_file():
            raise ModelError(f"{path}: the extracted netlist of {name} is missing (make {named[name]})")
        if not re.search(rf"^\.subckt\s+{name}\s", path.read_text(), re.M | re.I):
            raise ModelError(f"{path}: no .subckt {name}")
        found[name] = path
    return found


def driver_cells(run, core, edits=None):
    """A copy of cells/ in run/cells whose hd_core.sp includes the files `core`, whose hd_input.sp,
    hd_bias.sp and hd_detect.sp include their extracted netlists, with the files of `edits`
    ({name: text}) replaced."""
    blocks = extracted_blocks()
    cells = run / "cells"
    if cells.exists():
        shutil.rmtree(cells)
    shutil.copytree(ROOT / "cells", cells)
    # the extractions define the same subckts as the schematics, so each replaces its file
    (cells / "hd_core.sp").write_text("".join(f".include {path}\n" for path in core))
    for name, path in blocks.items():
        (cells / f"{name}.sp").write_text(f".include {path}\n")
    for name, text in (edits or {}).items():
        (cells / name).write_text(text)
    return cells


def sweep_drive(last_dbm=SWEEP_LAST_DBM):
    """(text, stop): benches/sweep_drive.inc stopped at the end of its last_dbm step."""
    text = (ROOT / "benches" / "sweep_drive.inc").read_text()
    tran = re.compile(r"^tran \$&ts \S+ 0 \$&ts$", re.M)
    levels = pwl_pairs(text, "bpav pav 0 v = pwl(v(step),")
    steps = pwl_pairs(text, "bstep step 0 v = pwl(time,")
    last = [index for index, dbm in levels if dbm == last_dbm]
    if len(tran.findall(text)) != 1 or len(last) != 1:
        raise ModelError(f"benches/sweep_drive.inc: no single tran line or {last_dbm:g} dBm step to stop at")
    stop = max(time for time, index in steps if index == last[0])
    return tran.sub(f"tran $&ts {stop * 1e9:g}n 0 $&ts", text), stop


def pwl_pairs(text, opening):
    """The (x, y) pairs of the pwl that starts with `opening`, '+' lines joined."""
    joined = " ".join(logical_lines(text))
    if opening not in joined:
        raise ModelError(f"benches/sweep_drive.inc: no {opening!r}")
    body = joined.split(opening, 1)[1].split(")", 1)[0]
    values = []
    for field in body.replace("+", " ").split(","):
        field = field.strip()
        scale = UNITS.get(field[-1:], 1.0)
        values.append(float(field[:-1] if field[-1:] in UNITS else field) * scale)
    return list(zip(values[::2], values[1::2]))


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def sweep(run, header, core, osdi=None):
    """(rows, stage terms) of the whole driver's sweep, stopped by sweep_drive(), with hd_core taken
    from the files `core`, read as haydrive.ampm reads the sweep bench."""
    cells = driver_cells(run, core)
    (run / "drive.inc").write_text(sweep_drive()[0])
    deck = "\n".join([f"* whole-driver sweep, hd_core from {', '.join(str(p) for p in core)}",
                      f".include {header}", f".include {cells / 'haydrive.sp'}",
                      TOP, f".include {run / 'drive.inc'}",
                      ".end", ""])
    ngspice(run, "sweep.sp", deck, osdi=osdi, paths=[cells])
    rows, terms = read_sweep(run / "sweep.raw")
    np.savetxt(run / "rows.txt", rows, fmt="%.4f", header="pin_dbm pout_dbm gain_db phase_deg hd2_dbc")
    return rows, terms


def read_sweep(raw):
    """(rows, stage terms) of a whole-driver sweep's raw file, read as haydrive.ampm reads the sweep
    bench."""
    vectors = rawfile.read(raw)
    node = ampm.voltage(vectors, "step")
    rows = ampm.sweep(vectors["time"], ampm.voltage(vectors, "sp,sn"), ampm.voltage(vectors, "out"), node)
    return rows, ampm.driver_terms(vectors, node)


if __name__ == "__main__":
    sys.exit(main())
