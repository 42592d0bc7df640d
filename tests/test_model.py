import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from model import core

CASES = Path(__file__).resolve().parent / "cases" / "model"


# BANDGAP
@pytest.mark.parametrize("temperature", [300.0, 350.0, 400.0])
def test_extrapolated_bandgap_and_slope_above_knee(temperature):
    assert core.extrapolated_bandgap(temperature) == pytest.approx(1.20595, abs=1e-9)
    assert core.bandgap_slope(temperature) == pytest.approx(-2.7325e-4, rel=1e-9)


def test_bandgap_values():
    assert core.bandgap(350.0) == pytest.approx(1.20595 - 2.7325e-4 * 350, abs=1e-12)
    assert core.bandgap(250.0) == pytest.approx(1.1785 - 9.025e-5 * 250 - 3.05e-7 * 250**2, abs=1e-12)
    assert core.extrapolated_bandgap(250.0) == pytest.approx(1.1785 + 3.05e-7 * 250**2, abs=1e-12)


def test_bandgap_continuous_at_knee():
    below, above = 300.0 - 1e-6, 300.0 + 1e-6
    assert core.bandgap(below) == pytest.approx(core.bandgap(above), abs=1e-9)
    assert core.bandgap_slope(below) == pytest.approx(core.bandgap_slope(above), abs=1e-9)
    assert core.bandgap(300.0) == pytest.approx(1.123975, abs=1e-9)


# BASE-EMITTER VOLTAGE
def linear_gap(temperature):
    return 1.2 - 2.5e-4 * np.asarray(temperature, dtype=float)


def test_classic_expression_with_linear_bandgap(monkeypatch):
    # V_BE = V_G0 (1 - T/Tr) + V_BE(Tr) T/Tr - eta V_T ln(T/Tr) + V_T ln(I/Ir) at NF = 1
    monkeypatch.setattr(core, "ideality", lambda t: np.ones_like(np.asarray(t, dtype=float)))
    t = np.linspace(233.15, 398.15, 12)
    ratio = t / 300.15
    current = 1e-7 * ratio
    thermal = 8.617333262e-5 * t
    classic = 1.2 * (1 - ratio) + 0.70 * ratio - 3.6 * thermal * np.log(ratio) + thermal * np.log(current / 1e-7)
    ours = core.vbe_ideal(t, current, 0.70, 1e-7, 3.6, gap=linear_gap)
    assert np.max(np.abs(ours - classic)) < 1e-12


def test_collector_law_holds_with_ideality():
    # ln I_C - eta ln T - (V_BE/NF(T) - V_G(T) - dV_G)/V_T is ln C at every temperature. The law with NF(T) under
    # V_BE - V_G - dV_G differs by 5.8 mV at -40 C here and spreads that sum by 0.5.
    t = np.linspace(233.15, 398.15, 12)
    current = 1e-7 * (t / 300.15)**1.1
    eta, offset = 1.5, -0.145
    vbe = core.vbe_ideal(t, current, 0.70, 1e-7, eta, offset)
    constant = (np.log(current) - eta * np.log(t)
                - (vbe / (1.018 * (1 + 1.5e-4 * (t - 300.15))) - core.bandgap(t) - offset) / (8.617333262e-5 * t))
    assert np.ptp(constant) < 1e-9


def test_vbe_falls_with_temperature_and_rises_with_current():
    t = np.array([250.0, 300.15, 350.0])
    vbe = core.vbe_ideal(t, 1e-7, 0.70, 1e-7, 3.5)
    assert vbe[1] == pytest.approx(0.70, abs=1e-12)
    assert vbe[0] > vbe[1] > vbe[2]
    slope = (vbe[2] - vbe[0]) / 100
    assert -2.5e-3 < slope < -1.2e-3
    doubled = core.vbe_ideal(350.0, 2e-7, 0.70, 1e-7, 3.5) - vbe[2]
    assert doubled == pytest.approx(core.ideality(350.0) * core.thermal_voltage(350.0) * math.log(2), rel=1e-9)


@pytest.mark.parametrize("eta,offset", [(3.2, 0.0), (4.1, -0.030), (2.0, 0.015)])
def test_known_eta_recovered(eta, offset):
    t = np.linspace(233.15, 398.15, 166)
    current = 2e-7 * t / 300.15
    vbe = core.vbe_ideal(t, current, 0.68, 2e-7, eta, offset)
    fitted_eta, fitted_offset, reference, _ = core.fit_eta(t, vbe, current)
    assert fitted_eta == pytest.approx(eta, abs=1e-6)
    assert fitted_offset == pytest.approx(offset, abs=1e-8)
    assert reference == pytest.approx(0.68, abs=1e-6)


def test_eta_sign():
    t = np.linspace(233.15, 398.15, 166)
    low = core.vbe_ideal(t, 1e-7, 0.7, 1e-7, 2.0)
    high = core.vbe_ideal(t, 1e-7, 0.7, 1e-7, 4.0)
    assert core.fit_eta(t, high, np.full_like(t, 1e-7))[0] > core.fit_eta(t, low, np.full_like(t, 1e-7))[0]


# NOISE AND TC
def test_flat_spectrum_integral():
    frequency = np.logspace(1, 5, 81)
    assert core.integrated_noise(frequency, np.full_like(frequency, 1e-6)) == pytest.approx(
        1e-6 * math.sqrt(1e5 - 10), rel=1e-9)


def test_band_is_cut_from_a_wider_spectrum():
    frequency = np.array([1.0, 10.0, 1e5, 1e6])
    density = np.array([1.0, 2e-7, 2e-7, 1.0])
    assert core.integrated_noise(frequency, density) == pytest.approx(2e-7 * math.sqrt(1e5 - 10), rel=1e-9)


def test_box_tc():
    values = 1.2 + np.array([0.0, 1e-3, -0.5e-3])
    assert core.box_tc_ppm(values) == pytest.approx(1.5e-3 / (1.2 * 165) * 1e6, rel=1e-12)
    assert core.box_tc_ppm(values[::-1]) == core.box_tc_ppm(values)


# BAD INPUTS
def test_missing_sweep():
    with pytest.raises(core.SweepError, match="missing"):
        core.read_table(CASES / "no_such_sweep.txt", 1)


def test_short_sweep():
    with pytest.raises(core.SweepError, match="2 points, expected 166"):
        core.read_table(CASES / "short_sweep.txt", 2, np.arange(-40.0, 125.5, 1.0))


def test_garbled_sweep():
    with pytest.raises(core.SweepError, match="not a number"):
        core.read_table(CASES / "garbled_sweep.txt", 2)


def test_short_noise_spectrum():
    table = core.read_table(CASES / "short_noise.txt", 1)
    with pytest.raises(core.SweepError, match="not 10 to 100000 Hz"):
        core.integrated_noise(table[:, 0], table[:, 1])


# CURVATURE TRANSISTOR
@pytest.mark.parametrize("shift", [-1.5e-3, 2.0e-3])
def test_q4_saturation_current_recovered(core_model, shift):
    t = np.linspace(233.15, 398.15, 34)
    q1 = core_model.q1
    q4 = core.Device(q1.eta, q1.offset, q1.reference_vbe + shift, q1.reference_current, q1.leakage)
    curvature = 4e-6 * (1 - 3e-5 * (t - core.T_NOMINAL))
    b = np.full_like(t, 0.62)
    z = np.array([optimize.brentq(lambda v: q4.vbe(k, i + (0.62 - v) / 8e5, core.Q4_UNITS) - v, 0.3, 0.9)
                  for k, i in zip(t, curvature)])
    fitted, error = core.fit_curvature_device({"temperature": t, "b": b, "z": z}, q1, {"rc": np.full_like(t, 8e5)},
                                              curvature)
    assert fitted.reference_vbe - q1.reference_vbe == pytest.approx(shift, abs=1e-7)
    assert error < 1e-7


# SAVED MODEL
def test_saved_model_solves_alike(core_model, model_file):
    loaded = core.CoreModel.load(model_file)
    for code in (0, 16, 31):
        assert loaded.nodes(310.15, code)["vref"] == pytest.approx(core_model.nodes(310.15, code)["vref"], abs=1e-12)


def test_offset_moves_tap_minus_b(core_model):
    shifted = core_model.with_offset(-2e-4, 300.15)
    nodes = shifted.nodes(300.15, 0)
    assert nodes["b"] - nodes["a"] == pytest.approx(2e-4, abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.pop("devices"), "not a saved model"),
    (lambda text: text["blocks"]["resistors"].pop("r1"), "do not match"),
    (lambda text: text["blocks"]["offset"].append(0.0), "do not match"),
])
def test_garbled_model_fails(tmp_path, model_file, edit, message):
    text = json.loads(model_file.read_text())
    edit(text)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(text))
    with pytest.raises(core.SweepError, match=message):
        core.CoreModel.load(path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(core.SweepError, match="model"):
        core.CoreModel.load(tmp_path / "none.json")


def test_curvature_current_follows_vref(core_model):
    # 4.13 uA at 1.2 V with 4.13 uA / 1.1 V of slope: 2% above the reference VREF gives 2.2% more I4
    t = core.T_NOMINAL
    assert core_model.curvature_current(t) == pytest.approx(4.13e-6, rel=1e-12)
    assert core_model.curvature_current(t, 1.2) == pytest.approx(4.13e-6, rel=1e-12)
    assert core_model.curvature_current(t, 1.224) == pytest.approx(4.13e-6 * (1 + 0.024 / 1.1), rel=1e-12)
    assert core_model.curvature_current(t, 1.176) == pytest.approx(4.13e-6 * (1 - 0.024 / 1.1), rel=1e-12)
