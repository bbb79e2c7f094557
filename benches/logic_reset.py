#!/usr/bin/env python3
"""logic_reset: output bits of rajpipe_calibration left unknown after reset, in Icarus."""
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["tb/logic_reset_tb.sv", "rtl/rajpipe_calibration.sv"]    # the bench's timescale first
LANES = 9


def run(command, log):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        return 127, f"cannot start {command[0]}: {error}\n"
    pathlib.Path(log).write_text(result.stdout)
    return result.returncode, result.stdout


def main():
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset").resolve()
    out.mkdir(parents=True, exist_ok=True)
    program = out / "logic_reset.vvp"

    status, text = run(["iverilog", "-g2012", "-Wall", "-o", str(program), "-s", "logic_reset_tb",
                        *[str(ROOT / source) for source in SOURCES]], out / "logic_reset_build.log")
    print(text, end="")
    # Icarus says "sorry" where it leaves a construct out, which would test a different circuit.
    if status != 0 or re.search(r"\bsorry\b", text):
        print(f"logic_reset: iverilog could not build the test (status {status})")
        return 1

    status, text = run(["vvp", "-n", str(program)], out / "logic_reset_sim.log")
    print(text, end="")
    lanes = re.findall(r"^lane latency (\d+) scenario (\d+): unknown bits (\d+) ", text, re.M)
    finished = re.search(r"^logic reset finished, unknown bits (\d+)$", text, re.M)
    if status != 0 or len(lanes) != LANES or not finished:
        print(f"logic_reset: the simulation stopped early (status {status}, {len(lanes)} of {LANES} lanes)")
        return 1

    total = sum(int(bits) for _, _, bits in lanes)
    if total != int(finished.group(1)):
        print("logic_reset: the lanes and the total disagree")
        return 1
    for latency, scenario, bits in lanes:
        print(f"unknown_outputs_l{latency}_scenario{scenario} = {bits}")
    children_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - started + children_after.ru_utime - children.ru_utime
           + children_after.ru_stime - children.ru_stime)
    print(f"cpu_s = {cpu:.1f}")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
