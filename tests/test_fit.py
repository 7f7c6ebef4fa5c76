import numpy as np
import pytest

from haydrive import fit

DEVICE = {"vt0": 0.45, "n": 1.35, "beta": 0.12, "theta": 0.3, "lambda": 0.05, "sigma": 0.04}


def grid(vg_stop=1.2, vg_step=0.04, vd_stop=1.5, vd_step=0.1):
    vg, vd = np.meshgrid(np.arange(0, vg_stop + 1e-9, vg_step), np.arange(0.25, vd_stop + 1e-9, vd_step))
    return vg.ravel(), vd.ravel()


def test_ekv_parameters_are_recovered_from_their_own_curve():
    vg, vd = grid()
    current = fit.drain_current(vg, 0.0, vd, DEVICE, fit.thermal_voltage(25))
    params, error = fit.fit_ekv(vg, 0.0, vd, current, 25)
    assert error < 1e-4
    for name, value in DEVICE.items():
        assert params[name] == pytest.approx(value, rel=1e-3, abs=1e-5)


def test_ekv_strong_inversion_is_the_square_law():
    # 2 n beta ut^2 ln^2(1 + e^x) -> n beta / 2 (vp - vs)^2 well above threshold
    square = {"vt0": 0.4, "n": 1.5, "beta": 0.01, "theta": 0.0, "lambda": 0.0, "sigma": 0.0}
    current = fit.drain_current(2.0, 0.0, 5.0, square, fit.thermal_voltage(25))
    assert current == pytest.approx(1.5 * 0.01 / 2 * ((2.0 - 0.4) / 1.5) ** 2, rel=1e-3)


def test_ekv_drain_current_vanishes_at_zero_vds():
    assert fit.drain_current(1.0, 0.3, 0.3, DEVICE, 0.0257) == pytest.approx(0.0, abs=1e-15)


def test_a_sweep_too_short_fails():
    vg = np.linspace(0.6, 0.7, 40)
    current = fit.drain_current(vg, 0.0, 1.0, DEVICE, fit.thermal_voltage(25))
    with pytest.raises(fit.FitError, match="too short"):
        fit.fit_ekv(vg, 0.0, np.full_like(vg, 1.0), current, 25)


def test_a_sweep_of_few_points_fails():
    vg = np.linspace(0, 1.2, 12)
    current = fit.drain_current(vg, 0.0, 1.0, DEVICE, fit.thermal_voltage(25))
    with pytest.raises(fit.FitError, match="too few"):
        fit.fit_ekv(vg, 0.0, np.full_like(vg, 1.0), current, 25)


def test_a_sweep_that_stays_in_strong_inversion_fails():
    vg = np.linspace(0.8, 1.2, 40)
    current = fit.drain_current(vg, 0.0, 1.0, DEVICE, fit.thermal_voltage(25))
    with pytest.raises(fit.FitError, match="decades"):
        fit.fit_ekv(vg, 0.0, np.full_like(vg, 1.0), current, 25)


def test_gate_charge_is_recovered():
    gate = {"cmin": 44e-15, "cmax": 82e-15, "vc": 0.5, "vw": 0.18}
    vgs = np.arange(0, 1.21, 0.05)
    params, error = fit.fit_gate(vgs, fit.gate_capacitance(vgs, gate))
    assert error < 1e-6
    for name, value in gate.items():
        assert params[name] == pytest.approx(value, rel=1e-3)


def test_gate_capacitance_at_its_midpoint_is_the_mean():
    gate = {"cmin": 40e-15, "cmax": 80e-15, "vc": 0.5, "vw": 0.1}
    assert fit.gate_capacitance(0.5, gate) == pytest.approx(60e-15)


def test_junction_is_recovered():
    junction = {"cj": 100e-15, "pb": 0.9, "mj": 0.45}
    v = np.arange(0.1, 1.51, 0.1)
    params, error = fit.fit_junction(v, fit.junction_capacitance(v, junction))
    assert error < 1e-6
    for name, value in junction.items():
        assert params[name] == pytest.approx(value, rel=1e-3)


def test_a_short_junction_sweep_fails():
    with pytest.raises(fit.FitError, match="too short"):
        fit.fit_junction([1.0, 1.1, 1.2], [50e-15, 49e-15, 48e-15])


def test_replica_scales_current_and_charge_but_not_voltages():
    p = {**DEVICE, "cmin": 40e-15, "cmax": 80e-15, "vc": 0.5, "vw": 0.1, "cgd": 20e-15,
         "cj": 100e-15, "pb": 0.8, "mj": 0.4}
    small = fit.scaled(p, 0.2)
    assert small["beta"] == pytest.approx(0.024)
    assert small["cgd"] == pytest.approx(4e-15)
    assert small["vt0"] == 0.45 and small["pb"] == 0.8


def test_model_cards_name_every_device():
    p = {**DEVICE, "cmin": 40e-15}
    cards = fit.model_cards({name: p for name in fit.MODELS})
    assert cards.count(".model ") == len(fit.MODELS)
    assert ".model hd_cu_p hd_fet vt0=0.45 n=1.35 beta=0.12" in cards
