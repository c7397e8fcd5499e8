"""Datasheet curves, drawn from a sign-off run of the sasqlo configuration.

This script generated doc/datasheet_tuning.png, doc/datasheet_wakeup.png and
doc/datasheet_phase_error.png: python3 doc/plots.py build/signoff/sasqlo
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sasqlo_meas import model  # noqa: E402
from sasqlo_meas.meter import envelope, read_waveforms  # noqa: E402

CORNERS = {"typical": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
OUT = Path(__file__).resolve().parent


def parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def tuning(run):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    volts = np.linspace(0.2, 1.0, 81)
    styles = {"typical": "-", "slow_cold": "--", "fast_hot": ":"}
    for corner in CORNERS:
        fit = parameters(run / f"spec/model/{corner}/sasqlo_model_parameters.txt")
        points = (run / f"spec/tune/{corner}/post.log").read_text()
        for code in range(4):
            colour = f"C{code}"
            ghz = np.array([model.model_frequency(fit, code, v) for v in volts]) / 1e9
            top.plot(volts, ghz, styles[corner], color=colour,
                     label=f"band {code}" if corner == "typical" else None)
            bottom.plot(volts[1:], np.diff(ghz) / np.diff(volts) * 1e3, styles[corner], color=colour)
            for tag, v in (("0p2", 0.2), ("1p0", 1.0)):
                found = re.search(rf"^freq_b{code}_v{tag}_ghz = ([0-9.]+)", points, re.M)
                top.plot(v, float(found.group(1)), "o", color=colour, markersize=4)
    gains = (run / "spec/tuning_gain/typical/post.log").read_text()
    points = [0.3, 0.45, 0.6, 0.75, 0.9]
    for code in range(4):
        ghz = [float(re.search(rf"^freq_b{code}_v{str(v).replace('.', 'p')}_ghz = ([0-9.]+)", gains, re.M).group(1))
               for v in points]
        middle = 0.5 * (np.array(points[1:]) + np.array(points[:-1]))
        bottom.plot(middle, np.diff(ghz) / np.diff(points) * 1e3, "o", color=f"C{code}", markersize=4)
    top.set_ylabel("frequency (GHz)")
    top.legend(loc="upper left", fontsize=8)
    top.set_title("model (lines: typical, slow_cold dashed, fast_hot dotted), transistors (dots)", fontsize=9)
    bottom.set_ylabel("tuning gain (MHz/V)")
    bottom.set_xlabel("vtune (V)")
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_tuning.png", dpi=100)


def wakeup(run):
    wave = read_waveforms(run / "spec/wake/typical/wake_run.dat")
    time = wave["time"] * 1e6
    lo = wave["v(lo_ip)"] - wave["v(lo_in)"]
    times, values = envelope(wave["time"], lo, level=0.0)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(times * 1e6, values * 1e3, color="C0")
    top.set_ylabel("I buffer swing (mV)")
    step = max(1, len(time) // 4000)
    for offset, name in enumerate(("pd", "core_en", "ready")):
        bottom.plot(time[::step], wave[f"v({name})"][::step] / 1.2 + 1.5 * offset, label=name)
        bottom.text(1.26, 1.5 * offset + 0.3, name, fontsize=8)
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    top.set_title("wake-up at typical, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_wakeup.png", dpi=100)


def phase_error(run):
    samples = []
    with open(run / "spec/values.csv") as table:
        for row in csv.DictReader(table):
            found = re.fullmatch(r"typical sample (\d+)", row["where"])
            if row["row"] == "phase_error" and found:
                samples.append((int(found.group(1)), float(row["value"])))
    samples.sort()
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.bar([number for number, _ in samples], [value for _, value in samples], color="C0")
    axes.axhline(3.0, color="C3", linestyle="--", linewidth=1)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("phase error (deg)")
    axes.set_title("quadrature phase error, typical, extracted core (limit dashed)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "datasheet_phase_error.png", dpi=100)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    tuning(folder)
    wakeup(folder)
    phase_error(folder)
