"""Synthesis of the receiver logic with Yosys."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
LATCHES = "t:$_DLATCH* t:$_SR* t:$dlatch t:$sr"


def rtl_sources():
    package = RTL / "revolvingphase_pkg.sv"
    return [package] + sorted(path for path in RTL.glob("*.sv") if path != package)


def synthesise(top, tmp_path):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on the path")
    files = " ".join(str(path) for path in rtl_sources())
    script = f"read_slang {files}; synth -top {top}; check -assert; select -assert-none {LATCHES}; stat"
    log = tmp_path / "yosys.log"
    print(f"synthesising {top} from {len(rtl_sources())} files", flush=True)
    result = subprocess.run([yosys, "-q", "-l", str(log), "-p", script], capture_output=True, text=True,
                            timeout=600)
    return result, log.read_text() if log.exists() else ""


def test_rx_logic_synthesises_without_latches(tmp_path):
    result, log = synthesise("rx_logic", tmp_path)
    assert result.returncode == 0, result.stderr[-2000:] + log[-2000:]
    assert "Latch inferred" not in log
    assert "$_DFF" in log, "no flip-flops in the statistics"


def test_a_latch_fails(tmp_path):
    """An incomplete combinational assignment, which infers a latch, must fail the same script."""
    source = tmp_path / "latched.sv"
    source.write_text("module latched(input logic enable, input logic d, output logic q);\n"
                      "  always @* if (enable) q = d;\nendmodule\n")
    yosys = shutil.which("yosys")
    script = f"read_slang {source}; synth -top latched; select -assert-none {LATCHES}"
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "selection is not empty" in result.stdout + result.stderr


def test_a_syntax_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(input logic a, output logic b);\n  assign b = a +;\nendmodule\n")
    yosys = shutil.which("yosys")
    result = subprocess.run([yosys, "-q", "-p", f"read_slang {source}; synth -top broken"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
