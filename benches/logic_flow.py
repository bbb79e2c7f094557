#!/usr/bin/env python3
"""The calibration logic through the stock OpenROAD flow on sky130hd, timed once routed at its slow and fast corners."""
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
MAX_CORES = 3


class FlowError(RuntimeError):
    pass


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(pathlib.Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{command[0]} exited with status {status}, see {log}:\n{tail}")
    return pathlib.Path(log).read_text(errors="replace")


def make_command(flow_home, work, cores):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work / 'orfs'}", "FLOW_VARIANT=base", f"NUM_CORES={cores}"]


def flow_variables(command, work, names):
    text = run(command + ["-s"] + [f"print-{name}" for name in names], work / "variables.log", work)
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow does not define {', '.join(missing)}")
    return found


def route_drc(reports, logs):
    # detailed_route leaves its report empty when it ends clean, so an absent report is an error.
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not report.exists():
        raise FlowError(f"no detailed-route DRC report at {report}")
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    try:
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no DRC count in {metrics}: {error}")
    if int(counted) != listed:
        raise FlowError(f"detailed route counts {counted} DRC violations but its report lists {listed}")
    return listed


def corner_timing(corner, libs, results, work):
    env = dict(os.environ, TIMING_CORNER=corner, TIMING_LIBS=" ".join(libs), TIMING_RESULTS=str(results),
               TIMING_SDC=str(FLOW / "constraint.sdc"))
    openroad = shutil.which("openroad", path=env.get("PATH"))
    if openroad is None:
        raise FlowError("openroad is not on PATH")
    text = run([openroad, "-no_init", "-exit", str(FLOW / "final_timing.tcl")],
               work / f"timing_{corner}.log", work, env)
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "antenna_nets"):
        found = re.findall(rf"^timing {re.escape(corner)} {name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} at {corner} not found once in {work / f'timing_{corner}.log'}")
        figures[name] = float(found[0])
    return figures


def main():
    started = time.monotonic()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"]).resolve()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow")).resolve()
    cores = max(1, min(MAX_CORES, len(os.sched_getaffinity(0))))

    # Fresh build
    work.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(work / "orfs", ignore_errors=True)
    command = make_command(flow_home, work, cores)
    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    variables = flow_variables(command, work, names)
    corners = variables["CORNERS"]
    libs = flow_variables(command, work, [f"{corner.upper()}_LIB_FILES" for corner in corners])

    # Stock flow to the final layout
    run(command + ["finish"], work / "flow.log", work)
    results = pathlib.Path(variables["RESULTS_DIR"][0])
    reports = pathlib.Path(variables["REPORTS_DIR"][0])
    logs = pathlib.Path(variables["LOG_DIR"][0])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {results / name}")

    # Routed timing, one corner at a time
    timing = {corner: corner_timing(corner, libs[f"{corner.upper()}_LIB_FILES"], results, work)
              for corner in corners}
    drc = route_drc(reports, logs)
    antenna = max(figures["antenna_nets"] for figures in timing.values())

    setup = min(figures["setup_slack_ns"] for figures in timing.values())
    hold = min(figures["hold_slack_ns"] for figures in timing.values())
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + int(antenna)}")
    for corner, figures in timing.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {int(antenna)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
