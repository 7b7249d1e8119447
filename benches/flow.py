#!/usr/bin/env python3
"""Logic flow bench"""
import importlib.util
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = Path("asap7") / "rx_logic" / "base"

spec = importlib.util.spec_from_file_location("flow_reports", FLOW / "reports.py")
reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reports)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read(path):
    if not path.exists():
        raise reports.ReportError(f"no {path}")
    return path.read_text()


def figures(work):
    """Read the flow's reports and return the printed figures and the worst endpoints."""
    results = work / "results" / DESIGN
    logs = work / "logs" / DESIGN
    timings = [reports.parse_timing(read(work / "reports" / DESIGN / f"6_timing_{corner}.rpt"), corner)
               for corner in reports.CORNERS]
    clocks = reports.same_clocks(timings)
    setup = reports.worst([endpoint for timing in timings for endpoint in timing.setup])
    hold = reports.worst([endpoint for timing in timings for endpoint in timing.hold])
    values = {
        "setup_slack_ns": setup.slack_ps / 1000.0,
        "hold_slack_ns": hold.slack_ps / 1000.0,
        "route_violations": reports.route_violations(read(logs / "5_2_route.log")),
        "derate_pct": reports.parse_derate(read(results / "6_final.sdc")),
        "period_1g_ns": reports.bit_clock(clocks).period_ps / 1000.0,
        "period_word_ns": reports.word_clock(clocks).period_ps / 1000.0,
    }
    return values, timings, setup, hold


def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "flow" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    print(f"flow: running the logic through the flow into {work}", flush=True)

    # Run the flow from scratch
    result = subprocess.run([sys.executable, str(FLOW / "run_flow.py"), "--work", str(work)])
    if result.returncode != 0:
        print(f"flow: the flow script exited with {result.returncode}", file=sys.stderr)
        return 1

    # Read its reports
    try:
        values, timings, setup, hold = figures(work)
    except reports.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for timing in timings:
        corner_setup = reports.worst(timing.setup)
        corner_hold = reports.worst(timing.hold)
        print(f"flow: {timing.corner}: setup {corner_setup.slack_ps:.2f} ps ({corner_setup.group}, "
              f"{corner_setup.name}), hold {corner_hold.slack_ps:.2f} ps ({corner_hold.group}, {corner_hold.name})")
    metrics = work / "logs" / DESIGN / "6_report.json"
    if metrics.exists():
        stock = json.loads(metrics.read_text())
        print(f"flow: the stock final report, both corners in one session: setup "
              f"{stock.get('finish__timing__setup__ws')} ps, hold {stock.get('finish__timing__hold__ws')} ps")

    # Print the figures
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"flow: wall {time.time() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
