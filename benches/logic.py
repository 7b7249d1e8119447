#!/usr/bin/env python3
"""Logic bench."""
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import run  # noqa: E402
from tools import datasheet  # noqa: E402

PENDING = ROOT / "signoff" / "pending"


def listed_misses(path=PENDING, cases=None):
    """Return {case: key} for the cases that signoff/pending lists as misses.

    A line whose key has no colon stands for a part of the design not built yet, and it names the
    logic bench's cases that need that part as "logic cases (name, name)". Those cases stay in the
    bench as listed misses. An unreadable list or an unknown case name fails, so no case is ever
    excused by default."""
    cases = set(run.CASES if cases is None else cases)
    try:
        items = datasheet.read_pending(path)
    except datasheet.DatasheetError as failure:
        raise run.RunError(str(failure)) from None
    listed = {}
    for item in items:
        for group in re.findall(r"logic cases \(([^)]*)\)", item.reason):
            if ":" in item.key:
                raise run.RunError(f"logic cases listed under a row's key {item.key}")
            names = [name for name in re.split(r"[,\s]+", group) if name]
            unknown = [name for name in names if name not in cases]
            if not names or unknown:
                raise run.RunError(f"{item.key}: unknown logic cases {unknown or group!r}")
            for name in names:
                listed.setdefault(name, item.key)
    return listed


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = run.CASES_DIR / "model_tt.json"
    corners = run.corner_files()
    missing = [corner for corner in run.CORNERS if corner not in corners]
    if not parameters.exists() or missing:
        print(f"logic: corner parameter files missing for {missing or ['tt']} in {run.CASES_DIR}", file=sys.stderr)
        return 2
    print(f"logic: {len(run.CASES)} cases on the model with {parameters.name}, in {folder}", flush=True)

    # Run every case, printing each as it ends
    try:
        results = run.run(run.CASES, parameters, folder / "cocotb", corners)
    except run.RunError as failure:
        print(f"logic: {failure}", file=sys.stderr)
        return 2

    crashed = [result["name"] for result in results if result["detail"] == "did not run to its end"]
    try:
        listed = listed_misses()
    except run.RunError as failure:
        print(f"logic: {failure}", file=sys.stderr)
        return 2
    misses = [result for result in results if not result["passed"]]
    failures = [result for result in misses if result["name"] not in listed]
    for result in misses:
        if result["name"] in listed:
            print(f"logic: listed miss {result['name']} (signoff/pending {listed[result['name']]}): "
                  f"{result['detail']}")
        else:
            print(f"logic: miss {result['name']}: {result['detail']}")
    for name in sorted(set(listed) - {result["name"] for result in misses}):
        print(f"logic: {name} passes while signoff/pending {listed[name]} still lists it")
    reset = [result for result in results if result["name"] == "reset"]
    unknown = reset[0]["figures"].get("reset_unknown_bits") if reset else None

    # Print how each case's training ended, in lock or in FAIL
    for result in results:
        print(f"logic: acquisition {result['name']}: {describe(training_end(result['figures']))}")
    worst = slowest(results)

    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(misses) - len(failures)}")
    print(f"cases = {len(results)}")
    if unknown is not None:
        print(f"reset_unknown_bits = {unknown}")
    if worst is not None:
        print(f"logic: slowest end of training {worst[1]:.3f} us in {worst[0]}")
        print(f"acquisition_worst_us = {worst[1]:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"logic: wall {time.time() - started:.1f} s", flush=True)
    if crashed or unknown is None or worst is None:
        print(f"logic: cases that did not finish: {crashed}", file=sys.stderr)
        return 1
    return 0


def training_end(figures):
    """Return ("lock", us) or ("FAIL (cause)", us) for a case's training, or None if it gave neither."""
    if isinstance(figures.get("acquisition_us"), (int, float)):
        return "lock", float(figures["acquisition_us"])
    if isinstance(figures.get("fail_us"), (int, float)):
        return f"FAIL ({figures.get('cause', 'no cause read')})", float(figures["fail_us"])
    return None


def slowest(results):
    """Return (name, us) of the case whose training ended last, or None if none ended."""
    ends = [(training_end(result["figures"]), result["name"]) for result in results]
    ends = [(end[1], name) for end, name in ends if end is not None]
    if not ends:
        return None
    worst = max(ends)
    return worst[1], worst[0]


def describe(end):
    return "no end of training recorded" if end is None else f"{end[0]} at {end[1]:.3f} us"


if __name__ == "__main__":
    sys.exit(main())
