"""Testbench helpers of the receiver logic: register fields and the case runner."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tb import registers, run  # noqa: E402


def test_dac_bits_read_from_the_package():
    bits = registers.dac_bits()
    assert 8 <= bits <= 10


def test_dac_bits_missing_line_fails(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("package revolvingphase_pkg;\nendpackage\n")
    with pytest.raises(ValueError):
        registers.dac_bits(package)
    package.write_text("package revolvingphase_pkg;\n  localparam int DAC_BITS = ;\nendpackage\n")
    with pytest.raises(ValueError):
        registers.dac_bits(package)


def test_signed_fields():
    assert registers.signed(0x3F) == 63
    assert registers.signed(0x40) == -64
    assert registers.signed(0x7F) == -1
    assert registers.signed(0xFFC0) == -64
    assert registers.signed(0x8000, bits=16) == -32768


def test_status_fields_in_both_orders():
    word = 5 | (4 << 3) | (1 << 6) | (1 << 11)
    fields = registers.status_fields(word)
    assert fields["state"] == "TRACK" and fields["cause"] == 4
    assert fields["locked"] and fields["scan_valid"]
    assert not fields["drift"] and not fields["scan_failed"]
    fields = registers.status_fields(7 | (5 << 3) | (1 << 7) | (1 << 12))
    assert fields["state"] == "FAIL" and fields["cause"] == 5
    assert fields["drift"] and fields["scan_failed"]
    assert not fields["locked"] and not fields["scan_valid"]


def test_case_table():
    assert len(run.CASES) == len(set(run.CASES)) >= 18
    assert run.CASES[0] == "reset"
    assert sum(name.startswith("acquire_band") for name in run.CASES) == 16
    # Each continuing case comes straight after the case that leaves its lock
    follows = {"eye_scan_plus300": "acquire_band4_plus300", "eye_scan_minus300": "acquire_band4_minus300",
               "drift_ramp": "acquire_band7_minus300", "dac_saturation": "drift_ramp",
               "dac_carry": "dac_boundary_phase0"}
    for name, before in follows.items():
        assert run.CASES[run.CASES.index(name) - 1] == before


def test_order_keeps_the_table_and_rejects_unknown_names():
    assert run.order(["trim", "reset"]) == ["reset", "trim"]
    with pytest.raises(run.RunError):
        run.order(["reset", "acquire_band9_plus300"])


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(run.RunError):
        run.run(["reset"], tmp_path / "none.json", tmp_path / "build", corners={})


def test_nearer_band_needs_its_corner(tmp_path):
    parameters = tmp_path / "p.json"
    parameters.write_text("{}")
    with pytest.raises(run.RunError):
        run.run(["nearer_band_ss_hot"], parameters, tmp_path / "build", corners={})


def test_bench_fails_without_corner_files(tmp_path, monkeypatch):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import logic as bench

    monkeypatch.setattr(run, "CASES_DIR", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main() == 2
