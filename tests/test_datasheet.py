"""Tests of the datasheet generator: known rows, misses, order, and bad or missing input."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

LABEL = "the test run"


def copy_case(tmp_path):
    """Copy the small case so that a test can change it."""
    for name in ("datasheet_limits.toml", "datasheet_project.toml", "datasheet_pending"):
        shutil.copy(CASES / name, tmp_path / name)
    shutil.copytree(CASES / "datasheet_run", tmp_path / "datasheet_run")
    return tmp_path


def build(folder):
    return datasheet.build(folder / "datasheet_run", LABEL, folder / "datasheet_limits.toml",
                           folder / "datasheet_project.toml", folder / "datasheet_pending")


def table_lines(sections, name):
    return [line for line in sections[name] if line.startswith("| ")]


def test_known_rows(tmp_path):
    print("every point of the small case, with its limit, figure, status and source", flush=True)
    sections, lines = build(copy_case(tmp_path))
    text = "\n".join(sections["characteristics"])
    assert ("| gain | gain at 8 GHz | tt: tt, 0.7 V, 25 °C | at least 10 dB | 12.5 dB | met | schematic | "
            "the test run |") in text
    assert "| noise | noise at the outputs | tt: tt, 0.7 V, 25 °C | at most 2 mV | 1.25 mV | met | model |" in text
    assert ("| gain_wired | gain with doubled wire loads, layout estimate | ss_hot: ss, 0.665 V, 125 °C, "
            "wire_scale 2 | at least 10 dB | 10 dB | met | schematic |") in text
    assert "| offset_before | offset before trim | ss_hot: ss, 0.665 V, 125 °C | none | 10.85 mV | reported |" in text
    assert ("| swing | held swing with fast passives | ss_hot: ss, 0.665 V, 125 °C, cap_scale 0.85, "
            "res_scale 0.85 | 270 to 330 mV (project's) | 331 mV | missed | schematic |") in text
    assert len(lines) == 10

    # Keep the specification's rows, then the project's, then the reported figures
    names = [line.split("|")[1].strip() for line in table_lines(sections, "characteristics")[1:]]
    assert names.index("gain_stretch") < names.index("swing") < names.index("offset_before")


def test_missed_rows_and_bounds(tmp_path):
    print("a figure past its limit is missed, one on it is met, and a stretch miss says so", flush=True)
    sections, lines = build(copy_case(tmp_path))
    status = {(line.row.name, line.where): line.status for line in lines}
    assert status[("gain", "ss_hot")] == "missed"
    assert status[("noise", "ss_hot")] == "met"
    assert status[("gain_wired", "ss_hot wire_scale=2")] == "met"
    assert status[("gain_stretch", "tt")] == "stretch, missed"
    assert status[("swing", "ss_hot cap_scale=0.85 res_scale=0.85")] == "missed"
    readme = "\n".join(sections["results"])
    assert "| gain | at least 10 dB | 12.5 | 9.5 | missed at ss_hot | schematic |" in readme
    assert "| noise | at most 2 mV | 1.25 | 2 | met | model |" in readme


def test_judge_catches_swapped_limits():
    print("a minimum and a maximum judge in opposite directions", flush=True)
    low = datasheet.Row("low", "b.x", "mV", "x (schematic)", ("tt",), low=10)
    high = datasheet.Row("high", "b.x", "mV", "x (schematic)", ("tt",), high=10)
    assert datasheet.judge(low, 20) == "met" and datasheet.judge(low, 5) == "missed"
    assert datasheet.judge(high, 20) == "missed" and datasheet.judge(high, 5) == "met"
    assert datasheet.judge(low, -20) == "missed"


def test_worst_in_both_orders(tmp_path):
    print("the README's status and the cost range do not depend on the order of the run's lines", flush=True)
    folder = copy_case(tmp_path)
    values = folder / "datasheet_run" / "spec" / "values.csv"
    header, *rows = values.read_text().splitlines()
    first = build(folder)[0]
    values.write_text("\n".join([header] + rows[::-1]) + "\n")
    second = build(folder)[0]
    assert first["results"] == second["results"]
    assert first["bench cost"] == second["bench cost"]
    cost = "\n".join(first["bench cost"])
    assert "| front | 3 | 30 to 50 s | 120 s |" in cost
    assert "| latch | 1 | none printed | 0 s |" in cost


def test_not_run_row_is_pending_and_never_met(tmp_path):
    print("a pending row with no figure is written as not run, and is not counted as met", flush=True)
    sections, lines = build(copy_case(tmp_path))
    slack = [line for line in lines if line.row.name == "slack"][0]
    assert slack.entry is None and slack.status == "pending"
    text = "\n".join(sections["characteristics"])
    assert "| slack | setup slack of the routed logic | tt: tt, 0.7 V, 25 °C | at least 0 ns | not run in this run | pending |" in text
    assert "| slack | at least 0 ns | not run |  | not run, pending | layout |" in "\n".join(sections["results"])
    assert "4 met, 2 missed, 1 pending" in text


def test_missing_row_without_pending_fails(tmp_path):
    print("a row with no figure and no pending entry fails", flush=True)
    folder = copy_case(tmp_path)
    pending = folder / "datasheet_pending"
    pending.write_text(pending.read_text().replace("datasheet_project:spec:slack  the flow is not built yet\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="slack at tt"):
        build(folder)


def test_pending_part_covers_its_bench(tmp_path):
    print("a part of the specification not built yet covers the rows of its bench", flush=True)
    folder = copy_case(tmp_path)
    pending = folder / "datasheet_pending"
    pending.write_text(pending.read_text().replace("datasheet_project:spec:slack", "flow"))
    _, lines = build(folder)
    assert [line.status for line in lines if line.row.name == "slack"] == ["pending"]


def test_open_items(tmp_path):
    print("every pending line is listed with its group and reason", flush=True)
    sections, _ = build(copy_case(tmp_path))
    items = table_lines(sections, "open items")
    assert items[1] == "| `datasheet_project:spec:slack` | rows whose bench is not built yet | the flow is not built yet |"
    assert items[2] == "| `fault_logic` | parts not built yet | the planted fault in the logic is not planted yet |"
    assert len(items) == 3


@pytest.mark.parametrize("line, message", [
    ("gain,tt,12.5,dB", "garbled line"),
    ("gain,tt,twelve,dB,schematic", "not a number"),
    ("gain,,12.5,dB,schematic", "garbled line"),
    ("gain,tt,nan,dB,schematic", "not a number"),
])
def test_garbled_values_fail(tmp_path, line, message):
    print(f"the values line {line!r} fails", flush=True)
    folder = copy_case(tmp_path)
    values = folder / "datasheet_run" / "spec" / "values.csv"
    text = values.read_text().replace("gain,tt,12.5,dB,schematic", line)
    values.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        build(folder)


def test_values_that_disagree_fail(tmp_path):
    print("a wrong header, a second value, a wrong unit or a stray row fails", flush=True)
    cases = [
        (lambda text: text.replace("row,where", "row,place"), "header"),
        (lambda text: text + "gain,tt,12.0,dB,schematic\n", "second value"),
        (lambda text: text.replace("noise,tt,1.25,mV", "noise,tt,1.25,V"), "is in V"),
        (lambda text: text + "gain,ff_cold,12.0,dB,schematic\n", "no row names"),
    ]
    for change, message in cases:
        folder = tmp_path / message.replace(" ", "_")
        folder.mkdir()
        copy_case(folder)
        values = folder / "datasheet_run" / "spec" / "values.csv"
        values.write_text(change(values.read_text()))
        with pytest.raises(datasheet.DatasheetError, match=message):
            build(folder)


def test_missing_files_fail(tmp_path):
    print("a missing values file, bench log, pending list or limits file fails", flush=True)
    for remove, message in (("datasheet_run/spec/values.csv", "no file"),
                            ("datasheet_run/spec/front/ss_hot/command.log", "no bench log"),
                            ("datasheet_pending", "no file"),
                            ("datasheet_limits.toml", "no file")):
        folder = tmp_path / Path(remove).name
        folder.mkdir()
        copy_case(folder)
        (folder / remove).unlink()
        with pytest.raises(datasheet.DatasheetError, match=message):
            build(folder)


def test_garbled_pending_and_toml_fail(tmp_path):
    print("a pending line with no reason, or a limits file that is not TOML, fails", flush=True)
    folder = copy_case(tmp_path)
    pending = folder / "datasheet_pending"
    pending.write_text(pending.read_text() + "fault_flow\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled pending line"):
        build(folder)
    folder = tmp_path / "toml"
    folder.mkdir()
    copy_case(folder)
    (folder / "datasheet_limits.toml").write_text("[[corner]\nname = tt\n")
    with pytest.raises(datasheet.DatasheetError, match="datasheet_limits.toml"):
        build(folder)


def test_writes_both_documents(tmp_path):
    print("main replaces each generated section and leaves the rest of both files alone", flush=True)
    folder = copy_case(tmp_path)
    sheet = folder / "sheet.md"
    readme = folder / "README.md"
    marks = {section: f"{datasheet.begin(section)}\nold\n{datasheet.end(section)}" for section in datasheet.SECTIONS}
    sheet.write_text(f"# Sheet\n\n{marks['characteristics']}\n\nmiddle\n\n{marks['open items']}\n\n"
                     f"{marks['bench cost']}\n\nend\n")
    readme.write_text(f"# Read me\n\n{marks['results']}\n\ntail\n")
    datasheet.main([str(folder / "datasheet_run"), "--label", LABEL, "--limits", str(folder / "datasheet_limits.toml"),
                    "--config", str(folder / "datasheet_project.toml"), "--pending", str(folder / "datasheet_pending"),
                    "--datasheet", str(sheet), "--readme", str(readme)])
    text = sheet.read_text()
    assert text.startswith("# Sheet\n\n") and "\n\nmiddle\n\n" in text and text.endswith("\n\nend\n")
    assert "old" not in text and "| gain | gain at 8 GHz |" in text and "`fault_logic`" in text
    assert readme.read_text().endswith("\n\ntail\n") and "| gain | at least 10 dB |" in readme.read_text()


def test_insert_needs_one_pair_of_markers():
    print("missing or reversed markers fail, and nothing is written", flush=True)
    section = "results"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.insert("# Sheet\n", section, ["x"], "sheet")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.insert(f"{datasheet.end(section)}\n{datasheet.begin(section)}\n", section, ["x"], "sheet")
    twice = f"{datasheet.begin(section)}\n{datasheet.end(section)}\n" * 2
    with pytest.raises(datasheet.DatasheetError):
        datasheet.insert(twice, section, ["x"], "sheet")


# plot tools' readings

def load_tool(name):
    spec_ = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(module)
    return module


def test_bathtub_error_rate():
    print("Q of the margin over sigma: 1e-12 at 7.03 sigma, one half at zero, the mean in either order", flush=True)
    bathtub = load_tool("plot_bathtub")
    assert bathtub.bit_error_rate([7.034e-3], [1e-3]) == pytest.approx(1.0e-12, rel=0.05)
    assert bathtub.bit_error_rate([0.0], [1e-3]) == pytest.approx(0.5)
    assert bathtub.bit_error_rate([-7.034e-3], [1e-3]) == pytest.approx(1.0, abs=1e-11)
    assert bathtub.bit_error_rate([0.0, 1.0], [1e-3, 1e-3]) == pytest.approx(0.25)
    assert bathtub.bit_error_rate([1.0, 0.0], [1e-3, 1e-3]) == pytest.approx(0.25)
    assert bathtub.bit_error_rate([7.034e-3], [2e-3]) > 1e-4
    for margins, sigmas in (([1.0], [0.0]), ([float("nan")], [1.0]), ([1.0, 2.0], [1.0]), ([], [])):
        with pytest.raises(bathtub.BathtubError):
            bathtub.bit_error_rate(margins, sigmas)


RING_LOG = "\n".join(
    ["ring bench at tt", "activity: band 4 code 512, front end and the latches of eight samplers, 6.4 ns",
     "activity dc: 3.85417 GHz", "activity 1010: 3.85365 GHz", "activity dc: 3.85375 GHz"]
    + [f"code 0 band {band} up 0 dn 0: {3.8 - 0.1 * band:.4f} GHz, swing 291 to 291 mV" for band in range(8)]
    + [f"code 1023 band {band} up 0 dn 0: {5.3 - 0.15 * band:.4f} GHz, swing 293 to 294 mV" for band in range(8)]
    + ["code 1023 band 0 up 4 dn 0: 5.3733 GHz, swing 293 to 294 mV"]) + "\n"


def test_ring_band_table(tmp_path):
    print("the band table reads every band's ends and band 4's mid code, and rejects a short or garbled log", flush=True)
    bands = load_tool("plot_bands")
    path = tmp_path / "command.log"
    path.write_text(RING_LOG)
    table = bands.read_ring(path)
    assert table[0][0] == 3.8 and table[7][0] == pytest.approx(3.1) and table[0][1023] == 5.3
    assert table[4][512] == 3.85417 and 512 not in table[3]
    assert bands.reaches(table) == [band for band in range(8) if 3.8 - 0.1 * band <= 4.0 <= 5.3 - 0.15 * band]
    assert bands.reaches(table, target=5.25) == [0]
    path.write_text(RING_LOG.replace("code 1023 band 6 up 0 dn 0", "code 1023 band 6 up 4 dn 0"))
    with pytest.raises(bands.BandError, match="band 6 code 1023"):
        bands.read_ring(path)
    path.write_text(RING_LOG.replace("code 0 band 2 up 0 dn 0: 3.6000", "code 0 band 2 up 0 dn 0: 3.6x"))
    with pytest.raises(bands.BandError, match="unparsed"):
        bands.read_ring(path)
    with pytest.raises(bands.BandError, match="no ring log"):
        bands.read_ring(tmp_path / "missing.log")


def test_training_trace(tmp_path):
    print("the trace gives each state's time up to TRACK, and a missing or malformed trace fails", flush=True)
    training = load_tool("plot_training")
    rows = [[900.0, "RESET", 0, 512, False, 4.5e9], [1156.0, "TRIM", 0, 512, False, 4.5e9],
            [2356.0, "BAND", 4, 512, False, 3.9e9], [3856.0, "DAC", 3, 512, False, 4.0e9],
            [20356.0, "LOCK", 3, 478, True, 4.0e9], [20956.0, "TRACK", 3, 480, True, 4.0e9]]
    path = tmp_path / "trace.json"
    path.write_text(json_text({"case": {"release_ns": 1000.0, "columns": training.COLUMNS, "trace": rows}}))
    release, read = training.read_trace(path, "case")
    spans = dict(training.durations(read, release))
    assert spans["TRIM"] == pytest.approx(1.2) and spans["DAC"] == pytest.approx(16.5)
    assert spans["LOCK"] == pytest.approx(0.6) and spans["RESET"] == pytest.approx(0.156)
    assert training.entered(read, release, "TRACK") == pytest.approx(19.956)
    with pytest.raises(training.TraceError, match="never reaches"):
        training.durations(read[:-1], release)
    with pytest.raises(training.TraceError, match="no trace of"):
        training.read_trace(path, "other")
    path.write_text(json_text({"case": {"release_ns": 0, "columns": training.COLUMNS, "trace": [[1.0, "HOLD", 0, 0, 0, 0]]}}))
    with pytest.raises(training.TraceError, match="malformed"):
        training.read_trace(path, "case")
    path.write_text("{")
    with pytest.raises(training.TraceError):
        training.read_trace(path, "case")
    with pytest.raises(training.TraceError, match="no trace file"):
        training.read_trace(tmp_path / "none.json", "case")


def json_text(value):
    import json
    return json.dumps(value)
