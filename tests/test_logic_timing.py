"""Parsing of the logic timing estimate's OpenSTA report, and the timing repair's function."""
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "logic_timing_report.txt"

spec = importlib.util.spec_from_file_location("logic_timing", ROOT / "tools" / "logic_timing.py")
logic_timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_timing)
ReportError = logic_timing.ReportError


def report():
    return CASE.read_text()


def section(text, name):
    """Return the lines of one section of a report, marker left out."""
    return logic_timing.split_sections(text)[name]


def test_known_report():
    print("parsing the known report", flush=True)
    periods, unconstrained, paths, blocks = logic_timing.summarise(report())
    assert periods == {"clk_1g": 628.89, "clk_word": 1257.78, "clk_ref": 8000.0}
    assert unconstrained == 0
    assert paths["setup clk_1g"].slack == 139.66
    assert paths["setup clk_1g"].startpoint == "data_1g[0]"
    assert paths["setup clk_1g"].endpoint == "words.data_newer[0]$_DFF_N_"
    assert paths["setup clk_word"].slack == 185.29
    assert paths["setup clk_ref"].slack == 3560.37
    assert paths["setup crossings"].slack == 454.59
    assert paths["recovery"].slack == -4363.15
    assert blocks["counter"] == ("clk_1g", "counter.binary_1g[7]$_DFF_PN0_/D", 227.99)
    values, setup, hold = logic_timing.figures(periods, unconstrained, paths)
    assert values["setup_slack_ps"] == 139.66 and setup.group == "clk_1g"
    assert values["hold_slack_ps"] == 7.01 and hold.group == "clk_ref"
    assert values["hold_slack_clk_1g_ps"] == 67.23


def test_worst_is_the_least_in_both_orders():
    paths = {"a": logic_timing.TimingPath("clk_1g", "max", "x", "y", 12.5),
             "b": logic_timing.TimingPath("clk_word", "max", "x", "z", -3.0)}
    assert logic_timing.worst(paths, ["a", "b"]).group == "clk_word"
    assert logic_timing.worst(paths, ["b", "a"]).group == "clk_word"
    paths["a"].slack = -30.0
    assert logic_timing.worst(paths, ["a", "b"]).group == "clk_1g"
    assert logic_timing.worst(paths, ["b", "a"]).group == "clk_1g"


def test_block_worst_in_both_orders():
    header = ["max_delay/setup group clk_word", "", "                  Required  Actual",
              "Endpoint              Delay   Delay   Slack", "-" * 40]
    first = "scan.a/D (DFFHQx4_ASAP7_75t_R)  1200.00  1000.00  200.00 (MET)"
    second = "scan.b/D (DFFHQx4_ASAP7_75t_R)  1200.00  1300.00  -100.00 (VIOLATED)"
    assert logic_timing.parse_endpoints(header + [first, second], "scan")[1] == "scan.b/D"
    assert logic_timing.parse_endpoints(header + [second, first], "scan")[1] == "scan.b/D"


def test_recovery_is_left_out_of_a_block():
    lines = ["max_delay/setup group asynchronous",
             "trim.a/SETN (DFFASRHQNx1_ASAP7_75t_R)  -155.52  4207.64  -4363.16 (VIOLATED)",
             "max_delay/setup group clk_word",
             "trim.b/D (DFFASRHQNx1_ASAP7_75t_R)  1246.63  964.74  281.89 (MET)"]
    assert logic_timing.parse_endpoints(lines, "trim") == ("clk_word", "trim.b/D", 281.89)
    with pytest.raises(ReportError):
        logic_timing.parse_endpoints(lines[:2], "trim")


def test_endpoint_slack_must_add_up():
    lines = ["max_delay/setup group clk_word", "trim.b/D (DFFHQx4_ASAP7_75t_R)  1246.63  964.74  563.78 (MET)"]
    with pytest.raises(ReportError, match="required"):
        logic_timing.parse_endpoints(lines, "trim")


def test_negative_slack_keeps_its_sign():
    text = report().replace("139.66   slack (MET)", "-139.66   slack (VIOLATED)", 1)
    _, _, paths, _ = logic_timing.summarise(text)
    assert paths["setup clk_1g"].slack == -139.66
    with pytest.raises(ReportError):
        logic_timing.summarise(report().replace("139.66   slack (MET)", "-139.66   slack (MET)", 1))


def test_word_clock_must_be_half_the_bit_clock():
    text = report().replace("clk_word               1257.78", "clk_word                628.89", 1)
    with pytest.raises(ReportError, match="divided"):
        logic_timing.summarise(text)


@pytest.mark.parametrize("name", ["clocks", "checks", "setup clk_word", "hold clk_1g", "recovery",
                                  "block scan", "end"])
def test_missing_section_fails(name):
    text = report().replace(f"### {name}\n", "", 1)
    with pytest.raises(ReportError):
        logic_timing.summarise(text)


def test_empty_report_fails():
    with pytest.raises(ReportError):
        logic_timing.summarise("")


def test_garbled_slack_fails():
    text = report().replace("139.66   slack (MET)", "139.66   slack (MEET)", 1)
    with pytest.raises(ReportError, match="slack"):
        logic_timing.summarise(text)


def test_section_without_paths_fails():
    text = report()
    start = text.index("### hold clk_word\n") + len("### hold clk_word\n")
    end = text.index("### hold clk_ref\n")
    with pytest.raises(ReportError, match="no min path"):
        logic_timing.summarise(text[:start] + "No paths found.\n" + text[end:])


def test_path_of_another_group_fails():
    # OpenSTA reports every group when it does not know the one asked for
    text = report()
    start = text.index("### setup clk_word\n")
    lines = section(text, "setup clk_word")
    wrong = "\n".join(line.replace("Path Group: clk_word", "Path Group: clk_1g") for line in lines)
    end = text.index("### setup clk_ref\n")
    with pytest.raises(ReportError, match="asked for"):
        logic_timing.summarise(text[:start] + "### setup clk_word\n" + wrong + "\n" + text[end:])


def test_tool_error_or_warning_fails():
    with pytest.raises(ReportError, match="error"):
        logic_timing.summarise(report().replace("### end", "Error: 1570 No network has been linked.\n### end"))
    with pytest.raises(ReportError, match="warning"):
        logic_timing.summarise("Warning 363: pin 'x' not found.\n" + report())
    with pytest.raises(ReportError, match="warning"):
        logic_timing.summarise(report().replace("### end", "Warning 527: unknown path group 'path'.\n### end"))


def test_unconstrained_endpoints_are_counted():
    listed = "Warning: There are 2 unconstrained endpoints.\n  dac[0]\n  words.data_newer[3]$_DFF_N_/D\n"
    _, unconstrained, _, _ = logic_timing.summarise(report().replace("### checks\n", "### checks\n" + listed))
    assert unconstrained == 2


@pytest.mark.parametrize("checks", ["Warning: There are some unconstrained endpoints.\n",
                                    "Warning: There are 3 unconstrained endpoints.\n  dac[0]\n",
                                    "Warning: There is 1 combinational loop in the design.\n"])
def test_unreadable_checks_fail(checks):
    with pytest.raises(ReportError):
        logic_timing.summarise(report().replace("### checks\n", "### checks\n" + checks))


def test_period_from_the_sdc():
    period = logic_timing.sdc_period(logic_timing.SDC.read_text())
    assert period == pytest.approx(4000.0 / (6.4225 * 1.02531 * 1.05), abs=0.01)
    assert logic_timing.sdc_period("set a 2\nset clk_1g_period [expr {$a * 100.0 / (1 + 3)}]\n") == 50.0


@pytest.mark.parametrize("text", ["set other 629\n", "set clk_1g_period [expr {$missing * 2}]\n",
                                  "set clk_1g_period [expr {[pwd]}]\n"])
def test_unreadable_sdc_period_fails(text):
    with pytest.raises(ReportError):
        logic_timing.sdc_period(text)


def count_cycles(counter, tmp_path):
    """Run the frequency counter beside a plain binary count and return the cycles and mismatches."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog is not on the path")
    program = tmp_path / "counter.vvp"
    bench = ROOT / "tests" / "cases" / "frequency_counter_tb.sv"
    build = subprocess.run([iverilog, "-g2012", "-o", str(program), str(bench), str(counter)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    result = subprocess.run([vvp, "-n", str(program)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    match = re.search(r"^cycles=(\d+) mismatches=(\d+)$", result.stdout, re.M)
    assert match, result.stdout
    return int(match.group(1)), int(match.group(2))


def test_split_counter_counts_like_a_binary_count(tmp_path):
    print("running the frequency counter over one wrap of its count", flush=True)
    cycles, mismatches = count_cycles(ROOT / "rtl" / "frequency_counter.sv", tmp_path)
    assert cycles > 70000
    assert mismatches == 0


def test_early_carry_is_caught(tmp_path):
    counter = tmp_path / "frequency_counter.sv"
    source = (ROOT / "rtl" / "frequency_counter.sv").read_text()
    assert "8'hfe" in source
    counter.write_text(source.replace("8'hfe", "8'hfd"))
    _, mismatches = count_cycles(counter, tmp_path)
    assert mismatches > 0


def compare_checkers(checker, tmp_path):
    """Run the PRBS checker beside the plain bit count and return the printed counts."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog is not on the path")
    program = tmp_path / "prbs.vvp"
    cases = ROOT / "tests" / "cases"
    build = subprocess.run([iverilog, "-g2012", "-o", str(program), str(cases / "prbs_checker_tb.sv"),
                            str(checker), str(cases / "prbs_checker_plain.sv")],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    result = subprocess.run([vvp, "-n", str(program)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    match = re.search(r"^cycles=(\d+) mismatches=(\d+) saturated=(\d+) wraps=(\d+)$", result.stdout, re.M)
    assert match, result.stdout
    return dict(zip(("cycles", "mismatches", "saturated", "wraps"), (int(value) for value in match.groups())))


def test_split_bit_count_counts_like_the_plain_count(tmp_path):
    print("running the PRBS checker beside the plain bit count", flush=True)
    counts = compare_checkers(ROOT / "rtl" / "prbs_checker.sv", tmp_path)
    assert counts["cycles"] > 7000
    assert counts["saturated"] > 100 and counts["wraps"] >= 3
    assert counts["mismatches"] == 0


@pytest.mark.parametrize("slip", [("9'h1fe", "9'h1fd"),
                                  ("{&word_count_full[1:0], word_count_full[0], 1'b1}",
                                   "{word_count_full[1], word_count_full[0], 1'b1}")])
def test_bit_count_slips_are_caught(slip, tmp_path):
    checker = tmp_path / "prbs_checker.sv"
    source = (ROOT / "rtl" / "prbs_checker.sv").read_text()
    assert slip[0] in source
    checker.write_text(source.replace(slip[0], slip[1]))
    assert compare_checkers(checker, tmp_path)["mismatches"] > 0
