#!/usr/bin/env python3
"""halsh_ctrl flow bench"""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
VARIANT = "bench"
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PERIOD_NS = 10.0
STAGE = re.compile(r"^Running \S+, stage (\S+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
DRC_VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")


class FlowError(Exception):
    pass


def fail(message):
    print(f"flow: {message}", flush=True)
    sys.exit(1)


def drc_count(report):
    """Violations listed in the detailed router's DRC report, which is empty when clean."""
    if not report.is_file():
        raise FlowError(f"missing DRC report {report}")
    return sum(1 for line in report.read_text().splitlines() if DRC_VIOLATION.match(line))


def route_log_counts(log):
    """Last routing violation count and last antenna net count in the route stage's log."""
    if not log.is_file():
        raise FlowError(f"missing route log {log}")
    text = log.read_text()
    routes = ROUTE_VIOLATIONS.findall(text)
    antennas = ANTENNA_NETS.findall(text)
    if not routes:
        raise FlowError(f"no routing violation count in {log}")
    if not antennas:
        raise FlowError(f"no antenna check in {log}")
    return int(routes[-1]), int(antennas[-1])


def violations(reports, logs):
    """Routing DRC plus antenna violations after the route."""
    antenna_report = reports / "drt_antennas.log"
    if not antenna_report.is_file():
        raise FlowError(f"missing antenna report {antenna_report}")
    listed = drc_count(reports / "5_route_drc.rpt")
    routed, antennas = route_log_counts(logs / "5_2_route.log")
    return max(listed, routed) + antennas


def measured_figures(text, names):
    """Figures printed as 'name = number' by measure.tcl, each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise FlowError(f"{match.group(1)} printed twice")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"unreadable figure: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"figures not printed: {', '.join(missing)}")
    return figures


def setup_complaints(text):
    """Lines that check_setup printed between its markers."""
    lines = text.splitlines()
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise FlowError("check_setup markers missing") from None
    return [line for line in lines[begin + 1:end] if line.strip()]


def run_flow(work, log):
    """Run the stock flow through routing and the final report, printing each stage."""
    command = ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
               "NUM_CORES=2", "finish"]
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            match = STAGE.match(line)
            if match:
                print(f"flow: stage {match.group(1)}", flush=True)
        return process.wait()


def measure(work, corner):
    """Slack at one corner on the routed design, and its area."""
    results = work / "results" / "ihp-sg13g2" / "halsh_ctrl" / VARIANT
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    liberty = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / CORNER_LIBERTY[corner]
    environment = dict(os.environ, HALSH_RESULTS=str(results), HALSH_LIBERTY=str(liberty),
                       HALSH_SDC=str(FLOW / "constraint.sdc"))
    log = work / f"measure_{corner}.log"
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "measure.tcl")], cwd=work,
                            env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad failed at the {corner} corner, see {log}")
    for line in result.stdout.splitlines():
        if re.match(r"^\[?(ERROR|Error)", line):
            raise FlowError(f"openroad error at the {corner} corner: {line}")
    complaints = setup_complaints(result.stdout)
    if complaints:
        raise FlowError(f"check_setup at the {corner} corner: {complaints[0]}")
    figures = measured_figures(result.stdout, ["setup_slack_ns", "hold_slack_ns", "die_area_um2",
                                               "core_area_um2", "cell_count"])
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) > PERIOD_NS:
            raise FlowError(f"{name} at the {corner} corner is {figures[name]} ns, so no path was timed")
    return figures


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    # Start from an empty work folder in the run's own folder, or in build/flow by hand.
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # run the flow
    print(f"flow: ORFS in {work}", flush=True)
    start = time.monotonic()
    log = work / "make.log"
    if run_flow(work, log) != 0:
        print("".join(log.read_text().splitlines(keepends=True)[-20:]), end="")
        fail(f"the flow failed, see {log}")
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)

    # count violations and time each corner
    try:
        count = violations(work / "reports" / "ihp-sg13g2" / "halsh_ctrl" / VARIANT,
                           work / "logs" / "ihp-sg13g2" / "halsh_ctrl" / VARIANT)
        corners = {}
        for corner in CORNER_LIBERTY:
            print(f"flow: timing at the {corner} corner", flush=True)
            corners[corner] = measure(work, corner)
    except FlowError as error:
        fail(str(error))

    # print the figures
    print(f"violations = {count}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    area = corners["slow"]
    print(f"die_area_um2 = {area['die_area_um2']:.1f}")
    print(f"core_area_um2 = {area['core_area_um2']:.1f}")
    print(f"cell_count = {area['cell_count']:.0f}")


if __name__ == "__main__":
    main()
