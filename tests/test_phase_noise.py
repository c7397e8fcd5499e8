import math
from pathlib import Path

import numpy as np
import pytest

from sasqlo_meas import phase_noise
from sasqlo_meas.meter import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOM_C = 26.85                    # 300 K


# LEESON
def test_leeson_known_answer():
    # 2FkT/P with F = 2, T = 300 K, P = 1 V^2 / (2 x 500 ohm), times 1 + (2.4 GHz / (2 x 10 x 1 MHz))^2
    estimate = phase_noise.leeson_dbc_hz(1e6, 2.4e9, 10.0, 500.0, 1.0, 2.0, 0.0, ROOM_C)
    assert estimate == pytest.approx(-126.2234, abs=1e-3)


def test_leeson_flicker_corner_and_swing():
    base = phase_noise.leeson_dbc_hz(1e6, 2.4e9, 10.0, 500.0, 1.0, 2.0, 0.0, ROOM_C)
    flicker = phase_noise.leeson_dbc_hz(1e6, 2.4e9, 10.0, 500.0, 1.0, 2.0, 1e6, ROOM_C)
    doubled = phase_noise.leeson_dbc_hz(1e6, 2.4e9, 10.0, 500.0, 2.0, 2.0, 0.0, ROOM_C)
    assert flicker - base == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert base - doubled == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("field, value", [
    ("swing", float("nan")), ("swing", 0.0), ("loaded_q", -10.0), ("resistance", None),
    ("carrier", "2.4e9x"), ("factor", 0.5), ("corner", -1.0), ("offset", float("inf")),
])
def test_leeson_refuses_garbled_inputs(field, value):
    inputs = dict(offset=1e6, carrier=2.4e9, loaded_q=10.0, resistance=500.0, swing=1.0,
                  factor=2.0, corner=0.0, temp_c=ROOM_C)
    inputs[field] = value
    with pytest.raises(MeasurementError):
        phase_noise.leeson_dbc_hz(**inputs)


def test_noise_factor_of_a_device_as_noisy_as_the_tank():
    tank = phase_noise.tank_noise(600.0, ROOM_C)
    assert tank == pytest.approx(4 * 1.380649e-23 * 300.0 / 600.0, rel=1e-9)
    assert phase_noise.noise_factor(tank, 600.0, ROOM_C) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(MeasurementError):
        phase_noise.noise_factor(float("nan"), 600.0, ROOM_C)


# TANK
def test_tank_q_of_a_parallel_rlc():
    tank = phase_noise.tank_q(*phase_noise.read_tank(CASES / "phase_noise_tank_good.txt"))
    assert tank["q"] == pytest.approx(10.0, rel=5e-3)
    assert tank["resistance"] == pytest.approx(600.0, rel=1e-3)
    assert tank["freq"] == pytest.approx(2.3e9, abs=5e6)


def test_tank_q_refuses_a_resonance_at_the_sweep_edge():
    with pytest.raises(MeasurementError):
        phase_noise.tank_q(*phase_noise.read_tank(CASES / "phase_noise_tank_edge.txt"))


def test_tank_q_refuses_a_missing_column():
    with pytest.raises(MeasurementError):
        phase_noise.read_tank(CASES / "phase_noise_spectrum_good.txt")


# SPECTRUM
def test_flicker_corner_of_a_known_spectrum():
    # floor 7e-23 A^2/Hz and 4e-16/f, so the rise meets 1e-22 A^2/Hz at 4 MHz
    freq, density = phase_noise.read_spectrum(CASES / "phase_noise_spectrum_good.txt")
    assert phase_noise.flicker_corner(freq, density, 7e-23, 1e-22) == pytest.approx(4e6, rel=1e-6)
    floor = phase_noise.white_floor(freq, density)
    assert floor == pytest.approx(7e-23, rel=0.05)
    assert phase_noise.flicker_corner(freq, density, floor, 1e-22) == pytest.approx(4e6, rel=0.05)


def test_flicker_corner_is_zero_for_a_flat_spectrum():
    freq = 1e3 * 10 ** (np.arange(61) / 10)
    assert phase_noise.flicker_corner(freq, np.full(61, 7e-23), 7e-23, 1e-22) == 0.0


def test_flicker_corner_refuses_flicker_above_the_limit():
    freq = 1e3 * 10 ** (np.arange(61) / 10)
    with pytest.raises(MeasurementError):
        phase_noise.flicker_corner(freq, 7e-23 + 4e-14 / freq, 7e-23, 1e-22)


def test_white_floor_refuses_a_sloped_band():
    freq = 1e3 * 10 ** (np.arange(61) / 10)
    with pytest.raises(MeasurementError):
        phase_noise.white_floor(freq, 1e-14 / freq)


def test_garbled_spectrum_fails():
    with pytest.raises(MeasurementError):
        phase_noise.read_spectrum(CASES / "phase_noise_spectrum_garbled.txt")


def test_spectrum_with_a_nan_fails():
    freq = 1e3 * 10 ** (np.arange(61) / 10)
    density = np.full(61, 7e-23)
    density[20] = np.nan
    with pytest.raises(MeasurementError):
        phase_noise.white_floor(freq, density)


# DECK PARTS
def test_quiet_inductor_silences_only_the_resistors():
    text = (Path(__file__).parent.parent / "circuits/tank_inductor.sp").read_text()
    quiet = phase_noise.quiet_inductor(text)
    assert quiet.startswith(".subckt tank_inductor_quiet a b ct")
    assert quiet.count("noisy=0") == 2
    assert quiet.rstrip().endswith(".ends tank_inductor_quiet")


@pytest.mark.parametrize("text", ["", ".subckt tank_inductor a b ct\nL1 a b 4n\n.ends\n"])
def test_quiet_inductor_refuses_a_garbled_file(text):
    with pytest.raises(MeasurementError):
        phase_noise.quiet_inductor(text)


def test_failure_pattern_catches_a_fallen_back_operating_point():
    assert phase_noise.FAILURE.search("Note: Transient op started\n")
    assert phase_noise.FAILURE.search("Error: measure  fpk  when(WHEN) : out of interval\n")
    assert not phase_noise.FAILURE.search("Note: Dynamic gmin stepping completed\n")


def test_bench_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert phase_noise.main() == 1
