"""Runner of the trim search on measured sampler edges"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCE = ROOT / "rtl" / "trim_search.sv"
LATENCY_WORDS = 3


class SearchError(RuntimeError):
    """The search could not be built, did not finish, or returned no codes."""


def search(models, build, initial_state=0, latency_words=LATENCY_WORDS):
    """Run rtl/trim_search.sv in Icarus on decisions from each model, eight at a time; return the codes."""
    from cocotb_tools.runner import get_results, get_runner

    from revolvingphase.offset import CODE_MAX, CODE_MIN

    if not SOURCE.exists():
        raise SearchError(f"no trim search at {SOURCE}")
    if not models:
        raise SearchError("no samplers to trim")
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    request = build / "request.json"
    result = build / "codes.json"
    result.unlink(missing_ok=True)
    request.write_text(json.dumps({"models": [model.as_dict() for model in models], "initial_state": initial_state,
                                   "latency_words": latency_words}))

    # Build and run in Icarus
    print(f"trim search: building {SOURCE.name} with Icarus in {build}", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[str(SOURCE)], hdl_toplevel="trim_search", build_dir=str(build),
                 timescale=("1ps", "1fs"), build_args=["-g2012"], always=True)
    # The runner hands the simulator this process's own module path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"OFFSET_SEARCH_REQUEST": str(request), "OFFSET_SEARCH_RESULT": str(result)}
    results_xml = build / "results.xml"
    try:
        runner.test(hdl_toplevel="trim_search", test_module="trim_from_measurements", test_dir=str(HERE),
                    build_dir=str(build), extra_env=environment, results_xml=str(results_xml))
    except SystemExit:
        pass

    # Accept only a finished run with one code a sampler
    if not results_xml.exists():
        raise SearchError("the cocotb run left no results")
    tests, failures = get_results(results_xml)
    if tests != 1 or failures:
        raise SearchError(f"the search test failed ({failures} of {tests})")
    if not result.exists():
        raise SearchError("the search wrote no codes")
    codes = json.loads(result.read_text())["codes"]
    if len(codes) != len(models) or not all(isinstance(code, int) and CODE_MIN <= code <= CODE_MAX for code in codes):
        raise SearchError(f"the search returned {codes} for {len(models)} samplers")
    return codes
