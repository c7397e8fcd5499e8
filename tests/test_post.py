from pathlib import Path

import numpy as np
import pytest

from sasqlo_meas import MeasurementError, read_waveforms
from sasqlo_meas.post import resonance, span_around


# TUNING SPAN
def test_span_merges_overlapping_bands():
    bands = [(2.30, 2.43), (2.41, 2.52), (2.50, 2.60)]
    assert span_around(bands, 2.44) == (2.30, 2.60)


@pytest.mark.parametrize("order", [1, -1])
def test_span_ignores_band_order(order):
    bands = [(2.38, 2.47), (2.46, 2.55), (2.20, 2.30)][::order]
    assert span_around(bands, 2.44) == (2.38, 2.55)


def test_span_stops_at_a_hole():
    bands = [(2.30, 2.39), (2.41, 2.52)]
    assert span_around(bands, 2.44) == (2.41, 2.52)


def test_span_with_the_centre_in_a_hole_fails_both_edges():
    low, high = span_around([(2.30, 2.42), (2.46, 2.55)], 2.44)
    assert low > 2.40 and high < 2.48
    assert (low, high) == (2.46, 2.42)


# TANK RESONANCE
def write_sweep(path, centre_hz, quality, points=281):
    frequency_hz = np.linspace(1.8e9, 3.2e9, points)
    detuning = frequency_hz / centre_hz - centre_hz / frequency_hz
    impedance = 650.0 / np.abs(1 + 1j * quality * detuning)
    lines = [" frequency  zdiff"] + [f" {f:.8e}  {z:.8e}" for f, z in zip(frequency_hz, impedance)]
    path.write_text("\n".join(lines) + "\n")


def test_resonance_of_a_known_tank(tmp_path):
    sweep = tmp_path / "res.dat"
    write_sweep(sweep, 2.383e9, 10.5)
    peak_hz, quality = resonance(sweep)
    assert peak_hz == pytest.approx(2.383e9, rel=1e-3)
    assert quality == pytest.approx(10.5, rel=0.02)


def test_resonance_at_the_sweep_edge_fails(tmp_path):
    sweep = tmp_path / "res.dat"
    write_sweep(sweep, 3.5e9, 10.5)
    with pytest.raises(MeasurementError):
        resonance(sweep)


def test_resonance_needs_a_frequency_scale(tmp_path):
    sweep = tmp_path / "res.dat"
    sweep.write_text(" time zdiff\n" + "".join(f" {k}e-9 1.0\n" for k in range(1, 20)))
    with pytest.raises(MeasurementError):
        resonance(sweep)


# WAKE-UP
def write_record(path, columns, time):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def seeded_tank(time, start, floor, floor_at, seed=1e-3, grown=0.2, frequency_hz=2.38e9):
    """A tank seeded at start whose envelope falls linearly to floor at floor_at and then grows."""
    falling = seed + (floor - seed) * (time - start) / (floor_at - start)
    rising = floor * np.exp((time - floor_at) / 5e-9)
    envelope = np.where(time < floor_at, falling, np.minimum(rising, grown)) * (time > start)
    return envelope * np.sin(2 * np.pi * frequency_hz * (time - start))


def write_wake(folder, ready_at, grow_from=400e-9, lead=90.0):
    time = np.arange(0.0, 1.25e-6, 10e-12)
    release, core_on = 94.25e-9, 219e-9
    step = lambda at: 0.6 * (1 + np.tanh((time - at) / 100e-12))
    envelope = 0.25 * (1 + np.tanh((time - grow_from) / 30e-9))
    phase = 2 * np.pi * 2.44e9 * time
    ring = seeded_tank(time, core_on, 0.6e-3, core_on + 10e-9)
    i_diff = envelope * np.cos(phase)
    q_diff = envelope * np.cos(phase - np.radians(lead))
    columns = {
        "v(lo_ip)": 0.9 + i_diff / 2, "v(lo_in)": 0.9 - i_diff / 2,
        "v(lo_qp)": 0.9 + q_diff / 2, "v(lo_qn)": 0.9 - q_diff / 2,
        "v(xdut.ip)": 1.2 + ring, "v(xdut.in)": 1.2 + 0 * time,
        "v(xdut.qp)": 1.2 + 0 * time, "v(xdut.qn)": 1.2 + 0.7 * ring,
        "v(pd)": 1.2 - step(release), "v(core_en)": step(core_on),
        "v(ready)": step(ready_at), "v(timeout)": 0 * time,
    }
    write_record(folder / "wake_run.dat", columns, time)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.strip().splitlines())}


@pytest.mark.parametrize("ready_at, expected_us", [(300e-9, 0.33876), (600e-9, 0.50575)])
def test_wake_takes_the_later_of_settling_and_ready(tmp_path, monkeypatch, capsys, ready_at, expected_us):
    from sasqlo_meas.post import wake
    write_wake(tmp_path, ready_at)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wake()
    result = figures(capsys.readouterr().out)
    assert result["wake_us"] == pytest.approx(expected_us, abs=0.005)
    assert result["lead_deg"] == pytest.approx(90.0, abs=0.05)
    assert result["freq_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert result["seed_floor_i_mv"] == pytest.approx(0.6, abs=0.02)
    assert result["seed_floor_q_mv"] == pytest.approx(0.42, abs=0.02)
    assert result["seed_floor_mv"] == pytest.approx(np.sqrt((0.6 ** 2 + 0.42 ** 2) / 2), abs=0.02)


def test_wake_reads_a_reversed_rotation_as_negative_lead(tmp_path, monkeypatch, capsys):
    from sasqlo_meas.post import wake
    write_wake(tmp_path, 450e-9, lead=-90.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wake()
    assert figures(capsys.readouterr().out)["lead_deg"] == pytest.approx(-90.0, abs=0.05)


def test_wake_without_ready_fails(tmp_path, monkeypatch):
    from sasqlo_meas.post import wake
    write_wake(tmp_path, 2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        wake()


# STEADY-STATE RECORDS
def quadrature_columns(time, frequency_hz, lo_amplitude, lead=90.0, tank_amplitude=0.3):
    phase = 2 * np.pi * frequency_hz * time
    i_wave, q_wave = np.cos(phase), np.cos(phase - np.radians(lead))
    return {
        "v(lo_ip)": 0.9 + lo_amplitude * i_wave / 2, "v(lo_in)": 0.9 - lo_amplitude * i_wave / 2,
        "v(lo_qp)": 0.9 + lo_amplitude * q_wave / 2, "v(lo_qn)": 0.9 - lo_amplitude * q_wave / 2,
        "v(xdut.ip)": 1.2 + tank_amplitude * i_wave / 2, "v(xdut.in)": 1.2 - tank_amplitude * i_wave / 2,
        "v(xdut.qp)": 1.2 + tank_amplitude * q_wave / 2, "v(xdut.qn)": 1.2 - tank_amplitude * q_wave / 2,
    }


def test_tune_edges_and_worst_swing(tmp_path, monkeypatch, capsys):
    from sasqlo_meas.post import tune
    time = np.arange(0.0, 20e-9, 5e-12)
    bands = {0: (2.44, 2.67), 1: (2.36, 2.57), 2: (2.28, 2.48), 3: (2.22, 2.40)}
    for band, ends in bands.items():
        for point, frequency_ghz in zip(("0.2", "1.0"), ends):
            swing = 0.45 if (band, point) == (3, "1.0") else 0.55
            write_record(tmp_path / f"tune_b{band}_v{point}.dat",
                         quadrature_columns(time, frequency_ghz * 1e9, swing), time)
            write_sweep(tmp_path / f"res_b{band}_v{point}.dat", frequency_ghz * 0.975e9, 8.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tune()
    result = figures(capsys.readouterr().out)
    assert result["low_edge_ghz"] == pytest.approx(2.22, rel=1e-4)
    assert result["high_edge_ghz"] == pytest.approx(2.67, rel=1e-4)
    assert result["swing_mv"] == pytest.approx(450, rel=1e-3)
    assert result["coverage_b2_pct"] == pytest.approx(100 * 0.20 / 2.38, rel=1e-3)


def test_tune_without_a_record_fails(tmp_path, monkeypatch):
    from sasqlo_meas.post import tune
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        tune()


@pytest.mark.parametrize("lead", [92.0, 88.0])
def test_quad_phase_error_either_side(tmp_path, monkeypatch, capsys, lead):
    from sasqlo_meas.post import quad
    time = np.arange(0.0, 60e-9, 5e-12)
    columns = quadrature_columns(time, 2.44e9, 0.5, lead=lead)
    columns["idd"] = 8.6e-3 + 0 * time
    columns["core_i"] = 2.1e-3 + 0 * time
    columns["core_q"] = 2.2e-3 + 0 * time
    write_record(tmp_path / "quad_run.dat", columns, time)
    write_sweep(tmp_path / "quad_res.dat", 2.383e9, 8.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    quad()
    result = figures(capsys.readouterr().out)
    assert result["phase_error_deg"] == pytest.approx(2.0, abs=0.02)
    assert result["lead_deg"] == pytest.approx(lead, abs=0.02)
    assert result["freq_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert result["idd_ma"] == pytest.approx(8.6, rel=1e-6)
    assert result["tail_running_q_ma"] == pytest.approx(2.2, rel=1e-6)
    assert result["coupling_m"] == pytest.approx(2 * 8.4 * (2.44 - 2.383) / 2.44, rel=0.03)


def test_rotation_reads_each_case(tmp_path, monkeypatch, capsys):
    from sasqlo_meas.post import rotation
    time = np.arange(0.0, 100e-9, 5e-12)
    floors = {"inverted": (0.8e-3, 0.5e-3), "early": (0.3e-3, 0.9e-3), "late": (0.7e-3, 0.7e-3)}
    for case, lead in (("inverted", 90.0), ("early", -90.0), ("late", 90.0)):
        columns = quadrature_columns(time, 2.44e9, 0.5, lead=lead)
        # The Q seed of the late case arrives after the enable, and its floor is read from its arrival.
        q_start = 20.1e-9 if case == "late" else 20e-9
        for name, start, floor in (("i", 20e-9, floors[case][0]), ("q", q_start, floors[case][1])):
            tank = seeded_tank(time, start, floor, start + 15e-9)
            columns[f"v(xdut.{name}p)"], columns[f"v(xdut.{name}n)"] = 1.2 + tank / 2, 1.2 - tank / 2
        write_record(tmp_path / f"rotation_{case}.dat", columns, time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rotation()
    result = figures(capsys.readouterr().out)
    assert result["lead_q_inverted_deg"] == pytest.approx(90.0, abs=0.02)
    assert result["lead_q_early_deg"] == pytest.approx(-90.0, abs=0.02)
    assert result["lead_q_late_deg"] == pytest.approx(90.0, abs=0.02)
    for case, (floor_i, floor_q) in floors.items():
        assert result[f"seed_floor_i_{case}_mv"] == pytest.approx(floor_i * 1e3, abs=0.02)
        assert result[f"seed_floor_q_{case}_mv"] == pytest.approx(floor_q * 1e3, abs=0.02)
        assert result[f"seed_floor_{case}_mv"] == pytest.approx(np.hypot(floor_i, floor_q) / np.sqrt(2) * 1e3, abs=0.03)


# SEED FLOOR
@pytest.mark.parametrize("floor_at", [25e-9, 38e-9])
def test_seed_floor_finds_the_dip_early_or_late(floor_at):
    from sasqlo_meas.post import seed_floor
    time = np.arange(0.0, 80e-9, 5e-12)
    assert seed_floor(time, seeded_tank(time, 20e-9, 0.4e-3, floor_at), 0.0) * 1e3 == pytest.approx(0.4, abs=0.03)


def test_joint_floor_fills_a_beat_null():
    from sasqlo_meas.post import joint_floor
    time = np.arange(0.0, 80e-9, 5e-12)
    # Energy swings between the tanks as cos and sin of a slow beat, so each passes through zero.
    start, rate, beat = 20e-9, 5e-9, 2 * np.pi * 100e6
    total = 1e-3 * np.exp(np.clip(time - start - 10e-9, 0, None) / rate) * (time > start)
    carrier = np.sin(2 * np.pi * 2.38e9 * (time - start))
    tank_i = np.sqrt(2) * total * np.abs(np.cos(beat * (time - start))) * carrier
    tank_q = np.sqrt(2) * total * np.abs(np.sin(beat * (time - start))) * carrier
    assert joint_floor(time, tank_i, tank_q, 0.0) * 1e3 == pytest.approx(1.0, abs=0.03)
    from sasqlo_meas.post import seed_floor
    assert seed_floor(time, tank_i, 0.0) * 1e3 < 0.2


@pytest.mark.parametrize("order", [0, 1])
def test_joint_floor_takes_the_lower_dip_in_either_order(order):
    from sasqlo_meas.post import joint_floor
    time = np.arange(0.0, 80e-9, 5e-12)
    tanks = [seeded_tank(time, 20e-9, 0.3e-3, 30e-9), seeded_tank(time, 20e-9, 0.9e-3, 30e-9)]
    if order:
        tanks.reverse()
    assert joint_floor(time, *tanks, 0.0) * 1e3 == pytest.approx(np.sqrt((0.3 ** 2 + 0.9 ** 2) / 2), abs=0.03)


def test_joint_floor_of_tanks_that_never_grow_fails():
    from sasqlo_meas.post import joint_floor
    time = np.arange(0.0, 80e-9, 5e-12)
    tank = seeded_tank(time, 20e-9, 0.4e-3, 30e-9, grown=5e-3)
    with pytest.raises(MeasurementError):
        joint_floor(time, tank, tank, 0.0)


def test_seed_floor_of_a_tank_that_never_grows_fails():
    from sasqlo_meas.post import seed_floor
    time = np.arange(0.0, 80e-9, 5e-12)
    with pytest.raises(MeasurementError):
        seed_floor(time, seeded_tank(time, 20e-9, 0.4e-3, 30e-9, grown=5e-3), 0.0)


# TERMINAL STRESS
CASES = Path(__file__).parent / "cases"
PAIR_DEVICES = {"xa": ("d1", "g1", "s1", "0"), "xb": ("d2", "g2", "s2", "b2")}


@pytest.mark.parametrize("order", [1, -1])
def test_stress_picks_the_worst_device_and_pair_in_either_order(order):
    from sasqlo_meas.post import largest_terminal_volts
    wave = read_waveforms(CASES / "stress_record.txt")
    devices = dict(list(PAIR_DEVICES.items())[::order])
    # Gate to drain of xb spans -1.7 to +1.3 V, so half its span (1.5 V), its span (3.0 V) and its
    # signed peak (1.3 V) all differ from the answer, and xa's largest is 1.62 V.
    volts, device, terminals, at = largest_terminal_volts(wave, devices)
    assert volts == pytest.approx(1.70, abs=1e-9)
    assert (device, terminals) == ("xb", "vgd")
    assert at == pytest.approx(3e-10)


def test_stress_of_one_device_against_its_bulk_at_ground():
    from sasqlo_meas.post import largest_terminal_volts
    wave = read_waveforms(CASES / "stress_record.txt")
    volts, device, terminals, _ = largest_terminal_volts(wave, {"xa": PAIR_DEVICES["xa"]})
    assert (volts, device, terminals) == (pytest.approx(1.62, abs=1e-9), "xa", "vgb")


def test_stress_with_a_net_missing_from_the_record_fails():
    from sasqlo_meas.post import largest_terminal_volts
    wave = read_waveforms(CASES / "stress_record.txt")
    with pytest.raises(MeasurementError):
        largest_terminal_volts(wave, {**PAIR_DEVICES, "xc": ("d3", "g2", "s2", "0")})


def test_stress_of_a_truncated_record_fails():
    with pytest.raises(MeasurementError):
        read_waveforms(CASES / "stress_truncated.txt")


def test_kit_excess_lines_of_a_finished_transient():
    from sasqlo_meas.post import kit_excess_lines
    assert kit_excess_lines(CASES / "stress_run.log") == (3, 10)


@pytest.mark.parametrize("name", [
    "missing.log",
    "stress_unfinished.log",
    "stress_aborted.log",
    "stress_operating_point.log",
])
def test_kit_excess_lines_without_a_finished_transient_fails(name):
    from sasqlo_meas.post import kit_excess_lines
    with pytest.raises(MeasurementError):
        kit_excess_lines(CASES / name)


def test_stress_deck_writes_every_net_of_the_table():
    from sasqlo_meas.post import STRESS_DEVICES
    deck = (Path(__file__).parents[1] / "benches" / "stress.sp").read_text().replace("\n+", " ")
    written = next(line for line in deck.splitlines() if line.startswith("wrdata")).split()[2:]
    nets = {net for nets in STRESS_DEVICES.values() for net in nets} - {"0"}
    assert {f"v({net})" for net in nets} <= set(written)


def write_stress(folder, growth=0.0, missing_rows=0):
    """A record of every net in the table with both tanks running from 20 ns, and its log.

    The off bank switch of the Q tank sees 1.75 V from source to bulk at 30 ns, more than any tank node."""
    from sasqlo_meas.post import STRESS_DEVICES
    time = np.arange(0.0, 60e-9, 10e-12)
    running = 0.4 * (time > 20e-9) * (1 + growth * (time - 20e-9) / 40e-9)
    carrier = np.cos(2 * np.pi * 2.6e9 * time)
    columns = {f"v({net})": 0.5 + 0 * time for nets in STRESS_DEVICES.values() for net in nets if net != "0"}
    columns["v(vdd)"] = 1.2 + 0 * time
    columns["v(band1)"] = 0.02 + 0 * time
    for name, sign in (("i", 1), ("q", -1)):
        columns[f"v(xdut.{name}p)"] = 1.2 + sign * running * carrier
        columns[f"v(xdut.{name}n)"] = 1.2 - sign * running * carrier
    columns["v(xdut.xcore.xtuneq.sw1_n)"] = 0.5 + 1.25 * np.exp(-((time - 30e-9) / 50e-12) ** 2)
    write_record(folder / "stress_run.dat", columns, time)
    log = (CASES / "stress_run.log").read_text()
    (folder / "run.log").write_text(log.replace("Data Rows : 10", f"Data Rows : {len(time) + missing_rows}"))


def test_stress_figures_of_a_steady_record(tmp_path, monkeypatch, capsys):
    from sasqlo_meas.post import stress
    write_stress(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stress()
    output = capsys.readouterr().out
    lines = output.strip().splitlines()
    assert figures("\n".join(line for line in lines if "=" in line)) == {
        "largest_volts": pytest.approx(1.75, abs=1e-5), "kit_excess_lines": 3}
    assert "xdut.xcore.xtuneq.xmb1, vsb" in output


@pytest.mark.parametrize("growth, missing_rows", [(0.1, 0), (0.0, 25)])
def test_stress_of_a_growing_or_cut_record_fails(tmp_path, monkeypatch, growth, missing_rows):
    from sasqlo_meas.post import stress
    write_stress(tmp_path, growth, missing_rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        stress()


# SUPPLY PUSHING
def place_pushing(folder, low="push_low.txt", high="push_high.txt"):
    for side, name in (("low", low), ("high", high)):
        (folder / f"push_{side}.dat").write_text((CASES / name).read_text())


def test_pushing_is_signed_and_its_magnitude_is_not(tmp_path, monkeypatch, capsys):
    from sasqlo_meas.post import pushing
    place_pushing(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pushing()
    result = figures(capsys.readouterr().out)
    # 2.4400 GHz at 1.14 V and 2.4388 GHz at 1.26 V
    assert result["pushing_mhz_per_v"] == pytest.approx(-10.0, abs=0.3)
    assert result["pushing_magnitude_mhz_per_v"] == pytest.approx(10.0, abs=0.3)
    assert result["vdd_high_v"] == pytest.approx(1.26)


@pytest.mark.parametrize("high", ["push_drifting.txt", "push_stopped.txt", "push_low.txt", "missing.txt"])
def test_pushing_of_a_drifting_stopped_equal_or_missing_record_fails(tmp_path, monkeypatch, high):
    from sasqlo_meas.post import pushing
    if high == "missing.txt":
        place_pushing(tmp_path)
        (tmp_path / "push_high.dat").unlink()
    else:
        place_pushing(tmp_path, high=high)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        pushing()


# TUNING GAIN
def write_gain_record(folder, frequency_ghz, stopped=None, hold=12e-9):
    """One stepped record through every band and vtune point, from frequency_ghz(band, volts).

    The tank of the point named by stopped holds still."""
    step = 10e-12
    times, tanks, tunes, bit0s, bit1s = [], [], [], [], []
    phase, start = 0.0, 0.0
    for band in range(4):
        for point in ("0.3", "0.45", "0.6", "0.75", "0.9"):
            time = start + np.arange(0.0, hold, step)
            omega = 2 * np.pi * frequency_ghz(band, float(point)) * 1e9
            tank = 0.25 * np.sin(phase + omega * (time - start))
            if (band, point) == stopped:
                tank = np.zeros_like(time)
            phase += omega * hold
            times.append(time)
            tanks.append(tank)
            tunes.append(np.full_like(time, float(point)))
            bit0s.append(np.full_like(time, 1.2 * (band % 2)))
            bit1s.append(np.full_like(time, 1.2 * (band // 2)))
            start += hold
    tank = np.concatenate(tanks)
    write_record(folder / "gain_run.dat",
                 {"v(xdut.ip)": 1.2 + tank, "v(xdut.in)": 1.2 - tank, "v(tune_src)": np.concatenate(tunes),
                  "v(band0_src)": np.concatenate(bit0s), "v(band1_src)": np.concatenate(bit1s)},
                 np.concatenate(times))


def test_tuning_gain_ratio_per_band_and_worst(tmp_path, monkeypatch, capsys):
    from sasqlo_meas.post import tuning_gain
    # Band 3 falls by 125, 175, 225 and 275 MHz/V over the four steps, the others by 150 MHz/V.
    def curve(band, volts):
        if band == 3:
            return 2.35 - (100 * (volts - 0.3) + 500 / 3 * (volts - 0.3) ** 2) / 1e3
        return 2.55 - 0.08 * band - 0.15 * (volts - 0.3)
    write_gain_record(tmp_path, curve)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tuning_gain()
    result = figures(capsys.readouterr().out)
    assert result["gain_ratio_b0"] == pytest.approx(1.0, abs=0.01)
    assert result["gain_b3_min_mhz_per_v"] == pytest.approx(125, rel=0.01)
    assert result["gain_b3_max_mhz_per_v"] == pytest.approx(275, rel=0.01)
    assert result["gain_ratio"] == pytest.approx(2.2, rel=0.02)
    assert result["freq_b1_v0p6_ghz"] == pytest.approx(2.425, rel=1e-5)


def test_tuning_gain_of_a_band_that_turns_back_fails(tmp_path, monkeypatch):
    from sasqlo_meas.post import tuning_gain
    write_gain_record(tmp_path, lambda band, volts: 2.4 + 0.1 * (volts - 0.6) ** 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        tuning_gain()


def test_tuning_gain_with_a_stopped_point_fails(tmp_path, monkeypatch):
    from sasqlo_meas.post import tuning_gain
    write_gain_record(tmp_path, lambda band, volts: 2.4 - 0.15 * volts, stopped=(2, "0.75"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        tuning_gain()


def test_tuning_gain_with_points_too_short_to_read_fails(tmp_path, monkeypatch):
    from sasqlo_meas.post import tuning_gain
    write_gain_record(tmp_path, lambda band, volts: 2.4 - 0.15 * volts, hold=6e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        tuning_gain()
