#!/usr/bin/env python3
"""CMOS back end timing bench."""
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from revolvingphase import prbs, ring, spice, timing  # noqa: E402

sys.path.append(str(ROOT / "benches"))
import ring as ring_bench  # noqa: E402

FCK = 4e9
TOP_CLOCK = 6.0e9
TOP_CLOCK_STEPS = (5.8e9, 5.6e9, 5.4e9, 5.2e9, 5.0e9)
# The divider must also run at the fastest code of this corner's own ring, raised by the 3 % (3 sigma)
# that mismatch may add
RING_SPREAD = 0.03
RING_TOP_MEASURE = (2.0e-9, 2.8e-9)
CYCLES = 15
TOP_CYCLES = 15
# phase 2 first rises this far into the run, in periods, so every run starts with the clocks low
START = 0.4
RESET_CYCLES = 2
SETTLE_CYCLES = 4
CLOCK_COMMON = "vdd-0.125"
CLOCK_AMPLITUDE = 0.11
DATA_SWING = 0.30
DATA_SOURCE = "{750*res_scale}"
DATA_EDGE = 20e-12
EARLY_Q = 38e-12
LATE_Q = 62e-12
Q_RANGE = (40e-12, 60e-12)
MINIMUM_WORD_BITS = 64
STEP = "1p"
SUPPLY_RAMP = 30e-12
# Steps of at most 1 ps: at 2 ps the flop copies stalled at ff_cold with a time step too small, and at 2.5 ps
# so did the 4 GHz run on ff transistors with slow passives, at 1.65 ns at the clock source
MAX_STEP = "1p"
OPTIONS = ".options method=gear klu rshunt=1e10"
# The flop copies change their data right at a clock edge, where trapezoidal steps cost a quarter less
# than Gear's
CHARACTERISE_OPTIONS = ".options klu rshunt=1e10"
STREAMS = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]
ALIGNED = ["a" + name for name in STREAMS]
PD_OUTPUTS = [f"up{k}" for k in range(4)] + [f"dn{k}" for k in range(4)]

# flop and latch characterisation
SWEEP_POINTS = 9
SWEEP_ROUNDS = 2
FIRST_SWEEP = {"setup": (-50e-12, 50e-12), "hold": (-50e-12, 50e-12)}
PUSHOUT = 1.10
LEVEL_TOLERANCE = 0.10
CONVERTER_GUESS = {"rise": 35e-12, "fall": 15e-12}
# The dff is the TSPC flop with an inverter on qb, and the TSPC copies carry exactly that inverter as
# their load, so their setup and hold are the dff's own.
CHARACTERISED = ("tspc", "latch")
SAME_AS = {"dff": "tspc"}


def period(frequency):
    return 1 / frequency


def phase_crossing(frequency, cycle, phase):
    """Return when the CML phase pair phase rises through zero in cycle (phase 2 at START + cycle periods)."""
    return (START + cycle + (phase - 2) / 8) * period(frequency)


def clock_sources():
    """Return the CML clock pair, a sine of 0.11 V a side through 50 ohm, as phase 2 and phase 6.

    The sine runs from time zero, phased so that phase 2 rises through zero START periods in."""
    return f"""Vclock_p clock_source_p 0 SIN({{{CLOCK_COMMON}}} {CLOCK_AMPLITUDE} {{frequency}} 0 0 {-360 * START:.1f})
Vclock_n clock_source_n 0 SIN({{{CLOCK_COMMON}}} {-CLOCK_AMPLITUDE} {{frequency}} 0 0 {-360 * START:.1f})
Rclock_p clock_source_p ph2 50
Rclock_n clock_source_n ph6 50
Cw_ph2 ph2 0 {{5f*wire_scale*cap_scale}}
Cw_ph6 ph6 0 {{5f*wire_scale*cap_scale}}"""


def cml_pwl(changes, first, vdd_high, swing):
    """Return PWL text of one side of a CML output that starts at level first and steps at changes.

    changes is a list of (centre time, new level), each level 0 or 1."""
    def volts(level):
        return f"{{{vdd_high}-{(1 - level) * swing:.3f}}}"

    points = [f"0 {volts(first)}"]
    level = first
    for centre, new in changes:
        if new == level:
            continue
        points.append(f"{centre - DATA_EDGE / 2:.6e} {volts(level)}")
        points.append(f"{centre + DATA_EDGE / 2:.6e} {volts(new)}")
        level = new
    return "PWL(" + " ".join(points) + ")"


def stream_bits(cycles):
    """Return the decisions of every sampler in every cycle, PRBS7 in sampling order."""
    serial = prbs.prbs7(8 * cycles)
    return np.array(serial, dtype=int).reshape(cycles, 8)


def clock_to_q(stream, cycle):
    """Return the sampler clock-to-output that the bench gives stream in cycle: early and late alternate."""
    return EARLY_Q if (cycle + stream) % 2 == 0 else LATE_Q


def data_sources(frequency, bits, converter_delay):
    """Return the eight sampler outputs as CML pairs timed so their converters switch at the
    samplers' clock-to-output after each phase crossing."""
    lines = []
    for stream, name in enumerate(STREAMS):
        changes_p, changes_n = [], []
        for cycle in range(1, bits.shape[0]):
            new = int(bits[cycle, stream])
            target = phase_crossing(frequency, cycle, stream) + clock_to_q(stream, cycle)
            centre = target - converter_delay["rise" if new else "fall"]
            changes_p.append((centre, new))
            changes_n.append((centre, 1 - new))
        first = int(bits[0, stream])
        lines += [f"Vdata_{name}_p source_{name}_p 0 {cml_pwl(changes_p, first, 'vdd', DATA_SWING)}",
                  f"Vdata_{name}_n source_{name}_n 0 {cml_pwl(changes_n, 1 - first, 'vdd', DATA_SWING)}",
                  f"Rdata_{name}_p source_{name}_p cml_{name}_p {DATA_SOURCE}",
                  f"Rdata_{name}_n source_{name}_n cml_{name}_n {DATA_SOURCE}",
                  f"Xconvert_{name} cml_{name}_p cml_{name}_n {name} vdd 0 cml2cmos",
                  f"Cw_{name} {name} 0 {spice.wire_load('sampler.sp', 'q')}"]
    return "\n".join(lines)


# nodes written by the back-end run, in order
def backend_columns():
    columns = ["ph2", "ph6", "c2", "c6"] + STREAMS + ALIGNED + PD_OUTPUTS + ["clk1g"]
    columns += [f"xalign.{name}ab" for name in STREAMS[:4]]
    columns += [f"xpd.{name}_d" for name in PD_OUTPUTS]
    columns += ["xpd.ae3_late", "xdivider.next0_late", "xdivider.next1_late", "xdemux.c2b", "xdemux.retimed",
                "xdemux.phase0_late"]
    columns += [f"xdemux.load{k}" for k in range(4)]
    columns += [f"xdemux.{name}_s{k}b" for name in ALIGNED for k in range(3)]
    columns += [f"xdemux.{name}_b" for name in ALIGNED]
    columns += [f"data{k}" for k in range(16)] + [f"edge{k}" for k in range(16)]
    return columns


def backend_deck(frequency, cycles, bits, converter_delay):
    """Return the deck of the aligner, phase detector, divider and demultiplexers at one clock."""
    stop = (START + cycles + 0.5) * period(frequency)
    reset_end = (START + RESET_CYCLES) * period(frequency)
    loads = "\n".join(f"Nload_{name} steer_{name} {name} 0 0 nmos_lvt nfin=2 l=21n\n"
                      f"Rload_{name} vdd steer_{name} {{20k*res_scale}}" for name in PD_OUTPUTS)
    outputs = "\n".join(f"Cload_{name} {name} 0 1f" for name in
                        [f"data{k}" for k in range(16)] + [f"edge{k}" for k in range(16)])
    saves = " ".join(f"v({name})" for name in backend_columns())
    text = f"""* CMOS back end at {frequency / 1e9:.2f} GHz
{spice.corner_includes()}
{spice.level("cmos_clock.sp")}
{spice.level("aligner.sp")}
{spice.level("divider.sp")}
{spice.level("demux.sp")}
.param frequency={frequency:.6e}

* supply, ramped from zero
* The operating point with the supply up fails at ss_hot: the TSPC flops' dynamic nodes leave the matrix
* singular and gmin and source stepping both give up. From a dead supply it is trivial.
Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd}})

* ring phases 2 and 6 into the two clock converters
{clock_sources()}
Xclock2 ph2 ph6 c2 vdd 0 cmos_clock
Xclock6 ph6 ph2 c6 vdd 0 cmos_clock
Cw_c2 c2 0 {spice.wire_load("rx_lane.sp", "c2")}
Cw_c6 c6 0 {spice.wire_load("rx_lane.sp", "c6")}

* sampler outputs through their converters
{data_sources(frequency, bits, converter_delay)}

* blocks under test, wired as in the lane
Xalign d0 e0 d1 e1 d2 e2 d3 e3 c2 c6 ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 vdd 0 aligner
Xpd ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 c2 vdd up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd 0 alexander_pd
Xdivider c2 div_rst clk1g vdd 0 divider
Xdemux ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 c2 clk1g
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15 vdd 0 demux
{chr(10).join(f"Cw_{name} {name} 0 {spice.wire_load('rx_lane.sp', name)}" for name in ALIGNED + PD_OUTPUTS)}

* divider reset from the logic
Vdiv_rst div_rst 0 PWL(0 {{vdd}} {reset_end:.6e} {{vdd}} {reset_end + 20e-12:.6e} 0)

* next stages: a 2-fin current switch of the ring DAC on each vote, the logic's inputs on the words
{loads}
{outputs}

{OPTIONS}
.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata backend.txt {saves}
.endc
.end
"""
    return text, stop


# characterisation of the capturing cells
def sweep_offsets(low, high):
    return list(np.linspace(low, high, SWEEP_POINTS))


def data_changes(cell, test, new, capture, offset, t):
    """Return the data pin's levels as (time, level): the first at time 0, then each change.

    A setup copy changes from the old to the new level at capture + offset. A hold copy holds the
    new level at the edge before, the old one at the capture edge, and returns to the new level at
    capture + offset, so a hold failure shows as the new level."""
    old = 1 - new
    if test == "setup":
        return [(0.0, old), (capture + offset, new)]
    back = capture - (0.3 if cell == "latch" else 0.5) * t
    return [(0.0, new), (back, old), (capture + offset, new)]


def driver_pwl(changes):
    """Return the PWL of a source that drives a data pin through one inverter, rail to rail."""
    def volts(level):
        return "{vdd}" if level == 0 else "0"

    points = [f"0 {volts(changes[0][1])}"]
    for (when, level), (_, previous) in zip(changes[1:], changes[:-1]):
        points.append(f"{when - DATA_EDGE / 2:.6e} {volts(previous)}")
        points.append(f"{when + DATA_EDGE / 2:.6e} {volts(level)}")
    return "PWL(" + " ".join(points) + ")"


def capture_time(cell, t, clock_delay):
    """Return the nominal capture edge at the clock pin, one period after the first rise, or the fall
    after that for a latch."""
    if cell == "latch":
        return (START + 1.5) * t + clock_delay["fall"]
    return (START + 1) * t + clock_delay["rise"]


def characterise_deck(frequency, sweeps, clock_delay, with_step=False):
    """Return a deck that tries every flop and latch at each offset of sweeps.

    sweeps maps (cell, test) to {new level: nominal offsets of the data change from the capture edge}.
    Each (cell, test) gets its own clock converter, loaded by its copies about as c2 is in the lane."""
    t = period(frequency)
    copies, lines, columns = [], [], ["ph2", "ph6"]
    for (cell, test), by_level in sweeps.items():
        clock = f"ck_{cell}_{test}"
        lines.append(f"Xconvert_{cell}_{test} ph2 ph6 {clock} vdd 0 cmos_clock")
        lines.append(f"Cw_{clock} {clock} 0 {{0.15f*wire_scale*cap_scale}}")
        columns.append(clock)
        if cell == "latch":
            lines.append(f"Xgate_{test} {clock} {clock}_b vdd 0 cmos_inv")
        capture = capture_time(cell, t, clock_delay)
        reference = -0.3 * t if test == "setup" else 0.15 * t
        for new, offsets in by_level.items():
            for index, offset in enumerate([reference] + list(offsets)):
                name = f"{cell}_{test}_{new}_{index}"
                changes = data_changes(cell, test, new, capture, offset, t)
                lines.append(f"Vd_{name} src_{name} 0 {driver_pwl(changes)}")
                lines.append(f"Xdrive_{name} src_{name} d_{name} vdd 0 cmos_inv")
                if cell == "tspc":
                    lines.append(f"X{name} d_{name} {clock} out_{name} vdd 0 cmos_tspc")
                else:
                    lines.append(f"X{name} d_{name} {clock} {clock}_b out_{name} vdd 0 cmos_latch")
                lines.append(f"Xload_{name} out_{name} load_{name} vdd 0 cmos_inv")
                columns += [f"d_{name}", f"out_{name}"]
                copies.append(dict(name=name, cell=cell, test=test, new=new, offset=offset,
                                   reference=index == 0, clock=clock, capture=capture))

    # converter delay of a sampler output, rising then falling
    steps = [((START + 0.5) * t, 1), ((START + 1.25) * t, 0)]
    if with_step:
        falling = [(when, 1 - level) for when, level in steps]
        lines += [f"Vstep_p step_source_p 0 {cml_pwl(steps, 0, 'vdd', DATA_SWING)}",
                  f"Vstep_n step_source_n 0 {cml_pwl(falling, 1, 'vdd', DATA_SWING)}",
                  f"Rstep_p step_source_p step_p {DATA_SOURCE}",
                  f"Rstep_n step_source_n step_n {DATA_SOURCE}",
                  "Xconvert_step step_p step_n step vdd 0 cml2cmos",
                  f"Cw_step step 0 {spice.wire_load('sampler.sp', 'q')}"]
        columns += ["step_p", "step_n", "step"]
    stop = capture_time("latch", t, clock_delay) + 0.3 * t
    saves = " ".join(f"v({name})" for name in columns)
    text = f"""* capture cells at {frequency / 1e9:.2f} GHz
{spice.corner_includes()}
{spice.level("cmos_clock.sp")}
.param frequency={frequency:.6e}

* supply and clock
Vdd vdd 0 {{vdd}}
{clock_sources()}

* copies under test
{chr(10).join(lines)}

{CHARACTERISE_OPTIONS}
.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata characterise.txt {saves}
.endc
.end
"""
    return text, stop, copies, columns


def nearest(values, target, window):
    """Return the value of values nearest target, failing when none lies within window."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.min(np.abs(values - target)) > window:
        raise timing.TimingError(f"no crossing within {window * 1e12:.0f} ps of {target * 1e12:.1f} ps")
    return float(values[np.argmin(np.abs(values - target))])


def judge_copy(table, copy, vdd, t, stop):
    """Return the measured offset, the output delay and the end level's correctness of one copy."""
    time = table["time"]
    rising = copy["cell"] != "latch"
    edges = timing.capture_edges(time, table[copy["clock"]], vdd / 2, rising=rising)
    edge = nearest(edges, copy["capture"], 0.25 * t)
    changes = timing.crossings(time, table[f"d_{copy['name']}"], vdd / 2)
    change = nearest(changes, copy["capture"] + copy["offset"], 0.25 * t)

    # Both cells drive an inverted output
    expected = 1 - (copy["new"] if copy["test"] == "setup" else 1 - copy["new"])
    output = table[f"out_{copy['name']}"]
    end = float(np.interp(stop, time, output))
    settled = abs(end - expected * vdd) <= LEVEL_TOLERANCE * vdd

    # Time the output from the clock edge, or from the data change while a latch is open
    start = change if copy["cell"] == "latch" and copy["test"] == "setup" else edge
    outputs = timing.crossings(time, output, vdd / 2)
    outputs = outputs[outputs > min(start, edge)]
    if copy["cell"] == "latch" and copy["test"] == "hold":
        delay = 0.0 if outputs.size == 0 else np.inf
    else:
        delay = outputs[0] - start if outputs.size == 1 else np.inf
    return change - edge, delay, settled


def judge(table, copies, vdd, t, stop):
    """Return {(cell, test, new): (pin offsets, passed, source offsets)} for the swept copies of one run."""
    results = {}
    references = {}
    measured = [(copy, *judge_copy(table, copy, vdd, t, stop)) for copy in copies]
    for copy, offset, delay, settled in measured:
        if copy["reference"]:
            if not settled or not np.isfinite(delay):
                raise timing.TimingError(f"reference copy {copy['name']} failed to capture")
            references[(copy["cell"], copy["test"], copy["new"])] = delay
    for copy, offset, delay, settled in measured:
        if copy["reference"]:
            continue
        key = (copy["cell"], copy["test"], copy["new"])
        limit = PUSHOUT * references[key] if references[key] > 0 else 0.0
        passed = settled and delay <= limit
        offsets, flags, nominal = results.setdefault(key, ([], [], []))
        offsets.append(offset)
        flags.append(passed)
        nominal.append(copy["offset"])
    return results


def step_delays(table, vdd, t):
    """Return the sampler-output converter's delay, rising and falling, from its input crossing."""
    time = table["time"]
    difference = table["step_p"] - table["step_n"]
    inputs = timing.crossings(time, difference, 0.0)
    outputs = timing.crossings(time, table["step"], vdd / 2)
    delays = {}
    for name, centre in (("rise", (START + 0.5) * t), ("fall", (START + 1.25) * t)):
        into = nearest(inputs, centre, 0.2 * t)
        out = outputs[outputs > into]
        if out.size == 0:
            raise timing.TimingError(f"the sampler-output converter never switched ({name})")
        delays[name] = float(out[0] - into)
    return delays


def narrowed(offsets, flags, side, previous):
    """Return the bracket of this round's sweep, or, where every point passed or every point failed,
    the part of the previous bracket that it leaves.

    Points of different rounds are not judged together: the pushout of a point at the boundary
    differs by a few tenths of a picosecond from run to run."""
    if previous is None or (any(flags) and not all(flags)):
        return timing.boundary(offsets, flags, side)
    fail, passing = previous
    offsets = np.asarray(offsets, dtype=float)
    toward_pass = 1 if passing > fail else -1
    if all(flags):
        return fail, float(offsets[np.argmin(toward_pass * offsets)])
    return float(offsets[np.argmax(toward_pass * offsets)]), passing


def characterise(folder, vdd):
    """Find the setup and hold time of each capturing cell by a bounded sweep search.

    Round one sweeps each (cell, test, level) over a wide span, and each further round sweeps the
    bracket that the last one found. Each (cell, test) runs as its own deck, because one deck of all
    copies steps at every copy's events. Returns ({(cell, test): time}, converter delays)."""
    t = period(FCK)
    sweeps = {(cell, test): {new: sweep_offsets(*FIRST_SWEEP[test]) for new in (1, 0)}
              for cell in CHARACTERISED for test in ("setup", "hold")}
    first = (CHARACTERISED[0], "setup")
    clock_delay = dict(CONVERTER_GUESS)
    brackets = {}
    converter = None
    for round_index in range(SWEEP_ROUNDS):
        print(f"characterisation round {round_index + 1}: {len(sweeps)} decks, "
              f"{SWEEP_POINTS} offsets a sweep and a reference, each for rising and falling data", flush=True)

        def simulate(key):
            text, stop, copies, columns = characterise_deck(FCK, {key: sweeps[key]}, clock_delay, key == first)
            name = f"{key[0]}_{key[1]}{round_index + 1}"
            spice.run(text.replace("characterise.txt", f"{name}.txt"), folder, name)
            return spice.read_table(Path(folder) / f"{name}.txt", columns, stop), copies, stop

        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = dict(zip(sweeps, pool.map(simulate, list(sweeps))))
        used = dict(clock_delay)
        if converter is None:
            table = runs[first][0]
            converter = step_delays(table, vdd, t)
            clock = table[f"ck_{first[0]}_{first[1]}"]
            rises = timing.capture_edges(table["time"], clock, vdd / 2, rising=True)
            falls = timing.capture_edges(table["time"], clock, vdd / 2, rising=False)
            clock_delay = {"rise": nearest(rises, (START + 1) * t, 0.25 * t) - (START + 1) * t,
                           "fall": nearest(falls, (START + 1.5) * t, 0.25 * t) - (START + 1.5) * t}
        for (cell, test), (table, copies, stop) in runs.items():
            for (_, _, new), (offsets, flags, nominal) in sorted(judge(table, copies, vdd, t, stop).items()):
                side = "low" if test == "setup" else "high"
                fail, passing = narrowed(offsets, flags, side, brackets.get((cell, test, new)))
                brackets[(cell, test, new)] = (fail, passing)

                # Place the next sweep at the pins through the offsets that this one gave there.
                # Near the edge the pin offset is not the source offset plus a constant: the closing
                # cell loads its input.
                low, high = sorted((fail, passing))
                margin = 0.2 * (high - low) + 0.5e-12
                wanted = np.linspace(low - margin, high + margin, SWEEP_POINTS)
                order = np.argsort(offsets)
                measured, placed = np.array(offsets)[order], np.array(nominal)[order]
                shift = capture_time(cell, t, clock_delay) - capture_time(cell, t, used)
                sweeps[(cell, test)][new] = list(np.interp(wanted, measured, placed) - shift)
                print(f"  {cell} {test}, data {'rising' if new else 'falling'}: boundary between "
                      f"{fail * 1e12:+.1f} and {passing * 1e12:+.1f} ps", flush=True)

    # Take the passing end of each bracket, the worse data direction
    times = {}
    for cell in CHARACTERISED:
        times[(cell, "setup")] = max(-brackets[(cell, "setup", new)][1] for new in (1, 0))
        times[(cell, "hold")] = max(brackets[(cell, "hold", new)][1] for new in (1, 0))
        print(f"{cell}: setup {times[(cell, 'setup')] * 1e12:.1f} ps, hold {times[(cell, 'hold')] * 1e12:.1f} ps",
              flush=True)
    print(f"sampler-output converter: {converter['rise'] * 1e12:.1f} ps rising, "
          f"{converter['fall'] * 1e12:.1f} ps falling; characterisation clock {clock_delay['rise'] * 1e12:.1f} ps "
          f"rising, {clock_delay['fall'] * 1e12:.1f} ps falling", flush=True)
    return times, converter


# retiming edges of the back end: (group, clock, rising, capturing cell, data pins)
def retiming_groups():
    stage = [f"xalign.{name}ab" for name in STREAMS[:4]] + STREAMS[4:]
    banks = [(f"demux_bank{k}", f"xdemux.load{k}", False, "latch", ALIGNED) for k in (1, 2, 3)]
    outputs = [f"xdemux.{name}_s{k}b" for name in ALIGNED for k in range(3)] + [f"xdemux.{name}_b" for name in ALIGNED]
    return [("aligner_c6", "c6", True, "tspc", STREAMS[:4]),
            ("aligner_c2", "c2", True, "dff", stage),
            ("phase_detector", "c2", True, "tspc", [f"xpd.{name}_d" for name in PD_OUTPUTS] + ["xpd.ae3_late"]),
            *banks,
            ("demux_bank0", "xdemux.load0", False, "latch", outputs),
            ("clk1g_launch", "c2", True, "tspc", ["clk1g"]),
            ("divider_count", "c2", True, "tspc", ["xdivider.next0_late", "xdivider.next1_late"]),
            ("demux_count", "xdemux.c2b", True, "dff", ["xdemux.retimed", "xdemux.phase0_late"])]


def group_slacks(table, group, times, vdd, t, start, stop):
    name, clock, rising, cell, pins = group
    edges = timing.capture_edges(table["time"], table[clock], vdd / 2, rising=rising, start=start, stop=stop)
    before, after = [], []
    for pin in pins:
        changes = timing.crossings(table["time"], table[pin], vdd / 2)
        pin_before, pin_after = timing.arrivals(edges, changes, t)
        before += list(pin_before)
        after += list(pin_after)
    try:
        cell = SAME_AS.get(cell, cell)
        return timing.worst_slack(before, after, times[(cell, "setup")], times[(cell, "hold")])
    except timing.TimingError as failure:
        raise timing.TimingError(f"{name}: {failure}") from None


def cycle_samples(table, columns, vdd, start, strict=True):
    """Return the rising c2 edges after start and each column's level in the cycle that each begins.

    A level is read just before the next rising edge, where every capturing flop reads it."""
    time = table["time"]
    rises = timing.capture_edges(time, table["c2"], vdd / 2, rising=True, start=start)
    if rises.size < 3:
        raise timing.TimingError("c2 rose fewer than three times")
    instants = rises[1:] - 1e-12
    levels = np.stack([timing.levels_at(time, table[column], instants, vdd, strict) for column in columns], axis=1)
    return rises[:-1], levels


def best_latency(bits, aligned, first_cycle, latencies):
    """Return (errors, latency) of aligned[r] against bits[first_cycle + r - latency], fewest errors first."""
    best = None
    for latency in latencies:
        rows = np.arange(aligned.shape[0])
        sources = first_cycle + rows - latency
        usable = (sources >= 0) & (sources < bits.shape[0])
        errors = int(np.count_nonzero(aligned[usable] != bits[sources[usable]]))
        if best is None or errors < best[0]:
            best = (errors, latency)
    return best


def sampler_delays(table, frequency, cycles, vdd):
    """Return every sampler-output change's delay from its phase crossing, as the bench gave it."""
    delays = []
    for stream, name in enumerate(STREAMS):
        changes = timing.crossings(table["time"], table[name], vdd / 2)
        for change in changes[changes > (START + 0.5) / frequency]:
            cycle = round((change - 50e-12) * frequency - START - (stream - 2) / 8)
            delays.append(change - phase_crossing(frequency, cycle, stream))
    return np.array(delays)


def run_backend(folder, name, frequency, cycles, converter, times, vdd):
    """Run the back end at one clock and return its figures."""
    t = period(frequency)
    bits = stream_bits(cycles + 1)
    text, stop = backend_deck(frequency, cycles, bits, converter)
    print(f"{name}: back end at {frequency / 1e9:.2f} GHz, {cycles} cycles, {stop * 1e9:.2f} ns", flush=True)
    spice.run(text.replace("backend.txt", f"{name}.txt"), folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt", backend_columns(), stop)
    start = (START + SETTLE_CYCLES) * t
    figures = {}

    # Aligned word, phase detector votes and demultiplexed words against the bits sent
    # A level caught between the rails is an error at the top clock, and a failure of the timing run
    strict = times is not None
    rises, aligned = cycle_samples(table, ALIGNED, vdd, (START + 0.5) * t, strict)
    first_cycle = int(round(rises[0] * frequency - START))
    settled = rises >= start
    errors, latency = best_latency(bits, aligned[settled], first_cycle + int(np.argmax(settled)), range(0, 4))
    figures["aligner_errors"] = errors
    _, votes = cycle_samples(table, PD_OUTPUTS, vdd, (START + 0.5) * t, strict)
    data = aligned[:, 0::2]
    edges = aligned[:, 1::2]
    expected_up = data[:-1] ^ edges[:-1]
    expected_dn = np.column_stack([edges[1:-1, :3] ^ data[1:-1, 1:], edges[:-2, 3] ^ data[1:-1, 0]])
    figures["pd_errors"] = int(np.count_nonzero((votes[1:, :4] != expected_up)[settled[1:]])
                               + np.count_nonzero((votes[2:, 4:] != expected_dn)[settled[2:]]))

    time = table["time"]
    reset_end = (START + RESET_CYCLES + 1) * t
    clk1g_falls = timing.capture_edges(time, table["clk1g"], vdd / 2, rising=False, start=reset_end)
    clk1g_falls = clk1g_falls[clk1g_falls < rises[-1]]
    words = []
    for fall in clk1g_falls:
        row = [int(np.interp(fall, time, table[f"{prefix}{4 * j + k}"]) > vdd / 2)
               for j in range(4) for prefix in ("data", "edge") for k in range(4)]
        words.append(row)
    if not words:
        raise timing.TimingError("no whole word reached the outputs")
    last_cycles = [int(np.count_nonzero(rises < fall)) - 1 for fall in clk1g_falls]
    order = aligned[:, [0, 2, 4, 6, 1, 3, 5, 7]]
    errors, compared, _ = timing.word_errors(order, np.array(words), last_cycles, range(0, 6))
    c2_rises = timing.capture_edges(time, table["c2"], vdd / 2, rising=True)
    clk1g_rises = timing.capture_edges(time, table["clk1g"], vdd / 2, rising=True, start=reset_end)
    wrong, periods = timing.divider_errors(c2_rises, clk1g_rises)
    if compared < MINIMUM_WORD_BITS:
        raise timing.TimingError(f"{name}: only {compared} demultiplexed bits were compared")
    figures["word_errors"] = errors
    figures["word_bits"] = compared
    figures["divider_errors"] = wrong
    print(f"{name}: aligned word {figures['aligner_errors']} errors (latency {latency}), votes "
          f"{figures['pd_errors']} errors, {len(words)} words of 32 bits {errors} errors, "
          f"clk1g {periods} periods {wrong} not four c2 cycles", flush=True)

    # Slack of every retiming edge against its cell's own setup and hold
    if times is not None:
        stop_edges = stop - 0.5 * t
        for group in retiming_groups():
            figures[group[0]] = group_slacks(table, group, times, vdd, t, start, stop_edges)
        delays = sampler_delays(table, frequency, cycles, vdd)
        figures["sampler_q"] = (float(delays.min()), float(delays.max()))
    return figures


def fastest_ring(folder):
    """Return the frequency of this corner's ring at its fastest code: band 0, top DAC code, every up unit."""
    plan = [(0, ring_bench.UNITS, 0)]
    stop = RING_TOP_MEASURE[1] + ring_bench.TAIL
    text, _ = ring_bench.deck(ring_bench.TOP, ring_bench.warm_start(folder), plan, stop)
    spice.run(text, folder, "ring_top")
    table = spice.read_table(Path(folder) / f"code{ring_bench.TOP}.txt", ring_bench.PHASES + ["supply"], stop)
    return ring.segment_frequency(table["time"], table["ph0"], table["ph4"], *RING_TOP_MEASURE)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "backend"
    print(f"backend bench at {corner['name']}: vdd {vdd} V, {corner['temp']} C; aligner, phase detector, "
          f"divider and demultiplexers as transistors, clocked through two converters with their clock drivers", flush=True)
    print(f"sampler clock-to-output {EARLY_Q * 1e12:.0f} and {LATE_Q * 1e12:.0f} ps in alternate cycles, "
          f"around the sampler bench's 40 to 60 ps", flush=True)

    # Characterise the capturing cells
    times, converter = characterise(folder, vdd)

    # Time the back end at the ring's 4 GHz
    figures = run_backend(folder, "backend", FCK, CYCLES, converter, times, vdd)
    for group in retiming_groups():
        setup, hold = figures[group[0]]
        print(f"{group[0]}: setup slack {setup * 1e12:.1f} ps, hold slack {hold * 1e12:.1f} ps", flush=True)
    low, high = figures["sampler_q"]
    print(f"sampler outputs switched {low * 1e12:.1f} to {high * 1e12:.1f} ps after their phases", flush=True)
    if low > Q_RANGE[0] or high < Q_RANGE[1]:
        raise timing.TimingError(f"the sampler outputs covered only {low * 1e12:.1f} to {high * 1e12:.1f} ps, "
                                 f"not {Q_RANGE[0] * 1e12:.0f} to {Q_RANGE[1] * 1e12:.0f} ps")
    retiming = [figures[group[0]] for group in retiming_groups()]

    # Run at the larger of the top clock and the ring's fastest code plus spread, then step down until
    # the divider and demultiplexers work
    ring_top = fastest_ring(folder)
    required = max(TOP_CLOCK, ring_top * (1 + RING_SPREAD))
    print(f"ring's fastest code {ring_top / 1e9:.3f} GHz; top clock {required / 1e9:.3f} GHz", flush=True)
    top_errors = None
    top_clock = 0.0
    for index, frequency in enumerate((required,) + tuple(step for step in TOP_CLOCK_STEPS if step < required)):
        try:
            top = run_backend(folder, f"top{index}", frequency, TOP_CYCLES, converter, None, vdd)
            errors = top["word_errors"] + top["divider_errors"]
        except timing.TimingError as failure:
            # Count every bit wrong when no word could be read at all
            print(f"top{index}: no words read at {frequency / 1e9:.2f} GHz: {failure}", flush=True)
            errors = MINIMUM_WORD_BITS
        if top_errors is None:
            top_errors = errors
        if errors == 0:
            top_clock = frequency
            break

    print(f"pd_setup_slack_ps = {figures['phase_detector'][0] * 1e12:.1f}")
    print(f"pd_hold_slack_ps = {figures['phase_detector'][1] * 1e12:.1f}")
    print(f"retime_setup_slack_ps = {min(setup for setup, _ in retiming) * 1e12:.1f}")
    print(f"retime_hold_slack_ps = {min(hold for _, hold in retiming) * 1e12:.1f}")
    print(f"word_errors = {figures['word_errors'] + figures['divider_errors']}")
    print(f"aligner_errors = {figures['aligner_errors']}")
    print(f"pd_errors = {figures['pd_errors']}")
    print(f"sampler_clock_to_q_min_ps = {low * 1e12:.1f}")
    print(f"sampler_clock_to_q_max_ps = {high * 1e12:.1f}")
    for cell in CHARACTERISED:
        print(f"{cell}_setup_ps = {times[(cell, 'setup')] * 1e12:.1f}")
        print(f"{cell}_hold_ps = {times[(cell, 'hold')] * 1e12:.1f}")
    print(f"ring_top_ghz = {ring_top / 1e9:.3f}")
    print(f"top_clock_ghz = {top_clock / 1e9:.3f}")
    print(f"top_clock_need_ghz = {required / 1e9:.3f}")
    print(f"top_clock_errors = {top_errors}")
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)))
    print(f"cpu_seconds = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, timing.TimingError, ring.RingError) as failure:
        print(f"backend bench failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
