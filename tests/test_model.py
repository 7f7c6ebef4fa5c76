import re
from pathlib import Path

import numpy as np
import pytest

from haydrive import ampm, model


def test_ports_are_reached_directly_and_inner_nets_through_xcore():
    assert model.ref("gpa") == "gpa"
    assert model.ref("yp") == "xcore.yp"


# the driver's operating point at typ, RANGE=lo (segment b's gates off, its x nodes floating)
OP = {"gpa": 0.674, "gna": 0.674, "gpb": 0.0, "gnb": 0.0, "vcas": 1.762, "dp": 3.283, "dn": 3.283,
      "rg": 0.674, "rc": 1.762, "xpa": 0.682, "xpb": 1.251, "xna": 0.682, "xnb": 1.251, "yp": 2.098,
      "yn": 2.098, "gup": 3.283, "gun": 3.283, "xr": 0.674}


def runs(plan, sweep, excited):
    return [bias for name, bias, node in plan if name == sweep and node == excited]


def test_cv_plan_excites_each_gate_at_each_gate_voltage():
    plan = model.cv_plan(OP)
    gate = [(bias["gpa"], excited) for sweep, bias, excited in plan if sweep == "gate"]
    assert len(gate) == 25 * 4
    assert gate[:4] == [(0.0, "gpa"), (0.0, "gpb"), (0.0, "gna"), (0.0, "gnb")]
    assert gate[-1] == (1.2, "gnb")


def test_cv_plan_holds_every_node_not_swept_at_the_operating_point():
    for bias in runs(model.cv_plan(OP), "vcas", "xpb"):
        assert {node: value for node, value in bias.items() if node != "vcas"} == \
            {node: value for node, value in OP.items() if node != "vcas"}


def test_cv_plan_keeps_the_cascodes_idle_gate_voltage_as_their_sources_move():
    plan = model.cv_plan(OP)
    for bias in runs(plan, "x", "xpa"):
        assert bias["vcas"] - bias["xpa"] == pytest.approx(1.762 - 0.682)
        assert bias["xnb"] == bias["xpa"]
    for bias in runs(plan, "y", "yp"):
        assert bias["gup"] - bias["yp"] == pytest.approx(3.283 - 2.098)


def test_cv_plan_moves_the_upper_gates_with_the_drain():
    bias = runs(model.cv_plan(OP), "dp", "dp")[-1]
    assert bias["dp"] == pytest.approx(5.5)
    assert bias["gup"] == pytest.approx(3.283 + 0.3 * (5.5 - 3.283))
    assert runs(model.cv_plan(OP), "dp", "dn")[0]["vcas"] == 1.762


def test_dc_deck_holds_its_terminals_at_the_operating_point():
    deck = model.dc_deck("header.spice", "core.spice", OP)
    assert "alter vx dc = 0.682\n" in deck
    assert "alter vy dc = 2.098\n" in deck
    assert "alter vd dc = 3.283\n" in deck


def test_op_deck_biases_the_driver_as_the_sweep_with_no_drive(tmp_path):
    deck = model.op_deck("header.spice", tmp_path)
    lines = deck.splitlines()
    assert "vrng  rng_s 0 {vdd*range_hi}" in lines
    assert "rload out 0 50" in lines and "rsp   sp inp 50" in lines
    assert lines.count(".control") == 1 and "op" in lines
    assert not any(line.startswith(("tran", "save", "echo")) for line in lines)
    written = next(line for line in lines if line.startswith("write op.raw"))
    assert "v(xdut.gpa)" in written and "v(xdut.xcore.xpa)" in written
    assert len(written.split()) == 2 + len(model.PORTS + model.INNER)


def fake_op(monkeypatch, tmp_path, log):
    monkeypatch.setattr(model, "driver_cells", lambda run, core, edits=None: tmp_path)
    monkeypatch.setattr(model, "ngspice", lambda *args, **options: log)


def test_an_operating_point_found_only_by_the_transient_fallback_fails(monkeypatch, tmp_path):
    fake_op(monkeypatch, tmp_path, "Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(model.ModelError, match="no DC operating point"):
        model.operating_point(tmp_path, "header.spice", "core.spice")


def test_an_operating_point_without_a_node_fails(monkeypatch, tmp_path, writer):
    fake_op(monkeypatch, tmp_path, "Note: Dynamic gmin stepping completed\n")
    vectors = {"time": [0.0], **{f"v(xdut.{model.ref(n)})": [0.5] for n in model.PORTS + model.INNER}}
    del vectors["v(xdut.xcore.gun)"]
    writer(tmp_path / "op.raw", vectors, plotname="Operating Point")
    with pytest.raises(model.ModelError, match=r"v\(xdut.xcore.gun\) is missing"):
        model.operating_point(tmp_path, "header.spice", "core.spice")


def included(path, seen=None):
    """Every file that path reaches through .include, itself first."""
    seen = seen if seen is not None else []
    seen.append(path)
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            target = Path(line.split(None, 1)[1])
            target = target if target.is_absolute() else path.parent / target
            if target not in seen:
                included(target, seen)
    return seen


def extractions(tmp_path, names=("hd_input", "hd_bias", "hd_detect")):
    config = tmp_path / "haydrive.toml"
    entries = []
    for name in names:
        netlist = tmp_path / f"{name}_merged.spice"
        netlist.write_text(f"* {name}, extracted\n.subckt {name} a b\nr1 a b 1\n.ends {name}\n")
        entries.append(f'[[cell]]\nname = "{name}"\nextracted = "{netlist}"\n')
    config.write_text("\n".join(entries))
    return config


def test_driver_cells_define_each_block_once_with_every_drawn_block_extracted(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "CONFIG", extractions(tmp_path))
    core = tmp_path / "core.spice"
    core.write_text(".subckt hd_core a b\nr1 a b 1\n.ends hd_core\n")
    cells = model.driver_cells(tmp_path / "run", [core])
    files = included(cells / "haydrive.sp")
    for name in ("hd_input", "hd_bias", "hd_detect", "hd_core"):
        defined = [f for f in files if re.search(rf"^\.subckt {name} ", f.read_text(), re.M)]
        assert len(defined) == 1, name
        assert defined[0].parent == tmp_path


def test_a_missing_extraction_fails_naming_it(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "CONFIG", extractions(tmp_path))
    (tmp_path / "hd_bias_merged.spice").unlink()
    with pytest.raises(model.ModelError, match="hd_bias_merged.spice: the extracted netlist of hd_bias is missing"):
        model.driver_cells(tmp_path / "run", [])


def test_a_block_with_no_extraction_named_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "CONFIG", extractions(tmp_path, names=("hd_input",)))
    with pytest.raises(model.ModelError, match="no extracted netlist named for hd_bias"):
        model.extracted_blocks()


def test_the_project_names_every_drawn_block_extracted():
    text = model.CONFIG.read_text()
    for name in model.DRAWN:
        assert f'extracted = "build/extracted/{name}_merged.spice"' in text


def rows(phase, first=-40.0):
    """Sweep rows (pin, pout, gain, phase, hd2) of a stage compressing by 1 dB at -3 dBm in,
    the phase given against pout, in 1 dB steps from `first`."""
    pin = np.arange(first, 1.0, 1.0)
    gain = 17.0 - 1.0 / (1 + np.exp(-(pin + 3) / 1.2)) * 2
    pout = pin + gain
    return np.column_stack([pin, pout, gain, phase(pout), np.full_like(pin, -50.0)])


def test_window_error_is_the_largest_gap_at_equal_output_power():
    theirs = rows(lambda pout: 10 + 0.02 * (pout + 20))
    ours = rows(lambda pout: 40 + 0.05 * (pout + 20) - 0.3 * np.exp(-((pout - 2) / 1.5) ** 2))
    _, lo, hi, _ = ampm.ampm_range(theirs)
    grid = np.linspace(lo, hi, 2001)
    gap = (0.03 * (grid + 20) - 0.3 * np.exp(-((grid - 2) / 1.5) ** 2) + 0.3 * np.exp(-(22 / 1.5) ** 2))
    assert model.window_error(ours, theirs) == pytest.approx(np.max(np.abs(gap)), abs=0.02)


def test_window_error_reads_the_model_at_the_transistors_powers():
    law = lambda pout: 0.002 * (pout + 20) ** 2
    theirs, ours = rows(law), rows(law, first=-40.5)
    assert not np.any(np.isin(ours[:, 1], theirs[:, 1]))
    assert model.window_error(ours, theirs) == pytest.approx(0.0, abs=1e-3)


def test_cv_deck_writes_the_charge_and_the_in_phase_current_of_every_run():
    plan = model.cv_plan(OP)[:3]
    deck = model.cv_deck("header.spice", "core.spice", plan, out="c.txt", real="g.txt")
    assert deck.count("wrdata c.txt ") == 3
    assert deck.count("wrdata g.txt ") == 3
    assert "let g_gpa = -real(i(v_gpa))" in deck
    assert "let g_xpa = real(i(v_xpa))" in deck


def test_read_cv_groups_rows_by_sweep_and_excited_node(tmp_path):
    plan = [("gate", {"gpa": 0.0}, "gpa"), ("gate", {"gpa": 0.05}, "gpa")]
    columns = len(model.PORTS + model.INNER) + 1
    rows = []
    for k in range(2):
        values = [2.44e9] + [float(k + i) * 1e-15 for i in range(columns)]
        rows.append(" ".join(f"{v:.6e}" for v in values))
    path = tmp_path / "cv.txt"
    path.write_text("\n".join(rows) + "\n")
    table = model.read_cv(path, plan)
    (first_bias, first), (second_bias, second) = table[("gate", "gpa")]
    assert first_bias == {"gpa": 0.0}
    assert first["gpa"] == pytest.approx(0.0)
    assert second["gna"] == pytest.approx(2e-15)
    assert second["vss"] == pytest.approx(19e-15)


def test_read_cv_fails_on_a_short_row(tmp_path):
    path = tmp_path / "cv.txt"
    path.write_text("2.44e9 1e-15 2e-15\n")
    with pytest.raises(model.ModelError, match="columns"):
        model.read_cv(path, [("gate", {}, "gpa")])


def test_read_cv_fails_when_runs_are_missing(tmp_path):
    columns = len(model.PORTS + model.INNER) + 2
    path = tmp_path / "cv.txt"
    path.write_text(" ".join(["1e-15"] * columns) + "\n")
    with pytest.raises(model.ModelError, match="1 AC runs written, 2 planned"):
        model.read_cv(path, [("gate", {}, "gpa"), ("gate", {}, "gpb")])


def test_range_hi_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ range_hi=0.0\n.param vdd=1.2\n.param range_hi=0.0\n")
    assert model.range_hi(header) == 0.0
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(model.ModelError, match="range_hi"):
        model.range_hi(header)


def gate_table(scale, points=5):
    """A read_cv table of the gate sweep: every gate's own capacitance 100 fF times scale[gate]."""
    return {("gate", gate): [({gate: 0.1 * k}, {gate: 100e-15 * scale.get(gate, 1.0)}) for k in range(points)]
            for gate in model.GATES}


def test_gate_cv_error_is_zero_for_a_model_equal_to_the_transistors():
    assert model.gate_cv_error(gate_table({}), gate_table({})) == pytest.approx(0.0)


def test_gate_cv_error_is_the_worst_gate_in_either_order():
    theirs = gate_table({})
    assert model.gate_cv_error(theirs, gate_table({"gpa": 1.10, "gnb": 0.95})) == pytest.approx(0.10)
    assert model.gate_cv_error(theirs, gate_table({"gpa": 0.95, "gnb": 1.10})) == pytest.approx(0.10)


def test_gate_cv_error_fails_on_a_missing_sweep_or_a_nan():
    theirs = gate_table({})
    short = dict(theirs)
    del short[("gate", "gnb")]
    with pytest.raises(model.ModelError, match="gnb"):
        model.gate_cv_error(theirs, short)
    with pytest.raises(model.ModelError, match="gpa"):
        model.gate_cv_error(theirs, gate_table({"gpa": float("nan")}))
