"""Unit cocotb tests of the logic's parts, run in Icarus."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PARTS = {
    "trim_search": ["trim_search.sv"],
    "integral_path": ["integral_path.sv"],
    "prbs_checker": ["prbs_checker.sv"],
    "serial_divider": ["serial_divider.sv"],
    "eye_scan": ["eye_scan.sv"],
}


@pytest.mark.parametrize("top", sorted(PARTS))
def test_part(top, tmp_path):
    from cocotb_tools.runner import get_results, get_runner

    sources = [RTL / "revolvingphase_pkg.sv"] + [RTL / name for name in PARTS[top]]
    print(f"building {top} in Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in sources], hdl_toplevel=top, build_dir=str(tmp_path),
                 timescale=("1ps", "1ps"), build_args=["-g2012"])
    results = tmp_path / "results.xml"
    runner.test(hdl_toplevel=top, test_module=f"test_{top}", test_dir=str(ROOT / "tb"), build_dir=str(tmp_path),
                results_xml=str(results))
    total, failed = get_results(results)
    print(f"{top}: {total} tests, {failed} failed", flush=True)
    assert total > 0 and failed == 0
