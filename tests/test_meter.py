from pathlib import Path

import numpy as np
import pytest

from sasqlo_meas import (
    MeasurementError,
    amplitude,
    crossings,
    envelope,
    frequency,
    lead_deg,
    read_waveforms,
    settle_time,
    worst,
)
from sasqlo_meas.post import main as post_main

CASES = Path(__file__).parent / "cases"
TONE = 2.44e9


def tone(phase_deg=0.0, cycles=20, step=2e-12, frequency_hz=TONE):
    t = np.arange(0.0, cycles / frequency_hz, step)
    return t, np.sin(2 * np.pi * frequency_hz * t + np.radians(phase_deg))


# FILE READING
def test_reads_wrdata_file():
    waves = read_waveforms(CASES / "good.txt")
    assert list(waves) == ["time", "v(lo_ip)", "v(lo_qp)"]
    assert len(waves["time"]) == 10
    assert waves["time"][1] == pytest.approx(50e-12)
    assert waves["v(lo_ip)"][2] == pytest.approx(0.899786842)
    assert waves["v(lo_qp)"][0] == pytest.approx(0.3)


@pytest.mark.parametrize("name", [
    "missing.txt",
    "empty.txt",
    "header_only.txt",
    "short.txt",
    "truncated.txt",
    "garbled.txt",
    "nan_value.txt",
    "time_backwards.txt",
    "two_scales.txt",
])
def test_bad_file_fails(name):
    with pytest.raises(MeasurementError):
        read_waveforms(CASES / name)


# CROSSINGS AND FREQUENCY
def test_crossing_times_and_edges():
    t, v = tone(phase_deg=-30.0, cycles=3)
    period = 1 / TONE
    rise = (np.arange(3) + 1 / 12) * period
    assert crossings(t, v, "rise") == pytest.approx(rise, abs=0.05e-12)
    assert crossings(t, v, "fall") == pytest.approx(rise + period / 2, abs=0.05e-12)


def test_crossing_about_given_level():
    t, v = tone(cycles=2)
    period = 1 / TONE
    rise = crossings(t, v, "rise", level=0.5)
    assert rise[0] == pytest.approx(period / 12, abs=0.05e-12)


def test_frequency_of_known_tone():
    t, v = tone(phase_deg=37.0)
    assert frequency(t, v) == pytest.approx(TONE, rel=1e-5)


def test_frequency_needs_full_cycles():
    t, v = tone(cycles=2.5)
    with pytest.raises(MeasurementError):
        frequency(t, v)


# PHASE
def test_lead_of_quadrature_pair():
    t, i_phase = tone(phase_deg=90.0)
    _, q_phase = tone()
    assert lead_deg(t, i_phase, q_phase) == pytest.approx(90.0, abs=0.05)
    assert lead_deg(t, q_phase, i_phase) == pytest.approx(-90.0, abs=0.05)


def test_lead_of_small_angles():
    t, a = tone(phase_deg=12.0)
    _, b = tone(phase_deg=-3.0)
    assert lead_deg(t, a, b) == pytest.approx(15.0, abs=0.05)
    assert lead_deg(t, b, a) == pytest.approx(-15.0, abs=0.05)


def test_lead_of_inverted_pair_is_positive_half_turn():
    t, a = tone()
    assert lead_deg(t, a, -a) == pytest.approx(180.0, abs=0.05)


def test_offset_does_not_read_as_phase():
    t, i_phase = tone(phase_deg=90.0)
    _, q_phase = tone()
    assert lead_deg(t, i_phase + 0.3, q_phase) == pytest.approx(90.0, abs=0.05)
    assert lead_deg(t, i_phase, q_phase - 0.3) == pytest.approx(90.0, abs=0.05)

    # Clipping puts the midpoint below the offset centre, and rising edges alone read 8.6 degrees off.
    clipped = np.minimum(i_phase + 0.3, 1.0)
    assert lead_deg(t, clipped, q_phase) == pytest.approx(90.0, abs=0.05)
    period = 1 / TONE
    rise_only = 360 * (crossings(t, q_phase, "rise")[0] - crossings(t, clipped, "rise")[0]) / period
    assert abs(rise_only - 90.0) > 5.0


def test_lead_rejects_different_frequencies():
    t, a = tone()
    _, b = tone(frequency_hz=2.0e9, cycles=20 * 2.0 / 2.44)
    with pytest.raises(MeasurementError):
        lead_deg(t, a, b)


def test_lead_needs_crossings():
    t, a = tone(cycles=1.5)
    _, b = tone(phase_deg=-90.0, cycles=1.5)
    with pytest.raises(MeasurementError):
        lead_deg(t, a, b)


# AMPLITUDE AND ENVELOPE
def test_differential_amplitude():
    t, v = tone()
    assert amplitude(t, 0.6 + 0.25 * v, 0.6 - 0.25 * v) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_amplitude_takes_larger_part_in_either_order(first, second):
    t, v = tone()
    scale = np.where(t < t[-1] / 2, first, second)
    assert amplitude(t, 0.6 + 0.5 * scale * v, 0.6 - 0.5 * scale * v) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(0.2, 0.6), (0.6, 0.2)])
def test_envelope_follows_ramp(start, stop):
    t, v = tone()
    ramp = start + (stop - start) * t / t[-1]
    times, values = envelope(t, ramp * v)
    assert len(times) >= 18
    assert np.all(np.diff(times) > 0)
    expected = start + (stop - start) * times / t[-1]
    assert values == pytest.approx(expected, abs=0.02)


def test_envelope_needs_a_cycle():
    t, v = tone(cycles=0.8)
    with pytest.raises(MeasurementError):
        envelope(t, v)


# SETTLING
@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_settle_time_of_exponential(sign):
    t = np.arange(0.0, 1.25e-6, 1e-9)
    delay, tau = 200e-9, 50e-9
    env = np.where(t < delay, 0.0 if sign < 0 else 1.0, 0.5 * (1 + sign * np.exp(-(t - delay) / tau)))
    expected = delay + tau * np.log(10)
    assert settle_time(t, env, (1.1e-6, 1.2e-6), 0.1) == pytest.approx(expected, abs=0.5e-9)


def test_settle_time_needs_window_in_record():
    t = np.arange(0.0, 1.15e-6, 1e-9)
    with pytest.raises(MeasurementError):
        settle_time(t, np.ones_like(t), (1.1e-6, 1.2e-6), 0.1)


def test_settle_time_fails_when_never_settled():
    t = np.arange(0.0, 1.25e-6, 1e-9)
    env = 0.5 + 0.2 * np.sin(2 * np.pi * t / 40e-9)
    with pytest.raises(MeasurementError):
        settle_time(t, env, (1.1e-6, 1.2e-6), 0.1)


# WORST CASE
@pytest.mark.parametrize("values", [[1.5, 3.0, 2.0], [3.0, 2.0, 1.5]])
def test_worst_in_either_order(values):
    assert worst(values, "max") == 3.0
    assert worst(values, "min") == 1.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("nan"), 1.0]])
def test_worst_rejects_empty_or_nan(values):
    with pytest.raises(MeasurementError):
        worst(values, "max")


def test_worst_rejects_unknown_sense():
    with pytest.raises(ValueError):
        worst([1.0], "mean")


# POST-PROCESSING ENTRY
def test_post_rejects_unknown_bench():
    with pytest.raises(SystemExit):
        post_main(["no_such_bench"])
