#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sasqlo_meas.meter import MeasurementError, crossings, read_waveforms  # noqa: E402

DECK = ROOT / "benches/logic_case.sp"
WRAPPER = ROOT / "benches/seq_cosim.inc"
RESET_BENCH = ROOT / "benches/logic_reset.sv"
SEQUENCER_RTL = ROOT / "rtl/sasqlo_seq.sv"
SEQUENCER_VVP = ROOT / "build/sasqlo_seq.vvp"
MODEL_OSDI = ROOT / "build/sasqlo_model.osdi"
GATE_NETLIST = ROOT / "build/flow/sasqlo_seq.v"
CELL_MODELS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

PERIOD = 31.25e-9
FIRST_EDGE = 0.25e-9           # mid-rail crossing of the first clk_ref edge at the source
BIAS_CYCLES = 4
SYNC_EDGES = 2                 # edges after the one that first samples pd or amp_ok
WAKE_LIMIT = 1.0e-6
CLOCKED = 2e-9                 # latest output edge after the clock edge that moves it
CLEARED = 2e-9                 # latest output fall after pd or rst_n is asserted
EDGE_MARGIN = 0.25e-9          # an input this close to a clock edge may be sampled by either
SETTLED = 2e-9                 # start of the idle check, past the sequencer's first event
RUN_MINUTES = 10
WORKERS = 2

VECTORS = {
    "v(vdd)": "vdd", "v(pd)": "pd", "v(rst_n)": "rst_n", "v(xseq.clk_buf)": "clk",
    "v(xseq.amp_buf)": "amp_ok", "v(bias_en)": "bias_en", "v(core_en)": "core_en",
    "v(ready)": "ready", "v(timeout)": "timeout",
    **{f"v(xseq.wake{bit})": f"wake{bit}" for bit in range(6)},
}
WAKE_BITS = [f"wake{bit}" for bit in range(6)]
OUTPUTS = ["bias_en", "core_en", "ready", "timeout", *WAKE_BITS]
ERROR_LINE = re.compile(r"^\s*Error|error:|Unable to open|aborted|Timestep too small|"
                        r"singular matrix|cannot be found|Could not find", re.I | re.M)


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


class SimulationError(RuntimeError):
    pass


# CHECKS
class Checks:
    def __init__(self, case):
        self.case = case
        self.count = 0
        self.failed = []

    def expect(self, ok, text):
        self.count += 1
        if not ok:
            self.failed.append(text)
            print(f"FAIL {self.case}: {text}", file=sys.stderr)
        return ok


def ns(seconds):
    return f"{seconds * 1e9:.2f} ns"


# WAVEFORMS
class Run:
    """Logic levels of one case, judged at half the supply."""

    def __init__(self, waves, checks):
        missing = [vector for vector in VECTORS if vector not in waves]
        if "time" not in waves or missing:
            raise MeasurementError(f"vectors missing from the run: {', '.join(missing) or 'time'}")
        self.time = np.asarray(waves["time"], dtype=float)
        self.waves = {name: np.asarray(waves[vector], dtype=float) for vector, name in VECTORS.items()}
        self.half = 0.5 * float(np.median(self.waves["vdd"]))
        self.edges = crossings(self.time, self.waves["clk"], "rise", self.half)
        if len(self.edges) < 2:
            raise MeasurementError("clk_ref has fewer than two edges")
        self.checks = checks

    @classmethod
    def from_file(cls, path, stop, checks):
        waves = read_waveforms(path)
        if waves["time"][-1] < stop - 1e-12:
            raise MeasurementError(f"{path}: run ends at {ns(waves['time'][-1])}, not {ns(stop)}")
        return cls(waves, checks)

    def expect(self, ok, text):
        return self.checks.expect(ok, text)

    def rises(self, name, start, stop):
        times = crossings(self.time, self.waves[name], "rise", self.half)
        return times[(times > start) & (times <= stop)]

    def first_rise(self, name, start, stop):
        times = self.rises(name, start, stop)
        return float(times[0]) if len(times) else None

    def high_at(self, name, moment):
        return float(np.interp(moment, self.time, self.waves[name])) > self.half

    def wrong_level(self, name, start, stop, high):
        """First moment in [start, stop] at which name is not at the level asked, or None."""
        inside = (self.time >= start) & (self.time <= stop)
        times = np.concatenate([[start], self.time[inside], [stop]])
        values = np.interp(times, self.time, self.waves[name])
        wrong = np.nonzero(values <= self.half if high else values >= self.half)[0]
        return float(times[wrong[0]]) if len(wrong) else None

    def first_samples(self, moment):
        """Indices of the clock edges that may be the first to sample an input that changed at moment."""
        after = int(np.searchsorted(self.edges, moment, side="right"))
        indices = {after}
        if after < len(self.edges) and self.edges[after] - moment < EDGE_MARGIN:
            indices.add(after + 1)
        if after > 0 and moment - self.edges[after - 1] < EDGE_MARGIN:
            indices.add(after - 1)
        return indices

    def clocked_by(self, moment):
        """Index of the clock edge that an output edge at moment follows, or None if it follows none."""
        before = int(np.searchsorted(self.edges, moment, side="right")) - 1
        if before >= 0 and moment - self.edges[before] <= CLOCKED:
            return before
        return None

    def wake_cycles(self, moment):
        return sum(1 << bit for bit in range(6) if self.high_at(f"wake{bit}", moment))

    def edge_at(self, index):
        return float(self.edges[index]) if index < len(self.edges) else float("inf")


# EXPECTATIONS
def expect_rise(run, name, allowed, start, stop):
    """name rises once, on one of the allowed clock edges, and stays high until stop.

    An output whose allowed edges all come after stop stays low instead. Returns the edge index."""
    label = " or ".join(str(index) for index in sorted(allowed))
    times = run.rises(name, start, stop)
    if min(run.edge_at(index) for index in allowed) >= stop:
        wrong = run.wrong_level(name, start, stop, high=False)
        run.expect(wrong is None, f"{name} is high at {ns(wrong or 0)}, before its edge {label}")
        return None
    if not run.expect(len(times) == 1,
                      f"{name} rises {len(times)} times between {ns(start)} and {ns(stop)}"):
        return None
    index = run.clocked_by(times[0])
    if not run.expect(index in allowed,
                      f"{name} rises at {ns(times[0])} on edge {index}, expected edge {label}"):
        return index
    wrong = run.wrong_level(name, times[0] + CLOCKED, stop, high=True)
    run.expect(wrong is None, f"{name} falls at {ns(wrong or 0)}, before {ns(stop)}")
    return index


def expect_idle(run, stop):
    for name in OUTPUTS:
        wrong = run.wrong_level(name, SETTLED, stop, high=False)
        run.expect(wrong is None, f"{name} is high at {ns(wrong or 0)} while pd holds the sequencer")


def expect_cleared(run, asserted, stop, cause):
    for name in OUTPUTS:
        wrong = run.wrong_level(name, asserted + CLEARED, stop, high=False)
        run.expect(wrong is None,
                   f"{name} is high at {ns(wrong or 0)}, after {cause} was asserted at {ns(asserted)}")


def expect_wake(run, release, stop, timeout=False):
    """One wake-up after pd or rst_n is released at release, judged up to stop.

    Returns the edge indices of bias_en, core_en and ready, each None where it does not rise."""
    bias = expect_rise(run, "bias_en", {index + SYNC_EDGES for index in run.first_samples(release)},
                       release, stop)
    if bias is None:
        return None, None, None
    core = expect_rise(run, "core_en", {bias + BIAS_CYCLES}, release, stop)
    if not timeout:
        wrong = run.wrong_level("timeout", release, stop, high=False)
        run.expect(wrong is None, f"timeout is high at {ns(wrong or 0)}")
    if core is None:
        return bias, None, None

    # The amp_ok synchroniser first samples on the edge after core_en, or after amp_ok rises.
    if run.high_at("amp_ok", run.edge_at(core)):
        first = {core + 1}
    else:
        rise = run.first_rise("amp_ok", run.edge_at(core), stop)
        if rise is None:
            wrong = run.wrong_level("ready", release, stop, high=False)
            run.expect(wrong is None,
                       f"ready is high at {ns(wrong or 0)}, and amp_ok has not risen since core_en")
            return bias, core, None
        first = run.first_samples(rise)
    ready = expect_rise(run, "ready", {index + SYNC_EDGES for index in first}, release, stop)
    if ready is not None:
        cycles = run.wake_cycles(stop - CLOCKED)
        run.expect(cycles == ready - bias,
                   f"wake_cycles reads {cycles}, and ready came {ready - bias} cycles after bias_en")
    return bias, core, ready


# CASES
@dataclass
class Case:
    judge: object
    release: float
    stop: float
    params: dict = field(default_factory=dict)

    def deck_params(self):
        values = dict(pd_high=1, pd_low=2, pd_final=3, rst_low=1, rst_high=2, rst_final=3,
                      force=0, force_end=1, threshold=0.6)
        values.update(self.params)
        values.update(release=self.release, tstop=self.stop)
        return values


def judge_wake(run, case, figures):
    expect_idle(run, case.release)
    expect_wake(run, case.release, case.stop)


def judge_stale_held(run, case, figures):
    expect_idle(run, case.release)
    _, core, _ = expect_wake(run, case.release, case.stop)
    if core is not None:
        run.expect(run.high_at("amp_ok", run.edge_at(core)), "amp_ok is low when core_en rises")


def judge_stale_pulse(run, case, figures):
    expect_idle(run, case.release)
    force_end = case.params["force_end"]
    wrong = run.wrong_level("amp_ok", case.release, force_end - CLEARED, high=True)
    run.expect(wrong is None, f"amp_ok is low at {ns(wrong or 0)}, before the force ends")
    _, core, _ = expect_wake(run, case.release, case.stop)
    if core is not None:
        run.expect(run.edge_at(core) > force_end, "core_en rises before the force on amp_ok ends")


def judge_timeout(run, case, figures):
    expect_idle(run, case.release)
    final = case.params["pd_final"]
    wrong = run.wrong_level("amp_ok", SETTLED, case.stop, high=False)
    run.expect(wrong is None, f"amp_ok is high at {ns(wrong or 0)} with the threshold out of reach")
    bias, _, _ = expect_wake(run, case.release, final, timeout=True)
    times = run.rises("timeout", case.release, final)
    if run.expect(len(times) == 1, f"timeout rises {len(times)} times"):
        delay = float(times[0] - case.release)
        figures["timeout_ns"] = delay * 1e9
        edge = run.clocked_by(times[0])
        if edge is not None and bias is not None:
            figures["timeout_cycles"] = edge - bias
        run.expect(delay <= WAKE_LIMIT, f"timeout comes {ns(delay)} after the release")
        wrong = run.wrong_level("timeout", times[0] + CLOCKED, final, high=True)
        run.expect(wrong is None, f"timeout falls at {ns(wrong or 0)}")
    expect_cleared(run, final, case.stop, "pd")


def judge_pd_pulse(run, case, figures):
    expect_idle(run, case.release)
    high, low, final = (case.params[name] for name in ("pd_high", "pd_low", "pd_final"))
    _, core, _ = expect_wake(run, case.release, high)
    run.expect(core is not None and run.high_at("core_en", high), "core_en is low when the pd pulse comes")
    expect_cleared(run, high, low, "pd")
    _, _, ready = expect_wake(run, low, final)
    run.expect(ready is not None, "ready does not rise after the second release")
    expect_cleared(run, final, case.stop, "pd")


def judge_reset(run, case, figures):
    expect_idle(run, case.release)
    low, high, final = (case.params[name] for name in ("rst_low", "rst_high", "rst_final"))
    wrong = run.wrong_level("pd", case.release + CLEARED, case.stop, high=False)
    run.expect(wrong is None, f"pd is high at {ns(wrong or 0)}")
    bias, _, _ = expect_wake(run, case.release, low)
    run.expect(bias is not None and run.high_at("bias_en", low), "bias_en is low when rst_n falls")
    expect_cleared(run, low, high, "rst_n")
    _, _, ready = expect_wake(run, high, final)
    run.expect(ready is not None, "ready does not rise after rst_n is released")
    expect_cleared(run, final, case.stop, "rst_n")


# Each release crosses mid-rail at the named offset after clk_ref edge 3 at the source. The slowest
# phase is placed 0.5 ns after the edge, not closer, because the clock reaches d_cosim 0.12 ns after
# its source and the bridges take pd at the next time point, up to one 0.2 ns step late.
SLOWEST = edge_time(3) + 0.5e-9
CASES = {
    "phase_0": Case(judge_wake, SLOWEST, 600e-9),
    "phase_1": Case(judge_wake, edge_time(3) + PERIOD / 4, 600e-9),
    "phase_2": Case(judge_wake, edge_time(3) + PERIOD / 2, 600e-9),
    "phase_3": Case(judge_wake, edge_time(3) + 3 * PERIOD / 4, 600e-9),
    "phase_4": Case(judge_wake, edge_time(4) - 0.5e-9, 600e-9),
    # amp_ok is high from the start, and ready must still take three edges after core_en.
    "stale_held": Case(judge_stale_held, SLOWEST, 600e-9, dict(force=1)),
    # amp_ok high through the bias wait and dropped half a cycle before core_en, with the model's
    # own amp_ok out of reach.
    "stale_pulse": Case(judge_stale_pulse, SLOWEST, 600e-9,
                        dict(force=1, force_end=edge_time(9) + PERIOD / 2, threshold=2)),
    "timeout": Case(judge_timeout, SLOWEST, SLOWEST + 1.15e-6,
                    dict(threshold=2, pd_final=SLOWEST + 1.1e-6)),
    # The pulse falls between two edges, with core_en up and amp_ok in the synchroniser.
    "pd_pulse": Case(judge_pd_pulse, SLOWEST, 720e-9,
                     dict(pd_high=edge_time(11) + PERIOD / 2, pd_low=edge_time(11) + PERIOD / 2 + 10e-9,
                          pd_final=700e-9)),
    # rst_n is low across two edges in the bias wait, with pd low.
    "reset": Case(judge_reset, SLOWEST, 700e-9,
                  dict(rst_low=edge_time(8) + PERIOD / 2, rst_high=edge_time(10) + 10e-9, rst_final=680e-9)),
}


# SIMULATION
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run the bench under signoff")
    return value


def fill(text, values):
    return re.sub(r"\$(ROOT|SIGNOFF_HEADER|SIGNOFF_NETLIST)\b", lambda match: values[match.group(1)], text)


def simulate(name, case, folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("case.dat", "case.log"):
        (folder / stale).unlink(missing_ok=True)
    # ngspice lowercases the d_cosim card, so a project path with capitals would not open. The
    # sequencer image is linked into the run folder under a lowercase name instead.
    image = folder / "sequencer.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(SEQUENCER_VVP)
    wrapper = WRAPPER.read_text().replace("$ROOT/build/sasqlo_seq.vvp", "sequencer.vvp")
    if "sequencer.vvp" not in wrapper:
        raise SimulationError(f"{WRAPPER}: no sim_args naming $ROOT/build/sasqlo_seq.vvp")
    (folder / "seq_cosim.inc").write_text(fill(wrapper, values))
    (folder / "case.param").write_text(
        "".join(f".param {key}={value:.9g}\n" for key, value in case.deck_params().items()))
    (folder / "case.sp").write_text(fill(DECK.read_text(), values))
    try:
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {RUN_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / "case.log").write_text(log)
    found = ERROR_LINE.search(log)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}), see {folder / 'case.log'}")
    return folder / "case.dat"


def judge(name, case, record, figures):
    checks = Checks(name)
    try:
        run = Run.from_file(record, case.stop, checks)
    except MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None
    case.judge(run, case, figures)
    return checks


# RESET TEST
def reset_test(label, sources, folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"reset_{label}.vvp"
    image.unlink(missing_ok=True)
    log = folder / f"reset_{label}.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset", "-o", str(image),
                                  str(RESET_BENCH), *map(str, sources)], capture_output=True, text=True)
    text = compile_run.stdout + compile_run.stderr
    if compile_run.returncode != 0 or not image.is_file():
        log.write_text(text)
        raise SimulationError(f"reset {label}: iverilog failed, see {log}")
    try:
        sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                 timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"reset {label}: vvp ran past {RUN_MINUTES} minutes") from None
    text += sim_run.stdout + sim_run.stderr
    log.write_text(text)
    if sim_run.returncode != 0:
        raise SimulationError(f"reset {label}: vvp failed, see {log}")
    return unknown_outputs(text, f"reset {label}")


def unknown_outputs(text, label):
    samples = re.findall(r"^samples = (\d+)$", text, re.M)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    if len(samples) != 1 or len(unknown) != 1 or int(samples[0]) == 0:
        raise SimulationError(f"{label}: the testbench gave no count of unknown outputs")
    return int(unknown[0])


def gate_sources(netlist):
    if not netlist.is_file():
        raise SimulationError(f"gate-level netlist {netlist} is missing: run the flow first")
    if not re.search(r"^\s*sg13g2_\w+\s", netlist.read_text(), re.M):
        raise SimulationError(f"{netlist} holds no sg13g2_stdcell instance")
    cells = Path(environment("PDK_ROOT")) / CELL_MODELS
    models = [cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise SimulationError(f"{model} is missing")
    return [netlist, *models]


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, default=GATE_NETLIST)
    arguments = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        values = dict(ROOT=str(ROOT), SIGNOFF_HEADER=environment("SIGNOFF_HEADER"),
                      SIGNOFF_NETLIST=environment("SIGNOFF_NETLIST"))
        for built in (SEQUENCER_VVP, MODEL_OSDI):
            if not built.is_file():
                raise SimulationError(f"{built} is missing: run make rtl model")
        netlist = gate_sources(arguments.netlist.resolve())

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            records = {name: pool.submit(simulate, name, CASES[name], folder / name, values)
                       for name in CASES}
        figures = {}
        failures = 0
        count = 0
        for name in CASES:
            checks = judge(name, CASES[name], records[name].result(), figures)
            print(f"{name}: {checks.count} checks, {len(checks.failed)} failed")
            failures += len(checks.failed)
            count += checks.count

        rtl_unknowns = reset_test("rtl", [SEQUENCER_RTL], folder / "reset")
        gate_unknowns = reset_test("gate", netlist, folder / "reset")
    except (SimulationError, MeasurementError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"checks = {count}")
    print(f"failures = {failures}")
    print(f"rtl_unknowns = {rtl_unknowns}")
    print(f"gate_unknowns = {gate_unknowns}")
    print(f"reset_unknowns = {rtl_unknowns + gate_unknowns}")
    cpu = sum(usage.ru_utime + usage.ru_stime
              for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
