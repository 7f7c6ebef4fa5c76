"""Tests of haydrive.records on synthetic waveforms.

Powers: the available power of an EMF of amplitude A behind 100 ohms is A^2 / 800; the output power
of an amplitude B across 50 ohms is B^2 / 100. Two tones of amplitude A each, A (sin w1 t + sin w2 t),
have the complex envelope -2jA cos(dw t) about f0; a cubic a1 x + a3 x^3 turns them into tones of
a1 A + 9/4 a3 A^3 and third-order products of 3/4 a3 A^3.
"""
import itertools
from pathlib import Path

import numpy as np
import pytest

from haydrive import model, plots, records

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
OFFSET = 10e6
PERIOD = 1 / (2 * OFFSET)   # envelope period, 50 ns


def uneven_times(stop, per_cycle, seed):
    """Time points from 0 to stop, spaced 0.25 to 1.75 of the mean spacing, at random."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.25, 1.75, int(stop * F0 * per_cycle * 1.1)) / (per_cycle * F0)
    t = np.cumsum(np.r_[0.0, dt])
    return t[t < stop]


def two_tone_waves(amplitudes, output, per_cycle=32, seed=3):
    """(t, EMF, output, step node) of a stepped two-tone run like benches/two_tone.sp's. Each step ends
    at an envelope null, the first after 2.5 envelope periods and the others after 3 more, and the
    level changes over a 0.5 ns edge. output(t, x, envelope) is the amplifier."""
    ends = 25e-9 + PERIOD * (2 + 3 * np.arange(len(amplitudes)))
    t = np.unique(np.r_[uneven_times(ends[-1], per_cycle, seed), ends, ends[:-1] + 0.5e-9])
    corners = np.r_[0.0, np.column_stack([ends[:-1], ends[:-1] + 0.5e-9]).ravel(), ends[-1]]
    levels = np.r_[0, np.repeat(np.arange(len(amplitudes) - 1), 2) + np.tile([0, 1], len(amplitudes) - 1),
                   len(amplitudes) - 1]
    step = np.interp(t, corners, levels)
    a = np.interp(step, np.arange(len(amplitudes)), amplitudes)
    w1, w2 = 2 * np.pi * (F0 - OFFSET), 2 * np.pi * (F0 + OFFSET)
    x = a * (np.sin(w1 * t) + np.sin(w2 * t))
    envelope = -2j * a * np.cos(2 * np.pi * OFFSET * t)
    return t, x, output(t, x, envelope), step


def cubic(t, x, envelope):
    # the square term lands in zones 0 and 2 only, which the fit must keep out of the tones
    return 5.0 * x + 0.8 * x ** 2 - 20.0 * x ** 3


def phase_law(t, x, envelope):
    # gain 3, phase advance 1 rad per V^2 of envelope
    w = 2 * np.pi * F0
    return np.real(3.0 * envelope * np.exp(1j * np.abs(envelope) ** 2) * np.exp(1j * w * t))


def test_two_tone_cubic_gives_known_im3():
    t, x, y, step = two_tone_waves([3e-3, 1e-2, 3e-2], cubic)
    steps = records.two_tone(t, x, y, step)
    rows, _ = records.two_tone_record(steps)
    # total available power 10 log(2 A^2 / 800 / 1 mW)
    assert rows[:, 0] == pytest.approx([-46.4782, -36.0206, -26.4782], abs=1e-3)
    # total output power 10 log(2 (a1 A + 9/4 a3 A^3)^2 / 100 / 1 mW)
    assert rows[:, 1] == pytest.approx([-23.4686, -13.0181, -3.5385], abs=1e-3)
    # IM3 20 log(|3/4 a3 A^3| / |a1 A + 9/4 a3 A^3|), the same on both sides
    assert rows[:, 3] == pytest.approx([-91.372, -70.450, -51.302], abs=2e-3)
    assert rows[:, 4] == pytest.approx([-91.372, -70.450, -51.302], abs=2e-3)
    # a memoryless real law has no AM-PM
    assert rows[:, 5] == pytest.approx([0, 0, 0], abs=1e-6)


def test_two_tone_envelope_phase_follows_the_law():
    t, x, y, step = two_tone_waves([1e-4, 0.1, 0.2], phase_law)
    rows, curves = records.two_tone_record(records.two_tone(t, x, y, step))
    # at the envelope peak |X| = 2A, so the phase is (2A)^2 rad: 0, 2.2918 and 9.1673 deg
    assert rows[:, 5] == pytest.approx([0.0, 2.2918, 9.1673], abs=2e-3)
    # a phase law alone gives equal products on both sides
    assert rows[:, 3] == pytest.approx(rows[:, 4], abs=1e-3)
    # along the envelope the phase is |X|^2, and |X|^2 / 2 A^2 = 2 cos^2 is the input power against
    # the peak's: at the top step, phase = 0.16 rad * 10^((pin - peak) / 10)
    top = np.array([c for c in curves if c[0] == 2])
    pin, phase = top[:, 1].astype(float), top[:, 3].astype(float)
    expected = np.degrees(0.16 * 10 ** ((pin - pin.max()) / 10))
    assert phase == pytest.approx(expected, abs=2e-3)
    assert {"rising", "falling"} == set(top[:, 4])


def test_two_tone_unsettled_step_fails():
    def creeping(t, x, envelope):
        return (1 + 0.01 * t / 1e-7) * x    # gain rising 0.09 dB an envelope period
    t, x, y, step = two_tone_waves([0.01, 0.02], creeping)
    with pytest.raises(records.RecordError, match="unsettled"):
        records.two_tone(t, x, y, step)


def ramp_waves(law_deg, delay=0.0, per_cycle=32, seed=5):
    """A carrier whose available power rises linearly in dB from -40 to -10 dBm in 1 us and falls back
    in 1 us; the output is 10 dB up, its phase law_deg of the input power `delay` earlier."""
    stop = 2e-6
    t = uneven_times(stop, per_cycle, seed)
    power = lambda s: -10 - 30 * np.abs(s - 1e-6) / 1e-6
    w = 2 * np.pi * F0
    vin = np.sqrt(800e-3 * 10 ** (power(t) / 10)) * np.cos(w * t + 0.3)
    vout = np.sqrt(100e-3 * 10 ** ((power(t) + 10) / 10)) * np.cos(w * t + 0.3 + np.radians(law_deg(power(t - delay))))
    return t, vin, vout


def saleh(pin_dbm):
    # 5 deg per 0.1 mW of input
    return 5 * 10 ** (pin_dbm / 10) / 0.1


def test_envelope_memoryless_law_is_the_same_both_ways():
    rows = records.cycles(*ramp_waves(saleh))
    figures, change, direction = records.envelope_record(rows)
    assert figures["top_pin_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figures["top_pout_dbm"] == pytest.approx(0.0, abs=0.01)
    # from -20 dBm output (-30 dBm input) to the top: 5 - 0.05 deg
    assert figures["ampm_rising_deg"] == pytest.approx(4.95, abs=0.01)
    assert figures["ampm_falling_deg"] == pytest.approx(4.95, abs=0.01)
    # a cycle's fit lags its power by about 0.15 cycle of phase change, either way: 0.001 deg a
    # direction at the top
    assert figures["largest_difference_deg"] == pytest.approx(0.0, abs=0.006)
    assert set(direction) == {"rising", "falling"}


def test_envelope_lagging_law_shows_the_difference():
    # 10 ns at 30 dB per us: the phase follows the input power 0.3 dB behind, rising, and 0.3 dB
    # ahead, falling
    rows = records.cycles(*ramp_waves(saleh, delay=10e-9))
    figures, _, _ = records.envelope_record(rows)
    # rising: saleh(-10.3) - saleh(-30.3); falling: saleh(-10) - saleh(-30.3)
    assert figures["ampm_rising_deg"] == pytest.approx(4.6196, abs=0.01)
    assert figures["ampm_falling_deg"] == pytest.approx(4.9533, abs=0.015)
    # largest at -10.3 dBm input: saleh(-10.6) - saleh(-10)
    assert figures["largest_difference_deg"] == pytest.approx(-0.6452, abs=0.02)
    assert figures["difference_at_pin_dbm"] == pytest.approx(-10.3, abs=0.07)


def test_envelope_that_only_rises_fails():
    t, vin, vout = ramp_waves(saleh)
    half = t < 0.9e-6
    with pytest.raises(records.RecordError, match="does not rise and fall"):
        records.envelope_record(records.cycles(t[half], vin[half], vout[half]))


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
    curve, op1db, end = records.phase_change(law_rows())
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
    cards = records.read_cards(CARDS)
    assert cards["hd_cs_pa"]["cgd"] == 2.1e-14
    assert cards["hd_cu_p"] == {"vt0": 0.69, "cgd": 9.1e-14, "cfix": 1e-14}
    text = records.with_values(CARDS, {"hd_cs_pa": {"cfix": 5e-14}, "hd_cu_p": {"cgd": 0.0}})
    again = records.read_cards(text)
    assert again["hd_cs_pa"]["cfix"] == 5e-14 and again["hd_cs_pa"]["cgd"] == 2.1e-14
    assert again["hd_cu_p"] == {"vt0": 0.69, "cgd": 0.0, "cfix": 1e-14}
    with pytest.raises(records.RecordError, match="hd_cc_pa"):
        records.with_values(CARDS, {"hd_cc_pa": {"cgd": 0.0}})


def test_feed_coils_scale_both():
    text = records.feed_coils((ROOT / "cells" / "hd_balun.sp").read_text(), 1.2)
    assert text.count("hd_coil l=3.96n") == 2
    assert "hd_coil l=7.99n" in text
    with pytest.raises(records.RecordError, match="feed coils"):
        records.feed_coils("xlfp dp vddhv hd_coil l=2.95n\n", 1.2)


def test_ideal_short_keeps_the_carrier_reactance():
    # 0.709 pF at 2.44 GHz: -92.0 ohm, so L = 92.0 / (3 w) = 2.0003 nH and C = 1 / (4 w^2 L) = 0.53175 pF
    text = records.trap_short(-91.9992)
    inductance = float(text.split("l1 d t ")[1].split()[0])
    capacitance = float(text.split("c1 t vss ")[1].split()[0])
    assert inductance == pytest.approx(2.0003e-9, rel=1e-4)
    assert capacitance == pytest.approx(0.53175e-12, rel=1e-4)
    with pytest.raises(records.RecordError, match="not capacitive"):
        records.trap_short(10.0)


def test_pwl_pairs_read_units_and_continuation_lines():
    text = "bstep step 0 v = pwl(time, 0,0,\n+ 7.5n,0, 8n,1,\n+ 15.5n,1)\nbpav pav 0 v = pwl(v(step), 0,-44, 1,-3.5)\n"
    pairs = model.pwl_pairs(text, "bstep step 0 v = pwl(time,")
    assert np.ravel(pairs) == pytest.approx([0, 0, 7.5e-9, 0, 8e-9, 1, 15.5e-9, 1])
    assert model.pwl_pairs(text, "bpav pav 0 v = pwl(v(step),") == [(0, -44), (1, -3.5)]


TERMS = ["input", "gate_a", "gate_b", "x_a", "x_b", "y_a", "y_b", "drain", "output"]


def terms(seed):
    rng = np.random.default_rng(seed)
    found = dict(zip(TERMS, rng.normal(0, 1, len(TERMS))))
    found["total"] = sum(found[t] for t in ("input", "gate_a", "x_a", "y_a", "drain", "output"))
    return found


def test_split_adds_up_in_every_stage():
    measured, chain = terms(1), [terms(k) for k in range(2, 9)]
    found = records.split(measured, chain)
    parts = ["error", "cfix", "cgd0", "retuned", "short", "cp0", "cjlin", "rest"]
    for term, _, _ in records.STAGES:
        row = found[term]
        assert sum(row[p] for p in parts) == pytest.approx(measured[term], abs=1e-12)
        assert row["model"] - sum(row[p] for p in parts[1:-1]) == pytest.approx(chain[-1][term], abs=1e-12)
        # the fifth variant (short) less the sixth is the partition
        assert row["cp0"] == pytest.approx(chain[4][term] - chain[5][term])
    # over the stages the parts make the transistors' total
    assert sum(found["total"][p] for p in parts) == pytest.approx(measured["total"], abs=1e-12)
    assert found["total"]["model"] == pytest.approx(chain[0]["total"], abs=1e-12)
    with pytest.raises(records.RecordError, match="6 variants"):
        records.split(measured, chain[:-1])


def test_order_effects_of_additive_mechanisms_do_not_depend_on_the_order():
    alone = {"cfix": 0.4, "cgd0": -0.1, "retuned": 0.25, "short": 0.05}
    values = {frozenset(c): 1.0 - sum(alone[m] for m in c)
              for k in range(5) for c in itertools.combinations(records.FOUR, k)}
    for m, (stated, least, most, average) in records.order_effects(values).items():
        assert (stated, least, most, average) == pytest.approx((alone[m],) * 4)


def test_order_effects_share_an_interaction_equally():
    # gate capacitance and load mistuning remove 0.3 deg more together than apart
    alone = {"cfix": 0.4, "cgd0": -0.1, "retuned": 0.25, "short": 0.05}
    values = {}
    for k in range(5):
        for c in itertools.combinations(records.FOUR, k):
            both = 0.3 if {"cfix", "retuned"} <= set(c) else 0.0
            values[frozenset(c)] = 1.0 - sum(alone[m] for m in c) - both
    effects = records.order_effects(values)
    assert effects["cfix"][1:] == pytest.approx((0.4, 0.7, 0.55))
    assert effects["retuned"][1:] == pytest.approx((0.25, 0.55, 0.4))
    # the stated order switches gate capacitance off first, so load mistuning takes the interaction
    assert effects["cfix"][0] == pytest.approx(0.4) and effects["retuned"][0] == pytest.approx(0.55)
    assert effects["short"][1:] == pytest.approx((0.05, 0.05, 0.05))
    assert sum(e[3] for e in effects.values()) == pytest.approx(values[frozenset()] - values[frozenset(records.FOUR)])
    assert sum(e[0] for e in effects.values()) == pytest.approx(values[frozenset()] - values[frozenset(records.FOUR)])


def test_linear_junction_holds_the_idle_capacitance():
    card = {"cj": 1e-13, "pb": 0.8, "mj": 0.4}
    found = records.linear_junction(2.4, card)
    assert found == pytest.approx({"cj": 1e-13 * 4 ** -0.4, "mj": 0.0})
    assert records.linear_junction(2.4, {"vt0": 0.4}) == {"cj": 0.0, "mj": 0.0}


def test_variants_come_after_what_they_need():
    chain = records.variants(False)
    assert [records.variant_name(v) for v in chain] == [
        "model", "off_cfix", "off_cfix_cgd0", "off_cfix_cgd0_retuned", "off_cfix_cgd0_retuned_short",
        "off_cfix_cgd0_retuned_short_cp0", "off_cfix_cgd0_retuned_short_cp0_cjlin"]
    every = records.variants(True)
    assert len(every) == 18 and len(set(every)) == 18
    for index, parts in enumerate(every):
        if "retuned" in parts:
            assert every.index(parts & {"cfix", "cgd0"}) < index
    assert records.variant_name({"short", "cfix"}) == "off_cfix_short"


def test_drive_at_reads_below_compression():
    rows = law_rows()
    # -20 dBm output is -40 dBm input; +9 dBm output is -11 dBm input
    assert records.drive_at(rows, -20.0) == pytest.approx(-40.0)
    assert records.drive_at(rows, 9.0) == pytest.approx(-11.0)
    with pytest.raises(records.RecordError, match="outside"):
        records.drive_at(rows, 20.0)


def split_records(path, cases):
    lines = ["corner,range,record,name,value"]
    for (corner, rng), seed in cases:
        found = records.split(terms(seed), [terms(seed + k) for k in range(1, 8)])
        for term, row in found.items():
            for column, value in row.items():
                lines.append(f"{corner},{rng},split,{column}_{term}_deg,{value:.6g}")
        lines.append(f"{corner},{rng},model,gain_db,12.0")
    path.write_text("\n".join(lines) + "\n")


def test_split_chart_parts_make_the_total(tmp_path):
    split_records(tmp_path / "records.csv", [(("typ", "hi"), 10), (("slow_cold", "lo"), 20)])
    cases, parts, totals = plots.split_parts(tmp_path / "records.csv")
    assert cases == ["typ hi", "slow_cold lo"]
    assert len(parts) == 13
    for k, total in enumerate(totals):
        assert sum(heights[k] for _, heights in parts) == pytest.approx(total, abs=1e-4)
    plots.RUN["records"] = "T1"
    plots.plot_split(tmp_path / "records.csv", tmp_path)
    assert (tmp_path / "split.png").stat().st_size > 0


def test_records_hold_the_split_and_the_order(tmp_path):
    case = records.Case(tmp_path, "slow_cold", 0, tmp_path / "header.spice", tmp_path / "cells.spice",
                        tmp_path / "hd_core.osdi", None)
    chain = [terms(k) for k in range(2, 9)]
    found = {"transistors": {"read": terms(1), "op1db_dbm": 9.0},
             "retune_off_cfix_cgd0": {"scale": 1.2, "tried": [(1.0, 20.0), (1.2, 0.05)], "drive_dbm": -9.0},
             "trap": -91.9, "shorted_load": 0.2}
    for k, name in enumerate(records.variant_name(v) for v in records.variants(False)):
        found[name] = {"read": chain[k]}
    for parts in records.variants(True):
        found.setdefault(records.variant_name(parts), {"read": terms(30 + len(found))})
    text = records.write_records(tmp_path, [case], {case.name: found}, [], {}, tmp_path / "hd_core.osdi",
                                 "0" * 12, "test", 60.0, case.name)
    assert "unexplained" not in text.lower()
    assert "P = +6.00 dBm output" in text
    # the synthetic terms are far apart, so stages are over the bound
    assert "Misses:" in text and "- slow_cold_lo, x node:" in text
    assert "| gate capacitance |" in text and "Each mechanism's average over the orders" in text
    rows = {(r.split(",")[2], r.split(",")[3]): float(r.split(",")[4])
            for r in (tmp_path / "records.csv").read_text().splitlines()[1:]}
    parts = ["error", "cfix", "cgd0", "retuned", "short", "cp0", "cjlin", "rest"]
    assert sum(rows[("split", f"{p}_total_deg")] for p in parts) == pytest.approx(
        rows[("split", "transistors_total_deg")], abs=1e-4)
    assert ("order", "cfix_average_deg") in rows
