#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
RESULTS = FLOW / "results" / "ihp-sg13g2" / "sasqlo_seq" / "base"
LOGS = FLOW / "logs" / "ihp-sg13g2" / "sasqlo_seq" / "base"
REPORTS = FLOW / "reports" / "ihp-sg13g2" / "sasqlo_seq" / "base"
SDC = ROOT / "flow" / "sasqlo_seq.sdc"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The violation count sums the detailed router's DRC count and the antenna check on the
# routed design (5_2_route.json), the slew, capacitance and fanout violations of the final
# report (6_report.json), and the KLayout DRC results on the final GDS (6_drc.lyrdb, written
# by flow/run.sh without the global density rules).
VIOLATION_METRICS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"],
}
CELL_AREA = "finish__design__instance__area__stdcell"
CORE_AREA = "finish__design__core__area"

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design sasqlo_seq
set clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef {spef}
check_setup -no_clock -multiple_clock -loops -generated_clocks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
SETUP_PROBLEM = re.compile(r"There (?:is|are) \d+ (?:unclocked|register/latch pins? with multiple|combinational loop|generated clock)")


class FlowError(Exception):
    pass


def read_metrics(path, keys):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from error
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {key} is {value!r}")
        values[key] = float(value)
    return values


def count_drc(path):
    try:
        report = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path}: {error}") from error
    items = report.find("items")
    if report.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def parse_slacks(text):
    problem = SETUP_PROBLEM.search(text)
    if problem:
        raise FlowError(f"OpenSTA: {problem.group(0)}")
    slacks = {}
    for kind, value in SLACK_LINE.findall(text):
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"OpenSTA: worst {kind} slack reads {value}") from None
        # An unconstrained design reports an infinite slack.
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"OpenSTA: worst {kind} slack reads {value}")
        slacks[kind] = slack
    if set(slacks) != {"max", "min"}:
        raise FlowError("OpenSTA: worst setup or hold slack missing from its report")
    return slacks["max"], slacks["min"]


def time_corner(corner, workdir):
    liberty = LIBERTY / CORNERS[corner]
    netlist = RESULTS / "6_final.v"
    spef = RESULTS / "6_final.spef"
    for path in (liberty, netlist, spef, SDC):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    sta = shutil.which("sta")
    if sta is None:
        raise FlowError("OpenSTA (sta) is not on the PATH")

    script = Path(workdir) / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=netlist, sdc=SDC, spef=spef))
    try:
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"OpenSTA timed out at the {corner} corner") from error
    log = run.stdout + run.stderr
    (Path(workdir) / f"sta_{corner}.log").write_text(log)
    if run.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner:\n{log[-2000:]}")
    return parse_slacks(log)


def main():
    violations = 0.0
    for name, keys in VIOLATION_METRICS.items():
        violations += sum(read_metrics(LOGS / name, keys).values())
    violations += count_drc(REPORTS / "6_drc.lyrdb")
    areas = read_metrics(LOGS / "6_report.json", [CELL_AREA, CORE_AREA])

    setup = []
    hold = []
    with tempfile.TemporaryDirectory(prefix="flow_sta_") as scratch:
        workdir = os.environ.get("SIGNOFF_DIR") or scratch
        for corner in CORNERS:
            corner_setup, corner_hold = time_corner(corner, workdir)
            setup.append(corner_setup)
            hold.append(corner_hold)

    print(f"violations = {violations:g}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    # Standard cells without fillers, then the core inside the power ring.
    print(f"area_um2 = {areas[CELL_AREA]:.1f}")
    print(f"core_area_um2 = {areas[CORE_AREA]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
