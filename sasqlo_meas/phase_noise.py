import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .meter import MeasurementError, amplitude, envelope, frequency, read_waveforms

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
OFFSET = 1e6                      # Hz from the carrier
NOMINAL_CODE = 2
NOMINAL_TUNE = 0.6
SEED_VOLTS = 1e-3
TRAN_STOP = 40e-9
TRAN_WINDOW = 15e-9
SETTLED = 0.02                    # relative envelope change over the window
MIN_SWING = 0.1                   # V, below this the core did not start
FLOOR_BAND = (90e6, 1.1e9)
FLOOR_FLATNESS = 1.25             # largest over smallest density in FLOOR_BAND
FLICKER_LIMIT = 10e6
PROBE_BAND = (100e3, 10e6)        # Hz, .noise sweep of the frequency-setting nodes
MIN_SHIFT = 2e-7                  # relative frequency change that a push must make to be read
MIN_SENSED = 1e-3                 # V that a sensed push must move its node
HOLD_FARADS = 1.0
MAX_OFFSET = 1e-3                 # V across the tank at the noise operating point
MIN_CORE_CURRENT = 1e-3           # A drawn by the cores at the noise operating point
FAILURE = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small|no simulations run"
                     r"|Unknown model type|Transient op started", re.M | re.I)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def finite_positive(name, value, allow_zero=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number < 0 or (number == 0 and not allow_zero):
        raise MeasurementError(f"{name} out of range: {number}")
    return number


def kelvin(temp_c):
    return finite_positive("temperature", float(temp_c) + 273.15)


# LEESON
# The Leeson part comes from .noise at the balanced operating point, not from a periodic noise
# analysis, which ngspice lacks. It misses the switching of the pair, which lowers its noise,
# and the tail noise that the switching folds onto the carrier. The flicker corner is the
# devices' own, taken as the corner of the phase noise.
def tank_noise(resistance, temp_c):
    """Differential noise current density of the tank's parallel loss, A^2/Hz."""
    return 4 * BOLTZMANN * kelvin(temp_c) / resistance


def noise_factor(device_density, resistance, temp_c):
    device_density = finite_positive("device noise density", device_density, allow_zero=True)
    resistance = finite_positive("tank resistance", resistance)
    return 1 + device_density / tank_noise(resistance, temp_c)


def leeson_dbc_hz(offset, carrier, loaded_q, resistance, swing, factor, corner, temp_c):
    """L(offset) = 2FkT/P (1 + (f0/(2 Q offset))^2) (1 + fc/offset), with P = swing^2/(2 R)."""
    offset = finite_positive("offset", offset)
    carrier = finite_positive("carrier frequency", carrier)
    loaded_q = finite_positive("loaded Q", loaded_q)
    resistance = finite_positive("tank resistance", resistance)
    swing = finite_positive("swing", swing)
    factor = finite_positive("noise factor", factor)
    corner = finite_positive("flicker corner", corner, allow_zero=True)
    if factor < 1:
        raise MeasurementError(f"noise factor below 1: {factor}")
    power = swing ** 2 / (2 * resistance)
    white = 2 * factor * BOLTZMANN * kelvin(temp_c) / power
    shaping = 1 + (carrier / (2 * loaded_q * offset)) ** 2
    return 10 * math.log10(white * shaping * (1 + corner / offset))


# FREQUENCY-SETTING NODES
# Noise on these nodes is common-mode at the balanced operating point, so the Leeson part does
# not see it. Each part adds K^2 S / (2 fm^2) as narrowband FM, with K the pushing from a
# transient pair and S the .noise density at the same operating point. A line is stepped by a
# series source at its qvco_core pin, so its pushing is per volt. A current goes into internal
# nodes and its noise is read at the tank centre taps, which carry the core current.
@dataclass(frozen=True)
class Push:
    name: str
    kind: str                     # "line" or "current"
    target: tuple                 # the net at the qvco_core pin, or the nodes that take the current
    step: float                   # V or A
    probe: str                    # node whose .noise density is S
    hold: tuple = ()              # lines held at their DC level while S is read
    sense: str = ""               # node whose mean change turns a current push into volts


# The tail parts are read with vb_core held, so that its noise counts once, in its own term.
# A varactor section is pushed by a current into its four gates and read at their mean, which
# carries the line's noise whole and each gate resistor's noise at a quarter of its power.
def gates(section):
    return tuple(f"xcore.xtune{core}.gvar{section}_{side}" for core in "iq" for side in "pn")


FM_TERMS = {
    "vb_core": (Push("vb_core", "line", ("vb_core",), 5e-3, "vb_core_load"),),
    "tail": (Push("tail_i", "current", ("xcore.taili",), 20e-6, "core_current_i", ("vb_core",)),
             Push("tail_q", "current", ("xcore.tailq",), 20e-6, "core_current_q", ("vb_core",))),
    "vtune": (Push("vtune", "line", ("vtune",), 5e-3, "vtune_load"),),
    "varactor": (Push("var0", "current", gates(0), 2e-6, "gate_mean_0", sense="gate_mean_0"),
                 Push("var1", "current", gates(1), 10e-6, "gate_mean_1", sense="gate_mean_1"),
                 Push("var2", "current", gates(2), 4e-6, "gate_mean_2", sense="gate_mean_2")),
}


def all_pushes():
    return [push for parts in FM_TERMS.values() for push in parts]


def pushing(push, base_freq, pushed_freq, sensed=None):
    """Frequency change per volt or ampere of the step, Hz/V or Hz/A.

    With sensed, the change of the sense node's mean, the pushing is per volt of that node."""
    base_freq = finite_positive("frequency before the step", base_freq)
    pushed_freq = finite_positive(f"frequency after the {push.name} step", pushed_freq)
    shift = pushed_freq - base_freq
    if abs(shift) < MIN_SHIFT * base_freq:
        raise MeasurementError(f"the {push.name} step moved the frequency by {shift:.3g} Hz, "
                               "below what the records resolve")
    if not push.sense:
        return shift / push.step
    if sensed is None or not math.isfinite(sensed) or abs(sensed) < MIN_SENSED:
        raise MeasurementError(f"the {push.name} step moved {push.sense} by {sensed!r} V")
    return shift / sensed


def fm_dbc_hz(pushing_per_unit, density, offset):
    """L(offset) = K^2 S / (2 offset^2) for a density S in unit^2/Hz on a node pushing K Hz/unit."""
    try:
        pushing_per_unit = float(pushing_per_unit)
    except (TypeError, ValueError):
        raise MeasurementError(f"pushing is not a number: {pushing_per_unit!r}") from None
    if not math.isfinite(pushing_per_unit) or pushing_per_unit == 0:
        raise MeasurementError(f"pushing out of range: {pushing_per_unit}")
    density = finite_positive("noise density", density)
    offset = finite_positive("offset", offset)
    return 10 * math.log10(pushing_per_unit ** 2 * density / (2 * offset ** 2))


def power_sum_dbc(levels):
    levels = [float(level) for level in levels]
    if not levels or not all(math.isfinite(level) for level in levels):
        raise MeasurementError(f"cannot add phase-noise levels {levels}")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# SPECTRUM REDUCTION
def _curve(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 8:
        raise MeasurementError(f"{name}: needs at least 8 points of frequency and value")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: NaN or infinite value")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError(f"{name}: frequency is not positive and increasing")
    if np.any(values <= 0):
        raise MeasurementError(f"{name}: value not positive")
    return freq, values


def tank_q(freq, impedance):
    """Peak, parallel resistance and Q from the half-power points of |Z|."""
    freq, impedance = _curve(freq, impedance, "tank impedance")
    peak = int(np.argmax(impedance))
    half = impedance[peak] / math.sqrt(2)
    below = np.nonzero(impedance[:peak] < half)[0]
    above = np.nonzero(impedance[peak:] < half)[0]
    if not len(below) or not len(above):
        raise MeasurementError("tank impedance: a half-power point lies outside the sweep")
    low, high = below[-1], peak + above[0]
    f_low = np.interp(half, impedance[low:low + 2], freq[low:low + 2])
    f_high = np.interp(half, impedance[high - 1:high + 1][::-1], freq[high - 1:high + 1][::-1])
    centre = math.sqrt(f_low * f_high)
    return dict(freq=float(freq[peak]), resistance=float(impedance[peak]), q=centre / (f_high - f_low))


def white_floor(freq, density, band=FLOOR_BAND):
    freq, density = _curve(freq, density, "noise spectrum")
    inside = density[(freq >= band[0]) & (freq <= band[1])]
    if len(inside) < 5:
        raise MeasurementError(f"noise spectrum: {len(inside)} points between {band[0]:g} and {band[1]:g} Hz")
    if inside.max() > FLOOR_FLATNESS * inside.min():
        raise MeasurementError("noise spectrum: no white floor between "
                               f"{band[0]:g} and {band[1]:g} Hz (spread {inside.max() / inside.min():.3g})")
    return float(np.median(inside))


def flicker_corner(freq, density, floor, white, limit=FLICKER_LIMIT):
    """Frequency below limit where the rise over the floor reaches white, or 0 if it never does."""
    freq, density = _curve(freq, density, "noise spectrum")
    floor = finite_positive("noise floor", floor)
    white = finite_positive("white noise level", white)
    below = freq <= limit
    freq, excess = freq[below], density[below] - floor
    if len(freq) < 2:
        raise MeasurementError(f"noise spectrum: under two points below {limit:g} Hz")
    over = np.nonzero(excess >= white)[0]
    if not len(over):
        return 0.0
    top = over[-1]
    if top == len(freq) - 1:
        raise MeasurementError(f"noise spectrum: flicker noise exceeds the white level up to {limit:g} Hz")
    if excess[top + 1] <= 0:
        share = (excess[top] - white) / (excess[top] - excess[top + 1])
        return float(freq[top] + share * (freq[top + 1] - freq[top]))
    share = math.log(excess[top] / white) / math.log(excess[top] / excess[top + 1])
    return float(freq[top] * (freq[top + 1] / freq[top]) ** share)


def density_at(freq, density, offset):
    """Density at offset, interpolated on log-log axes."""
    freq, density = _curve(freq, density, "probe spectrum")
    if not freq[0] <= offset <= freq[-1]:
        raise MeasurementError(f"probe spectrum: {offset:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(offset), np.log(freq), np.log(density))))


# FILES
def read_column(path, scale, name):
    data = read_waveforms(path, scale=scale)
    if name not in data:
        raise MeasurementError(f"{path}: no column {name}")
    return data[scale], data[name]


def read_tank(path):
    return read_column(path, "frequency", "zdiff")


def read_spectrum(path, column="inoise_spectrum"):
    freq, root_density = read_column(path, "frequency", column)
    return freq, root_density ** 2


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def quiet_inductor(text):
    """The tank inductor as tank_inductor_quiet, with noiseless series resistors."""
    found = re.search(r"^\.subckt\s+tank_inductor\b(.*?)^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise MeasurementError("no .subckt tank_inductor in the inductor file")
    lines, resistors = [], 0
    for line in found.group(0).splitlines():
        if re.match(r"\.subckt\s+tank_inductor\b", line, re.I):
            line = re.sub(r"tank_inductor\b", "tank_inductor_quiet", line, count=1)
        elif re.match(r"R\w*\s", line, re.I):
            line = line.split(";")[0].rstrip() + " noisy=0"
            resistors += 1
        elif re.match(r"\.ends\b", line, re.I):
            line = ".ends tank_inductor_quiet"
        lines.append(line)
    if not resistors:
        raise MeasurementError("the tank inductor has no series resistor")
    return "\n".join(lines) + "\n"


def wire_loads():
    text = (ROOT / "circuits/sasqlo.sp").read_text()
    loads = {}
    for net in ("ip", "in", "qp", "qn"):
        found = re.search(rf"^Cw_{net}\s+{net}\s+vss\s+(\S+)", text, re.M)
        if not found:
            raise MeasurementError(f"circuits/sasqlo.sp: no tank wire load Cw_{net}")
        loads[net] = found.group(1)
    return loads


# DECKS
def split_lines(text, pushes):
    """Give each pushed line a series source at its qvco_core pin and a hold capacitor there."""
    nets = sorted({net for push in pushes if push.kind == "line" for net in push.target})
    unheld = {net for push in pushes for net in push.hold} - set(nets)
    if unheld:
        raise MeasurementError(f"held nets {sorted(unheld)} are not pushed lines")
    found = re.search(r"^Xcore\s.*\sqvco_core\s*$", text, re.M)
    if not found:
        raise MeasurementError("the deck has no qvco_core instance Xcore")
    instance = found.group(0)
    for net in nets:
        if not re.search(rf"\s{net}\s", instance):
            raise MeasurementError(f"Xcore has no pin on {net}")
        instance = re.sub(rf"(?<=\s){net}(?=\s)", f"{net}_load", instance)
    parts = ["* FREQUENCY-SETTING NODES"]
    parts += [f".param push_{push.name}=0" for push in pushes]
    parts += [f".param hold_{net}=0" for net in nets]
    for push in pushes:
        if push.kind == "line":
            (net,) = push.target
            parts.append(f"Vpush_{push.name} {net}_load {net} dc {{push_{push.name}}}")
        elif push.kind == "current":
            parts += [f"Ipush_{push.name}_{index} 0 {node} dc {{push_{push.name}}}"
                      for index, node in enumerate(push.target)]
        else:
            raise MeasurementError(f"{push.name}: unknown kind {push.kind!r}")
    parts += [f"Chold_{net} {net}_load 0 {{hold_{net}}}" for net in nets]
    for push in pushes:
        if push.sense:
            total = " + ".join(f"v({node})" for node in push.target)
            parts.append(f"B{push.sense} {push.sense} 0 v=({total}) / {len(push.target)}")
    return text.replace(found.group(0), instance) + "\n".join(parts) + "\n"


def circuit(core_on, inductor="tank_inductor"):
    # Bench resistors are noiseless, so .noise holds only the macro's own devices and tank, and
    # the tuning source's resistance, which gives the vtune term.
    loads = wire_loads()
    text = f""".include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/benches/mixer_load.sp

* MACRO PARTS
Xbias bias_en vb_core vb_buf vb_det vb_ptat vbvar_low vbvar_high vdd 0 bias_gen
Xcore ip in qp qn vtune band0 band1 vb_core vbvar_low vbvar_high core_en vdd 0 qvco_core
Xind_i ip in tap_i {inductor}
Xind_q qp qn tap_q {inductor}
Xbuf_i ip in lo_ip lo_in vb_buf vdd 0 lo_buffer
Xbuf_q qp qn lo_qp lo_qn vb_buf vdd 0 lo_buffer
Xclamp ip in qp qn core_en vb_det vb_ptat vdd 0 amplitude_clamp
Cw_ip ip 0 {loads['ip']}
Cw_in in 0 {loads['in']}
Cw_qp qp 0 {loads['qp']}
Cw_qn qn 0 {loads['qn']}

* CORE CURRENT SENSE
Vtap_i vdd tap_i 0
Vtap_q vdd tap_q 0
Hcurrent_i core_current_i 0 Vtap_i 1
Hcurrent_q core_current_q 0 Vtap_q 1

* MIXER LOAD
Xmix lo_ip lo_in lo_qp lo_qn mid 0 mixer_load
Rmid mid mid_src 2k noisy=0
Vmid mid_src 0 {{baseband}}

* SUPPLY AND STATIC PINS
Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vdd 0.5 noisy=0
Vbias_en bias_en_src 0 {{vdd}}
Rbias_en bias_en_src bias_en 1k noisy=0
Vcore_en core_en_src 0 {{vdd*{core_on}}}
Rcore_en core_en_src core_en 1k noisy=0
Vtune tune_src 0 {NOMINAL_TUNE}
Rtune tune_src vtune 1k
Vband0 band0_src 0 {{vdd*{NOMINAL_CODE % 2}}}
Rband0 band0_src band0 1k noisy=0
Vband1 band1_src 0 {{vdd*{NOMINAL_CODE // 2}}}
Rband1 band1_src band1 1k noisy=0

* TANK PROBE
Iac in ip dc 0 ac 1
"""
    return split_lines(text, all_pushes())


def tank_deck():
    return f"""I tank impedance with the cores held off
{circuit(0)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
op
let idd = -1000 * i(vdd)
echo "idd_ma = $&idd"
ac lin 1801 1.6g 3.4g
let zdiff = mag(v(ip) - v(in))
wrdata tank.dat zdiff
.endc
.end
"""


def pushing_deck(pushes):
    # Each pushed run holds its step from the operating point on, and is read over the same
    # window as the run without it. A step in mid-run would have to wait out the tail gate
    # feeds, which are far slower than the records.
    half = SEED_VOLTS / 2
    sensed = [push.sense for push in pushes if push.sense]
    saved = " ".join(["ip", "in", *sensed])
    written = " ".join(f"v({node})" for node in ["ip", "in", *sensed])
    runs = []
    for push in [None, *pushes]:
        name = push.name if push else "base"
        if push:
            runs += [f"alterparam push_{push.name}={push.step:g}", "reset"]
        runs += [f"save {saved}", f"tran 5p {TRAN_STOP:g} 0 5p",
                 f"wrdata push_{name}.dat {written}", "destroy all"]
        if push:
            runs.append(f"alterparam push_{push.name}=0")
    steps = "\n".join(runs)
    return f"""qvco_core running from the seed, with each frequency-setting node pushed in turn
{circuit(1)}
.ic v(ip)={{vdd+{half}}} v(in)={{vdd-{half}}} v(qp)={{vdd+{half}}} v(qn)={{vdd-{half}}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
{steps}
.endc
.end
"""


def noise_deck(pushes):
    quiet = quiet_inductor((ROOT / "circuits/tank_inductor.sp").read_text())
    probes = []
    for push in pushes:
        if push.hold:
            probes += [f"alterparam hold_{net}={HOLD_FARADS:g}" for net in push.hold] + ["reset"]
        probes += [f"noise v({push.probe}) Iac dec 10 {PROBE_BAND[0]:g} {PROBE_BAND[1]:g}",
                   "setplot noise1", f"wrdata noise_{push.name}.dat onoise_spectrum", "destroy all"]
        if push.hold:
            probes += [f"alterparam hold_{net}=0" for net in push.hold] + ["reset"]
    steps = "\n".join(probes)
    # KLU breaks .noise, so the deck names the Sparse solver. The inductor's own loss is
    # noiseless here, because it enters the estimate through the tank resistance instead.
    return f"""I tank noise at the running operating point before oscillation
{circuit(1, "tank_inductor_quiet")}
{quiet}
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
op
let idd = -1000 * i(vdd)
let offset = 1000 * (v(ip) - v(in))
echo "idd_ma = $&idd"
echo "offset_mv = $&offset"
noise v(ip,in) Iac dec 10 1k 1.1g
setplot noise1
wrdata noise.dat inoise_spectrum
destroy all
{steps}
.endc
.end
"""


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or FAILURE.search(output):
        raise MeasurementError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return output


def read_running(path):
    wave = read_waveforms(path)
    time = wave["time"]
    window = time >= time[-1] - TRAN_WINDOW
    time, positive, negative = time[window], wave["v(ip)"][window], wave["v(in)"][window]
    swing = amplitude(time, positive, negative)
    if swing < MIN_SWING:
        raise MeasurementError(f"{path.name}: tank swing {swing * 1e3:.3g} mV, the core did not start")
    _, peaks = envelope(time, positive - negative, level=0.0)
    third = max(len(peaks) // 3, 1)
    change = abs(peaks[-third:].mean() - peaks[:third].mean()) / peaks.mean()
    if change > SETTLED:
        raise MeasurementError(f"{path.name}: tank swing changes by {100 * change:.3g}% "
                               f"over the last {TRAN_WINDOW * 1e9:g} ns")
    means = {name[2:-1]: float(np.mean(values[window])) for name, values in wave.items()
             if name.startswith("v(") and name not in ("v(ip)", "v(in)")}
    return dict(swing=swing, freq=frequency(time, positive - negative), means=means)


def unit_names(push):
    if push.kind == "line" or push.sense:
        return (f"push_{push.name}_mhz_per_v", 1e-6), (f"noise_{push.name}_nv_rthz", 1e9)
    return (f"push_{push.name}_mhz_per_ma", 1e-9), (f"noise_{push.name}_pa_rthz", 1e12)


# BENCH
def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        pushes = all_pushes()

        off = figures(run_deck(folder, "tank", tank_deck()))
        tank = tank_q(*read_tank(folder / "tank.dat"))

        run_deck(folder, "pushing", pushing_deck(pushes))
        running = read_running(folder / "push_base.dat")
        shifts = {}
        for push in pushes:
            pushed = read_running(folder / f"push_{push.name}.dat")
            sensed = pushed["means"][push.sense] - running["means"][push.sense] if push.sense else None
            shifts[push.name] = pushing(push, running["freq"], pushed["freq"], sensed)

        on = figures(run_deck(folder, "noise", noise_deck(pushes)))
        if abs(on["offset_mv"]) > MAX_OFFSET * 1e3:
            raise MeasurementError(f"noise operating point is not balanced ({on['offset_mv']:.3g} mV)")
        if on["idd_ma"] - off["idd_ma"] < MIN_CORE_CURRENT * 1e3:
            raise MeasurementError("the cores draw no current at the noise operating point")
        # Read the device floor well below the carrier. At the balanced point both cores'
        # modes grow, and near the carrier .noise brings the other core's noise into this
        # tank through that growth, about 2.4 times the floor at typical.
        freq, density = read_spectrum(folder / "noise.dat")
        floor = white_floor(freq, density)
        factor = noise_factor(floor, tank["resistance"], temp_c)
        white = factor * tank_noise(tank["resistance"], temp_c)
        corner = flicker_corner(freq, density, floor, white)
        leeson = leeson_dbc_hz(OFFSET, running["freq"], tank["q"], tank["resistance"],
                               running["swing"], factor, corner, temp_c)

        densities = {push.name: density_at(*read_spectrum(folder / f"noise_{push.name}.dat", "onoise_spectrum"), OFFSET)
                     for push in pushes}
        terms = {term: power_sum_dbc([fm_dbc_hz(shifts[push.name], densities[push.name], OFFSET)
                                      for push in parts])
                 for term, parts in FM_TERMS.items()}
        fm_total = power_sum_dbc(terms.values())
        estimate = power_sum_dbc([leeson, fm_total])
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"pn: {error}", file=sys.stderr)
        return 1

    emit("estimate_dbc_hz", estimate)
    emit("leeson_part_dbc_hz", leeson)
    for term, level in terms.items():
        emit(f"fm_{term}_dbc_hz", level)
    emit("fm_total_dbc_hz", fm_total)
    emit("fm_below_leeson_db", leeson - fm_total)
    for push in pushes:
        (push_name, push_scale), (noise_name, noise_scale) = unit_names(push)
        emit(push_name, shifts[push.name] * push_scale)
        emit(noise_name, math.sqrt(densities[push.name]) * noise_scale)
    emit("loaded_q", tank["q"])
    emit("tank_ohm", tank["resistance"])
    emit("tank_ghz", tank["freq"] / 1e9)
    emit("swing_mv", running["swing"] * 1e3)
    emit("freq_ghz", running["freq"] / 1e9)
    emit("noise_factor", factor)
    emit("flicker_corner_hz", corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
