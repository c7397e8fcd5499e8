import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sasqlo_meas import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

VDD = 1.2
STEP = 50e-12
RAMP = 100e-12
CLOCK_DELAY = 0.12e-9
OUTPUT_DELAY = 0.4e-9


def level(time, changes, start=0.0):
    """Logic waveform from (moment, high) pairs, each change a ramp of RAMP."""
    points_t, points_v = [0.0], [start * VDD]
    for moment, high in changes:
        points_t += [moment - RAMP / 2, moment + RAMP / 2]
        points_v += [points_v[-1], high * VDD]
    return np.interp(time, points_t, points_v)


def clocked(index):
    return logic.edge_time(index) + CLOCK_DELAY + OUTPUT_DELAY


def wake_waves(core_edge=10, stop=600e-9):
    """An ideal wake-up released 0.5 ns after clk_ref edge 3, bias_en on edge 6 and ready on edge 13."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    clock = []
    for index in range(int(stop / logic.PERIOD) + 1):
        rise = logic.edge_time(index) + CLOCK_DELAY
        clock += [(rise, 1), (rise + logic.PERIOD / 2, 0)]
    clock = [change for change in clock if change[0] < stop - RAMP]
    amp = clocked(core_edge) + 7e-9
    ready = clocked(13)
    waves = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(pd)": level(time, [(logic.edge_time(3) + 0.5e-9, 0)], start=1),
        "v(rst_n)": np.full_like(time, VDD),
        "v(xseq.clk_buf)": level(time, clock),
        "v(xseq.amp_buf)": level(time, [(amp, 1)]),
        "v(bias_en)": level(time, [(clocked(6), 1)]),
        "v(core_en)": level(time, [(clocked(core_edge), 1)]),
        "v(ready)": level(time, [(ready, 1)]),
        "v(timeout)": np.zeros_like(time),
    }
    for bit in range(6):
        high = (7 >> bit) & 1
        waves[f"v(xseq.wake{bit})"] = level(time, [(ready, high)])
    return waves


def judged(waves, stop=600e-9):
    checks = logic.Checks("test")
    run = logic.Run(waves, checks)
    release = logic.edge_time(3) + 0.5e-9
    logic.expect_idle(run, release)
    indices = logic.expect_wake(run, release, stop)
    return indices, checks


# SEQUENCE CHECKS
def test_ideal_wake_passes():
    indices, checks = judged(wake_waves())
    assert indices == (6, 10, 13)
    assert checks.failed == []
    assert checks.count > 10


def test_core_with_bias_fails():
    indices, checks = judged(wake_waves(core_edge=6))
    assert indices[1] == 6
    assert any("core_en" in text for text in checks.failed)


def test_missing_ready_fails():
    waves = wake_waves()
    waves["v(ready)"] = np.zeros_like(waves["time"])
    _, checks = judged(waves)
    assert any("ready rises 0 times" in text for text in checks.failed)


def test_input_near_edge_may_take_either():
    checks = logic.Checks("test")
    run = logic.Run(wake_waves(), checks)
    edge = run.edges[5]
    assert run.first_samples(edge + 1e-9) == {6}
    assert run.first_samples(edge - 0.1e-9) == {5, 6}
    assert run.first_samples(edge + 0.1e-9) == {5, 6}


# BAD INPUT
def test_run_needs_every_vector():
    with pytest.raises(MeasurementError, match="missing"):
        logic.Run.from_file(CASES / "good.txt", 0.0, logic.Checks("test"))


def test_run_missing_file():
    with pytest.raises(MeasurementError):
        logic.Run.from_file(CASES / "missing.txt", 0.0, logic.Checks("test"))


def test_short_run_fails(tmp_path):
    waves = wake_waves(stop=300e-9)
    names = list(waves)
    record = tmp_path / "case.dat"
    rows = np.column_stack([waves[name] for name in names])
    record.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))
    logic.Run.from_file(record, 300e-9, logic.Checks("test"))
    with pytest.raises(MeasurementError, match="ends"):
        logic.Run.from_file(record, 600e-9, logic.Checks("test"))


# RESET TEST
def test_unknown_count_is_read():
    assert logic.unknown_outputs("samples = 63\nunknown_outputs = 2\n", "test") == 2


@pytest.mark.parametrize("text", ["", "samples = 63\n", "samples = 0\nunknown_outputs = 0\n",
                                  "samples = 63\nunknown_outputs = x\n"])
def test_unknown_count_missing(text):
    with pytest.raises(logic.SimulationError):
        logic.unknown_outputs(text, "test")


def test_gate_netlist_missing(tmp_path):
    with pytest.raises(logic.SimulationError, match="missing"):
        logic.gate_sources(tmp_path / "sasqlo_seq.v")
