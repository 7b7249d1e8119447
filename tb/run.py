#!/usr/bin/env python3
"""Runner of the logic's cocotb cases around the lane model."""
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
RTL = ROOT / "rtl"
TB = ROOT / "tb"
CASES_DIR = ROOT / "tests" / "cases"
DEFAULT_BUILD = ROOT / "build" / "logic"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RETRAIN_CORNERS = ("tt", "ss_hot")
RETRAIN_CASES = [f"{prefix}_{corner}" for corner in RETRAIN_CORNERS
                 for prefix in ("trim_near_balance", "retrim", "restart_on_prbs", "trim_on_prbs", "band_retry")]
RIPPLE_CORNERS = ("tt", "ss_hot")
RIPPLE_FREQUENCIES_MHZ = (1, 10, 100)
RIPPLE_CASES = [f"supply_ripple_{frequency}mhz_{corner}" for corner in RIPPLE_CORNERS
                for frequency in RIPPLE_FREQUENCIES_MHZ]

ACQUISITION_CASES = [f"acquire_band{band}_{sign}300" for sign in ("plus", "minus") for band in range(8)]
CASES = (["reset"]
         + ACQUISITION_CASES[:5] + ["eye_scan_plus300"] + ACQUISITION_CASES[5:8]
         + ACQUISITION_CASES[8:13] + ["eye_scan_minus300"] + ACQUISITION_CASES[13:]
         + ["drift_ramp", "dac_saturation", "no_lock_slow", "no_lock_fast"]
         + [f"nearer_band_{corner}" for corner in CORNERS]
         + ["dac_boundary_phase1", "dac_boundary_phase2", "dac_boundary_phase0", "dac_carry", "trim"]
         + RETRAIN_CASES + ["band_retry_fail", "band_retry_no_lock"] + RIPPLE_CASES)


class RunError(RuntimeError):
    """The cases could not be built or run."""


def sources():
    """Return the RTL with the package first, then the harness."""
    package = RTL / "revolvingphase_pkg.sv"
    if not package.exists():
        raise RunError(f"no package {package}")
    modules = sorted(path for path in RTL.glob("*.sv") if path != package)
    return [package] + modules + [TB / "lane_harness.sv"]


def case_corner(name):
    """Return the corner whose parameter file a case needs, or None."""
    for corner in CORNERS:
        if name.endswith(f"_{corner}") and (name.startswith("nearer_band_") or name in RETRAIN_CASES
                                            or name in RIPPLE_CASES):
            return corner
    return None


def corner_files():
    """Return the corner parameter files that exist, by corner."""
    return {corner: str(CASES_DIR / f"model_{corner}.json") for corner in CORNERS
            if (CASES_DIR / f"model_{corner}.json").exists()}


def order(cases):
    """Keep the table's order, which lets a case continue the lock that the one before it left."""
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        raise RunError(f"unknown cases {unknown}; known: {', '.join(CASES)}")
    return [name for name in CASES if name in cases]


def with_pushing(corners, pushing, folder):
    """Return copies of the corner files whose supply pushing is one flat figure (fraction a volt), in folder."""
    from model.parameters import ParameterError, load
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies = {}
    for corner, source in corners.items():
        try:
            parameters = load(source)
        except ParameterError as failure:
            raise RunError(str(failure)) from None
        parameters.supply_pushing = [[0.0, float(pushing)]]
        parameters.generated += f"; supply pushing replaced by {pushing * 0.1:.4f} %/mV at every frequency"
        parameters.validate()
        copies[corner] = folder / f"model_{corner}.json"
        parameters.save(copies[corner])
    return copies


def run(cases, parameters=None, build=DEFAULT_BUILD, corners=None):
    """Build the logic with Icarus and run the named cases; return one result dict a case.

    parameters is a LaneParameters, a path to its JSON file, or None for the typical corner's
    set in tests/cases. corners maps a corner to its parameter file for the nearer-band cases.
    """
    from cocotb_tools.runner import get_runner

    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    if parameters is None:
        parameters = CASES_DIR / "model_tt.json"
    if hasattr(parameters, "save"):
        path = build / "parameters.json"
        parameters.save(path)
        parameters = path
    parameters = Path(parameters).resolve()
    if not parameters.exists():
        raise RunError(f"no parameter file {parameters}")
    corners = corner_files() if corners is None else {key: str(Path(value).resolve()) for key, value in corners.items()}
    names = order(list(cases))
    needed = sorted({case_corner(name) for name in names} - {None} - set(corners))
    if needed:
        raise RunError(f"cases need the parameter files of {needed}; have {sorted(corners)}")

    results_path = build / "results.json"
    if results_path.exists():
        results_path.unlink()

    print(f"logic: building {len(sources())} sources with Icarus in {build}", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in sources()], hdl_toplevel="lane_harness", build_dir=str(build),
                 timescale=("1ps", "1fs"), build_args=["-g2012"], always=True)
    print(f"logic: running {len(names)} cases on {parameters.name}", flush=True)
    environment = {
        "LOGIC_CASES": ",".join(names),
        "LOGIC_PARAMETERS": str(parameters),
        "LOGIC_RESULTS": str(results_path),
        "LOGIC_CORNERS": json.dumps(corners),
        "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
    }
    try:
        runner.test(hdl_toplevel="lane_harness", test_module="lane_bench", test_dir=str(TB), build_dir=str(build),
                    extra_env=environment, results_xml=str(build / "results.xml"))
    except SystemExit:
        pass

    # A case that left no result crashed or was never reached, and counts as a miss
    results = json.loads(results_path.read_text()) if results_path.exists() else []
    done = {result["name"] for result in results}
    for name in names:
        if name not in done:
            results.append({"name": name, "passed": False, "detail": "did not run to its end", "figures": {}})
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default="all", help="comma-separated case names, or all")
    parser.add_argument("--parameters", help="LaneParameters JSON file (default: the typical corner's)")
    parser.add_argument("--build", default=str(DEFAULT_BUILD))
    parser.add_argument("--supply-pushing", type=float, metavar="PCT_PER_MV",
                        help="run the corner sets with this flat supply pushing in %%/mV instead of their own")
    arguments = parser.parse_args()
    cases = CASES if arguments.cases == "all" else arguments.cases.split(",")
    try:
        corners = None
        if arguments.supply_pushing is not None:
            corners = with_pushing(corner_files(), arguments.supply_pushing * 10, Path(arguments.build) / "sets")
            print(f"logic: corner sets with a flat supply pushing of {arguments.supply_pushing} %/mV in "
                  f"{Path(arguments.build) / 'sets'}", flush=True)
        results = run(cases, arguments.parameters, arguments.build, corners)
    except RunError as failure:
        print(f"logic: {failure}", file=sys.stderr)
        return 2
    for result in results:
        print(f"{result['name']}: {'pass' if result['passed'] else 'MISS'}, {result['detail']}")
    failures = sum(not result["passed"] for result in results)
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
