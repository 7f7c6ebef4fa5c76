"""The AM-PM split: the model's parts switched off one by one, and the phase budget read at one drive."""
import itertools
import math
import re

import numpy as np

from haydrive import ampm, fit, model
from haydrive.record_base import F0, RecordError

# switched off in this order, each step on top of those before it: the four mechanisms of chapter 4
# of "Identifying Mechanisms of AM-PM Distortion in Large Signal Amplifiers", then the parts of the
# model outside them
PARTS = [("cfix", "gate capacitance"), ("cgd0", "drain-gate feedback"), ("retuned", "load mistuning"),
         ("short", "harmonics"), ("cp0", "channel-charge partition"), ("cjlin", "drain junctions")]
LABELS = dict(PARTS)
FOUR = [name for name, _ in PARTS[:4]]
# branch a of the budget (segment A): its terms, and what the last variant leaves in each
STAGES = [("input", "input stage", "input stage"), ("gate_a", "gate", "gate rest"),
          ("x_a", "x node", "x node"), ("y_a", "y node", "y node"), ("drain", "drain", "drain rest"),
          ("output", "output", "output")]
BRANCH_B = ("gate_b", "x_b", "y_b")
FEED_COIL_NH = 3.3


# sweeps

def phase_change(rows):
    """(curve, op1db, end): the phase change from -20 dBm output up to op1db - 3 dB as (pout, deg)
    rows, and its signed value at op1db - 3 dB (ampm_deg of haydrive.ampm is the largest magnitude)."""
    pout, phase = rows[:, 1], rows[:, 3]
    i, f = ampm.compression_point(rows)
    op1db = pout[i - 1] + f * (pout[i] - pout[i - 1])
    lo, hi = ampm.AMPM_FROM_DBM, op1db - 3.0
    at = lambda x: np.interp(x, pout[:i + 1], phase[:i + 1])
    inside = (pout[:i + 1] > lo) & (pout[:i + 1] < hi)
    curve = np.array([(lo, 0.0)] + [(p, at(p) - at(lo)) for p in pout[:i + 1][inside]] + [(hi, at(hi) - at(lo))])
    return curve, op1db, at(hi) - at(lo)



# model cards

def read_cards(text):
    """{card: {parameter: value}} of every .model card, '+' lines joined."""
    cards = {}
    for line in model.logical_lines(text):
        fields = line.split()
        if fields and fields[0].lower() == ".model":
            try:
                cards[fields[1].lower()] = {k.lower(): float(v) for k, v in (f.split("=") for f in fields[3:])}
            except ValueError:
                raise RecordError(f"unreadable model card: {line[:80]!r}")
    return cards


def with_values(text, values):
    """The cards of `text` with parameters set or added: values = {card: {parameter: value}}."""
    lines, seen = [], set()
    for line in model.logical_lines(text):
        fields = line.split()
        if fields and fields[0].lower() == ".model" and fields[1].lower() in values:
            name = fields[1].lower()
            pairs = dict(f.split("=") for f in fields[3:])
            pairs.update({k: f"{v:.6g}" for k, v in values[name].items()})
            line = " ".join(fields[:3] + [f"{k}={v}" for k, v in pairs.items()])
            seen.add(name)
        lines.append(line)
    missing = sorted(set(values) - seen)
    if missing:
        raise RecordError(f"no model card for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def feed_coils(text, scale):
    """hd_balun.sp with both feed coils scaled."""
    pattern = re.compile(r"^(xlf[pn]\s+\S+\s+\S+\s+hd_coil\s+l=)([0-9.]+)n\b", re.M)
    found = pattern.findall(text)
    if len(found) != 2:
        raise RecordError(f"hd_balun.sp: {len(found)} feed coils found, expected xlfp and xlfn")
    return pattern.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * scale:.6g}n", text)



def linear_junction(vdb, card):
    """cj and mj that hold a card's drain junction at its capacitance at vdb (mj = 0 leaves the
    charge cj v_db, which is linear)."""
    found = {"pb": 0.8, "mj": 0.4, **card}
    return {"cj": float(fit.junction_capacitance(vdb, found)) if found.get("cj", 0.0) > 0 else 0.0, "mj": 0.0}


def variant_name(parts):
    """The folder of the model variant with `parts` switched off, named in the stated order."""
    return "off_" + "_".join(name for name, _ in PARTS if name in parts) if parts else "model"


def drive_at(rows, pout_dbm):
    """The available input power at which a sweep's output reaches pout_dbm, below compression."""
    i, _ = ampm.compression_point(rows)
    pin, pout = rows[:i + 1, 0], rows[:i + 1, 1]
    if not pout[0] <= pout_dbm <= pout[-1]:
        raise RecordError(f"{pout_dbm:.2f} dBm output is outside the sweep's {pout[0]:.2f} to {pout[-1]:.2f} dBm")
    return float(np.interp(pout_dbm, pout, pin))


# traps

def trap_cap():
    return (".subckt hd_trap d vss\n"
            "* 0.709 pF, the trap's carrier reactance, drawn as in benches/trapcap.sp\n"
            "xc d vss cap_cmim w=21.69u l=21.69u\n"
            ".ends hd_trap\n")


def trap_short(reactance):
    """A lossless series lc resonant at exactly 2 f0 with the given reactance at f0."""
    w = 2 * np.pi * F0
    inductance = -reactance / (3 * w)
    if inductance <= 0:
        raise RecordError(f"the trap's reactance at f0 is {reactance:+.2f} ohm: not capacitive")
    capacitance = 1 / (4 * w ** 2 * inductance)
    return (".subckt hd_trap d vss\n"
            f"* lossless, at exactly {2 * F0 / 1e9:g} GHz, {reactance:.2f} ohm at the carrier as the corner's trap\n"
            f"l1 d t {inductance:.6g}\n"
            f"c1 t vss {capacitance:.6g}\n"
            ".ends hd_trap\n")


# split

def variants(order):
    """Every set of parts switched off that a case runs, each after the sets it needs.

    The cumulative chain of PARTS always; with `order`, every subset of the four mechanisms too.
    """
    found = [frozenset(name for name, _ in PARTS[:k]) for k in range(len(PARTS) + 1)]
    if order:
        found += [frozenset(c) for k in range(len(FOUR) + 1) for c in itertools.combinations(FOUR, k)]
    return sorted(dict.fromkeys(found), key=len)


def split(transistors, chain):
    """{term: {column: deg}} of branch a at the reading point, and "total" over its stages.

    transistors and every entry of chain are terms read at that point (terms_at), chain running from
    the model through each variant of PARTS in turn. The columns are the transistors' term, the
    model's, the model's error (transistors less model), what each part removes (its variant's
    predecessor less it) and the rest (the last variant's term), so that in every stage the error,
    the removals and the rest add up to the transistors' term.
    """
    if len(chain) != len(PARTS) + 1:
        raise RecordError(f"the split needs the model and {len(PARTS)} variants, got {len(chain)} sweeps")
    found = {}
    for term, _, _ in STAGES:
        row = {"transistors": transistors[term], "model": chain[0][term],
               "error": transistors[term] - chain[0][term]}
        for (name, _), before, after in zip(PARTS, chain, chain[1:]):
            row[name] = before[term] - after[term]
        row["rest"] = chain[-1][term]
        found[term] = row
    found["total"] = {column: sum(found[term][column] for term, _, _ in STAGES) for column in found["input"]}
    return found


def order_effects(values, stated=tuple(FOUR)):
    """{mechanism: (stated, least, most, average)} of what a mechanism removes, over every order.

    values maps each subset (frozenset) of the mechanisms to the model's phase change with that
    subset switched off. Along an order a mechanism removes the value before it less the value with
    it; the average over every order is its Shapley value, and the four averages add up to the
    model's value less the value with all of them off.
    """
    mechanisms = list(stated)
    taken = {m: {} for m in mechanisms}
    for order in itertools.permutations(mechanisms):
        before = frozenset()
        for m in order:
            taken[m][order] = values[before] - values[before | {m}]
            before = before | {m}
    return {m: (taken[m][tuple(stated)], min(taken[m].values()), max(taken[m].values()),
                sum(taken[m].values()) / math.factorial(len(mechanisms))) for m in mechanisms}
