"""Tests of haydrive.split: the sweep's signed AM-PM, the model cards and coils, and the split."""
import itertools
from pathlib import Path

import numpy as np
import pytest

from conftest import budget_terms
from haydrive import split

ROOT = Path(__file__).resolve().parents[1]


# Sweep rows (pin, pout, gain, phase, hd2): gain 20 dB below an input knee of -10 dBm, above it the
# gain falls by ((pin + 10)/3)^2 dB; phase 37 deg - 5 deg * Pin / (0.1 mW).
LAW_PINS = [-43, -40, -34, -28, -22, -16, -13, -11, -10, -8.5, -7, -5.5]


def law_rows():
    rows = []
    for pin in LAW_PINS:
        compression = ((pin + 10) / 3) ** 2 if pin > -10 else 0.0
        pout = pin + 20 - compression
        rows.append((pin, pout, pout - pin, 37 - 5 * 10 ** ((pin + 10) / 10), -40.0))
    return np.array(rows)


def test_phase_change_is_signed():
    curve, op1db, end = split.phase_change(law_rows())
    # 1 dB compression at -7 dBm input, +12 dBm output; the end is +9 dBm output (-11 dBm input) and
    # the start -20 dBm output (-40 dBm input): 5 (10^-3 - 10^-0.1) deg
    assert op1db == pytest.approx(12.0, abs=1e-9)
    assert end == pytest.approx(-3.96664, abs=1e-5)
    assert curve[0] == pytest.approx([-20.0, 0.0])
    assert curve[-1] == pytest.approx([9.0, -3.96664], abs=1e-5)


CARDS = """* fitted by haydrive.fit
.model hd_cs_pa hd_fet vt0=0.44 cmin=3e-14 cmax=6e-14 vc=0.56 vw=0.28 cgd=2.1e-14
.model hd_cu_p hd_fet vt0=0.69
+ cgd=9.1e-14 cfix=1e-14
"""


def test_cards_read_and_set():
    cards = split.read_cards(CARDS)
    assert cards["hd_cs_pa"]["cgd"] == 2.1e-14
    assert cards["hd_cu_p"] == {"vt0": 0.69, "cgd": 9.1e-14, "cfix": 1e-14}
    text = split.with_values(CARDS, {"hd_cs_pa": {"cfix": 5e-14}, "hd_cu_p": {"cgd": 0.0}})
    again = split.read_cards(text)
    assert again["hd_cs_pa"]["cfix"] == 5e-14 and again["hd_cs_pa"]["cgd"] == 2.1e-14
    assert again["hd_cu_p"] == {"vt0": 0.69, "cgd": 0.0, "cfix": 1e-14}
    with pytest.raises(split.RecordError, match="hd_cc_pa"):
        split.with_values(CARDS, {"hd_cc_pa": {"cgd": 0.0}})


def test_feed_coils_scale_both():
    text = split.feed_coils((ROOT / "cells" / "hd_balun.sp").read_text(), 1.2)
    assert text.count("hd_coil l=3.96n") == 2
    assert "hd_coil l=7.99n" in text
    with pytest.raises(split.RecordError, match="feed coils"):
        split.feed_coils("xlfp dp vddhv hd_coil l=2.95n\n", 1.2)


def test_ideal_short_keeps_the_carrier_reactance():
    # 0.709 pF at 2.44 GHz: -92.0 ohm, so L = 92.0 / (3 w) = 2.0003 nH and C = 1 / (4 w^2 L) = 0.53175 pF
    text = split.trap_short(-91.9992)
    inductance = float(text.split("l1 d t ")[1].split()[0])
    capacitance = float(text.split("c1 t vss ")[1].split()[0])
    assert inductance == pytest.approx(2.0003e-9, rel=1e-4)
    assert capacitance == pytest.approx(0.53175e-12, rel=1e-4)
    with pytest.raises(split.RecordError, match="not capacitive"):
        split.trap_short(10.0)


def test_split_adds_up_in_every_stage():
    measured, chain = budget_terms(1), [budget_terms(k) for k in range(2, 9)]
    found = split.split(measured, chain)
    parts = ["error", "cfix", "cgd0", "retuned", "short", "cp0", "cjlin", "rest"]
    for term, _, _ in split.STAGES:
        row = found[term]
        assert sum(row[p] for p in parts) == pytest.approx(measured[term], abs=1e-12)
        assert row["model"] - sum(row[p] for p in parts[1:-1]) == pytest.approx(chain[-1][term], abs=1e-12)
        # the fifth variant (short) less the sixth is the partition
        assert row["cp0"] == pytest.approx(chain[4][term] - chain[5][term])
    # over the stages the parts make the transistors' total
    assert sum(found["total"][p] for p in parts) == pytest.approx(measured["total"], abs=1e-12)
    assert found["total"]["model"] == pytest.approx(chain[0]["total"], abs=1e-12)
    with pytest.raises(split.RecordError, match="6 variants"):
        split.split(measured, chain[:-1])


def test_order_effects_of_additive_mechanisms_do_not_depend_on_the_order():
    alone = {"cfix": 0.4, "cgd0": -0.1, "retuned": 0.25, "short": 0.05}
    values = {frozenset(c): 1.0 - sum(alone[m] for m in c)
              for k in range(5) for c in itertools.combinations(split.FOUR, k)}
    for m, (stated, least, most, average) in split.order_effects(values).items():
        assert (stated, least, most, average) == pytest.approx((alone[m],) * 4)


def test_order_effects_share_an_interaction_equally():
    # gate capacitance and load mistuning remove 0.3 deg more together than apart
    alone = {"cfix": 0.4, "cgd0": -0.1, "retuned": 0.25, "short": 0.05}
    values = {}
    for k in range(5):
        for c in itertools.combinations(split.FOUR, k):
            both = 0.3 if {"cfix", "retuned"} <= set(c) else 0.0
            values[frozenset(c)] = 1.0 - sum(alone[m] for m in c) - both
    effects = split.order_effects(values)
    assert effects["cfix"][1:] == pytest.approx((0.4, 0.7, 0.55))
    assert effects["retuned"][1:] == pytest.approx((0.25, 0.55, 0.4))
    # the stated order switches gate capacitance off first, so load mistuning takes the interaction
    assert effects["cfix"][0] == pytest.approx(0.4) and effects["retuned"][0] == pytest.approx(0.55)
    assert effects["short"][1:] == pytest.approx((0.05, 0.05, 0.05))
    assert sum(e[3] for e in effects.values()) == pytest.approx(values[frozenset()] - values[frozenset(split.FOUR)])
    assert sum(e[0] for e in effects.values()) == pytest.approx(values[frozenset()] - values[frozenset(split.FOUR)])


def test_linear_junction_holds_the_idle_capacitance():
    card = {"cj": 1e-13, "pb": 0.8, "mj": 0.4}
    found = split.linear_junction(2.4, card)
    assert found == pytest.approx({"cj": 1e-13 * 4 ** -0.4, "mj": 0.0})
    assert split.linear_junction(2.4, {"vt0": 0.4}) == {"cj": 0.0, "mj": 0.0}


def test_variants_come_after_what_they_need():
    chain = split.variants(False)
    assert [split.variant_name(v) for v in chain] == [
        "model", "off_cfix", "off_cfix_cgd0", "off_cfix_cgd0_retuned", "off_cfix_cgd0_retuned_short",
        "off_cfix_cgd0_retuned_short_cp0", "off_cfix_cgd0_retuned_short_cp0_cjlin"]
    every = split.variants(True)
    assert len(every) == 18 and len(set(every)) == 18
    for index, parts in enumerate(every):
        if "retuned" in parts:
            assert every.index(parts & {"cfix", "cgd0"}) < index
    assert split.variant_name({"short", "cfix"}) == "off_cfix_short"


def test_drive_at_reads_below_compression():
    rows = law_rows()
    # -20 dBm output is -40 dBm input; +9 dBm output is -11 dBm input
    assert split.drive_at(rows, -20.0) == pytest.approx(-40.0)
    assert split.drive_at(rows, 9.0) == pytest.approx(-11.0)
    with pytest.raises(split.RecordError, match="outside"):
        split.drive_at(rows, 20.0)
