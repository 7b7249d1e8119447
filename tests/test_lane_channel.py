"""Lane bench channel choice"""
import importlib.util
import sys
from pathlib import Path

import pytest

from revolvingphase import spice

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = """* a channel
.subckt {name}_trace a b
R1 a b 1
.ends
.subckt {name} inp inn outp outn
X1 inp outp {name}_trace
X2 inn outn {name}_trace
.ends
"""


def load(name):
    """Import a bench by path through the lane bench's own loader."""
    if "lane_bench" not in sys.modules:
        found = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
        sys.modules["lane_bench"] = importlib.util.module_from_spec(found)
        found.loader.exec_module(sys.modules["lane_bench"])
    return sys.modules["lane_bench"].load_bench(name)


@pytest.fixture
def lane():
    return load("lane")


@pytest.fixture
def decks(tmp_path, monkeypatch, lane):
    """Point the lane bench at a spice folder holding only the given channel decks."""
    def make(texts):
        (tmp_path / "spice").mkdir(exist_ok=True)
        for name, text in texts.items():
            (tmp_path / "spice" / f"{name}.sp").write_text(text)
        monkeypatch.setattr(lane, "ROOT", tmp_path)
    return make


def test_channel_defaults_to_the_14_db_deck(lane):
    print("no --channel", flush=True)
    assert lane.channel_argument([]) == "channel14"
    assert lane.peak_code("channel14") == 2


def test_channel17_is_taken(lane):
    print("--channel channel17", flush=True)
    assert lane.channel_argument(["--channel", "channel17"]) == "channel17"
    assert lane.channel_argument(["--channel=channel14"]) == "channel14"


@pytest.mark.parametrize("name", ["channel20", "Channel17", "channel17.sp", "nokit", ""])
def test_unknown_channel_fails_with_the_accepted_names(lane, name):
    print(f"--channel {name!r}", flush=True)
    with pytest.raises(spice.SimulationError, match="channel14 or channel17 only"):
        lane.channel_argument(["--channel", name])


@pytest.mark.parametrize("arguments", [["--channel"], ["--chanel", "channel17"], ["channel17"]])
def test_garbled_arguments_fail(lane, arguments):
    print(f"arguments {arguments}", flush=True)
    with pytest.raises(SystemExit) as stopped:
        lane.channel_argument(arguments)
    assert stopped.value.code != 0


def test_missing_deck_fails(lane, decks):
    print("spice folder without channel17.sp", flush=True)
    decks({"channel14": CHANNEL.format(name="channel14")})
    assert lane.channel_argument([]) == "channel14"
    with pytest.raises(spice.SimulationError, match="no channel deck"):
        lane.channel_argument(["--channel", "channel17"])


@pytest.mark.parametrize("text", ["", CHANNEL.format(name="channel14"), "* .subckt channel17 a b c d\n"])
def test_deck_without_its_subcircuit_fails(lane, decks, text):
    print(f"channel17.sp of {len(text)} characters without .subckt channel17", flush=True)
    decks({"channel17": text})
    with pytest.raises(spice.SimulationError, match="defines no subcircuit channel17"):
        lane.channel_argument(["--channel", "channel17"])


def test_peak_levels_follow_the_code_bits(lane, monkeypatch):
    print("peaking codes 1 and 2 on the two pins", flush=True)
    monkeypatch.setattr(lane, "PEAK_CODES", {"channel14": 1, "channel17": 2})
    assert lane.peak_levels("channel14") == {"peak0": "supply", "peak1": "0"}
    assert lane.peak_levels("channel17") == {"peak0": "0", "peak1": "supply"}
    with pytest.raises(spice.SimulationError, match="no peaking code"):
        lane.peak_levels("nokit")


def model_bench(folder, monkeypatch):
    """Return the model bench with empty header and netlist files in folder."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (folder / key).write_text("* empty\n")
        monkeypatch.setenv(key, str(folder / key))
    return load("model")


def test_model_front_end_deck_follows_the_channel(tmp_path, monkeypatch):
    print("model bench front-end deck, default and channel17", flush=True)
    model = model_bench(tmp_path, monkeypatch)
    monkeypatch.setattr(model.lane_bench, "PEAK_CODES", {"channel14": 2, "channel17": 1})

    default = model.front_end_deck("op")
    assert "Xchannel txp txn rxp rxn channel14\n" in default
    assert f".include {ROOT / 'spice' / 'channel14.sp'}\n" in default
    assert "channel17" not in default
    assert "Vpeak0 peak0 0 {0*vdd}" in default and "Vpeak1 peak1 0 {1*vdd}" in default

    deck = model.front_end_deck("op", channel="channel17")
    assert "Xchannel txp txn rxp rxn channel17\n" in deck
    assert f".include {ROOT / 'spice' / 'channel17.sp'}\n" in deck
    assert "channel14" not in deck
    assert "Vpeak0 peak0 0 {1*vdd}" in deck and "Vpeak1 peak1 0 {0*vdd}" in deck


def test_model_front_end_deck_fails_on_an_unknown_channel(tmp_path, monkeypatch):
    print("model bench front-end deck through nokit", flush=True)
    model = model_bench(tmp_path, monkeypatch)
    with pytest.raises(spice.SimulationError):
        model.front_end_deck("op", channel="nokit")


def test_whole_lane_deck_follows_the_channel(tmp_path, monkeypatch, lane):
    print("whole lane deck through channel14 and channel17", flush=True)
    from types import SimpleNamespace
    from revolvingphase import lane as lanes
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / key).write_text("* empty\n")
        monkeypatch.setenv(key, str(tmp_path / key))
    monkeypatch.setattr(lane, "back_end_state", lambda: ("* held", 0))
    monkeypatch.setattr(lane, "PEAK_CODES", {"channel14": 2, "channel17": 1})
    ports = lanes.subcircuit_ports((ROOT / "spice" / "rx_lane.sp").read_text(), "rx_lane")
    sent = SimpleNamespace(positive="dc 0.49", negative="dc 0.49")
    codes = {"band": 3, "dac": 464, "trims": [0] * 8}

    def pins(deck):
        line = next(line for line in deck.replace("\n+ ", " ").splitlines() if line.startswith("Xlane "))
        words = line.split()
        return words[1 + ports.index("peak0")], words[1 + ports.index("peak1")]

    fourteen = lane.lane_deck({"name": "tt"}, codes, sent, 1e-9, "v(clk1g)", "channel14")
    seventeen = lane.lane_deck({"name": "tt"}, codes, sent, 1e-9, "v(clk1g)", "channel17")
    assert "Xchannel txp txn rxp rxn channel14\n" in fourteen and "channel17" not in fourteen
    assert "Xchannel txp txn rxp rxn channel17\n" in seventeen and "channel14" not in seventeen
    assert f".include {ROOT / 'spice' / 'channel17.sp'}\n" in seventeen
    assert pins(fourteen) == ("0", "supply")
    assert pins(seventeen) == ("supply", "0")
