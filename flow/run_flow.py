#!/usr/bin/env python3
"""Logic layout flow"""
import argparse
import importlib.util
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
DESIGN = Path("asap7") / "rx_logic" / "base"
PROGRESS = re.compile(r"^(Running \S+, stage \S+|\d_\S+\s+\d+\s+\d+\s+\S+\s*$|\[ERROR|Error)")


class FlowError(Exception):
    pass


def log(message):
    print(message, flush=True)


def clock_period():
    """Return clk_1g's period in ps from the logic's SDC."""
    spec = importlib.util.spec_from_file_location("logic_timing", ROOT / "tools" / "logic_timing.py")
    logic_timing = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic_timing)
    try:
        return logic_timing.sdc_period(logic_timing.SDC.read_text())
    except logic_timing.ReportError as error:
        raise FlowError(str(error)) from None


def make(work, period, targets, log_file, extra=()):
    """Run one make of the flow, keep its output, and print its stage lines."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME is not set or holds no flow Makefile")
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"ABC_CLOCK_PERIOD_IN_PS={period:.1f}", *extra, *targets]
    with open(log_file, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            if PROGRESS.match(line):
                log("  " + line.rstrip())
        status = process.wait()
    if status != 0:
        raise FlowError(f"make {' '.join(targets)} exited with {status}; see {log_file}")


def run(work):
    work = work.resolve()
    if ROOT in work.parents and (ROOT / "build") not in work.parents:
        raise FlowError(f"the work folder {work} must lie outside the repository or under build/")

    # Start from scratch
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / kind / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    period = clock_period()
    log(f"flow: clk_1g {period:.2f} ps from rtl/rx_logic.sdc, work folder {work}")

    # Run the stock flow to the routed, filled layout
    make(work, period, ["finish"], work / "flow.log")

    # Time each corner in a session of its own
    for corner in CORNERS:
        log(f"flow: timing the routed logic at the {corner} corner")
        make(work, period, ["run"], work / f"timing_{corner}.log",
             [f"RUN_SCRIPT={FLOW / 'corner_timing.tcl'}", f"TIMING_CORNER={corner}",
              f"RUN_LOG_NAME_STEM=6_timing_{corner}"])
    return work


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="the flow's WORK_HOME (default build/flow)")
    arguments = parser.parse_args()
    try:
        work = run(arguments.work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr, flush=True)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"flow: done in {work}, {usage.ru_utime + usage.ru_stime:.1f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
