import numpy as np
import pytest

from sasqlo_meas import model
from sasqlo_meas.meter import MeasurementError

ARRAY = dict(c_var_mid=1.0e-12, c_var_span=0.17e-12, v_var_mid=0.85, v_var_width=0.3,
             c_bank0=75e-15, c_bank1=150e-15)


def test_varactor_fit_recovers_a_known_curve():
    volts = np.array(model.CV_VOLTS)
    curve = 1.0e-12 + 0.17e-12 * np.tanh((volts - 0.55) / 0.3)
    fit = model.fit_varactor(volts, curve)
    assert fit["c_var_mid"] == pytest.approx(1.0e-12, rel=1e-3)
    assert fit["c_var_span"] == pytest.approx(0.17e-12, rel=1e-2)
    assert fit["v_var_mid"] == pytest.approx(0.55, abs=0.011)
    assert fit["v_var_width"] == pytest.approx(0.3, abs=0.011)


def test_array_fit_takes_bank_steps_from_each_code():
    values = {}
    for code in range(4):
        for index, volts in enumerate(model.CV_VOLTS):
            values[f"c_{code}_{index}"] = model.array_capacitance(ARRAY, code, volts)
    fit, table = model.array_fit(values)
    assert table.shape == (4, len(model.CV_VOLTS))
    assert fit["c_bank0"] == pytest.approx(75e-15, rel=1e-6)
    assert fit["c_bank1"] == pytest.approx(150e-15, rel=1e-6)


def test_array_fit_fails_on_a_missing_point():
    values = {f"c_{code}_{index}": 1e-12 for code in range(4) for index in range(len(model.CV_VOLTS))}
    del values["c_2_3"]
    with pytest.raises(KeyError):
        model.array_fit(values)


def test_core_fit_recovers_coupling_core_capacitance_and_span():
    truth = dict(ARRAY, c_var_span=0.8 * ARRAY["c_var_span"], c_fixed=210e-15, coupling_factor=1.08)
    points = [(code, volts, model.model_frequency(truth, code, volts)) for code, volts in model.CORE_POINTS]
    fit = model.core_fit(ARRAY, points)
    assert fit["coupling_factor"] == pytest.approx(1.08, rel=1e-4)
    assert fit["c_fixed"] == pytest.approx(210e-15, rel=1e-3)
    assert fit["span_scale"] == pytest.approx(0.8, abs=1e-6)


def test_model_frequency_follows_the_tank():
    parameters = dict(ARRAY, c_fixed=0.0, coupling_factor=1.0)
    c_tank = model.array_capacitance(ARRAY, 2, 0.6)
    expected = 1 / (2 * np.pi * np.sqrt(model.L_TANK * c_tank))
    assert model.model_frequency(parameters, 2, 0.6) == pytest.approx(expected, rel=1e-12)
    # more bank capacitance, lower frequency
    assert model.model_frequency(parameters, 3, 0.6) < model.model_frequency(parameters, 0, 0.6)


def test_figures_reads_only_whole_lines():
    text = "c_0_0 = 1.5e-12\nnoise c_0_1 = 2\nc_0_2 = abc\nc_0_3 = -3.0e-15 \n"
    assert model.figures(text) == {"c_0_0": 1.5e-12, "c_0_3": -3.0e-15}


def test_core_fit_refuses_points_that_give_no_positive_coupling():
    points = [(code, volts, 2.4e9 * (1 + 0.3 * (code // 2))) for code, volts in model.CORE_POINTS]
    with pytest.raises(MeasurementError):
        model.core_fit(ARRAY, points)
