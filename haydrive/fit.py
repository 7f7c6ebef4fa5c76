"""Fit of the output-stage model (models/hd_core.va) to DC and C-V sweeps of hd_core.

The equations are those of the Verilog-A, after sections 3, 4.1 and 4.2 of "Identifying Mechanisms
of AM-PM Distortion in Large Signal Amplifiers", with voltages referred to the bulk:

    vp  = (vg - vt0 + sigma |vds|) / n
    i_f = 2 n beta ut^2 ln^2(1 + exp((vp - vs) / 2 ut))         forward current
    i_r = 2 n beta ut^2 ln^2(1 + exp((vp - vd) / 2 ut))         reverse current
    id  = (i_f - i_r) (1 + lambda |vds|) / (1 + theta q_f),     q_f = 2 ut ln(1 + exp((vp - vs) / 2 ut))
    cgs = cmin + (cmax - cmin) (1 + tanh((vgs - vc) / vw)) / 2
    cdb = cj (1 + vdb / pb)^-mj
    q_d = -cp q_f, its opposite on the source                  the drain's share of the channel charge
with vg the inner gate, behind the gate resistance rg.
"""
import math
from contextlib import contextmanager

import numpy as np
from scipy.optimize import least_squares, nnls

K_OVER_Q = 8.617333262e-5      # V/K
EKV = ("vt0", "n", "beta", "theta", "lambda", "sigma")
GATE = ("cmin", "cmax", "vc", "vw")
JUNCTION = ("cj", "pb", "mj")
MIN_POINTS = 20                # fewer points than this can't pin five parameters
MIN_GATE_SPAN = 0.3            # V: the gate sweep must cross threshold well into inversion
MIN_CURRENT_DECADES = 2.0      # the current must span this many decades
CURRENT_FLOOR = 1e-3           # relative errors are taken against this share of the largest current

# Bounds on the rms errors of the fit report, each about a third above the worst that the extracted
# core gives over the four corners and both ranges, so that a fit which has lost its device's shape
# fails while every corner's own fit passes
CURRENT_BOUND = 0.08           # worst 6.0% (upper cascodes, slow_cold, RANGE=hi)
GATE_BOUND = 0.06              # worst 4.0% (lower cascodes, fast_cold, RANGE=lo)
JUNCTION_BOUND = 0.065         # worst 4.7% (lower cascodes, fast_cold, RANGE=lo)
DELAY_BOUND = 0.12             # worst 8.9% (segment b's lower cascode, slow_hot, RANGE=lo, its cs off)


class FitError(ValueError):
    """A sweep that can't be fitted: the message says why."""


def thermal_voltage(celsius):
    return K_OVER_Q * (celsius + 273.15)


def _ln_1p_exp(x):
    return np.logaddexp(0.0, x)


def drain_current(vg, vs, vd, p, ut):
    vp = (np.asarray(vg) - p["vt0"] + p["sigma"] * np.abs(np.asarray(vd) - vs)) / p["n"]
    forward = _ln_1p_exp((vp - vs) / (2 * ut))
    reverse = _ln_1p_exp((vp - vd) / (2 * ut))
    i_f = 2 * p["n"] * p["beta"] * ut ** 2 * forward ** 2
    i_r = 2 * p["n"] * p["beta"] * ut ** 2 * reverse ** 2
    q_f = 2 * ut * forward
    return (i_f - i_r) * (1 + p["lambda"] * np.abs(np.asarray(vd) - vs)) / (1 + p["theta"] * q_f)


def gate_capacitance(vgs, p):
    return p["cmin"] + (p["cmax"] - p["cmin"]) * (1 + np.tanh((np.asarray(vgs) - p["vc"]) / p["vw"])) / 2


def junction_capacitance(vdb, p):
    return p["cj"] * (1 + np.maximum(np.asarray(vdb), -p["pb"] / 2) / p["pb"]) ** -p["mj"]


def _finite(what, *arrays):
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise FitError(f"the {what} sweep holds values that are not finite")


def _converged(what, result):
    if not result.success:
        raise FitError(f"the {what} fit did not converge: {result.message}")


def _judged(what, error, bound):
    """error, if within its bound (a NaN is not)."""
    if not error <= bound:
        raise FitError(f"the {what} error is {100 * error:.2f}%, over its bound of {100 * bound:g}%")
    return error


def fit_ekv(vg, vs, vd, current, celsius, bound=CURRENT_BOUND):
    """EKV parameters of one device from its drain current over (vg, vs, vd); returns (params, rms
    relative error over the points above 1% of the largest current)."""
    vg, vs, vd, current = (np.asarray(a, dtype=float) for a in (vg, vs, vd, current))
    _finite("drain-current", vg, vs, vd, current)
    if len(current) < MIN_POINTS:
        raise FitError(f"{len(current)} points: too few to fit the drain current (at least {MIN_POINTS})")
    span = np.ptp(vg - vs)
    if span < MIN_GATE_SPAN:
        raise FitError(f"the gate-source voltage spans {span:.3f} V: too short to fit a threshold "
                       f"(at least {MIN_GATE_SPAN} V)")
    top = np.max(np.abs(current))
    positive = current[current > 0]
    if top <= 0 or not len(positive) or math.log10(top / positive.min()) < MIN_CURRENT_DECADES:
        raise FitError(f"the drain current spans less than {MIN_CURRENT_DECADES:g} decades: "
                       "the sweep doesn't reach from weak to strong inversion")
    ut = thermal_voltage(celsius)
    scale = np.abs(current) + CURRENT_FLOOR * top

    def unpack(x):
        return dict(zip(EKV, (x[0], x[1], math.exp(x[2]), x[3], x[4], x[5])))

    def residual(x):
        return (drain_current(vg, vs, vd, unpack(x), ut) - current) / scale

    # start: threshold where the current is 1% of its largest, beta from the largest current
    strong = vg - vs
    vt_guess = float(np.min(strong[current > 0.01 * top]))
    beta_guess = 2 * top / max(np.max(strong) - vt_guess, 0.1) ** 2
    lower = [-2.0, 1.0, math.log(beta_guess) - 8, 0.0, 0.0, 0.0]
    upper = [3.0, 4.0, math.log(beta_guess) + 8, 20.0, 1.0, 0.5]
    # a few starts, since the mobility term and the slope factor can trade off against each other
    best = None
    for n_start, theta_start in ((1.2, 0.0), (1.2, 0.3), (1.5, 1.0), (1.1, 0.1)):
        start = [vt_guess, n_start, math.log(beta_guess), theta_start, 0.01, 0.01]
        result = least_squares(residual, start, bounds=(lower, upper),
                               x_scale=[0.1, 0.1, 1, 0.1, 0.01, 0.01])
        if best is None or result.cost < best.cost:
            best = result
    _converged("drain-current", best)
    params = unpack(best.x)
    above = np.abs(current) > 0.01 * top
    error = (drain_current(vg, vs, vd, params, ut)[above] - current[above]) / current[above]
    return params, _judged("drain-current", float(np.sqrt(np.mean(error ** 2))), bound)


def fit_delay(c, g, cgg, share, bound=DELAY_BOUND):
    """rg and cp from the drain's response to its driven terminal where the device conducts: the
    charge c and in-phase current g moved onto the drain per volt at f0. The inner gate trails the
    drive by one pole, rg cgg (cgg the inner gate's whole capacitance there), and the drain's share
    of the channel charge adds share * cp (share -1 for a driven source, 1 / n for a driven gate),
    so that c = -g rg cgg + share cp at each point, exactly. Each point is weighed as the delay
    c / g, the phase of the drain current there. Returns (params, rms error of the delay / largest
    delay)."""
    c, g, cgg = (np.asarray(a, dtype=float) for a in (c, g, cgg))
    _finite("drain-response", c, g, cgg)
    if len(c) < 5:
        raise FitError(f"a drain response of {len(c)} points: too few to fit the gate resistance")
    scale = np.abs(g)
    a = np.column_stack([-g * cgg / scale, share / scale])
    try:
        x, _ = nnls(a, c / scale)
    except (RuntimeError, ValueError) as err:
        raise FitError(f"the delay fit did not converge: {err}") from None
    if x[0] <= 0:
        raise FitError("the drain's response gives no delay to fit the gate resistance to")
    delay = np.abs(c / scale)
    error = float(np.sqrt(np.mean((a @ x - c / scale) ** 2)) / np.max(delay))
    return {"rg": float(x[0]), "cp": float(x[1])}, _judged("delay", error, bound)


def fit_gate(vgs, c, bound=GATE_BOUND):
    """cmin, cmax, vc, vw of the gate capacitance against vgs; returns (params, rms error / cmax)."""
    vgs, c = np.asarray(vgs, dtype=float), np.asarray(c, dtype=float)
    _finite("gate-charge", vgs, c)
    if len(c) < 8 or np.ptp(vgs) < MIN_GATE_SPAN:
        raise FitError(f"a gate sweep of {len(c)} points over {np.ptp(vgs):.3f} V: too short to fit "
                       f"the rise (8 points over {MIN_GATE_SPAN} V at least)")
    low, high = float(np.min(c)), float(np.max(c))
    if high <= 0:
        raise FitError("the gate capacitance is not positive")
    middle = float(vgs[np.argmin(np.abs(c - (low + high) / 2))])

    # capacitances in units of the largest, so that every parameter is of order one
    def unpack(x):
        return {"cmin": x[0] * high, "cmax": x[1] * high, "vc": x[2], "vw": x[3]}

    def residual(x):
        return (gate_capacitance(vgs, unpack(x)) - c) / high

    result = least_squares(residual, [low / high, 1.0, middle, 0.1],
                           bounds=([0, 0, vgs.min() - 1, 0.01], [2, 2, vgs.max() + 1, 2.0]))
    _converged("gate-charge", result)
    error = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    return unpack(result.x), _judged("gate-charge", error, bound)


def fit_junction(v, c, bound=JUNCTION_BOUND):
    """cj, pb, mj of a drain junction against its voltage; returns (params, rms error / cj)."""
    v, c = np.asarray(v, dtype=float), np.asarray(c, dtype=float)
    _finite("junction", v, c)
    if len(c) < 5 or np.ptp(v) < 0.5:
        raise FitError(f"a junction sweep of {len(c)} points over {np.ptp(v):.3f} V: too short "
                       "(5 points over 0.5 V at least)")
    if np.min(c) <= 0:
        raise FitError(f"the drain capacitance reads {np.min(c):.3g} F: not positive")
    first = float(c[np.argmin(v)])

    def unpack(x):
        return {"cj": x[0] * first, "pb": x[1], "mj": x[2]}

    def residual(x):
        return (junction_capacitance(v, unpack(x)) - c) / first

    result = least_squares(residual, [1.0, 0.8, 0.4], bounds=([0, 0.2, 0.0], [10, 3.0, 0.9]))
    _converged("junction", result)
    error = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    return unpack(result.x), _judged("junction", error, bound)


SIDES = {"pa": ("gpa", "xpa", "yp"), "pb": ("gpb", "xpb", "yp"),
         "na": ("gna", "xna", "yn"), "nb": ("gnb", "xnb", "yn")}
UPPER = {"p": ("gup", "yp", "dp"), "n": ("gun", "yn", "dn")}
REPLICA_SHARE = 0.4            # the replica's devices have 8 fingers to a segment's 20
CS_LEAST_VDS = 0.25            # V: the cs is fitted above its knee, where the raise keeps x
SATURATION = 0.25              # V: junctions are read with the cascode above this vds
CC_TOP_VGS = 2.0               # V: the cascodes are fitted in forward operation, up to about
                               # three times their peak current
CU_TOP_VGS = 2.2
CS_ON = 0.3                    # V: each delay is read above this gate-source voltage, and where
CC_ON = 0.6                    # the drain's in-phase current is above GM_FLOOR of its largest
CU_ON = 0.7
GM_FLOOR = 0.1
DRAIN_TOP = 4.5                # V: above it the upper cascode's drain charge no longer reads as a junction


def _vector(sweep, name):
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
        if key in sweep:
            return np.asarray(sweep[key])
    raise FitError(f"{name} is not in the DC sweep (saved: {', '.join(sorted(sweep))})")


def _series(table, passives, sweep, excited, axis, reads, less=()):
    """(axis values, capacitance) over one C-V sweep: the charge moved onto the nodes `reads`, less
    that onto `less`, with the model's own passives taken off."""
    if (sweep, excited) not in table or (sweep, excited) not in passives:
        raise FitError(f"the C-V sweep {sweep!r} with {excited} excited is missing")
    axis_values, capacitance = [], []
    for (bias, row), (_, own) in zip(table[(sweep, excited)], passives[(sweep, excited)]):
        axis_values.append(axis(bias))
        value = sum(row[n] - own[n] for n in reads) - sum(row[n] - own[n] for n in less)
        capacitance.append(value)
    return np.array(axis_values), np.array(capacitance)


def fit_core(sweeps, table, passives, celsius, op, real, real_passives):
    """Every device of hd_core from the DC sweeps ({name: vectors}) and the C-V tables of the core
    and of the model's passives, charge (table, passives) and in-phase current (real,
    real_passives), the drain-gate capacitances read at the operating point `op` ({node: volts});
    returns ({model name: params}, a report of the fit). A fit that fails or passes a bound raises
    FitError naming the device."""
    params, lines = {}, [f"fit at {celsius:g} C: rms error of each part"]
    drains = {y: drain for _, y, drain in UPPER.values()}

    def at(values, capacitance, where):
        order = np.argsort(values)
        return float(np.interp(where, values[order], capacitance[order]))

    for side, (gate, x, y) in SIDES.items():
        # cs: drain current, gate charge, drain-gate capacitance, junction at x
        with _device(f"cs_{side}"):
            dc = sweeps["cs"]
            vd = _vector(dc, "x")
            knee = vd >= CS_LEAST_VDS
            p, error = fit_ekv(_vector(dc, "g")[knee], 0.0, vd[knee], _vector(dc, f"vm_{x}")[knee], celsius)
            vx, cgd = _series(table, passives, "x", x, lambda b: b[x], [gate])
            cd = at(vx, cgd, op[x])
            vg, cgg = _series(table, passives, "gate", gate, lambda b: b[gate], [gate])
            g, gate_error = fit_gate(vg, cgg - cd)
            vg, cdrain = _series(table, passives, "gate", gate, lambda b: b[gate], [x])
            _, gdrain = _series(real, real_passives, "gate", gate, lambda b: b[gate], [x])
            on = (vg >= CS_ON) & (np.abs(gdrain) > GM_FLOOR * np.max(np.abs(gdrain)))
            t, delay_error = fit_delay(cdrain[on] - cd, gdrain[on], cgg[on], 1 / p["n"])
            vx, cx = _series(table, passives, "x", x, lambda b: b[x], ["vss"])
            j, junction_error = fit_junction(vx, cx)
        params[f"hd_cs_{side}"] = {**p, **t, **g, "cgd": cd, **j}
        lines.append(_line(f"cs_{side}", error, gate_error, junction_error, cd, t, delay_error))

        # lower cascode: both sweeps of its current, its gate charge against vcas - x
        with _device(f"cc_{side}"):
            p, error = _cascode_ekv([sweeps["cc_gate"], sweeps["cc_drain"]], ("vcas", "x", "y"), f"vm_{x}",
                                    CC_TOP_VGS, celsius)
            vgs, cgs = _series(table, passives, "vcas", x, lambda b: b["vcas"] - b[x], ["vcas"])
            g, gate_error = fit_gate(vgs, cgs)
            vy, cgd = _series(table, passives, "y", y, lambda b: b[y], ["vcas"])
            cd = at(vy, cgd, op[y]) / 2
            vgs, cdrain = _series(table, passives, "vcas", x, lambda b: b["vcas"] - b[x], [y])
            _, gdrain = _series(real, real_passives, "vcas", x, lambda b: b["vcas"] - b[x], [y])
            on = (vgs >= CC_ON) & (np.abs(gdrain) > GM_FLOOR * np.max(np.abs(gdrain)))
            t, delay_error = fit_delay(cdrain[on], gdrain[on], cgs[on] + cd, -1)
            vy, cy = _series(table, passives, "y", y, lambda b: b[y], ["vss"])
            saturated = vy <= op[drains[y]] - SATURATION
            j, junction_error = fit_junction(vy[saturated], cy[saturated] / 2)
        params[f"hd_cc_{side}"] = {**p, **t, **g, "cgd": cd, **j}
        lines.append(_line(f"cc_{side}", error, gate_error, junction_error, cd, t, delay_error))

    for side, (gate, y, drain) in UPPER.items():
        with _device(f"cu_{side}"):
            p, error = _cascode_ekv([sweeps["cu_gate"], sweeps["cu_drain"]], ("gu", "y", "d"), f"vm_{y}",
                                    CU_TOP_VGS, celsius)
            vgs, cgs = _series(table, passives, "gup", y, lambda b: b[gate] - b[y], [gate])
            g, gate_error = fit_gate(vgs, cgs)
            vdp, cgd = _series(table, passives, "dp", drain, lambda b: b[drain], [gate])
            cd = at(vdp, cgd, op[drain])
            vgs, cdrain = _series(table, passives, "gup", y, lambda b: b[gate] - b[y], [drain])
            _, gdrain = _series(real, real_passives, "gup", y, lambda b: b[gate] - b[y], [drain])
            on = (vgs >= CU_ON) & (np.abs(gdrain) > GM_FLOOR * np.max(np.abs(gdrain)))
            t, delay_error = fit_delay(cdrain[on], gdrain[on], cgs[on] + cd, -1)
            vdp, cdp = _series(table, passives, "dp", drain, lambda b: b[drain], ["vss"])
            saturated = (vdp >= op[y] + SATURATION) & (vdp <= DRAIN_TOP)
            j, junction_error = fit_junction(vdp[saturated], cdp[saturated])
        params[f"hd_cu_{side}"] = {**p, **t, **g, "cgd": cd, **j}
        lines.append(_line(f"cu_{side}", error, gate_error, junction_error, cd, t, delay_error))

    for name, unit in (("hd_cs_r", "hd_cs_pa"), ("hd_cc_r", "hd_cc_pa")):
        params[name] = scaled(params[unit], REPLICA_SHARE)
    lines.append(f"replica: segment a's devices scaled by {REPLICA_SHARE:g}")
    return params, "\n".join(lines)


@contextmanager
def _device(name):
    try:
        yield
    except FitError as err:
        raise FitError(f"{name}: {err}") from None


def _cascode_ekv(runs, terminals, meter, top_vgs, celsius):
    """A cascode's EKV parameters from its gate and drain sweeps, in forward operation up to
    top_vgs; `terminals` names the gate, source and drain vectors, `meter` the source's meter."""
    vg, vs, vd = (np.concatenate([_vector(run, name) for run in runs]) for name in terminals)
    current = -np.concatenate([_vector(run, meter) for run in runs])
    inside = (vg - vs <= top_vgs) & (vd >= vs)
    return fit_ekv(vg[inside], vs[inside], vd[inside], current[inside], celsius)


def _line(name, current, gate, junction, cgd, delay, delay_error):
    return (f"{name}: current {100 * current:.2f}%, gate charge {100 * gate:.2f}%, junction "
            f"{100 * junction:.2f}%, delay {100 * delay_error:.2f}%, cgd {cgd * 1e15:.1f} fF, "
            f"rg {delay['rg']:.1f} ohm, cp {delay['cp'] * 1e15:.1f} fF")


def scaled(p, share):
    """A device of `share` times the fingers: current and capacitances scale, the gate resistance
    scales inversely, voltages don't."""
    scale = {**{k: share for k in ("beta", "cmin", "cmax", "cgd", "cj", "cp")}, "rg": 1 / share}
    return {k: v * scale.get(k, 1) for k, v in p.items()}


MODELS = ["hd_cs_pa", "hd_cs_pb", "hd_cs_na", "hd_cs_nb", "hd_cc_pa", "hd_cc_pb", "hd_cc_na",
          "hd_cc_nb", "hd_cu_p", "hd_cu_n", "hd_cs_r", "hd_cc_r"]


def model_cards(params, note="fitted by haydrive.fit"):
    lines = [f"* {note}"]
    for name in MODELS:
        values = " ".join(f"{k}={v:.6g}" for k, v in params[name].items())
        lines.append(f".model {name} hd_fet {values}")
    return "\n".join(lines) + "\n"


def null_models():
    """Cards with no current and no capacitance: the model's passives alone."""
    return model_cards({name: {"beta": 0.0} for name in MODELS}, note="devices without current or charge")
