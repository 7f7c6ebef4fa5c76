import json
from pathlib import Path

import numpy as np
import pytest

from haydrive import fit

# the extracted core's worst fit of each kind over the four corners and both ranges, as the model
# bench handed it to the fit on commit 3d9d042
WORST = json.loads((Path(__file__).parent / "cases" / "fit_worst.json").read_text())["fits"]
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


def drain_response(rg, cp, share, gm, cgg, f0=2.44e9):
    """The drain's charge and in-phase current per volt, one pole rg cgg behind the drive plus the
    partition charge share * cp, as an AC analysis at f0 reads them."""
    w = 2 * np.pi * f0
    y = gm / (1 + 1j * w * rg * cgg) + 1j * w * share * cp
    return y.imag / w, y.real


def test_gate_resistance_and_partition_are_recovered_from_a_driven_source():
    gm = np.linspace(5e-3, 90e-3, 12)             # signs as the C-V deck reads a driven source
    cgg = np.linspace(450e-15, 650e-15, 12)
    c, g = drain_response(35.0, 120e-15, -1, gm, cgg)
    params, error = fit.fit_delay(c, g, cgg, -1)
    assert error < 1e-9
    assert params["rg"] == pytest.approx(35.0, rel=1e-6)
    assert params["cp"] == pytest.approx(120e-15, rel=1e-6)


def test_gate_resistance_is_recovered_from_a_driven_gate():
    gm = -np.linspace(5e-3, 60e-3, 10)            # and a driven gate
    cgg = np.linspace(60e-15, 85e-15, 10)
    c, g = drain_response(4.0, 3e-15, 1 / 1.3, gm, cgg)
    params, _ = fit.fit_delay(c, g, cgg, 1 / 1.3)
    assert params["rg"] == pytest.approx(4.0, rel=1e-6)
    assert params["cp"] == pytest.approx(3e-15, rel=1e-6)


def test_a_drain_response_of_few_points_fails():
    c, g = drain_response(35.0, 120e-15, -1, np.array([0.01, 0.02, 0.03]), np.full(3, 500e-15))
    with pytest.raises(fit.FitError, match="too few"):
        fit.fit_delay(c, g, np.full(3, 500e-15), -1)


def test_a_drain_response_that_leads_its_drive_fails():
    gm = np.linspace(5e-3, 90e-3, 8)
    with pytest.raises(fit.FitError, match="no delay"):
        fit.fit_delay(np.full(8, 50e-15), gm, np.full(8, 500e-15), -1)


def test_replica_scales_current_and_charge_but_not_voltages():
    p = {**DEVICE, "cmin": 40e-15, "cmax": 80e-15, "vc": 0.5, "vw": 0.1, "cgd": 20e-15,
         "cj": 100e-15, "pb": 0.8, "mj": 0.4, "rg": 35.0, "cp": 100e-15}
    small = fit.scaled(p, 0.2)
    assert small["beta"] == pytest.approx(0.024)
    assert small["cgd"] == pytest.approx(4e-15)
    assert small["cp"] == pytest.approx(20e-15)
    assert small["rg"] == pytest.approx(175.0)
    assert small["vt0"] == 0.45 and small["pb"] == 0.8


def test_model_cards_name_every_device():
    p = {**DEVICE, "cmin": 40e-15}
    cards = fit.model_cards({name: p for name in fit.MODELS})
    assert cards.count(".model ") == len(fit.MODELS)
    assert ".model hd_cu_p hd_fet vt0=0.45 n=1.35 beta=0.12" in cards


def capped(function, **limits):
    """function with its iterations capped, so that it stops before it converges."""
    return lambda *args, **options: function(*args, **{**options, **limits})


def test_a_current_fit_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(fit, "least_squares", capped(fit.least_squares, max_nfev=1))
    vg, vd = grid()
    current = fit.drain_current(vg, 0.0, vd, DEVICE, fit.thermal_voltage(25))
    with pytest.raises(fit.FitError, match="drain-current fit did not converge"):
        fit.fit_ekv(vg, 0.0, vd, current, 25)


def test_a_gate_fit_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(fit, "least_squares", capped(fit.least_squares, max_nfev=1))
    vgs = np.arange(0, 1.21, 0.05)
    c = fit.gate_capacitance(vgs, {"cmin": 44e-15, "cmax": 82e-15, "vc": 0.5, "vw": 0.18})
    with pytest.raises(fit.FitError, match="gate-charge fit did not converge"):
        fit.fit_gate(vgs, c)


def test_a_junction_fit_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(fit, "least_squares", capped(fit.least_squares, max_nfev=1))
    v = np.arange(0.1, 1.51, 0.1)
    c = fit.junction_capacitance(v, {"cj": 100e-15, "pb": 0.9, "mj": 0.45})
    with pytest.raises(fit.FitError, match="junction fit did not converge"):
        fit.fit_junction(v, c)


def test_a_delay_fit_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(fit, "nnls", capped(fit.nnls, maxiter=1))
    gm, cgg = np.linspace(5e-3, 90e-3, 12), np.linspace(450e-15, 650e-15, 12)
    c, g = drain_response(35.0, 120e-15, -1, gm, cgg)
    with pytest.raises(fit.FitError, match="delay fit did not converge"):
        fit.fit_delay(c, g, cgg, -1)


def test_a_sweep_with_a_nan_fails():
    v = np.arange(0.1, 1.51, 0.1)
    c = fit.junction_capacitance(v, {"cj": 100e-15, "pb": 0.9, "mj": 0.45})
    c[3] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_junction(v, c)


def test_a_current_the_law_cant_follow_is_over_its_bound():
    vg, vd = grid()
    current = fit.drain_current(vg, 0.0, vd, DEVICE, fit.thermal_voltage(25)) * (1 + 0.15 * np.sin(12 * vg))
    with pytest.raises(fit.FitError, match="drain-current error is .* over its bound"):
        fit.fit_ekv(vg, 0.0, vd, current, 25)


def test_a_gate_capacitance_with_a_peak_is_over_its_bound():
    vgs = np.arange(0, 1.21, 0.05)
    c = 40e-15 + 40e-15 * np.exp(-((vgs - 0.6) / 0.1) ** 2)
    with pytest.raises(fit.FitError, match="gate-charge error is .* over its bound"):
        fit.fit_gate(vgs, c)


def test_a_junction_that_rises_with_its_voltage_is_over_its_bound():
    v = np.arange(0.1, 1.51, 0.1)
    with pytest.raises(fit.FitError, match="junction error is .* over its bound"):
        fit.fit_junction(v, 100e-15 * (1 + 0.3 * v))


def test_a_delay_that_alternates_is_over_its_bound():
    gm, cgg = np.linspace(5e-3, 90e-3, 12), np.linspace(450e-15, 650e-15, 12)
    c, g = drain_response(35.0, 120e-15, -1, gm, cgg)
    with pytest.raises(fit.FitError, match="delay error is .* over its bound"):
        fit.fit_delay(c * (1 + 0.4 * (-1) ** np.arange(12)), g, cgg, -1)



@pytest.mark.parametrize("worst", WORST, ids=lambda w: f"{w['fit']}-{w['device']}-{w['case']}")
def test_the_extracted_cores_worst_fits_are_within_their_bounds(worst):
    _, error = getattr(fit, worst["fit"])(*worst["args"])
    assert error == pytest.approx(worst["error"], abs=2e-4)


def test_the_bounds_stand_over_the_worst_fits_with_room():
    bounds = {"fit_ekv": fit.CURRENT_BOUND, "fit_gate": fit.GATE_BOUND, "fit_junction": fit.JUNCTION_BOUND,
              "fit_delay": fit.DELAY_BOUND}
    assert {w["fit"] for w in WORST} == set(bounds)
    for worst in WORST:
        assert worst["error"] < bounds[worst["fit"]] / 1.25
