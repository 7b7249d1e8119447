#!/usr/bin/env python3
"""Training trace of the logic on the model."""
import argparse
import json
import os
import sys
import time
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tb.registers import STATES  # noqa: E402

COLUMNS = ["time_ns", "state", "band", "dac", "prop_en", "ring_hz"]


class TraceError(Exception):
    pass


def log(message):
    print(f"plot_training: {message}", flush=True)


def read_trace(path, case):
    """Return (release in ns, rows) of one case's control trace, failing on a missing or malformed record."""
    path = Path(path)
    if not path.exists():
        raise TraceError(f"no trace file {path}; the case left none")
    try:
        traces = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TraceError(f"{path}: {error}") from None
    if case not in traces:
        raise TraceError(f"{path} holds no trace of {case}")
    record = traces[case]
    if record.get("columns") != COLUMNS or not record.get("trace"):
        raise TraceError(f"{path}: the trace of {case} has columns {record.get('columns')} and "
                         f"{len(record.get('trace') or [])} rows")
    for row in record["trace"]:
        if len(row) != len(COLUMNS) or row[1] not in STATES:
            raise TraceError(f"{path}: malformed trace row {row}")
    return float(record["release_ns"]), record["trace"]


def steps(rows, release_ns, column):
    """Return times in microseconds after reset release and the values of one column, as a step trace."""
    index = COLUMNS.index(column)
    times = [(row[0] - release_ns) / 1000 for row in rows]
    return times, [row[index] for row in rows]


def entered(rows, release_ns, state):
    """Return the first time in microseconds at which the sequencer reached a state, or None."""
    for row in rows:
        if row[1] == state:
            return (row[0] - release_ns) / 1000
    return None


def durations(rows, release_ns, end_state="TRACK"):
    """Return [(state, microseconds)] for each state from the release of reset up to end_state."""
    spans, current, since = [], None, 0.0
    for row in rows:
        moment = max((row[0] - release_ns) / 1000, 0.0)
        if row[1] != current:
            if current is not None:
                spans.append((current, moment - since))
            if row[1] == end_state:
                return spans
            current, since = row[1], moment
    raise TraceError(f"the trace never reaches {end_state}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder; its model point at tt gives the parameter set")
    parser.add_argument("--parameters", help="a parameter set to use instead, such as tests/cases/model_tt.json")
    parser.add_argument("--case", default="acquire_band0_plus300")
    parser.add_argument("--build", default=str(ROOT / "build" / "work" / "datasheet" / "training"))
    parser.add_argument("--label", required=True, help="words naming the run, for the title")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    started = time.time()

    parameters = (Path(args.parameters) if args.parameters
                  else Path(args.run) / "spec" / "model" / "tt" / "model" / "parameters.json")
    if not parameters.exists():
        raise TraceError(f"no parameter set {parameters}")

    # Run the one case with the trace recorder on
    from tb import run as logic
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    trace_path = build / "trace.json"
    if trace_path.exists():
        trace_path.unlink()
    os.environ["LOGIC_TRACE"] = str(trace_path)
    log(f"running {args.case} on {parameters} in {build}")
    results = logic.run([args.case], parameters, build=build)
    if len(results) != 1 or not results[0]["passed"]:
        raise TraceError(f"{args.case} did not pass: {results}")
    log(f"{args.case}: {results[0]['detail']}")
    release_ns, rows = read_trace(trace_path, args.case)
    lock_us = entered(rows, release_ns, "TRACK")
    if lock_us is None:
        raise TraceError(f"{args.case} never reached TRACK in its trace")
    spans = durations(rows, release_ns)
    log(f"{len(rows)} control changes, TRACK entered at {lock_us:.2f} us; "
        + ", ".join(f"{state} {length:.2f} us" for state, length in spans))

    # Draw band, DAC and state on one time axis
    figure, (band_axes, dac_axes, state_axes) = plt.subplots(3, 1, figsize=(5.5, 4.2), dpi=80, sharex=True)
    times, bands = steps(rows, release_ns, "band")
    band_axes.step(times, bands, where="post", color="tab:blue")
    band_axes.set_ylabel("band", fontsize=8)
    band_axes.set_ylim(-0.5, 7.5)
    times, codes = steps(rows, release_ns, "dac")
    dac_axes.step(times, codes, where="post", color="tab:green")
    dac_axes.set_ylabel("DAC code", fontsize=8)
    times, states = steps(rows, release_ns, "state")
    state_axes.step(times, [STATES.index(state) for state in states], where="post", color="tab:red")
    state_axes.set_yticks(range(len(STATES)))
    state_axes.set_yticklabels(STATES, fontsize=6)
    state_axes.set_xlabel("time after reset release (µs)", fontsize=8)
    for axes in (band_axes, dac_axes, state_axes):
        axes.axvline(lock_us, color="grey", linewidth=0.8, linestyle="--")
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    state_axes.text(lock_us, 0.5, f" lock {lock_us:.2f} µs", fontsize=7, color="grey")
    for state, length in spans:
        start = entered(rows, release_ns, state)
        state_axes.text(max(start, 0.0) + 0.2, STATES.index(state) + 0.3, f"{length:.2f} µs", fontsize=6)
    band_axes.set_title(f"{args.case}, RTL in Icarus around the model\n{args.label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    log(f"wrote {args.out}, {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except TraceError as error:
        print(f"plot_training: error: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
