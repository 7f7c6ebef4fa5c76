"""Tests of haydrive.records on synthetic results: records.md, records.csv and the split chart."""
import numpy as np
import pytest

from conftest import budget_terms
from haydrive import model, plots, records, split


def test_pwl_pairs_read_units_and_continuation_lines():
    text = "bstep step 0 v = pwl(time, 0,0,\n+ 7.5n,0, 8n,1,\n+ 15.5n,1)\nbpav pav 0 v = pwl(v(step), 0,-44, 1,-3.5)\n"
    pairs = model.pwl_pairs(text, "bstep step 0 v = pwl(time,")
    assert np.ravel(pairs) == pytest.approx([0, 0, 7.5e-9, 0, 8e-9, 1, 15.5e-9, 1])
    assert model.pwl_pairs(text, "bpav pav 0 v = pwl(v(step),") == [(0, -44), (1, -3.5)]


def split_records(path, cases):
    lines = ["corner,range,record,name,value"]
    for (corner, rng), seed in cases:
        found = split.split(budget_terms(seed), [budget_terms(seed + k) for k in range(1, 8)])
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
    chain = [budget_terms(k) for k in range(2, 9)]
    found = {"transistors": {"read": budget_terms(1), "op1db_dbm": 9.0},
             "retune_off_cfix_cgd0": {"scale": 1.2, "tried": [(1.0, 20.0), (1.2, 0.05)], "drive_dbm": -9.0},
             "trap": -91.9, "shorted_load": 0.2}
    for k, name in enumerate(split.variant_name(v) for v in split.variants(False)):
        found[name] = {"read": chain[k]}
    for parts in split.variants(True):
        found.setdefault(split.variant_name(parts), {"read": budget_terms(30 + len(found))})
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
