"""Tests of the ngspice runner's log checks and readers."""
import numpy as np
import pytest

from revolvingphase import spice

STEPPED = """Warning: singular matrix:  check node n.x.n2#t

Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node x.a
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
No. of Data Rows : 10
"""


def test_completed_stepping_is_accepted():
    print("completed source stepping after failed gmin stepping", flush=True)
    assert spice.failures(STEPPED) == []


def test_failed_stepping_is_kept():
    text = STEPPED.replace("Note: Source stepping completed", "Warning: source stepping failed\n"
                           "Error: The operating point could not be simulated successfully.")
    assert any("singular matrix" in line for line in spice.failures(text))
    assert any("Error" in line for line in spice.failures(text))


def test_every_warning_before_completed_stepping_is_accepted():
    text = "Warning: singular matrix:  check node ph0\n\n" + STEPPED
    assert spice.failures(text) == []
    assert spice.failures(text.replace("Note: Source stepping completed", "Warning: source stepping failed"))


def test_singular_matrix_outside_stepping_fails():
    assert spice.failures("Warning: singular matrix:  check node x.b\n")


def test_warning_after_completed_stepping_still_fails():
    assert spice.failures(STEPPED + "doAnalyses: TRAN:  Timestep too small\n")


def write(path, rows):
    np.savetxt(path, np.array(rows))
    return path


def test_read_table_columns_and_stop(tmp_path):
    path = write(tmp_path / "a.data", [[0, 1, 0, 5], [1e-9, 2, 1e-9, 6], [2e-9, 3, 2e-9, 7]])
    table = spice.read_table(path, ["a", "b"], stop=2e-9)
    assert table["b"].tolist() == [5, 6, 7]
    assert table["a"].tolist() == [1, 2, 3]


def test_read_table_short_run_fails(tmp_path):
    path = write(tmp_path / "a.data", [[0, 1], [1e-9, 2]])
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["a"], stop=2e-9)


def test_read_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.data", ["a"])
    path = write(tmp_path / "b.data", [[0, 1, 0], [1e-9, 2, 1e-9]])
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["a", "b"])
    (tmp_path / "c.data").write_text("0 x\n1 y\n")
    with pytest.raises(ValueError):
        spice.read_table(tmp_path / "c.data", ["a"])


def test_measures_missing_fails():
    assert spice.measures("tdelay = 1.5e-11\n", ["tdelay"]) == {"tdelay": 1.5e-11}
    with pytest.raises(spice.SimulationError):
        spice.measures("other = 1\n", ["tdelay"])


def test_operating_point_keeps_nodes_only():
    lines = ["Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", "v(sp) = 5.720700e-01",
             "vdd#branch = -1.2e-03", "l.xchannel.xn.l1#branch = 3.1e-13"]
    lines += [f"xbias.node{k} = {0.1 * k:.6e}" for k in range(12)] + ["sp = 5.720700e-01"]
    nodes = spice.operating_point("\n".join(lines))
    assert len(nodes) == 13
    assert nodes["sp"] == 0.57207 and nodes["xbias.node3"] == 0.3
    assert not any("#" in name or "(" in name for name in nodes)


def test_operating_point_missing_print_fails():
    with pytest.raises(spice.SimulationError):
        spice.operating_point("v(sp) = 5.7e-01\nv(sn) = 5.7e-01\n")


def test_nodeset_holds_every_node():
    nodes = {f"n{k}": 0.7 - 0.05 * k for k in range(14)}
    card = spice.nodeset(nodes)
    assert card.startswith(".nodeset\n+ ")
    items = card.split()
    assert len([item for item in items if item.startswith("v(")]) == 14
    assert "v(n13)=0.05" in items and "v(n0)=0.7" in items



def test_wire_load_of_a_level(tmp_path, monkeypatch):
    print("a level's wire load read as its value text; a missing, doubled or absent load fails", flush=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "block.sp").write_text(
        "* block\n.subckt block a b\nCw_a a 0 {3.5f*wire_scale*cap_scale}\n"
        "Cw_b b 0 {1f*wire_scale*cap_scale}\nCw_b b 0 {2f*wire_scale*cap_scale}\n.ends\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert spice.wire_load("block.sp", "a") == "{3.5f*wire_scale*cap_scale}"
    with pytest.raises(spice.SimulationError):
        spice.wire_load("block.sp", "b")
    with pytest.raises(spice.SimulationError):
        spice.wire_load("block.sp", "c")
    with pytest.raises(spice.SimulationError):
        spice.wire_load("absent.sp", "a")


def test_error_on_a_line_keeps_its_card_and_reason():
    print("an error on a line reports the card and the reason after it", flush=True)
    text = ("Circuit: deck\nError on line 4 or its substitute:\n  n.x1.ninput_p mirror inp source vss nmos_slvt\n"
            "  could not find a valid modelname\nSimulation interrupted due to error!\n")
    assert spice.failures(text) == ["Error on line 4 or its substitute:",
                              "  n.x1.ninput_p mirror inp source vss nmos_slvt",
                              "  could not find a valid modelname",
                              "Simulation interrupted due to error!"]


def test_spiceinit_is_whole_and_replaced_not_rewritten(tmp_path, monkeypatch):
    print("the .spiceinit names the device library, leaves no partial file and is not rewritten", flush=True)
    library = tmp_path / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    library.parent.mkdir(parents=True)
    library.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = tmp_path / "run"
    folder.mkdir()
    spice.write_spiceinit(folder)
    path = folder / ".spiceinit"
    assert path.read_text() == f"set num_threads=1\nosdi {library}\n"
    inode = path.stat().st_ino
    spice.write_spiceinit(folder)
    assert path.stat().st_ino == inode
    path.write_text("")
    spice.write_spiceinit(folder)
    assert path.read_text() == f"set num_threads=1\nosdi {library}\n"
    assert sorted(item.name for item in folder.iterdir()) == [".spiceinit"]


def test_spiceinit_without_library_fails(tmp_path, monkeypatch):
    print("a missing device library fails", flush=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError):
        spice.write_spiceinit(tmp_path)
