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


# NARROWBAND FM
def test_fm_known_answer():
    # 172 MHz/V on 39 nV/rtHz at 1 MHz: (1.72e8 x 39e-9)^2 / (2 x 1e12)
    level = phase_noise.fm_dbc_hz(1.72e8, (39e-9) ** 2, 1e6)
    assert level == pytest.approx(-106.478, abs=1e-3)
    assert phase_noise.fm_dbc_hz(-1.72e8, (39e-9) ** 2, 1e6) == pytest.approx(level, abs=1e-12)
    assert phase_noise.fm_dbc_hz(1.72e8, (39e-9) ** 2, 2e6) == pytest.approx(level - 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("pushing, density", [
    (0.0, 1e-15), (float("nan"), 1e-15), ("fast", 1e-15), (1e8, -1e-15), (1e8, 0.0), (1e8, float("inf")),
])
def test_fm_refuses_garbled_inputs(pushing, density):
    with pytest.raises(MeasurementError):
        phase_noise.fm_dbc_hz(pushing, density, 1e6)


def test_power_sum():
    assert phase_noise.power_sum_dbc([-110.0, -110.0]) == pytest.approx(-110 + 10 * math.log10(2), abs=1e-9)
    assert phase_noise.power_sum_dbc([-109.0, -140.0]) == pytest.approx(-109.0, abs=0.01)
    for levels in ([], [-110.0, float("nan")], [-110.0, float("-inf")]):
        with pytest.raises(MeasurementError):
            phase_noise.power_sum_dbc(levels)


LINE = phase_noise.Push("line", "line", ("vb_core",), 5e-3, "vb_core_load")
CURRENT = phase_noise.Push("current", "current", ("xcore.taili",), 20e-6, "core_current_i", ("vb_core",))


def test_pushing_per_volt_and_per_ampere():
    assert phase_noise.pushing(LINE, 2.4e9, 2.4e9 + 1.75e6) == pytest.approx(3.5e8, rel=1e-6)
    assert phase_noise.pushing(CURRENT, 2.4e9, 2.4e9 - 325e3) == pytest.approx(-1.625e10, rel=1e-6)


@pytest.mark.parametrize("pushed", [2.4e9, 2.4e9 + 100.0, float("nan"), -2.4e9, None])
def test_pushing_refuses_a_step_that_cannot_be_read(pushed):
    with pytest.raises(MeasurementError):
        phase_noise.pushing(LINE, 2.4e9, pushed)


def test_every_term_names_its_parts_once():
    names = [push.name for push in phase_noise.all_pushes()]
    assert len(names) == len(set(names))
    assert set(phase_noise.FM_TERMS) >= {"vb_core", "tail", "vtune"}
    for push in phase_noise.all_pushes():
        assert push.kind in ("line", "current") and push.step > 0


# PROBE SPECTRUM
def test_density_at_a_sweep_point_and_between():
    # 1e-16 + 1e-10/f V^2/Hz, so 2e-16 at 1 MHz
    freq, density = phase_noise.read_spectrum(CASES / "phase_noise_probe_good.txt", "onoise_spectrum")
    assert phase_noise.density_at(freq, density, 1e6) == pytest.approx(2e-16, rel=1e-6)
    assert phase_noise.density_at(freq, density, 1.1e6) == pytest.approx(1e-16 + 1e-10 / 1.1e6, rel=5e-3)


def test_density_at_refuses_an_offset_outside_the_sweep():
    freq, density = phase_noise.read_spectrum(CASES / "phase_noise_probe_good.txt", "onoise_spectrum")
    with pytest.raises(MeasurementError):
        phase_noise.density_at(freq, density, 20e6)


def test_probe_reader_refuses_another_column():
    with pytest.raises(MeasurementError):
        phase_noise.read_spectrum(CASES / "phase_noise_spectrum_good.txt", "onoise_spectrum")


# RUNNING RECORDS
def write_record(path, growth):
    time = np.arange(0, 40e-9, 5e-12)
    swing = 0.2 * np.exp(growth * time)
    wave = swing * np.sin(2 * np.pi * 2.4e9 * time)
    rows = ["time v(ip) v(in)"] + [f"{t:.12e} {1.2 + w / 2:.12e} {1.2 - w / 2:.12e}"
                                   for t, w in zip(time, wave)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_running_record_gives_swing_and_frequency(tmp_path):
    running = phase_noise.read_running(write_record(tmp_path / "push_base.dat", 0.0))
    assert running["swing"] == pytest.approx(0.2, rel=1e-3)
    assert running["freq"] == pytest.approx(2.4e9, rel=1e-6)


def test_running_record_refuses_a_growing_swing(tmp_path):
    with pytest.raises(MeasurementError):
        phase_noise.read_running(write_record(tmp_path / "push_base.dat", 5e7))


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


NETLIST = """Xbias bias_en vb_core vb_buf vb_det vb_ptat vdd 0 bias_gen
Xcore ip in qp qn vtune band0 band1 vb_core core_en vdd 0 qvco_core
Rtune tune_src vtune 1k
"""


def test_split_lines_steps_each_line_at_the_core_pin():
    text = phase_noise.split_lines(NETLIST, [LINE, CURRENT])
    assert "Xbias bias_en vb_core vb_buf" in text
    assert "Xcore ip in qp qn vtune band0 band1 vb_core_load core_en vdd 0 qvco_core" in text
    assert "Vpush_line vb_core_load vb_core dc {push_line}" in text
    assert "Ipush_current_0 0 xcore.taili dc {push_current}" in text
    assert "Chold_vb_core vb_core_load 0 {hold_vb_core}" in text


@pytest.mark.parametrize("netlist, pushes", [
    (NETLIST.replace("qvco_core\n", "other\n"), [LINE]),
    (NETLIST, [phase_noise.Push("gone", "line", ("vbvar",), 5e-3, "vbvar_load")]),
    (NETLIST, [phase_noise.Push("odd", "charge", ("vb_core",), 5e-3, "vb_core_load")]),
    (NETLIST, [CURRENT]),
])
def test_split_lines_refuses_what_it_cannot_place(netlist, pushes):
    with pytest.raises(MeasurementError):
        phase_noise.split_lines(netlist, pushes)


def test_decks_run_every_push_and_return_each_setting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    pushes = phase_noise.all_pushes()
    pushing = phase_noise.pushing_deck(pushes)
    noise = phase_noise.noise_deck(pushes)
    for push in pushes:
        assert f"alterparam push_{push.name}={push.step:g}" in pushing
        assert f"alterparam push_{push.name}=0" in pushing
        assert f"wrdata push_{push.name}.dat" in pushing
        assert f"noise v({push.probe}) Iac" in noise
        assert f"wrdata noise_{push.name}.dat" in noise
    assert "wrdata push_base.dat" in pushing
    assert noise.count("alterparam hold_vb_core=1") == noise.count("alterparam hold_vb_core=0") > 0


def test_failure_pattern_catches_a_fallen_back_operating_point():
    assert phase_noise.FAILURE.search("Note: Transient op started\n")
    assert phase_noise.FAILURE.search("Error: measure  fpk  when(WHEN) : out of interval\n")
    assert not phase_noise.FAILURE.search("Note: Dynamic gmin stepping completed\n")


def test_bench_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert phase_noise.main() == 1
