import pytest

from haydrive import model


def test_ports_are_reached_directly_and_inner_nets_through_xcore():
    assert model.ref("gpa") == "gpa"
    assert model.ref("yp") == "xcore.yp"


def test_idle_bias_puts_the_drains_just_under_vddhv():
    bias = model.idle_bias(3.0)
    assert bias["dp"] == pytest.approx(2.97)
    assert bias["gun"] == pytest.approx(2.97)
    assert bias["xpa"] == 0.88


def test_cv_plan_excites_each_gate_at_each_gate_voltage():
    plan = model.cv_plan(3.3)
    gate = [(bias["gpa"], excited) for sweep, bias, excited in plan if sweep == "gate"]
    assert len(gate) == 25 * 4
    assert gate[:4] == [(0.0, "gpa"), (0.0, "gpb"), (0.0, "gna"), (0.0, "gnb")]
    assert gate[-1] == (1.2, "gnb")


def test_cv_plan_moves_the_upper_gates_with_the_drain():
    plan = model.cv_plan(3.0)
    bias = [b for sweep, b, excited in plan if sweep == "dp" and excited == "dp"][-1]
    assert bias["dp"] == pytest.approx(5.5)
    assert bias["gup"] == pytest.approx(2.97 + 0.3 * (5.5 - 2.97))


def test_cv_deck_writes_the_charge_and_the_in_phase_current_of_every_run():
    plan = model.cv_plan(3.3)[:3]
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
