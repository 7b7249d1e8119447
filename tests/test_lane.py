"""Lane bench measurements: reduced lane, code searches, ring table and data placement."""
import numpy as np
import pytest

from revolvingphase import lane

LANE = """* lane
.subckt rx_lane rxp rxn iref band0 trim_d0_0 prop_en div_rst data0 clk1g vdd_lane vss_lane
Xbias iref vb vdd_lane vss_lane bias
Xring ph0 ph4 band0 up0 dn0 vb vdd_lane vss_lane ring
Xd0 rxp rxn ph0 ph4 trim_d0_0 qd0 vb vdd_lane vss_lane sampler
Xalign qd0 c2 ad0 vdd_lane vss_lane aligner
Xpd ad0 c2 prop_en up0 dn0 vdd_lane vss_lane alexander_pd
Xdivider c2 div_rst clk1g vdd_lane vss_lane divider
Xdemux ad0 c2 clk1g data0 vdd_lane vss_lane demux
Xclock2 ph0 ph4 c2 vdd_lane vss_lane cml2cmos
Cw_ad0 ad0 0 1f
Cw_c2 c2 0 1f
Cw_up0 up0 0 1f
.ends rx_lane
"""


def exposed(ports):
    return ports + [net for net in lane.EXPOSED if net not in ports]


def test_reduced_lane_keeps_names_and_drops_the_back_end(monkeypatch):
    print("reduced lane of a small lane level", flush=True)
    monkeypatch.setattr(lane, "EXPOSED", ["up0", "dn0", "qd0"])
    monkeypatch.setattr(lane, "VOTES", ["up0", "dn0"])
    text, ports = lane.reduced_lane(LANE)
    assert "Xring ph0 ph4 band0 up0 dn0 vb vdd_lane vss_lane ring" in text
    assert "Xd0 rxp rxn ph0 ph4 trim_d0_0 qd0 vb vdd_lane vss_lane sampler" in text
    for dropped in ("Xalign", "Xpd", "Xdivider", "Xdemux", "Cw_ad0"):
        assert dropped not in text
    assert "Cw_c2 c2 0 1f" in text and "Cw_up0 up0 0 1f" in text
    assert ports[-2:] == ["vdd_lane", "vss_lane"]
    assert {"up0", "dn0", "qd0"} <= set(ports)
    assert "prop_en" not in ports and "clk1g" not in ports and "data0" not in ports
    # c2 is read by the aligner, detector, divider and demultiplexer; qd0 by the aligner; the votes by nothing
    loads = [line.split()[1] for line in text.splitlines() if line.startswith("Xgate_load")]
    assert sorted(loads) == ["c2", "c2", "c2", "c2", "qd0"]


def test_reduced_lane_fails_without_a_back_end_instance(monkeypatch):
    print("lane level without its divider", flush=True)
    monkeypatch.setattr(lane, "EXPOSED", ["up0", "dn0", "qd0"])
    with pytest.raises(lane.LaneError, match="xdivider"):
        lane.reduced_lane(LANE.replace("Xdivider", "Xsomething"))
    with pytest.raises(lane.LaneError, match="single"):
        lane.reduced_lane("* nothing\n")
    with pytest.raises(lane.LaneError, match=".ends"):
        lane.reduced_lane(LANE.replace(".ends rx_lane", ""))


def test_inner_nets_follow_ports_to_the_level_above():
    print("inner nets of two levels", flush=True)
    cells = """.subckt inv a y vdd vss
Nn y a vss vss nmos nfin=1
Np y a vdd vdd pmos nfin=1
.ends
.subckt pair d q vdd vss
X1 d mid vdd vss inv
X2 mid q vdd vss inv
.ends
.subckt top in out vdd vss
Xpair in out vdd vss pair
Xother out spare vdd vss inv
.ends
"""
    assert lane.inner_nets([cells], "top", "xlane.", ["xpair"]) == ["xlane.xpair.mid"]
    assert lane.inner_nets([cells], "top", "xlane.", ["xother"]) == []
    with pytest.raises(lane.LaneError, match="instances"):
        lane.inner_nets([cells], "top", "xlane.", ["xmissing"])
    with pytest.raises(lane.LaneError, match="no subcircuit"):
        lane.inner_nets([cells], "nothing", "xlane.", ["xpair"])


def test_subcircuit_ports_and_instance():
    print("ports and instance line", flush=True)
    ports = lane.subcircuit_ports(LANE, "rx_lane")
    assert ports[:3] == ["rxp", "rxn", "iref"] and ports[-1] == "vss_lane"
    line = lane.instance("Xlane", "rx_lane", ports, {"vdd_lane": "supply", "vss_lane": "0"})
    words = line.replace("\n+", "").split()
    assert words[0] == "Xlane" and words[-1] == "rx_lane" and words[-3:-1] == ["supply", "0"]
    with pytest.raises(lane.LaneError):
        lane.subcircuit_ports(LANE, "missing")


# code searches

def sampler(rising, falling):
    """Return a sampler with turning points at fractional codes: after a 0 it decides 1 below rising,
    after a 1 it decides 0 at or above falling."""
    def decide(state, code):
        return int(code < rising) if state == 0 else int(code < falling)
    return decide


def run(decide, codes, state=0):
    records = [(0, state)]
    for code in codes:
        state = decide(state, code)
        records.append((code, state))
    return records


def test_code_edges_find_both_turning_points():
    print("edges of a sampler that turns at -3.5 after a 0 and at +2.5 after a 1", flush=True)
    decide = sampler(-3.5, 2.5)
    records = run(decide, [-1, -33, -1, 31, -17, 15, -9, 7, -5, 3, -3, 1, 2, -4, 2, -3])
    rising, falling = lane.code_edges(records)
    assert (rising.low, rising.high) == (-4, -3)
    assert (falling.low, falling.high) == (2, 3)
    assert rising.value == -3.5 and falling.value == 2.5


def test_code_edges_keep_the_edges_apart_when_swapped():
    print("a sampler with the turning points the other way round gives other edges", flush=True)
    codes = [-1, -33, -1, 31, -17, 15, -9, 7, -5, 3, -3, 1, 2, -4, 2, -3]
    first = lane.code_edges(run(sampler(-3.5, 2.5), codes))
    second = lane.code_edges(run(sampler(2.5, -3.5 + 7), codes))
    assert first[0].value != second[0].value


def test_code_edges_fail_on_memory_and_garbage():
    print("conflicting and garbled records", flush=True)
    with pytest.raises(lane.LaneError, match="3 decisions contradict the rising edge"):
        lane.code_edges([(0, 0), (10, 1), (0, 0), (3, 0), (10, 1), (20, 0), (3, 0)])
    # one decision far off clears the limit that an earlier one set
    rising, _ = lane.code_edges([(0, 0), (10, 1), (0, 0), (5, 0), (3, 1), (0, 0), (4, 0)])
    assert (rising.low, rising.high) == (3, 4)
    with pytest.raises(lane.LaneError, match="at least two"):
        lane.code_edges([(0, 0)])
    with pytest.raises(lane.LaneError, match="not a code"):
        lane.code_edges([(0, 0), (70, 1)])
    with pytest.raises(lane.LaneError, match="not a code"):
        lane.code_edges([(0, 0), (3, 2)])
    # up to two codes of noise at the edge are taken as the edge
    rising, _ = lane.code_edges([(0, 0), (5, 1), (0, 0), (5, 0)])
    assert rising.value == 5
    rising, _ = lane.code_edges([(0, 0), (5, 1), (0, 0), (4, 0)])
    assert (rising.low, rising.high) == (3, 6)
    rising, _ = lane.code_edges([(0, 0), (5, 1), (0, 0), (3, 0)])
    assert rising.open


def decisions(decide, codes, level, state=0):
    return [lane.Decision(index * 1e-10, code, bit, level) for index, (code, bit) in enumerate(run(decide, codes, state))]


def search(decide, cycles, mode="both", state=0, rising=None):
    """Follow the control script's rule: the first decision at code 0 sets the state, then each decision
    closes the tested edge's limits and the next code halves them, or turns the sampler over."""
    low_r, high_r = rising or (lane.CODE_LOW - 1, lane.CODE_HIGH + 1)
    low_f, high_f = lane.CODE_LOW - 1, lane.CODE_HIGH + 1
    code, records = 0, []
    for cycle in range(cycles):
        bit = decide(state, code)
        if cycle:
            if state == 0:
                low_r, high_r = (code, high_r) if bit else (low_r, code)
            else:
                low_f, high_f = (code, high_f) if bit else (low_f, code)
        records.append((code, bit))
        state = bit
        next_r = (low_r + high_r) // 2 if high_r - low_r > 1 else low_r
        next_f = ((low_f + high_f) // 2 if high_f - low_f > 1 else high_f) if mode == "both" else high_f
        code = int(min(max(next_f if state else next_r, lane.CODE_LOW), lane.CODE_HIGH))
    return records, (low_r, high_r)


def model_sampler(offset, hysteresis, step):
    """Return a sampler that decides 1 when input + offset - code x step clears the hysteresis."""
    def at(level):
        return sampler((level + offset - hysteresis / 2) / step, (level + offset + hysteresis / 2) / step)
    return at


def both_searches(offset, hysteresis, step, line, first_cycles=20, second_cycles=14):
    at = model_sampler(offset, hysteresis, step)
    first, (low, high) = search(at(0.0), first_cycles)
    direction = 1 if line > 0 else -1
    second, _ = search(at(line), second_cycles, "rising", first[-1][1],
                       (low, lane.CODE_HIGH + 1) if direction > 0 else (lane.CODE_LOW - 1, high))
    return ([lane.Decision(index, code, bit, 0.0) for index, (code, bit) in enumerate(first)],
            [lane.Decision(index, code, bit, line) for index, (code, bit) in enumerate(second)])


def test_sampler_figures_from_two_searches():
    print("offset 7 mV, hysteresis 4 mV, step 2 mV a code; the line steps by 24 mV", flush=True)
    first, second = both_searches(7e-3, 4e-3, 2e-3, 24e-3)
    figures = lane.sampler_figures(first, second)
    assert figures.rising.value == pytest.approx(2.5)
    assert figures.falling.value == pytest.approx(4.5)
    assert figures.middle == pytest.approx(3.5)
    assert figures.step == pytest.approx(2e-3)
    assert figures.offset == pytest.approx(7e-3)
    assert figures.hysteresis == pytest.approx(4e-3)
    assert not figures.step_bound


@pytest.mark.parametrize("offset, hysteresis, step, line", [
    (-0.09, 8e-3, 1.6e-3, 24e-3), (0.085, 2e-3, 1.5e-3, -24e-3), (0.0, 0.5e-3, 2.6e-3, 24e-3),
    (-2e-3, 8e-3, 0.7e-3, 24e-3), (40e-3, 6e-3, 1.0e-3, -24e-3)])
def test_searches_settle_within_their_cycles(offset, hysteresis, step, line):
    print(f"offset {offset * 1e3:+.0f} mV, hysteresis {hysteresis * 1e3:.1f} mV, step {step * 1e3:.1f} mV, line "
          f"{line * 1e3:+.0f} mV", flush=True)
    figures = lane.sampler_figures(*both_searches(offset, hysteresis, step, line))
    assert figures.rising.width == 1 and figures.falling.width == 1 and figures.rising_second.width <= 2
    assert figures.step == pytest.approx(step, rel=0.1)
    assert figures.offset == pytest.approx(offset, rel=0.1, abs=step)


def test_sampler_figures_fail_on_a_wrong_sign_or_an_open_edge():
    print("a step that moves the wrong way, and an edge beyond the codes", flush=True)
    first, second = both_searches(7e-3, 4e-3, 2e-3, 24e-3)
    moved_down = [lane.Decision(item.time, item.code, item.bit, -item.level) for item in second]
    with pytest.raises(lane.LaneError, match="wrong sign"):
        lane.sampler_figures(first, moved_down)
    beyond, _ = both_searches(0.2, 4e-3, 2e-3, 24e-3)
    with pytest.raises(lane.LaneError, match="beyond"):
        lane.sampler_figures(beyond, second)
    with pytest.raises(lane.LaneError, match="idle line"):
        lane.sampler_figures([], second)


def test_sampler_figures_fail_on_a_search_cut_short():
    print("searches that stop before both edges are known to four codes", flush=True)
    _, second = both_searches(7e-3, 4e-3, 2e-3, 24e-3)
    for cycles in (9, 11):
        first, _ = both_searches(7e-3, 4e-3, 2e-3, 24e-3, first_cycles=cycles)
        with pytest.raises(lane.LaneError, match="known only to (8|16) codes"):
            lane.sampler_figures(first, second)
    first, _ = both_searches(7e-3, 4e-3, 2e-3, 24e-3, first_cycles=13)
    rising, falling = lane.code_edges([(item.code, item.bit) for item in first])
    assert max(rising.width, falling.width) == 4
    assert lane.sampler_figures(first, second).offset == pytest.approx(7e-3, abs=3e-3)


def test_sampler_figures_bound_a_step_that_leaves_the_codes():
    print("a weak trim whose rising edge leaves the codes after the step", flush=True)
    first, second = both_searches(30e-3, 1e-3, 0.6e-3, 24e-3)
    figures = lane.sampler_figures(first, second)
    assert figures.step_bound
    assert figures.step == pytest.approx(24e-3 / (63 - figures.rising.value))
    assert figures.step > 0.6e-3


def test_model_offsets_keep_each_samplers_middle_code():
    print("offsets for one shared step", flush=True)
    figures = lane.sampler_figures(*both_searches(7e-3, 4e-3, 2e-3, 24e-3))
    assert lane.model_offsets([figures], 1e-3) == [pytest.approx(3.5e-3)]
    with pytest.raises(lane.LaneError):
        lane.model_offsets([figures], 0.0)


def test_decisions_read_clock_output_and_code():
    print("decisions from a recorded clock, output and trim bits", flush=True)
    vdd = 0.7
    time = np.arange(0, 2e-9, 1e-12)
    clock = 0.1 * np.sin(2 * np.pi * 4e9 * time)
    table = {"time": time, "sp": np.full(time.size, 0.51), "sn": np.full(time.size, 0.50)}
    for phase in range(8):
        table[f"ck{phase}"] = 0.5 + clock * (1 if phase == 0 else -1 if phase == 4 else 0) + (phase not in (0, 4)) * 0.5
    table["qd0"] = np.where((time // 250e-12) % 2 == 0, vdd, 0.0)
    code = 5
    for bit in range(7):
        table[f"trim_d0_{bit}"] = np.full(time.size, vdd * (code >> bit & 1))
    found = lane.decisions(table, "d0", vdd, 0.0, 1.5e-9)
    assert [round(item.time * 1e12) for item in found] == [250, 500, 750, 1000, 1250, 1500]
    assert [item.bit for item in found] == [0, 1, 0, 1, 0, 1]
    assert all(item.code == 5 for item in found)
    assert found[0].level == pytest.approx(0.01)
    table["trim_d0_6"] = np.full(time.size, vdd)
    assert lane.decisions(table, "d0", vdd, 0.0, 1.5e-9)[0].code == 5 - 64
    table["qd0"] = np.full(time.size, vdd / 2)
    with pytest.raises(ValueError, match="neither"):
        lane.decisions(table, "d0", vdd, 0.0, 1.5e-9)


def test_search_control_serves_every_sampler():
    print("control lines of the search", flush=True)
    lines = lane.search_control("tran 1p 10n 0 2.5p", 0.7, 0.6e-9, 20, 2, 14, 0.1, 60e-12)
    text = "\n".join(lines)
    assert lines.index("tran 1p 10n 0 2.5p") == lines.index("stop when time > $&pause") + 1
    assert [line for line in lines if line.startswith("repeat")] == ["repeat 80", "repeat 8", "repeat 56"]
    for name in lane.SAMPLERS:
        for bit in range(7):
            assert f"alter vtrim_{name}_{bit} dc = level" in text
    assert "alter vtxp dc = level" in text and "alter vtxn dc = level" in text
    stripped = [line.strip() for line in lines]
    guards = [index for index, line in enumerate(stripped) if line == "let serve = serve*(moment gt served+period/2)"]
    assert len(guards) == 3
    assert all(stripped[index + 1] == "let served = served+serve*(moment-served)" for index in guards)
    assert lines.index("let served = vector(8)*0-1") < lines.index("tran 1p 10n 0 2.5p")
    reopen = [index for index, line in enumerate(stripped) if line == "let clash = rising*(hir le lor)"]
    assert len(reopen) == 2
    assert stripped[reopen[0] + 1] == f"let lor = lor-clash*(1-decision)*(lor-hir+{lane.REOPEN})"
    assert lines[-1] == "end"


# ring

def test_segment_frequency_from_rising_and_falling_periods():
    print("a 4 GHz tone with an uneven duty cycle in a window of a period and a half", flush=True)
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = np.sin(2 * np.pi * 4e9 * time) + 0.3
    assert lane.segment_frequency(time, wave, np.zeros_like(wave), 0.3e-9, 0.68e-9) == pytest.approx(4e9, rel=1e-3)
    with pytest.raises(lane.LaneError, match="period"):
        lane.segment_frequency(time, wave, np.zeros_like(wave), 0.3e-9, 0.4e-9)
    with pytest.raises(lane.LaneError, match="outside"):
        lane.segment_frequency(time, wave, np.zeros_like(wave), 1.5e-9, 2.5e-9)


def test_band_table_from_middles_and_both_ends():
    print("bands at mid code, two bands measured at both end codes", flush=True)
    middles = [4.4e9, 4.2e9, 4.0e9, 3.8e9]
    ends = {1: {0: 4.2e9 * 0.8, 1023: 4.2e9 * 1.2}, 2: {0: 4.0e9 * 0.9, 1023: 4.0e9 * 1.1}}
    table = lane.band_table(middles, ends, 1023)
    assert table[1] == pytest.approx([4.2e9 * 0.8, 4.2e9, 4.2e9 * 1.2])
    assert table[2] == pytest.approx([4.0e9 * 0.9, 4.0e9, 4.0e9 * 1.1])
    assert table[0] == pytest.approx([4.4e9 * 0.85, 4.4e9, 4.4e9 * 1.15])
    uneven = lane.band_table(middles, {3: {0: 3.8e9 * 0.7, 1023: 3.8e9 * 1.2}}, 1023)
    assert uneven[3] == pytest.approx([3.8e9 * 0.7, 3.8e9, 3.8e9 * 1.2])
    assert uneven[0] == pytest.approx([4.4e9 * 0.7, 4.4e9, 4.4e9 * 1.2])
    with pytest.raises(lane.LaneError, match="either side"):
        lane.band_table(middles, {3: {0: 3.9e9, 1023: 4.5e9}}, 1023)
    with pytest.raises(lane.LaneError, match="either side"):
        lane.band_table(middles, {3: {0: 4.5e9, 1023: 3.0e9}}, 1023)
    with pytest.raises(lane.LaneError, match="end codes"):
        lane.band_table(middles, {}, 1023)
    with pytest.raises(lane.LaneError, match="code 0 and"):
        lane.band_table(middles, {3: {0: 3.0e9}}, 1023)


# placement

def burst_record(offset):
    """Return clock crossings of eight samplers, their decisions at crossing + offset, and the level."""
    time = np.arange(0, 3e-9, 0.25e-12)
    rate = 16e9 * 1.05
    level = 0.2 * np.sign(np.sin(np.pi * rate * (time - 0.2e-9)) + 1e-9)
    level = np.convolve(level, np.ones(40) / 40, mode="same")
    decided = []
    for phase in range(8):
        moments = 0.3e-9 + phase * 31.25e-12 + 250e-12 * np.arange(9)
        bits = (np.interp(moments + offset, time, level) > 0).astype(int)
        decided.append(list(zip(moments, bits)))
    return decided, time, level


@pytest.mark.parametrize("offset", [-30e-12, 12e-12])
def test_sampling_offset_finds_the_instant(offset):
    print(f"samplers that decide {offset * 1e12:+.0f} ps from their clock crossings", flush=True)
    decided, time, level = burst_record(offset)
    found, low, high = lane.sampling_offset(decided, time, level)
    assert low <= offset <= high
    assert abs(found - offset) < 5e-12


def test_sampling_offset_spares_one_late_sampler():
    print("one sampler 6 ps later than the other seven", flush=True)
    decided, time, level = burst_record(-20e-12)
    late, _, _ = burst_record(-14e-12)
    decided[3] = late[3]
    found, low, high = lane.sampling_offset(decided, time, level)
    assert -21e-12 <= found <= -13e-12 and low <= -20e-12 + 1e-12
    with pytest.raises(lane.LaneError, match="unexplained"):
        lane.sampling_offset(decided, time, level, spare=0.0)


def test_sampling_offset_fails_without_agreement():
    print("decisions that no instant explains", flush=True)
    decided, time, level = burst_record(0.0)
    flipped = [[(moment, 1 - bit) for moment, bit in pairs] for pairs in decided]
    flipped[0] = decided[0]
    with pytest.raises(lane.LaneError):
        lane.sampling_offset(flipped, time, level)
    with pytest.raises(lane.LaneError, match="too few"):
        lane.sampling_offset([[(0.0, 1)]], time, level)


def test_first_start_and_boundary_delay():
    print("placement of the first data crossing", flush=True)
    assert lane.first_start([1.0e-9, 1.3e-9, 1.4e-9], 1.25e-9, 62.5e-12, 0.8e-9) == pytest.approx(
        1.3e-9 - 62.5e-12 - 0.8e-9)
    with pytest.raises(lane.LaneError):
        lane.first_start([1.0e-9], 1.25e-9, 62.5e-12, 0.8e-9)
    time = np.arange(0, 4e-9, 0.25e-12)
    ui = 62.5e-12
    level = np.sin(np.pi * (time - 0.85e-9) / ui)
    boundaries = 0.2e-9 + ui * np.arange(10, 20)
    assert lane.boundary_delay(time, level, boundaries, ui) == pytest.approx(25e-12, abs=0.3e-12)

    # alternate crossings 6 ps either side of 2 ps after each boundary, across the end of the UI
    moments = 0.2e-9 + ui * np.arange(40) + 2e-12 + np.where(np.arange(40) % 2, 6e-12, -6e-12)
    points = np.sort(np.concatenate([moments, moments[:-1] + ui / 2]))
    values = np.zeros(points.size)
    values[1::2] = np.where(np.arange(values[1::2].size) % 2, -1.0, 1.0)
    level = np.interp(time, points, values)
    delay = lane.boundary_delay(time, level, 0.2e-9 + ui * np.arange(10, 20), ui)
    assert min(delay, ui - delay) == pytest.approx(2e-12, abs=0.3e-12) and delay < ui / 2
    with pytest.raises(lane.LaneError):
        lane.boundary_delay(time, np.ones_like(time), boundaries, ui)


def test_error_pct():
    print("model against transistors", flush=True)
    assert lane.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert lane.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert lane.error_pct(0.2, 0.25) == pytest.approx(20.0)
    with pytest.raises(lane.LaneError):
        lane.error_pct(1.0, 0.0)
    with pytest.raises(lane.LaneError):
        lane.error_pct(float("nan"), 1.0)


def test_first_served_reaches_a_quarter_period_back():
    print("first decision that the search's first pause reads", flush=True)
    time = np.arange(0, 1e-9, 0.1e-12)
    clock = np.sin(2 * np.pi * time / 240e-12)
    first = lane.first_served(time, clock, -clock, 0.6e-9, 60e-12)
    assert first == pytest.approx(0.6e-9 - 60e-12 - 60e-12, abs=0.05e-12)
    fast = np.sin(2 * np.pi * time / 140e-12)
    assert lane.first_served(time, fast, -fast, 0.6e-9, 60e-12) == pytest.approx(0.6e-9 - 60e-12 - 62.5e-12)
    with pytest.raises(lane.LaneError):
        lane.first_served(time, np.ones_like(time), -np.ones_like(time), 0.6e-9, 60e-12)
