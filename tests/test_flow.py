"""Reading of the logic flow's reports."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "reports.py")
reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reports)
ReportError = reports.ReportError

# Known answers of the report excerpts, in ps
SLOW_SETUP = 118.95
SLOW_SETUP_GROUP = "clk_1g"
SLOW_HOLD = 39.86
FAST_HOLD = 22.41
ROUTE_VIOLATIONS = 0


def case(name):
    return (CASES / name).read_text()


def timing(corner, text=None):
    return reports.parse_timing(text if text is not None else case(f"flow_timing_{corner}.rpt"), corner)


def test_known_corners():
    print("reading both corners' timing reports", flush=True)
    slow, fast = timing("slow"), timing("fast")
    assert reports.worst(slow.setup).slack_ps == SLOW_SETUP
    assert reports.worst(slow.setup).group == SLOW_SETUP_GROUP
    assert reports.worst(fast.hold).slack_ps == FAST_HOLD
    assert reports.worst(slow.hold).slack_ps == SLOW_HOLD
    clocks = reports.same_clocks([slow, fast])
    assert reports.bit_clock(clocks).name == "clk_1g"
    assert reports.bit_clock(clocks).period_ps == 578.51
    assert reports.word_clock(clocks).period_ps == 1157.02
    assert reports.bit_clock(clocks).period_ps * 2 == pytest.approx(reports.word_clock(clocks).period_ps, abs=0.02)


def test_worst_of_both_corners_in_both_orders():
    slow, fast = timing("slow"), timing("fast")
    for order in ([slow, fast], [fast, slow]):
        setup = reports.worst([endpoint for corner in order for endpoint in corner.setup])
        hold = reports.worst([endpoint for corner in order for endpoint in corner.hold])
        assert (setup.corner, setup.slack_ps) == ("slow", SLOW_SETUP)
        assert (hold.corner, hold.slack_ps) == ("fast", FAST_HOLD)


def test_worst_picks_the_least_in_both_orders():
    low = reports.Endpoint("fast", "setup", "clk_word", "a/D", -12.5)
    high = reports.Endpoint("slow", "setup", "clk_1g", "b/D", 30.0)
    assert reports.worst([low, high]) is low
    assert reports.worst([high, low]) is low
    with pytest.raises(ReportError):
        reports.worst([])


def test_violated_slack_keeps_its_sign():
    text = case("flow_timing_slow.rpt")
    line = next(line for line in text.splitlines() if line.endswith(f"{SLOW_SETUP:.2f} (MET)"))
    required, actual = (float(value) for value in line.split()[2:4])
    late = f"{required:.2f} {required + 40:.2f} -40.00 (VIOLATED)"
    broken = text.replace(line, line.split(")")[0] + ") " + late)
    assert reports.worst(timing("slow", broken).setup).slack_ps == -40.0


def test_slack_that_does_not_add_up_fails():
    text = case("flow_timing_slow.rpt")
    line = next(line for line in text.splitlines() if line.endswith(f"{SLOW_SETUP:.2f} (MET)"))
    with pytest.raises(ReportError, match="follow"):
        timing("slow", text.replace(line, line.replace(f"{SLOW_SETUP:.2f} (MET)", f"{2 * SLOW_SETUP:.2f} (MET)")))
    with pytest.raises(ReportError):
        timing("slow", text.replace(line, line.replace("(MET)", "(VIOLATED)")))


def test_clock_on_another_port_shows():
    text = case("flow_timing_slow.rpt")
    swapped = (text.replace("clk_1g clock port clk_1g", "clk_1g clock port CLOCK_A")
               .replace("clk_ref clock port clk_ref", "clk_ref clock port clk_1g")
               .replace("clk_1g clock port CLOCK_A", "clk_1g clock port clk_ref"))
    clocks = timing("slow", swapped).clocks
    assert reports.bit_clock(clocks).name == "clk_ref"
    assert reports.bit_clock(clocks).period_ps == 8000.0
    moved = text.replace("clk_1g clock port clk_1g", "clk_1g clock port data_1g[0]")
    with pytest.raises(ReportError, match="port clk_1g"):
        reports.bit_clock(timing("slow", moved).clocks)


def test_corners_with_other_clocks_fail():
    fast = case("flow_timing_fast.rpt").replace("578.51", "600.00")
    with pytest.raises(ReportError, match="different clocks"):
        reports.same_clocks([timing("slow"), timing("fast", fast)])


@pytest.mark.parametrize("name", reports.SECTIONS)
def test_missing_section_fails(name):
    text = case("flow_timing_slow.rpt").replace(f"### {name}\n", "", 1)
    with pytest.raises(ReportError):
        timing("slow", text)


def test_report_of_the_other_corner_fails():
    with pytest.raises(ReportError, match="slow"):
        timing("slow", case("flow_timing_fast.rpt"))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(" (MET)", " (MEET)", 1),
    lambda text: text.replace("578.51        0.00", "578,51        0.00", 1),
    lambda text: text.replace("clk_word generated pin", "clk_word generated wire", 1),
    lambda text: text.replace("min_delay/hold group", "min_delay/hold grp", 1),
    lambda text: text.replace("### end", "Error: unknown path group\n### end", 1),
    lambda text: "",
])
def test_garbled_report_fails(garble):
    with pytest.raises(ReportError):
        timing("slow", garble(case("flow_timing_slow.rpt")))


def test_section_without_paths_fails():
    text = case("flow_timing_slow.rpt")
    start = text.index("### hold\n") + len("### hold\n")
    end = text.index("### worst setup path\n")
    with pytest.raises(ReportError, match="no hold path"):
        timing("slow", text[:start] + "No paths found.\n" + text[end:])


def test_hold_group_in_setup_section_fails():
    text = case("flow_timing_slow.rpt")
    start = text.index("### setup\n") + len("### setup\n")
    end = text.index("### hold\n")
    setup = text[start:end].replace("max_delay/setup", "min_delay/hold")
    with pytest.raises(ReportError):
        timing("slow", text[:start] + setup + text[end:])


def test_derate_from_the_flow_constraints():
    assert reports.parse_derate(case("flow_final.sdc")) == pytest.approx(5.0)
    assert reports.parse_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n") \
        == pytest.approx(5.0)
    assert reports.parse_derate("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n") \
        == pytest.approx(5.0)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -data 1.0500\n",
    "create_clock -name clk_1g -period 627.2766\n",
])
def test_missing_derate_reads_zero(sdc):
    assert reports.parse_derate(sdc) == pytest.approx(0.0)


@pytest.mark.parametrize("sdc", ["set_timing_derate -early\n", "set_timing_derate 0.95\n",
                                 "set_timing_derate -early -late 0.95\n", "set_timing_derate -early -cell_check 0.95\n"])
def test_garbled_derate_fails(sdc):
    with pytest.raises(ReportError):
        reports.parse_derate(sdc)


def test_route_violations():
    log = case("flow_route.log")
    assert reports.route_violations(log) == ROUTE_VIOLATIONS
    late = log.replace(f"Number of violations = {ROUTE_VIOLATIONS}.", "Number of violations = 17.")
    assert reports.route_violations(late) == 17


@pytest.mark.parametrize("cut", ["Complete detail routing", "Number of violations"])
def test_unfinished_route_log_fails(cut):
    log = "\n".join(line for line in case("flow_route.log").splitlines() if cut not in line)
    with pytest.raises(ReportError):
        reports.route_violations(log)
