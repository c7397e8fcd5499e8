import os
import re
import sys
from pathlib import Path

import numpy as np

from .meter import (MeasurementError, amplitude, crossings, envelope, frequency, lead_deg, read_waveforms,
                    settle_time, worst)

BANDS = range(4)
TUNE_POINTS = ("0.2", "1.0")
CENTRE_GHZ = 2.44
STEADY_WINDOW = 40e-9
SETTLE_WINDOW = (1.1e-6, 1.2e-6)
SETTLE_TOLERANCE = 0.1
DRIFT_WINDOW = 20e-9
GROWN_MV = 10.0
ARRIVED_MV = 0.2
ROTATION_ENABLE = 20e-9
STRESS_SPAN = 5e-9
STRESS_GAP = 10e-9
STRESS_SETTLED = 0.005  # relative change of the tank amplitude over STRESS_GAP
STRESS_RUNNING_V = 0.2
GAIN_POINTS = ("0.3", "0.45", "0.6", "0.75", "0.9")
GAIN_RECORD = 8e-9
GAIN_SETTLED_DRIFT = 2e-4  # a 0.5 MHz residual is about 1% of a 0.15 V step's change
PUSHING_SIDES = ("low", "high")
RUNNING_V = 0.1  # tank amplitude, peak differential
SETTLED_DRIFT = 5e-5  # relative change of the frequency between the halves of a record

# DEVICES UNDER STRESS
# Drain, gate, source and bulk nets of each device, named as on the schematic. Node 0 is vss.
STRESS_DEVICES = {
    "xdut.xcore.xcorei.xmsw_p": ("xdut.ip", "xdut.in", "xdut.xcore.spi", "0"),
    "xdut.xcore.xcorei.xmsw_n": ("xdut.in", "xdut.ip", "xdut.xcore.sni", "0"),
    "xdut.xcore.xcorei.xmtail_p": ("xdut.xcore.taili", "xdut.xcore.xcorei.gate_p", "xdut.xcore.xcorei.foot", "0"),
    "xdut.xcore.xcorei.xmtail_n": ("xdut.xcore.taili", "xdut.xcore.xcorei.gate_n", "xdut.xcore.xcorei.foot", "0"),
    "xdut.xcore.xcorei.xmfoot": ("xdut.xcore.xcorei.foot", "core_en", "0", "0"),
    "xdut.xcore.xcouplei.xmcp_p": ("xdut.xcore.spi", "xdut.qp", "xdut.xcore.taili", "0"),
    "xdut.xcore.xcouplei.xmcp_n": ("xdut.xcore.sni", "xdut.qn", "xdut.xcore.taili", "0"),

    "xdut.xcore.xcoreq.xmsw_p": ("xdut.qp", "xdut.qn", "xdut.xcore.spq", "0"),
    "xdut.xcore.xcoreq.xmsw_n": ("xdut.qn", "xdut.qp", "xdut.xcore.snq", "0"),
    "xdut.xcore.xcoreq.xmtail_p": ("xdut.xcore.tailq", "xdut.xcore.xcoreq.gate_p", "xdut.xcore.xcoreq.foot", "0"),
    "xdut.xcore.xcoreq.xmtail_n": ("xdut.xcore.tailq", "xdut.xcore.xcoreq.gate_n", "xdut.xcore.xcoreq.foot", "0"),
    "xdut.xcore.xcoreq.xmfoot": ("xdut.xcore.xcoreq.foot", "core_en", "0", "0"),
    "xdut.xcore.xcoupleq.xmcp_p": ("xdut.xcore.spq", "xdut.in", "xdut.xcore.tailq", "0"),
    "xdut.xcore.xcoupleq.xmcp_n": ("xdut.xcore.snq", "xdut.ip", "xdut.xcore.tailq", "0"),

    "xdut.xcore.xtunei.xmvar0_p": ("vtune", "xdut.xcore.xtunei.gvar0_p", "vtune", "vtune"),
    "xdut.xcore.xtunei.xmvar0_n": ("vtune", "xdut.xcore.xtunei.gvar0_n", "vtune", "vtune"),
    "xdut.xcore.xtunei.xmvar1_p": ("vtune", "xdut.xcore.xtunei.gvar1_p", "vtune", "vtune"),
    "xdut.xcore.xtunei.xmvar1_n": ("vtune", "xdut.xcore.xtunei.gvar1_n", "vtune", "vtune"),
    "xdut.xcore.xtunei.xmvar2_p": ("vtune", "xdut.xcore.xtunei.gvar2_p", "vtune", "vtune"),
    "xdut.xcore.xtunei.xmvar2_n": ("vtune", "xdut.xcore.xtunei.gvar2_n", "vtune", "vtune"),
    "xdut.xcore.xtunei.xmpush_p": ("0", "xdut.ip", "0", "0"),
    "xdut.xcore.xtunei.xmpush_n": ("0", "xdut.in", "0", "0"),
    "xdut.xcore.xtunei.xmb0": ("xdut.xcore.xtunei.sw0_p", "band0", "xdut.xcore.xtunei.sw0_n", "0"),
    "xdut.xcore.xtunei.xmb1": ("xdut.xcore.xtunei.sw1_p", "band1", "xdut.xcore.xtunei.sw1_n", "0"),
    "xdut.xcore.xtunei.xminv0_p": ("xdut.xcore.xtunei.band0_b", "band0", "xdut.vb_core", "vdd"),
    "xdut.xcore.xtunei.xminv0_n": ("xdut.xcore.xtunei.band0_b", "band0", "0", "0"),
    "xdut.xcore.xtunei.xminv1_p": ("xdut.xcore.xtunei.band1_b", "band1", "xdut.vb_core", "vdd"),
    "xdut.xcore.xtunei.xminv1_n": ("xdut.xcore.xtunei.band1_b", "band1", "0", "0"),

    "xdut.xcore.xtuneq.xmvar0_p": ("vtune", "xdut.xcore.xtuneq.gvar0_p", "vtune", "vtune"),
    "xdut.xcore.xtuneq.xmvar0_n": ("vtune", "xdut.xcore.xtuneq.gvar0_n", "vtune", "vtune"),
    "xdut.xcore.xtuneq.xmvar1_p": ("vtune", "xdut.xcore.xtuneq.gvar1_p", "vtune", "vtune"),
    "xdut.xcore.xtuneq.xmvar1_n": ("vtune", "xdut.xcore.xtuneq.gvar1_n", "vtune", "vtune"),
    "xdut.xcore.xtuneq.xmvar2_p": ("vtune", "xdut.xcore.xtuneq.gvar2_p", "vtune", "vtune"),
    "xdut.xcore.xtuneq.xmvar2_n": ("vtune", "xdut.xcore.xtuneq.gvar2_n", "vtune", "vtune"),
    "xdut.xcore.xtuneq.xmpush_p": ("0", "xdut.qp", "0", "0"),
    "xdut.xcore.xtuneq.xmpush_n": ("0", "xdut.qn", "0", "0"),
    "xdut.xcore.xtuneq.xmb0": ("xdut.xcore.xtuneq.sw0_p", "band0", "xdut.xcore.xtuneq.sw0_n", "0"),
    "xdut.xcore.xtuneq.xmb1": ("xdut.xcore.xtuneq.sw1_p", "band1", "xdut.xcore.xtuneq.sw1_n", "0"),
    "xdut.xcore.xtuneq.xminv0_p": ("xdut.xcore.xtuneq.band0_b", "band0", "xdut.vb_core", "vdd"),
    "xdut.xcore.xtuneq.xminv0_n": ("xdut.xcore.xtuneq.band0_b", "band0", "0", "0"),
    "xdut.xcore.xtuneq.xminv1_p": ("xdut.xcore.xtuneq.band1_b", "band1", "xdut.vb_core", "vdd"),
    "xdut.xcore.xtuneq.xminv1_n": ("xdut.xcore.xtuneq.band1_b", "band1", "0", "0"),

    "xdut.xbuf_i.xmin_p": ("lo_in", "xdut.xbuf_i.gate_p", "xdut.xbuf_i.common", "0"),
    "xdut.xbuf_i.xmin_n": ("lo_ip", "xdut.xbuf_i.gate_n", "xdut.xbuf_i.common", "0"),
    "xdut.xbuf_i.xmtail": ("xdut.xbuf_i.common", "xdut.vb_buf", "0", "0"),
    "xdut.xbuf_q.xmin_p": ("lo_qn", "xdut.xbuf_q.gate_p", "xdut.xbuf_q.common", "0"),
    "xdut.xbuf_q.xmin_n": ("lo_qp", "xdut.xbuf_q.gate_n", "xdut.xbuf_q.common", "0"),
    "xdut.xbuf_q.xmtail": ("xdut.xbuf_q.common", "xdut.vb_buf", "0", "0"),

    "xdut.xclamp.xmclamp_ip": ("vdd", "xdut.xclamp.gate", "xdut.ip", "vdd"),
    "xdut.xclamp.xmclamp_in": ("vdd", "xdut.xclamp.gate", "xdut.in", "vdd"),
    "xdut.xclamp.xmclamp_qp": ("vdd", "xdut.xclamp.gate", "xdut.qp", "vdd"),
    "xdut.xclamp.xmclamp_qn": ("vdd", "xdut.xclamp.gate", "xdut.qn", "vdd"),
}

# Terminal pairs as the kit rates them, by position in the drain, gate, source, bulk order
TERMINAL_PAIRS = {"vgs": (1, 2), "vgd": (1, 0), "vgb": (1, 3), "vds": (0, 2), "vdb": (0, 3), "vsb": (2, 3)}

# NGSPICE LOG
TRANSIENT_START = "Operating point simulation skipped by 'uic'"
TRANSIENT_ROWS = re.compile(r"^No\. of Data Rows : (\d+)")
TRANSIENT_ABORTED = re.compile(r"simulation\(s\) aborted|Timestep too small", re.IGNORECASE)
KIT_EXCESS = re.compile(r"PSP103VA: \w+=\S+ has exceeded \w+_max=")


def emit(name, value):
    print(f"{name} = {value:.6g}")


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def pair(wave, positive, negative):
    return wave[f"v({positive})"], wave[f"v({negative})"]


def resonance(path):
    """Peak of the tank's differential impedance, and its loaded Q from the half-power width."""
    sweep = read_waveforms(path, scale="frequency")
    frequency_hz, impedance = sweep["frequency"], sweep["zdiff"]
    peak = int(np.argmax(impedance))
    if peak in (0, len(impedance) - 1):
        raise MeasurementError(f"{path.name}: the impedance peaks at the edge of the sweep")
    left, centre, right = np.log(impedance[peak - 1:peak + 2])
    offset = 0.5 * (left - right) / (left - 2 * centre + right)
    step = frequency_hz[peak + 1] - frequency_hz[peak]
    peak_hz = frequency_hz[peak] + offset * step

    # half-power points by interpolation on each side
    half = impedance[peak] / np.sqrt(2)
    below = np.nonzero(impedance[:peak] < half)[0]
    above = np.nonzero(impedance[peak:] < half)[0]
    if not len(below) or not len(above):
        raise MeasurementError(f"{path.name}: the sweep does not hold the half-power points")
    low_index, high_index = below[-1], peak + above[0]
    low_hz = np.interp(half, impedance[low_index:low_index + 2], frequency_hz[low_index:low_index + 2])
    high_hz = np.interp(half, impedance[high_index - 1:high_index + 1][::-1], frequency_hz[high_index - 1:high_index + 1][::-1])
    return peak_hz, peak_hz / (high_hz - low_hz)


def span_around(intervals, centre):
    """Edges of the continuous span, merged from overlapping intervals, that holds the centre.

    Where no interval holds the centre, the edges of the gap around it are given instead, low above high,
    so that both tuning rows fail."""
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= centre <= high:
            return low, high
    below = [high for low, high in merged if high < centre]
    above = [low for low, high in merged if low > centre]
    return (min(above) if above else centre), (max(below) if below else centre)


def tune():
    folder = run_folder()
    intervals, swings = [], []
    for band in BANDS:
        ends = []
        for point in TUNE_POINTS:
            wave = read_waveforms(folder / f"tune_b{band}_v{point}.dat")
            time = wave["time"]
            tank_p, tank_n = pair(wave, "xdut.ip", "xdut.in")
            lo_i = pair(wave, "lo_ip", "lo_in")
            lo_q = pair(wave, "lo_qp", "lo_qn")
            frequency_ghz = frequency(time, tank_p - tank_n) / 1e9
            resonance_hz, _ = resonance(folder / f"res_b{band}_v{point}.dat")
            tag = f"b{band}_v{point.replace('.', 'p')}"
            emit(f"freq_{tag}_ghz", frequency_ghz)
            emit(f"res_{tag}_ghz", resonance_hz / 1e9)
            emit(f"lead_{tag}_deg", lead_deg(time, lo_i[0] - lo_i[1], lo_q[0] - lo_q[1]))
            for name, (positive, negative) in (("i", lo_i), ("q", lo_q)):
                swing = amplitude(time, positive, negative) * 1e3
                emit(f"swing_{name}_{tag}_mv", swing)
                swings.append(swing)
            ends.append(frequency_ghz)
        intervals.append((min(ends), max(ends)))
        emit(f"coverage_b{band}_pct", 100 * (max(ends) - min(ends)) / np.mean(ends))
    low, high = span_around(intervals, CENTRE_GHZ)
    emit("low_edge_ghz", low)
    emit("high_edge_ghz", high)
    emit("swing_mv", worst(swings, "min"))


def quad():
    folder = run_folder()
    resonance_hz, loaded_q = resonance(folder / "quad_res.dat")
    wave = read_waveforms(folder / "quad_run.dat")
    time = wave["time"]
    window = time >= time[-1] - STEADY_WINDOW
    steady = time[window]
    lo_ip, lo_in = (signal[window] for signal in pair(wave, "lo_ip", "lo_in"))
    lo_qp, lo_qn = (signal[window] for signal in pair(wave, "lo_qp", "lo_qn"))
    tank_i = np.subtract(*pair(wave, "xdut.ip", "xdut.in"))[window]
    tank_q = np.subtract(*pair(wave, "xdut.qp", "xdut.qn"))[window]

    oscillation_hz = frequency(steady, tank_i)
    lead = lead_deg(steady, lo_ip - lo_in, lo_qp - lo_qn)
    emit("freq_ghz", oscillation_hz / 1e9)
    emit("res_ghz", resonance_hz / 1e9)
    emit("loaded_q", loaded_q)
    emit("coupling_m", 2 * loaded_q * abs(oscillation_hz - resonance_hz) / oscillation_hz)
    emit("lead_deg", lead)
    emit("tank_lead_deg", lead_deg(steady, tank_i, tank_q))
    emit("phase_error_deg", abs(lead - 90))
    emit("swing_i_mv", amplitude(steady, lo_ip, lo_in) * 1e3)
    emit("swing_q_mv", amplitude(steady, lo_qp, lo_qn) * 1e3)
    emit("idd_ma", mean_over(steady, wave["idd"][window]) * 1e3)
    for core in ("i", "q"):
        current = wave[f"core_{core}"]
        emit(f"tail_running_{core}_ma", mean_over(steady, current[window]) * 1e3)


def rotation():
    folder = run_folder()
    for case in ("inverted", "early", "late"):
        wave = read_waveforms(folder / f"rotation_{case}.dat")
        time = wave["time"]
        window = time >= time[-1] - STEADY_WINDOW
        lo_i = np.subtract(*pair(wave, "lo_ip", "lo_in"))
        lo_q = np.subtract(*pair(wave, "lo_qp", "lo_qn"))
        emit(f"lead_q_{case}_deg", lead_deg(time[window], lo_i[window], lo_q[window]))
        tanks = {name: np.subtract(*pair(wave, f"xdut.{name}p", f"xdut.{name}n")) for name in ("i", "q")}
        for name, tank in tanks.items():
            emit(f"seed_floor_{name}_{case}_mv", seed_floor(time, tank, ROTATION_ENABLE) * 1e3)
        emit(f"seed_floor_{case}_mv", joint_floor(time, tanks["i"], tanks["q"], ROTATION_ENABLE) * 1e3)


def first_reaching(time, tank, start, millivolts):
    """First time after start that the tank difference reaches millivolts."""
    reached = np.nonzero((time >= start) & (np.abs(tank) >= millivolts * 1e-3))[0]
    if not len(reached):
        raise MeasurementError(f"the tank never reaches {millivolts} mV")
    return time[reached[0]]


def seed_floor(time, tank, start):
    """Lowest envelope of a seeded tank from the seed's arrival after start to its growth past GROWN_MV.

    The seed has arrived once the tank difference first reaches ARRIVED_MV. A seed that rings down
    before the tail conducts leaves a low floor, so start-up then grows from a residue rather than
    from the seed."""
    arrived = first_reaching(time, tank, start, ARRIVED_MV)
    grown = first_reaching(time, tank, start, GROWN_MV)
    window = (time >= arrived) & (time <= grown)
    _, values = envelope(time[window], tank[window], level=0.0)
    return float(values.min())


def joint_floor(time, tank_i, tank_q, start):
    """Lowest RMS of the two tank envelopes from the first seed's arrival after start to its growth past GROWN_MV.

    The coupling moves energy between the tanks while the two rotations beat, so each tank's own
    envelope can pass through a null although the pair keeps the seed's energy."""
    arrived = min(first_reaching(time, tank_i, start, ARRIVED_MV), first_reaching(time, tank_q, start, ARRIVED_MV))
    after = time >= arrived
    grid = time[after]
    envelopes = [np.interp(grid, *envelope(grid, tank[after], level=0.0)) for tank in (tank_i, tank_q)]
    joint = np.sqrt((envelopes[0] ** 2 + envelopes[1] ** 2) / 2)
    grown = np.nonzero(joint >= GROWN_MV * 1e-3)[0]
    if not len(grown):
        raise MeasurementError(f"the tanks never grow past {GROWN_MV} mV")
    return float(joint[:grown[0] + 1].min())


def wake():
    wave = read_waveforms(run_folder() / "wake_run.dat")
    time = wave["time"]
    release = single_edge(time, wave["v(pd)"], "fall", "pd release")
    core_on = single_edge(time, wave["v(core_en)"], "rise", "core_en")
    if np.max(wave["v(timeout)"]) > 0.5 * np.max(wave["v(core_en)"]):
        raise MeasurementError("the sequencer timed out")
    ready = single_edge(time, wave["v(ready)"], "rise", "ready")

    lo_i = np.subtract(*pair(wave, "lo_ip", "lo_in"))
    lo_q = np.subtract(*pair(wave, "lo_qp", "lo_qn"))
    settled = []
    for name, signal in (("i", lo_i), ("q", lo_q)):
        envelope_time, envelope_value = envelope(time, signal)
        settled.append(settle_time(envelope_time, envelope_value, SETTLE_WINDOW, SETTLE_TOLERANCE))
        emit(f"settle_{name}_ns", (settled[-1] - release) * 1e9)

    tanks = {name: np.subtract(*pair(wave, f"xdut.{name}p", f"xdut.{name}n")) for name in ("i", "q")}
    for name, tank in tanks.items():
        emit(f"seed_floor_{name}_mv", seed_floor(time, tank, core_on) * 1e3)
    emit("seed_floor_mv", joint_floor(time, tanks["i"], tanks["q"], core_on) * 1e3)

    steady = time >= SETTLE_WINDOW[0]
    emit("core_en_ns", (core_on - release) * 1e9)
    emit("ready_ns", (ready - release) * 1e9)
    emit("wake_us", (max(*settled, ready) - release) * 1e6)
    emit("freq_ghz", frequency(time[steady], lo_i[steady]) / 1e9)
    emit("lead_deg", lead_deg(time[steady], lo_i[steady], lo_q[steady]))

    # the varactor lines come up with bias_en, so the LO may still move after ready
    after_ready = (time >= ready) & (time <= ready + DRIFT_WINDOW)
    last = time >= time[-1] - DRIFT_WINDOW
    drift = frequency(time[last], lo_i[last]) - frequency(time[after_ready], lo_i[after_ready])
    emit("drift_after_ready_khz", drift / 1e3)


def single_edge(time, signal, edge, name):
    """Time of the first edge of a logic signal, which must have one."""
    edges = crossings(time, signal, edge)
    if not len(edges):
        raise MeasurementError(f"{name} never {'rises' if edge == 'rise' else 'falls'}")
    return edges[0]


def mean_over(time, values):
    """Time average over a non-uniform time grid."""
    return np.trapezoid(values, time) / (time[-1] - time[0])


def stress():
    folder = run_folder()
    wave = read_waveforms(folder / "stress_run.dat")
    excess, rows = kit_excess_lines(folder / "run.log")
    time = wave["time"]
    if rows != len(time):
        raise MeasurementError(f"the log reports {rows} data rows and the record holds {len(time)}")
    for name in ("i", "q"):
        steady_amplitude(time, np.subtract(*pair(wave, f"xdut.{name}p", f"xdut.{name}n")), name)

    volts, device, terminals, at = largest_terminal_volts(wave, STRESS_DEVICES)
    emit("largest_volts", volts)
    print(f"largest on {device}, {terminals}, at {at * 1e9:.3f} ns")
    print(f"kit_excess_lines = {excess}")


def net_voltage(wave, net):
    if net == "0":
        return np.zeros_like(wave["time"])
    try:
        return wave[f"v({net})"]
    except KeyError:
        raise MeasurementError(f"the record holds no v({net})") from None


def largest_terminal_volts(wave, devices):
    """Largest |v(a) - v(b)| over time and over every rated terminal pair of every device.

    Gives the voltage, the device, the pair and the time."""
    largest = None
    for device, nets in devices.items():
        voltages = [net_voltage(wave, net) for net in nets]
        for name, (first, second) in TERMINAL_PAIRS.items():
            difference = np.abs(voltages[first] - voltages[second])
            index = int(np.argmax(difference))
            if largest is None or difference[index] > largest[0]:
                largest = (float(difference[index]), device, name, float(wave["time"][index]))
    if largest is None:
        raise MeasurementError("no device to measure")
    return largest


def steady_amplitude(time, tank, name):
    """Tank amplitude over the last STRESS_SPAN, which must be running and must have settled.

    The amplitude over the span that ends STRESS_GAP earlier must be within STRESS_SETTLED of it."""
    end = time[-1]
    if end - time[0] < STRESS_GAP + STRESS_SPAN:
        raise MeasurementError(f"the record spans {(end - time[0]) * 1e9:.3g} ns")
    last = time >= end - STRESS_SPAN
    earlier = (time >= end - STRESS_GAP - STRESS_SPAN) & (time <= end - STRESS_GAP)
    final = 0.5 * np.ptp(tank[last])
    before = 0.5 * np.ptp(tank[earlier])
    if final < STRESS_RUNNING_V:
        raise MeasurementError(f"tank {name} ends at {final * 1e3:.4g} mV, so the core is not running")
    if abs(final - before) > STRESS_SETTLED * final:
        raise MeasurementError(
            f"tank {name} moves from {before * 1e3:.4g} to {final * 1e3:.4g} mV in the last "
            f"{STRESS_GAP * 1e9:.3g} ns, so the record ends before steady state")
    return final


def kit_excess_lines(path):
    """Count of the kit's rating excess lines that a finished transient printed, and its data rows.

    Only a transient started with uic is accepted, because the kit also prints at the trial points of
    an operating-point search."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    started, rows, count = False, None, 0
    with path.open(errors="replace") as log:
        for line in log:
            if not started:
                started = TRANSIENT_START in line
            elif TRANSIENT_ABORTED.search(line):
                raise MeasurementError(f"{path.name}: the transient was aborted")
            elif KIT_EXCESS.search(line):
                count += 1
            elif match := TRANSIENT_ROWS.match(line):
                rows = int(match.group(1))
                break
    if not started:
        raise MeasurementError(f"{path.name}: no transient started from the power-on state")
    if rows is None:
        raise MeasurementError(f"{path.name}: the transient did not finish")
    return count, rows


# SHORT STEADY-STATE RECORDS
def settled_frequency(time, tank, name, drift=SETTLED_DRIFT):
    """Oscillation frequency of a tank over a short record, which must be running and settled.

    The frequencies of the record's two halves must agree within drift, relative."""
    swing = 0.5 * np.ptp(tank)
    if swing < RUNNING_V:
        raise MeasurementError(f"{name}: tank at {swing * 1e3:.4g} mV, so the core is not running")
    first = time < 0.5 * (time[0] + time[-1])
    early, late = frequency(time[first], tank[first]), frequency(time[~first], tank[~first])
    whole = frequency(time, tank)
    if abs(late - early) > drift * whole:
        raise MeasurementError(
            f"{name}: the frequency moves from {early / 1e9:.6f} to {late / 1e9:.6f} GHz within the record")
    return whole


def record_frequency(path):
    wave = read_waveforms(path)
    return settled_frequency(wave["time"], np.subtract(*pair(wave, "xdut.ip", "xdut.in")), path.name)


def plateaus(time, levels, tolerance=1e-3):
    """Start and end times of the spans over which every level is constant."""
    levels = np.column_stack(levels)
    change = np.any(np.abs(np.diff(levels, axis=0)) > tolerance, axis=1)
    edges = np.concatenate(([0], np.nonzero(change)[0] + 1, [len(time)]))
    return [(time[start], time[stop - 1], levels[start]) for start, stop in zip(edges[:-1], edges[1:])
            if stop - start > 1]


def pushing():
    folder = run_folder()
    supplies, frequencies = [], []
    for side in PUSHING_SIDES:
        path = folder / f"push_{side}.dat"
        supplies.append(float(np.mean(read_waveforms(path)["v(vdd_logic)"])))
        frequencies.append(record_frequency(path))
        emit(f"vdd_{side}_v", supplies[-1])
        emit(f"freq_{side}_ghz", frequencies[-1] / 1e9)
    if supplies[1] - supplies[0] < 0.01:
        raise MeasurementError(f"the supplies {supplies[0]:.4g} and {supplies[1]:.4g} V are not apart")
    slope = (frequencies[1] - frequencies[0]) / (supplies[1] - supplies[0]) / 1e6
    emit("pushing_mhz_per_v", slope)
    emit("pushing_magnitude_mhz_per_v", abs(slope))


def tuning_gain():
    """Gain over vtune in each band, from the last GAIN_RECORD of every point of one stepped record."""
    wave = read_waveforms(run_folder() / "gain_run.dat")
    time = wave["time"]
    tank = np.subtract(*pair(wave, "xdut.ip", "xdut.in"))
    high = max(np.max(wave["v(band0_src)"]), np.max(wave["v(band1_src)"]))
    if high <= 0:
        raise MeasurementError("the band sources never rise")
    points = {}
    for start, stop, (tune, bit0, bit1) in plateaus(time, [wave["v(tune_src)"], wave["v(band0_src)"],
                                                           wave["v(band1_src)"]]):
        if stop - start < GAIN_RECORD:
            continue
        band = int(round(bit0 / high)) + 2 * int(round(bit1 / high))
        key = (band, f"{tune:.2f}")
        if key in points:
            raise MeasurementError(f"band {band} at {tune:.2f} V appears twice in the record")
        window = (time >= stop - GAIN_RECORD) & (time <= stop)
        points[key] = settled_frequency(time[window], tank[window], f"band {band} at {tune:.2f} V",
                                        GAIN_SETTLED_DRIFT)

    volts = np.array([float(point) for point in GAIN_POINTS])
    ratios = []
    for band in BANDS:
        frequencies = []
        for point in GAIN_POINTS:
            key = (band, f"{float(point):.2f}")
            if key not in points:
                raise MeasurementError(f"the record holds no point of band {band} at {point} V")
            frequencies.append(points[key])
            emit(f"freq_b{band}_v{point.replace('.', 'p')}_ghz", frequencies[-1] / 1e9)
        gains = np.diff(frequencies) / np.diff(volts) / 1e6
        if not (np.all(gains > 0) or np.all(gains < 0)):
            raise MeasurementError(f"band {band} does not tune monotonically (gains {np.round(gains, 1)} MHz/V)")
        magnitudes = np.abs(gains)
        emit(f"gain_b{band}_min_mhz_per_v", magnitudes.min())
        emit(f"gain_b{band}_max_mhz_per_v", magnitudes.max())
        ratios.append(magnitudes.max() / magnitudes.min())
        emit(f"gain_ratio_b{band}", ratios[-1])
    emit("gain_ratio", worst(ratios, "max"))


BENCHES = {"tune": tune, "quad": quad, "rotation": rotation, "wake": wake, "stress": stress, "pushing": pushing,
           "tuning_gain": tuning_gain}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m sasqlo_meas.post {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except MeasurementError as error:
        raise SystemExit(f"measurement failed: {error}")


if __name__ == "__main__":
    main()
