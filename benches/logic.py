#!/usr/bin/env python3
"""Logic bench."""
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import run  # noqa: E402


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
    failures = [result for result in results if not result["passed"]]
    for result in failures:
        print(f"logic: miss {result['name']}: {result['detail']}")
    reset = [result for result in results if result["name"] == "reset"]
    unknown = reset[0]["figures"].get("reset_unknown_bits") if reset else None
    times = [result["figures"]["acquisition_us"] for result in results
             if result["name"].startswith("acquire_") and "acquisition_us" in result["figures"]]

    print(f"failures = {len(failures)}")
    print(f"cases = {len(results)}")
    if unknown is not None:
        print(f"reset_unknown_bits = {unknown}")
    if times:
        print(f"acquisition_worst_us = {max(times):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"logic: wall {time.time() - started:.1f} s", flush=True)
    if crashed or unknown is None or not times:
        print(f"logic: cases that did not finish: {crashed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
