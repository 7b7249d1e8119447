"""Offset bench retry of a stopped transient"""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from revolvingphase import spice  # noqa: E402

found = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
bench = importlib.util.module_from_spec(found)
found.loader.exec_module(bench)

DECK = """offset search
Vdd vdd 0 0.7
.save v(a) v(b)
.control
tran 1p 2e-09 0 4p
wrdata record.txt v(a)
.endc
.end
"""
OP_LOG = "\n".join(f"node{index} = {0.01 * index:.3f}" for index in range(12)) + "\n"


class Runner:
    """Stand in for ngspice: fail the first transient with a message, then answer."""

    def __init__(self, message):
        self.message = message
        self.decks = []

    def __call__(self, deck, folder, name):
        self.decks.append((name, deck))
        if "\nop\n" in deck:
            return OP_LOG
        if len(self.decks) == 1 and self.message:
            raise spice.SimulationError(f"{name}: ngspice reported\n{self.message}")
        return "done"


def test_clean_deck_runs_once(monkeypatch, tmp_path):
    print("offset retry: a deck that runs through is run once", flush=True)
    runner = Runner(None)
    monkeypatch.setattr(bench.spice, "run", runner)
    assert bench.run_deck(DECK, tmp_path, "search") == "done"
    assert [name for name, _ in runner.decks] == ["search"]


@pytest.mark.parametrize("message", ["Error: Transient op failed, timestep too small",
                                     "doAnalyses: TRAN:  Timestep too small; time = 9.9e-09"])
def test_stopped_transient_retries_from_op_at_half_the_step(monkeypatch, tmp_path, message):
    print(f"offset retry: {message}", flush=True)
    runner = Runner(message)
    monkeypatch.setattr(bench.spice, "run", runner)
    assert bench.run_deck(DECK, tmp_path, "search") == "done"
    names = [name for name, _ in runner.decks]
    assert names == ["search", "search_op", "search"]
    op_deck, retry = runner.decks[1][1], runner.decks[2][1]
    assert ".save" not in op_deck and "tran" not in op_deck and "\nop\nprint all\n" in op_deck
    assert "tran 1p 2e-09 0 2p\n" in retry and "0 4p" not in retry
    assert "v(node11)=0.11" in retry and retry.index(".nodeset") < retry.index(".control")
    assert ".save v(a) v(b)" in retry


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    print("offset retry: an unknown model is not retried", flush=True)
    runner = Runner("Unable to find definition of model nmos_slvt")
    monkeypatch.setattr(bench.spice, "run", runner)
    with pytest.raises(spice.SimulationError, match="nmos_slvt"):
        bench.run_deck(DECK, tmp_path, "search")
    assert len(runner.decks) == 1


def test_retry_that_stops_again_fails(monkeypatch, tmp_path):
    print("offset retry: a retry that stops again fails", flush=True)

    def stops(deck, folder, name):
        if "\nop\n" in deck:
            return OP_LOG
        raise spice.SimulationError(f"{name}: Timestep too small")
    monkeypatch.setattr(bench.spice, "run", stops)
    with pytest.raises(spice.SimulationError):
        bench.run_deck(DECK, tmp_path, "search")


def test_deck_without_the_step_or_control_block_fails(monkeypatch, tmp_path):
    print("offset retry: a deck with no 4 ps transient or no control block fails", flush=True)
    monkeypatch.setattr(bench.spice, "run", Runner("Timestep too small"))
    with pytest.raises(spice.SimulationError, match="no transient"):
        bench.run_deck(DECK.replace(" 0 4p", " 0 3p"), tmp_path, "search")
    monkeypatch.setattr(bench.spice, "run", Runner("Timestep too small"))
    with pytest.raises(spice.SimulationError, match="control block"):
        bench.run_deck(DECK.replace(".endc\n", ""), tmp_path, "search")


def test_op_without_its_print_fails(monkeypatch, tmp_path):
    print("offset retry: an op log without node voltages fails", flush=True)

    def silent_op(deck, folder, name):
        if "\nop\n" in deck:
            return "no print here"
        raise spice.SimulationError(f"{name}: Transient op failed")
    monkeypatch.setattr(bench.spice, "run", silent_op)
    with pytest.raises(spice.SimulationError, match="operating point"):
        bench.run_deck(DECK, tmp_path, "search")
