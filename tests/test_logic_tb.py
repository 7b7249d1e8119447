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


def test_retraining_cases_follow_their_lock():
    for corner in run.RETRAIN_CORNERS:
        names = [f"trim_near_balance_{corner}", f"retrim_{corner}", f"restart_on_prbs_{corner}",
                 f"trim_on_prbs_{corner}"]
        places = [run.CASES.index(name) for name in names]
        assert places == list(range(places[0], places[0] + 4))
        assert f"band_retry_{corner}" in run.CASES
        assert all(run.case_corner(name) == corner for name in names)
    assert run.case_corner("nearer_band_ff_cold") == "ff_cold"
    assert run.case_corner("band_retry_fail") is None and run.case_corner("acquire_band7_minus300") is None


def test_retraining_case_needs_its_corner(tmp_path):
    parameters = tmp_path / "p.json"
    parameters.write_text("{}")
    with pytest.raises(run.RunError, match="ss_hot"):
        run.run(["retrim_ss_hot"], parameters, tmp_path / "build", corners={"tt": str(parameters)})


def test_new_fail_cause_and_control_bits():
    assert registers.CAUSES[registers.CAUSE_LINE_DATA] == "data on the line"
    assert registers.CAUSES[registers.CAUSE_NO_BAND] == "no band reaches the target"
    fields = registers.status_fields(7 | (6 << 3))
    assert fields["state"] == "FAIL" and fields["cause"] == registers.CAUSE_LINE_DATA
    bits = [registers.TRAIN, registers.RESTART, registers.SCAN, registers.CLEAR, registers.RETRIM]
    assert bits == [1, 2, 4, 8, 16]


def logic_bench():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import logic
    return logic


def test_training_end_reads_lock_and_fail():
    bench = logic_bench()
    assert bench.training_end({"acquisition_us": 20.9}) == ("lock", 20.9)
    assert bench.training_end({"fail_us": 38.1, "cause": "no band reaches the target"}) == \
        ("FAIL (no band reaches the target)", 38.1)
    assert bench.training_end({}) is None
    assert bench.training_end({"acquisition_us": "20.9"}) is None
    assert bench.describe(None) == "no end of training recorded"


def test_slowest_end_in_both_orders():
    bench = logic_bench()
    first = {"name": "a", "figures": {"acquisition_us": 38.7}}
    second = {"name": "b", "figures": {"fail_us": 39.8, "cause": "lock time-out"}}
    third = {"name": "c", "figures": {}}
    assert bench.slowest([first, second, third]) == ("b", 39.8)
    assert bench.slowest([third, second, first]) == ("b", 39.8)
    second["figures"]["fail_us"] = 12.0
    assert bench.slowest([first, second]) == ("a", 38.7)
    assert bench.slowest([second, first]) == ("a", 38.7)
    assert bench.slowest([third]) is None
