"""Per-corner fit of the Verilog-A model from block simulations, and its check against the macro."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .meter import MeasurementError, amplitude, envelope, frequency, lead_deg, read_waveforms

ROOT = Path(__file__).resolve().parent.parent
L_TANK = 4.0e-9                  # differential, circuits/tank_inductor.sp
FIT_FREQUENCY = 2.5e9          # ten cycles in 4 ns
CV_VOLTS = [round(0.1 * step, 1) for step in range(1, 12)]
CORE_POINTS = [(0, 0.2), (0, 0.6), (0, 1.0), (3, 0.2), (3, 0.6), (3, 1.0)]
CHECK_POINTS = [(1, 0.4), (2, 0.8)]
SEED_VOLTS = 1e-3
GROWN_SHARE = 0.9
RECORD_NS = 60                   # every core, macro and model record


def emit(name, value):
    print(f"{name} = {value:.6g}")


# SIMULATION
def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                            result.stdout + result.stderr, re.M | re.I):
        raise MeasurementError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return result.stdout


def figures(text):
    values = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M):
        values[name] = float(value)
    return values


def header(folder):
    return (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/benches/mixer_load.sp\n")


# TUNING ARRAY
def cv_deck(folder, swing):
    """The array driven differentially at swing volts peak a side, capacitance from the fundamental.

    The varactor gates are AC-coupled and swing with the tank, so the capacitance that sets the
    frequency is the large-signal one, averaged over each cycle. A whole number of cycles in the
    window lets the mean of i cos(wt) stand for the fundamental, and the window opens once the
    gates' mean voltage has come back to its line through the bias resistors."""
    cycles = 10
    window = cycles / FIT_FREQUENCY
    lines = ["tune_array differential capacitance against vtune and band, large signal", header(folder),
             ".param vt=0.6 b0=0 b1=0",
             "Xarray outp outn vtune band0 band1 vb_core vbvar_low vbvar_high vdd 0 tune_array",
             "Xbias vdd vb_core vb_buf vb_det vb_ptat vbvar_low vbvar_high vdd 0 bias_gen",
             "Vdd vdd 0 {vdd}",
             f"Vp outp 0 dc {{vdd}} sin({{vdd}} {swing:.6g} {FIT_FREQUENCY:g})",
             f"Vn outn 0 dc {{vdd}} sin({{vdd}} {-swing:.6g} {FIT_FREQUENCY:g})",
             "Vt vtune 0 {vt}",
             "Vb0 band0 0 {b0*vdd}",
             "Vb1 band1 0 {b1*vdd}",
             ".control", "set num_threads=1"]
    step = window / 400
    for code in range(4):
        lines.append(f"alterparam b0 = {code % 2}")
        lines.append(f"alterparam b1 = {code // 2}")
        for index, volts in enumerate(CV_VOLTS):
            lines += [f"alterparam vt = {volts}", "reset",
                      f"tran {step:.4g} {3 * window:.6g} {2 * window:.6g} {step:.4g}",
                      "linearize i(vp)",
                      f"let c = -mean(i(vp) * cos(2 * pi * {FIT_FREQUENCY:g} * time)) / (2 * pi * {FIT_FREQUENCY:g} * {swing:.6g})",
                      f'echo "c_{code}_{index} = $&c"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_varactor(volts, capacitance):
    """C = mid + span * tanh((vtune - centre) / width), linear in mid and span for each centre and width."""
    x = np.asarray(volts, dtype=float)
    c = np.asarray(capacitance, dtype=float)
    best = None
    for centre in np.linspace(-0.4, 1.2, 161):
        for width in np.linspace(0.05, 3.0, 119):
            basis = np.column_stack([np.ones_like(x), np.tanh((x - centre) / width)])
            coefficients, *_ = np.linalg.lstsq(basis, c, rcond=None)
            error = float(np.sum((basis @ coefficients - c) ** 2))
            if best is None or error < best[0]:
                best = (error, coefficients[0], coefficients[1], centre, width)
    _, mid, span, centre, width = best
    return dict(c_var_mid=mid, c_var_span=span, v_var_mid=centre, v_var_width=width)


def array_fit(values):
    """Varactor curve from band code 0, and each bank step as the mean step over vtune."""
    table = np.array([[values[f"c_{code}_{index}"] for index in range(len(CV_VOLTS))] for code in range(4)])
    fit = fit_varactor(CV_VOLTS, table[0])
    fit["c_bank0"] = float(np.mean(table[1] - table[0]))
    fit["c_bank1"] = float(np.mean(table[2] - table[0]))
    return fit, table


def array_capacitance(fit, code, volts):
    return (fit["c_var_mid"] + fit["c_var_span"] * np.tanh((volts - fit["v_var_mid"]) / fit["v_var_width"])
            + (code % 2) * fit["c_bank0"] + (code // 2) * fit["c_bank1"])


# OSCILLATING CORE
def wire_load():
    text = (ROOT / "circuits/sasqlo.sp").read_text()
    found = re.search(r"^Cw_ip ip vss (\S+)", text, re.M)
    if not found:
        raise MeasurementError("circuits/sasqlo.sp: no tank wire load Cw_ip")
    return found.group(1)


def core_deck(folder, code, volts, record):
    wire = wire_load()
    return f"""qvco_core oscillating with its inductors, wire loads, LO buffers and bias
{header(folder)}
Xbias bias_en vb_core vb_buf vb_det vb_ptat vbvar_low vbvar_high vdd 0 bias_gen
Xcore ip in qp qn vtune band0 band1 vb_core vbvar_low vbvar_high core_en vdd 0 qvco_core
Xind_i ip in vdd tank_inductor
Xind_q qp qn vdd tank_inductor
Xbuf_i ip in lo_ip lo_in vb_buf vdd 0 lo_buffer
Xbuf_q qp qn lo_qp lo_qn vb_buf vdd 0 lo_buffer
Xclamp ip in qp qn core_en vb_det vb_ptat vdd 0 amplitude_clamp
Xmix lo_ip lo_in lo_qp lo_qn mid 0 mixer_load
Rmid mid mid_src 2k
Vmid mid_src 0 {{baseband}}
Cw_ip ip 0 {wire}
Cw_in in 0 {wire}
Cw_qp qp 0 {wire}
Cw_qn qn 0 {wire}
Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vdd 0.5
Ven enable_src 0 {{vdd}}
Rbias_en enable_src bias_en 1k
Rcore_en enable_src core_en 1k
Vtune tune_src 0 {volts}
Rtune tune_src vtune 1k
Vband0 band0_src 0 {{vdd*{code % 2}}}
Rband0 band0_src band0 1k
Vband1 band1_src 0 {{vdd*{code // 2}}}
Rband1 band1_src band1 1k
.ic v(ip)={{vdd+{SEED_VOLTS / 2}}} v(in)={{vdd-{SEED_VOLTS / 2}}} v(qp)={{vdd+{SEED_VOLTS / 2}}} v(qn)={{vdd-{SEED_VOLTS / 2}}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save ip in qp qn lo_ip lo_in lo_qp lo_qn
tran 5p {RECORD_NS}n 0 5p
wrdata {record} v(ip) v(in) v(qp) v(qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
.end
"""


def read_run(path, settle):
    """Frequency, lead and buffer swing over the last settle seconds, and the I tank where recorded."""
    wave = read_waveforms(path)
    time = wave["time"]
    steady = time >= time[-1] - settle
    lo_i = wave["v(lo_ip)"] - wave["v(lo_in)"]
    lo_q = wave["v(lo_qp)"] - wave["v(lo_qn)"]
    run = dict(time=time, frequency=frequency(time[steady], lo_i[steady]),
               lead=lead_deg(time[steady], lo_i[steady], lo_q[steady]),
               swing=amplitude(time[steady], wave["v(lo_ip)"][steady], wave["v(lo_in)"][steady]))
    if "v(ip)" in wave:
        run["tank_i"] = wave["v(ip)"] - wave["v(in)"]
        run["tank_swing"] = 0.5 * float(run["tank_i"][steady].max() - run["tank_i"][steady].min())
    return run


def growth_time(run):
    """Time constant of a logistic envelope from the seed to GROWN_SHARE of the settled tank swing."""
    times, values = envelope(run["time"], run["tank_i"], level=0.0)
    settled = run["tank_swing"]
    start = SEED_VOLTS / settled
    grown = np.nonzero(values >= GROWN_SHARE * settled)[0]
    if not len(grown):
        raise MeasurementError("the tank never grows to its settled swing")
    spread = np.log(GROWN_SHARE / (1 - GROWN_SHARE) * (1 - start) / start)
    return float(times[grown[0]] / spread)


def core_fit(array, points):
    """Oscillation over tank resonance, the core's own capacitance and the varactor's span under swing.

    With the varactor's span scaled by a factor s, 1/(L w^2) = (C_array + C_core)/k^2 is linear in
    1/k^2 and C_core/k^2, so each s on a grid gets a least-squares fit and the best s is kept. The
    tank swing averages the varactor's C-V over each cycle, which narrows the span that the
    small-signal fit from the tuning array gives."""
    measured = np.array([f for _, _, f in points])
    y = 1.0 / (L_TANK * (2 * np.pi * measured) ** 2)
    best = None
    for scale in np.linspace(0.5, 1.2, 141):
        scaled = dict(array, c_var_span=array["c_var_span"] * scale)
        c_array = np.array([array_capacitance(scaled, code, volts) for code, volts, _ in points])
        basis = np.column_stack([c_array, np.ones_like(c_array)])
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        error = float(np.sum((basis @ coefficients - y) ** 2))
        if coefficients[0] > 0 and (best is None or error < best[0]):
            best = (error, scale, coefficients)
    if best is None:
        raise MeasurementError("the core fit gives no positive coupling factor")
    _, scale, (slope, intercept) = best
    return dict(coupling_factor=float(1 / np.sqrt(slope)), c_fixed=float(intercept / slope),
                c_var_span=float(array["c_var_span"] * scale), span_scale=float(scale))


def model_frequency(parameters, code, volts):
    c_tank = parameters["c_fixed"] + array_capacitance(parameters, code, volts)
    return parameters["coupling_factor"] / (2 * np.pi * np.sqrt(L_TANK * c_tank))


# MACRO AND MODEL AT THE CHECK POINTS
def macro_deck(folder, code, volts, record):
    # The extracted core comes from the configured netlist, so the schematic's copy stays out.
    macro = (ROOT / "benches/macro.inc").read_text().replace("$ROOT", str(ROOT))
    macro = macro.replace(f".include {ROOT}/circuits/qvco_core.sp\n", "")
    return f"""whole sasqlo macro at a check point of the model
{header(folder)}
{macro}
.param tune_volts={volts} band0_on={code % 2} band1_on={code // 2}
Vbias_en enable_src 0 {{vdd}}
Rbias_en enable_src bias_en 1k
Rcore_en enable_src core_en 1k
Xok amp_ok_buf amp_ok vdd_logic 0 sg13g2_buf_1
.ic v(xdut.ip)={{vdd+{SEED_VOLTS / 2}}} v(xdut.in)={{vdd-{SEED_VOLTS / 2}}} v(xdut.qp)={{vdd+{SEED_VOLTS / 2}}} v(xdut.qn)={{vdd-{SEED_VOLTS / 2}}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save xdut.ip xdut.in xdut.qp xdut.qn lo_ip lo_in lo_qp lo_qn
tran 5p {RECORD_NS}n 0 5p
wrdata {record} v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
.end
"""


def model_deck(parameters, code, volts, record):
    card = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    return f"""sasqlo Verilog-A model at a check point
.param vdd={os.environ['SIGNOFF_VDD']}
.model vco sasqlo_model {card}
Vdd vdd 0 {{vdd}}
Vtune vtune 0 {volts}
Vband0 band0 0 {{vdd*{code % 2}}}
Vband1 band1 0 {{vdd*{code // 2}}}
Venable enable 0 {{vdd}}
Nvco vtune band0 band1 enable enable vdd 0 lo_ip lo_in lo_qp lo_qn amp_ok vco
Rip lo_ip 0 1meg
Rin lo_in 0 1meg
Rqp lo_qp 0 1meg
Rqn lo_qn 0 1meg
Rok amp_ok 0 1meg
.control
pre_osdi {ROOT}/build/sasqlo_model.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
tran 5p {RECORD_NS}n 0 5p
wrdata {record} v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        points, runs = [], []
        for code, volts in CORE_POINTS:
            record = f"core_b{code}_v{volts}.dat"
            run_deck(folder, f"core_b{code}_v{volts}", core_deck(folder, code, volts, record))
            run = read_run(folder / record, 25e-9)
            points.append((code, volts, run["frequency"]))
            runs.append(run)

        # the array at the tanks' own mean swing, half the differential amplitude a side
        swing = 0.5 * float(np.mean([run["tank_swing"] for run in runs]))
        array, _ = array_fit(figures(run_deck(folder, "array", cv_deck(folder, swing))))
        parameters = dict(array, **core_fit(array, points))
        span_scale = parameters.pop("span_scale")
        parameters["swing"] = float(np.mean([run["swing"] for run in runs]))
        parameters["quadrature_error_deg"] = float(np.mean([run["lead"] - 90.0 for run in runs]))
        parameters["t_grow"] = float(np.mean([growth_time(run) for run in runs]))
        parameters["l_tank"] = L_TANK

        errors = []
        for code, volts in CHECK_POINTS:
            record = f"macro_b{code}_v{volts}.dat"
            run_deck(folder, f"macro_b{code}_v{volts}", macro_deck(folder, code, volts, record))
            macro = read_run(folder / record, 25e-9)["frequency"]
            record = f"model_b{code}_v{volts}.dat"
            run_deck(folder, f"model_b{code}_v{volts}", model_deck(parameters, code, volts, record))
            model = read_run(folder / record, 25e-9)["frequency"]
            emit(f"macro_b{code}_ghz", macro / 1e9)
            emit(f"model_b{code}_ghz", model / 1e9)
            errors.append(100 * abs(model - macro) / macro)
    except (MeasurementError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (folder / "sasqlo_model_parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in sorted(parameters.items())))
    for name in ("c_fixed", "c_bank0", "c_bank1", "c_var_mid", "c_var_span"):
        emit(f"{name}_ff", parameters[name] * 1e15)
    emit("coupling_factor", parameters["coupling_factor"])
    emit("span_scale", span_scale)
    emit("t_grow_ns", parameters["t_grow"] * 1e9)
    emit("swing_mv", parameters["swing"] * 1e3)
    emit("quadrature_error_deg", parameters["quadrature_error_deg"])
    emit("freq_error_pct", max(errors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
