#!/usr/bin/env python3
"""Whole transistor lane"""
import argparse
import dataclasses
import importlib.util
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from revolvingphase import bits, energy, eye, mismatch, ring, spice, transmitter  # noqa: E402
from revolvingphase import lane as lanes  # noqa: E402
from revolvingphase import offset as trim_codes  # noqa: E402

PPM = 300.0
TARGET_HZ = 4e9 * (1 + PPM * 1e-6)
TOLERANCE = 0.001
UI = 62.5e-12
# Every corner but tt places its data on the sampling phase that the pre-check measured and runs 32 UI
# of preamble. At tt the transmitter starts half a UI off, and the preamble is the model's pull-in from
# there plus 16 UI, so the proportional path must pull in on the transistors before the PRBS period.
PREAMBLE_UI = 32
UNPLACED_CORNERS = ("tt",)
UNPLACED_CHANNEL = "channel14"
PULL_IN_SPARE_UI = 16
PULL_IN_RUN_UI = 1600
PULL_IN_TOLERANCE = 0.1
# Starts around half a UI, since exactly there the drift and the noise pick the direction of the pull-in,
# and the placement that the half UI is added to is known to a few picoseconds
PULL_IN_STARTS = (-0.05, -0.025, 0.0, 0.025, 0.05)
PULL_IN_SETTLED = 32
EDGE_WINDOW_UI = 8
VOTES_PRBS = 2
VOTES_1010 = 4
FLUSH_BITS = 32
TAIL = 0.8e-9
CHANNELS = ("channel14", "channel17")
# CTLE peaking code (peak1 peak0) that the user sets for each channel. Through channel17 the model's eye at tt
# opens from 194 mV, 0.856 UI at code 2 to 215 mV, 0.868 UI at code 3, the strongest, so that lane runs at 3.
PEAK_CODES = {"channel14": 2, "channel17": 3}
DIVIDER_RESET = 1e-9
STEP = "1p"
MAX_STEP = "2.5p"
FINE_MAX_STEP = "1p"
START_BAND = 0
# signoff sets no seed for a row without samples, so the lane draws from its own fixed one
LANE_SEED = 1
LEVELS = ["front_end.sp", "sampler.sp", "ring.sp", "clock_path.sp", "cmos_clock.sp", "aligner.sp", "divider.sp",
          "demux.sp", "rx_lane.sp"]
REDUCED_LEVELS = LEVELS[:5]
SAMPLERS = lanes.SAMPLERS
CLOCKS = [f"ck{k}" for k in range(8)]
COLUMNS = (["outp", "outn", "supply", "clk1g"] + [f"data{index}" for index in range(16)]
           + [f"edge{index}" for index in range(16)] + CLOCKS + lanes.VOTES)
BANDS = 8
PROP_BAND = 4
UNITS = 4
# The units are also held on for four segments each way, and read over the last two. On the tt lane's
# 1010 pull-in the ring ran only 0.23 % fast with every vote up, against 0.41 % from the units read as
# they switch and 0.31 % with them held for 2.4 ns, so the pull-in is reckoned from the held step.
HELD_SEGMENTS = 4
HELD_READ = 2
# After the holds the units switch once more, each between two stretches at rest, for the up and down
# steps apart. The ring drifts through the search run (about 0.25 % from band 4 at rest to the held
# segments at ss_hot), so a step taken against a rest reading a few ns away is off by more than itself.
# Each stretch lasts two segments and is read over its second, because a reading at rest taken straight
# after the up units still ran within 0.02 % of them.
APART_STATES = [(PROP_BAND, 0, 0), (PROP_BAND, UNITS, 0), (PROP_BAND, 0, 0), (PROP_BAND, 0, UNITS), (PROP_BAND, 0, 0)]
APART_SEGMENTS = 2
APART = [state for state in APART_STATES for _ in range(APART_SEGMENTS)]

# Ring table and sampler searches in one run of the reduced lane: every band at mid code, then four up
# and four down units, while the samplers' trim codes are searched on the idle line and after a step.
# The ring's bias loops take about 3 ns from the start state to settle (0.5 % at ss_hot with doubled
# wire loads), while a band or code settles within a cycle, so every ring reading starts at 3 ns.
RING_START = 3.0e-9
SEGMENT_SETTLE = 0.1e-9
SEGMENT_MEASURE = 0.5e-9
SEARCH_START = 0.6e-9
SEARCH_CYCLES = 24
SEARCH_SETTLE_CYCLES = 2
SECOND_CYCLES = 14
LINE_STEP = 0.1
READ_AGE = 60e-12
SEARCH_LIMIT = 20e-9

# Static codes of the band nearest the target. While the samplers are searched the ring runs 0.1 to 0.2 %
# faster than at rest, so that band's mid code is read again in a run of its own, after the bias loops
# settle. The end codes are read before that, which moves the DAC's slope by a few per cent, about
# 0.05 % of frequency 50 codes from mid code.
ENDS_START = 1.0e-9

# Pre-check: the ring at the logic's codes, and a 1010 at 5 % above the data rate through the front end
# so that its edges cross every sampling instant, for the samplers' own sampling offset
PRECHECK_STOP = 3.6e-9
PRECHECK_FROM = 1.2e-9
SETTLED_FROM = 3.0e-9
# The burst runs through the channel, whose delay is about 0.83 ns, so that its crossings at the sampler
# inputs give the delay from bit boundary to data crossing on the transistors
BURST_START = 0.42e-9
BURST_SKIP = 8
BURST_BITS = 20
BURST_RATE = 1.05
PLACE_AT = 1.35e-9


def log(message):
    print(message, flush=True)


def channel_argument(arguments):
    """Return the channel named by --channel, after checking that its deck defines it."""
    parser = argparse.ArgumentParser(prog="lane.py", description="Whole transistor lane behind a channel deck.")
    parser.add_argument("--channel", default=CHANNELS[0], help=f"channel deck, one of {', '.join(CHANNELS)}")
    channel = parser.parse_args(arguments).channel
    if channel not in CHANNELS:
        raise spice.SimulationError(f"--channel {channel}: the lane runs through {' or '.join(CHANNELS)} only")
    deck = ROOT / "spice" / f"{channel}.sp"
    if not deck.exists():
        raise spice.SimulationError(f"--channel {channel}: no channel deck at {deck}")
    if not re.search(rf"^\.subckt\s+{channel}\s", deck.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE):
        raise spice.SimulationError(f"--channel {channel}: {deck} defines no subcircuit {channel}")
    return channel


def peak_code(channel):
    if channel not in PEAK_CODES:
        raise spice.SimulationError(f"no peaking code for channel {channel}")
    return PEAK_CODES[channel]


def peak_levels(channel):
    code = peak_code(channel)
    return {"peak0": "supply" if code & 1 else "0", "peak1": "supply" if code >> 1 & 1 else "0"}


class Clock:
    """CPU time of this process and its children, step by step."""

    def __init__(self):
        self.last = self.now()
        self.first = self.last

    @staticmethod
    def now():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return time.process_time() + children.ru_utime + children.ru_stime

    def step(self, name):
        now = self.now()
        log(f"lane: {name}: {now - self.last:.0f} s CPU, {now - self.first:.0f} s so far")
        self.last = now

    def total(self):
        return self.now() - self.first


# decks

def sources():
    return [os.environ["SIGNOFF_NETLIST"]] + [ROOT / "spice" / name for name in LEVELS]


def seeded(text, name, draw):
    """Return text with a threshold offset on every FinFET, drawn on the whole lane's instance paths."""
    text, devices = mismatch.seeded_deck(text, [path for path in sources() if f".include {path}" in text],
                                         draw["seed"], draw["sigma"])
    log(f"lane: {name}: {mismatch.summary(devices, draw['seed'], draw['sigma'])}")
    return text


def simulate(deck, folder, name):
    """Run a deck, and once more if ngspice exits non-zero or stalls on its time step.

    ngspice has exited 1 after a complete run of the end-code deck at ff_cold, and the same deck
    run again exited 0 with the same log and table. At ff_cold the search run has also stopped on
    "timestep too small" at node iref, as the sampler's beat run did at a 2 ps maximum step, so
    that deck runs again at the sampler bench's 1 ps. A second failure stands."""
    try:
        return spice.run(deck, folder, name)
    except spice.SimulationError as failure:
        text = str(failure)
        if "ngspice exit" in text:
            log(f"lane: {name}: {text.splitlines()[0]}; running the same deck once more")
            return spice.run(deck, folder, name)
        if "timestep too small" in text.lower() and f" 0 {MAX_STEP}" in deck:
            log(f"lane: {name}: timestep too small; running the deck again at a {FINE_MAX_STEP} maximum step")
            return spice.run(deck.replace(f" 0 {MAX_STEP}", f" 0 {FINE_MAX_STEP}"), folder, name)
        raise


def start_state():
    return spice_ring().START_STATE.replace("v(ph", "v(xlane.ph")


def spice_ring():
    """Return the ring bench's module, for its start state."""
    return load_bench("ring")


def load_bench(name):
    """Import a bench by path under its own name, so that benches/model.py does not hide the model package."""
    module_name = f"{name}_bench"
    if module_name in sys.modules:
        return sys.modules[module_name]
    spec = importlib.util.spec_from_file_location(module_name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[module_name] = module
    spec.loader.exec_module(module)
    return module


def rails(code, width, name):
    return {f"{name}{bit}": "supply" if code >> bit & 1 else "0" for bit in range(width)}


def trim_rails(trims):
    levels = {}
    for name, code in zip(SAMPLERS, trims):
        for bit, level in enumerate(trim_codes.code_bits(code)):
            levels[f"trim_{name}_{bit}"] = "supply" if level else "0"
    return levels


def reduced_text():
    return lanes.reduced_lane((ROOT / "spice" / "rx_lane.sp").read_text())


def reduced_deck(title, connections, stimulus, stop, control, saves, channel, through_channel=False):
    """Return a deck of the reduced lane with its inputs tied as connections say and stimulus driving the rest.

    The transmitter drives the lane's inputs through its 50 ohm, and through the channel where
    through_channel is set."""
    subcircuit, ports = reduced_text()
    connections = {"vdd_lane": "supply", "vss_lane": "0", **peak_levels(channel), **connections}
    levels = [spice.level(name) for name in REDUCED_LEVELS] + ([spice.level(f"{channel}.sp")] if through_channel else [])
    includes = "\n".join([spice.corner_includes()] + levels)
    if through_channel:
        line = f"Rtxp txp line_p 50\nRtxn txn line_n 50\nXchannel line_p line_n rxp rxn {channel}"
    else:
        line = "Rtxp txp rxp 50\nRtxn txn rxn 50"
    return f"""* revolvingphase lane, {title}
{includes}
{subcircuit}
* supply, reference and line
Vvdd supply 0 {{vdd}}
Iref 0 iref 50u
{line}
{stimulus}

* the lane without its CMOS back end
{lanes.instance("Xlane", "rx_lane_reduced", ports, connections)}

{start_state()}
.options method=gear klu rshunt=1e10
.save {saves}
.control
{control}
.endc
.end
"""


def segment_window(index, start=RING_START):
    begin = start + index * (SEGMENT_SETTLE + SEGMENT_MEASURE)
    return begin + SEGMENT_SETTLE, begin + SEGMENT_SETTLE + SEGMENT_MEASURE


def pwl(levels, windows, level="vdd"):
    """Return a PWL that holds levels[i] (0 or 1) times level through segment i, switching 10 ps after it."""
    points = [f"0 {{{levels[0]}*{level}}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            switch = windows(index - 1)[1]
            points.append(f"{switch:.6e} {{{levels[index - 1]}*{level}}}")
            points.append(f"{switch + 10e-12:.6e} {{{levels[index]}*{level}}}")
    return f"PWL({' '.join(points)})"


def band_sources(plan, start=RING_START):
    """Return band and proportional sources for a plan of (band, up, dn) segments."""
    def windows(index):
        return segment_window(index, start)
    lines = [f"Vband{bit} band{bit} 0 {pwl([band >> bit & 1 for band, _, _ in plan], windows)}" for bit in range(3)]
    for unit in range(UNITS):
        lines.append(f"Vup{unit} up{unit} 0 {pwl([int(unit < up) for _, up, _ in plan], windows)}")
        lines.append(f"Vdn{unit} dn{unit} 0 {pwl([int(unit < dn) for _, _, dn in plan], windows)}")
    return "\n".join(lines)


def main_plan():
    return ([(band, 0, 0) for band in range(BANDS)] + [(PROP_BAND, UNITS, 0), (PROP_BAND, 0, UNITS)]
            + [(PROP_BAND, UNITS, 0)] * HELD_SEGMENTS + [(PROP_BAND, 0, UNITS)] * HELD_SEGMENTS + APART
            + [(PROP_BAND, 0, 0)])


def search_saves():
    names = (["v(xlane.ph0)", "v(xlane.ph4)"] + [f"v(xlane.{clock})" for clock in CLOCKS]
             + [f"v(q{name})" for name in SAMPLERS] + [f"v(trim_{name}_{bit})" for name in SAMPLERS for bit in range(7)]
             + ["v(xlane.sp)", "v(xlane.sn)", "v(txp)", "v(txn)"])
    columns = (["ph0", "ph4"] + CLOCKS + [f"q{name}" for name in SAMPLERS]
               + [f"trim_{name}_{bit}" for name in SAMPLERS for bit in range(7)] + ["sp", "sn", "txp", "txn"])
    return names, columns


# ring table and sampler searches

def search_run(corner, draw, folder, channel):
    """Run the reduced lane through every band at mid code and the proportional units while the samplers are searched."""
    vdd, bits_wide = corner["vdd"], ring.dac_bits()
    middle = 2 ** (bits_wide - 1)
    plan = main_plan()
    segments_end = segment_window(len(plan) - 2)[1]
    names, columns = search_saves()
    analysis = f"tran {STEP} {SEARCH_LIMIT:.6e} 0 {MAX_STEP}"
    control = lanes.search_control(analysis, vdd, SEARCH_START, SEARCH_CYCLES, SEARCH_SETTLE_CYCLES, SECOND_CYCLES,
                                   LINE_STEP, READ_AGE)
    control += [f"let finish = pause+({segments_end:.6e} gt pause)*({segments_end:.6e}-pause)", "delete all",
                "stop when time > $&finish", "resume", f"wrdata search.txt {' '.join(names)}"]
    stimulus = "\n".join(
        ["* idle line, stepped by the search", f"Vtxp txp 0 dc {0.7 * vdd:.5f}", f"Vtxn txn 0 dc {0.7 * vdd:.5f}",
         "* band and proportional units stepped by segment", band_sources(plan),
         "* trim inputs, set by the search"]
        + [f"Vtrim_{name}_{bit} trim_{name}_{bit} 0 dc 0" for name in SAMPLERS for bit in range(7)])
    connections = {**rails(middle, bits_wide, "dac")}
    text = reduced_deck(f"ring table at DAC {middle} and trim code searches", connections, stimulus, SEARCH_LIMIT,
                        "\n".join(control), " ".join(names), channel)
    log(f"lane: reduced lane: bands 0 to {BANDS - 1} at DAC {middle}, then {UNITS} up and {UNITS} down units at band "
        f"{PROP_BAND}, {SEGMENT_MEASURE * 1e9:.1f} ns each, then the same units held for "
        f"{HELD_SEGMENTS * (SEGMENT_SETTLE + SEGMENT_MEASURE) * 1e9:.1f} ns each way; meanwhile every sampler's trim code is searched, both edges "
        f"on the idle line for {SEARCH_CYCLES} cycles, then the rising edge for {SECOND_CYCLES} cycles after a "
        f"{LINE_STEP * 1e3:.0f} mV step of the transmitter")
    simulate(seeded(text, "search", draw), folder, "search")
    table = spice.read_table(Path(folder) / "search.txt", columns, stop=segments_end)
    return table, plan


def ring_table(table, plan):
    """Return the frequency of every band at mid code and of the up and down units, one segment each."""
    frequencies = []
    for index, (band, up, dn) in enumerate(plan[:BANDS + 2]):
        begin, end = segment_window(index)
        frequencies.append(lanes.segment_frequency(table["time"], table["ph0"], table["ph4"], begin, end))
        log(f"lane: band {band}, {up} up, {dn} down units at mid code: {frequencies[-1] / 1e9:.5f} GHz")
    return frequencies


def held_step(table):
    """Return the proportional step with the units held on, from the last segments of each hold."""
    found = []
    for first in (BANDS + 2, BANDS + 2 + HELD_SEGMENTS):
        begin = segment_window(first + HELD_SEGMENTS - HELD_READ)[0]
        end = segment_window(first + HELD_SEGMENTS - 1)[1]
        found.append(lanes.segment_frequency(table["time"], table["ph0"], table["ph4"], begin, end))
    up, down = found
    log(f"lane: band {PROP_BAND}, {UNITS} up and {UNITS} down units held: {up / 1e9:.5f} and {down / 1e9:.5f} GHz, "
        f"read over the last {HELD_READ} of {HELD_SEGMENTS} segments")
    return lanes.unit_step(up, down, UNITS)


def apart_steps(table):
    """Return the up and down steps apart, from the units switched between segments at rest after the holds."""
    first = BANDS + 2 + 2 * HELD_SEGMENTS
    readings = [lanes.segment_frequency(table["time"], table["ph0"], table["ph4"],
                                        *segment_window(first + (index + 1) * APART_SEGMENTS - 1))
                for index in range(len(APART_STATES))]
    log(f"lane: band {PROP_BAND} at rest, {UNITS} up units, at rest, {UNITS} down units, at rest, after the holds, each "
        f"read over the last of its {APART_SEGMENTS} segments: " + ", ".join(f"{value / 1e9:.5f}" for value in readings)
        + " GHz")
    return lanes.directional_steps(readings, UNITS)


def search_results(table, vdd):
    """Return each sampler's figures from the decisions of the search run."""
    time_axis = table["time"]
    line = table["txp"] - table["txn"]
    moved = np.nonzero(np.abs(line - line[0]) > LINE_STEP / 4)[0]
    if moved.size == 0:
        raise lanes.LaneError("the transmitter never stepped, so the search did not reach its second part")
    switch = time_axis[moved[0]]
    settle = SEARCH_SETTLE_CYCLES / TARGET_HZ * 1.2
    served = lanes.first_served(time_axis, table["ck0"], table["ck4"], SEARCH_START, READ_AGE)
    figures = []
    for name in SAMPLERS:
        found = lanes.decisions(table, name, vdd, served, time_axis[-1])
        first = [item for item in found if item.time < switch]
        second = [item for item in found if item.time > switch + settle]
        log(f"lane: {name}: {len(first)} decisions on the idle line, {len(second)} after the step")
        figures.append(lanes.sampler_figures(first, second))
    return figures


def static_run(corner, draw, folder, bands, code, start, channel):
    """Return the frequency of each of bands at one code, read in segments from start."""
    bits_wide = ring.dac_bits()
    plan = [(band, 0, 0) for band in bands]
    stop = segment_window(len(plan) - 1, start)[1] + 20e-12
    stimulus = "\n".join(["* idle line", "Vtxp txp 0 {0.7*vdd}", "Vtxn txn 0 {0.7*vdd}",
                          "* bands stepped by segment", band_sources(plan, start)])
    connections = {**rails(code, bits_wide, "dac"), **trim_rails([0] * len(SAMPLERS))}
    control = f"tran {STEP} {stop:.6e} 0 {MAX_STEP}\nwrdata ends.txt v(xlane.ph0) v(xlane.ph4)"
    text = reduced_deck(f"bands {', '.join(map(str, bands))} at DAC {code}", connections, stimulus, stop, control,
                        "v(xlane.ph0) v(xlane.ph4)", channel)
    simulate(seeded(text, f"code {code}", draw), folder, "ends")
    table = spice.read_table(Path(folder) / "ends.txt", ["ph0", "ph4"], stop=stop)
    found = {}
    for index, band in enumerate(bands):
        begin, end = segment_window(index, start)
        found[band] = {code: lanes.segment_frequency(table["time"], table["ph0"], table["ph4"], begin, end)}
        log(f"lane: band {band} at DAC {code}: {found[band][code] / 1e9:.5f} GHz")
    return found


# model parameters

def model_blocks(folder, channel):
    """Return the model's own front-end and sampler figures, from the model bench's functions at the corner."""
    model_bench = load_bench("model")
    from model import measure
    folder = Path(folder)
    log(f"lane: model blocks: the model bench's own decks of transmitter, {channel}, front end at peaking code "
        f"{peak_code(channel)} and samplers, and its sampler beats; these are the model's nominal block figures and "
        "carry no mismatch")
    frequency, transfer, middle, common, noise = model_bench.measure_front_end(folder / "front", channel)
    start, pulse = measure.pulse_response(frequency, transfer, UI)
    middle_start, middle_pulse = measure.pulse_response(frequency, middle, UI)
    kernel_start, kernel = measure.impulse_response(frequency, transfer / middle)
    first_curve, second_curve = model_bench.measure_compression(folder / "front", channel)
    error = measure.chain_error(start, pulse, middle_start, middle_pulse, kernel_start, kernel)
    if error > model_bench.CHAIN_TOLERANCE:
        raise measure.MeasurementError(f"the front end split at stage 1 misses the whole pulse by {error:.1%}")
    aperture, clock_to_q = model_bench.measure_aperture(folder / "sampler")
    log(f"lane: model blocks: pulse peak {pulse.max() * 1e3:.1f} mV, noise {noise * 1e3:.3f} mV rms, aperture "
        f"{aperture * 1e12:.2f} ps, clock to output {clock_to_q * 1e12:.1f} ps")
    return {"pulse_start": float(start), "pulse_step": measure.PULSE_STEP,
            "pulse_response": [float(value) for value in pulse], "noise_rms": noise, "aperture": aperture,
            "clock_to_output": clock_to_q, "middle_pulse_start": float(middle_start),
            "middle_pulse_response": [float(value) for value in middle_pulse], "first_stage_curve": first_curve,
            "second_stage_curve": second_curve, "second_stage_start": float(kernel_start),
            "second_stage_response": [float(value) for value in kernel]}


def lane_parameters(corner, draw, blocks, table, prop_step, steps, phase_errors, figures, channel):
    from model.parameters import LaneParameters
    step = float(np.median([item.step for item in figures]))
    top = 2 ** ring.dac_bits() - 1
    notes = {"ring": "every band at mid code while the samplers are searched, and the band nearest the target at "
                     "static mid and end codes, on the lane's own seeded ring with its samplers and converters; the "
                     "other bands take that band's fractional reach at each end",
             "offsets": f"each sampler's middle code on the idle line times {step * 1e3:.3f} mV, the median of the "
                        "eight measured trim steps, so the model's search ends where the sampler's own does",
             "front end": f"the model bench's nominal front end, channel and sampler measurements, through {channel} "
                          f"at peaking code {peak_code(channel)}",
             "latency": "proportional latency of 2.5 cycles from the plan, not measured",
             "steps": f"up and down steps at band {PROP_BAND}, each against the mean of the segments at rest on either "
                      "side of it",
             "hysteresis": "each sampler's falling less rising turning point on the idle line, at its own trim step",
             "ring walk": "not measured on the lane, so zero",
             "supply pushing": "not measured on the lane, so zero"}
    return LaneParameters(
        generated=f"measured by benches/lane.py at {corner['name']}, wire_scale {corner['wire_scale']:g}, mismatch "
                  f"seed {draw['seed']}, through {channel}", corner=corner["name"], wire_scale=corner["wire_scale"],
        dac_bits=ring.dac_bits(), band_codes=[0, 2 ** (ring.dac_bits() - 1), top], band_table=table,
        prop_step=prop_step, prop_step_up=steps[0], prop_step_down=steps[1], prop_latency_cycles=2.5,
        phase_errors=phase_errors, activity_shift=0.0, ui=UI, offsets=lanes.model_offsets(figures, step),
        trim_step=step, hysteresis=lanes.sampler_hysteresis(figures), notes=notes, **blocks)


def train(parameters, folder):
    """Run the logic from reset on the model at +300 and -300 ppm and return its band, DAC and trims at each.

    The transistor lane takes the +300 ppm codes, and a lane that does not train there fails. A miss at
    -300 ppm leaves that rate out of the codes, so the margin on the seeded set misses with a figure."""
    from tb import run as logic
    names = {PPM: f"acquire_band{START_BAND}_plus300", -PPM: f"acquire_band{START_BAND}_minus300"}
    path = Path(folder) / "parameters.json"
    parameters.save(path)
    log(f"lane: logic: {', '.join(names.values())}, rtl/ in Icarus around the model with this lane's parameters "
        f"({path})")
    results = logic.run(list(names.values()), path, build=Path(folder) / "logic")
    trained = {}
    for ppm, name in names.items():
        result = next((item for item in results if item["name"] == name), None)
        if result is None or not result["passed"]:
            detail = result["detail"] if result else "no result"
            if ppm == PPM:
                raise lanes.LaneError(f"the logic did not train on the model: {detail}")
            log(f"lane: logic: {name} missed: {detail}")
            continue
        figures = result["figures"]
        log(f"lane: logic: {name}: {result['detail']}; trims " + " ".join(
            f"{sampler}:{code:+d}" for sampler, code in zip(SAMPLERS, figures["trims"])))
        trained[ppm] = {"band": int(figures["band"]), "dac": int(figures["dac"]),
                        "trims": [int(code) for code in figures["trims"]]}
    return trained


# margin on the seeded set

def seeded_set(parameters, figures, codes):
    """Return the lane's own set at the logic's codes, and each sampler's offset left by its trim.

    The model shares one trim step, so each offset is set to leave the sampler's own residual at its
    code rather than the residual of the shared step."""
    residuals = lanes.trimmed_residuals(figures, codes["trims"])
    offsets = lanes.residual_offsets(residuals, codes["trims"], parameters.trim_step)
    return dataclasses.replace(parameters, offsets=offsets), residuals


def seeded_margin(parameters, figures, trained):
    """Print the tracked eye on the seeded set at +300 and -300 ppm with the logic's codes, and return the margin.

    A rate at which the logic did not train gives an eye of no width."""
    from model import eye as model_eye
    log(f"lane: margin on the seeded set: tracked eye at 1e-12 over {model_eye.TRACKED_BITS} bits at each of "
        f"+-{PPM:.0f} ppm with the logic's codes, {model_eye.RANDOM_JITTER * 1e12:.1f} ps rms random jitter and "
        f"{parameters.noise_rms * 1e3:.2f} mV rms noise; the ring's own walk is left at zero")
    widths, worst = [], None
    for ppm in (PPM, -PPM):
        codes = trained.get(ppm)
        if codes is None:
            log(f"lane: {ppm:+.0f} ppm: the logic did not train, so the tracked eye has no width")
            widths.append(0.0)
            continue
        seeded, residuals = seeded_set(parameters, figures, codes)
        tracked = model_eye.tracked_eye(seeded, ppm, codes)
        log(f"lane: {ppm:+.0f} ppm at band {codes['band']} DAC {codes['dac']}: {tracked.width_ui:.3f} UI "
            f"({tracked.left_ui:.3f} left, {tracked.right_ui:.3f} right), {tracked.height * 1e3:.1f} mV, dither "
            f"{tracked.dither_pp * 1e12:.2f} ps peak to peak; offsets after trim "
            + " ".join(f"{name}:{value * 1e3:+.2f}" for name, value in zip(SAMPLERS, residuals)) + " mV")
        widths.append(tracked.width_ui)
        if worst is None or max(map(abs, residuals)) > max(map(abs, worst)):
            worst = residuals
    margin = lanes.tracked_margin(widths, parameters.aperture, UI)
    hysteresis = lanes.sampler_hysteresis(figures)
    print(f"seeded_eye_width_ui = {min(widths):.4f}")
    print(f"seeded_spacing_worst_ps = {max(map(abs, parameters.phase_errors)) * 1e12:.2f}")
    if worst is not None:
        print(f"seeded_offset_trimmed_worst_mv = {max(map(abs, worst)) * 1e3:.2f}")
    print(f"seeded_hysteresis_worst_mv = {max(hysteresis) * 1e3:.2f}")
    print(f"prop_step_up_pct = {parameters.step_up * 100:.4f}")
    print(f"prop_step_down_pct = {-parameters.step_down * 100:.4f}")
    print(f"margin_seeded_ui = {margin:.4f}", flush=True)
    return margin


# pre-check and placement

def burst(vdd):
    """Return the pre-check's transmission: a one, then 1010 and PRBS7 at BURST_RATE times the data rate."""
    ppm = ((1 + PPM * 1e-6) * BURST_RATE - 1) * 1e6
    return transmitter.transmit(0.7 * vdd, ppm=ppm, preamble_ui=BURST_BITS, flush_bits=0, start=BURST_START)


def precheck(corner, draw, codes, folder, channel):
    """Run the reduced lane at the codes and return its table: phases, clocks, outputs and the sampler inputs."""
    bits_wide = ring.dac_bits()
    sent = burst(corner["vdd"])
    connections = {**rails(codes["dac"], bits_wide, "dac"), **rails(codes["band"], 3, "band"),
                   **trim_rails(codes["trims"]), **{vote: "0" for vote in lanes.VOTES}}
    names = (["v(xlane.ph0)", "v(xlane.ph4)"] + [f"v(xlane.{clock})" for clock in CLOCKS]
             + [f"v(q{name})" for name in SAMPLERS] + ["v(xlane.sp)", "v(xlane.sn)"])
    columns = ["ph0", "ph4"] + CLOCKS + [f"q{name}" for name in SAMPLERS] + ["sp", "sn"]
    stimulus = f"* a one, then the burst\nVtxp txp 0 {sent.positive}\nVtxn txn 0 {sent.negative}"
    control = f"tran {STEP} {PRECHECK_STOP:.6e} 0 {MAX_STEP}\nwrdata precheck.txt {' '.join(names)}"
    text = reduced_deck(f"pre-check at band {codes['band']} DAC {codes['dac']}", connections, stimulus,
                        PRECHECK_STOP, control, " ".join(names), channel, through_channel=True)
    simulate(seeded(text, "pre-check", draw), folder, "precheck")
    return spice.read_table(Path(folder) / "precheck.txt", columns, stop=PRECHECK_STOP), sent


def sampling_instants(table, names, offset, begin, end):
    """Return the sampling instants, clock crossing plus offset, of the named samplers between begin and end."""
    found = []
    for name in names:
        phase = lanes.PHASE_OF[SAMPLERS.index(name)]
        moments = lanes.crossings(table["time"], table[f"ck{phase}"], table[f"ck{(phase + 4) % 8}"])
        found += [moment + offset for moment in moments if begin <= moment + offset <= end]
    return np.sort(np.array(found))


def measured_offset(table, sent, vdd, delay):
    """Return the samplers' sampling offset against their clock crossings, from the pre-check's burst."""
    first = sent.starts[1] + delay - UI
    last = table["time"][-1] - 150e-12
    decided = []
    for name in SAMPLERS:
        phase = lanes.PHASE_OF[SAMPLERS.index(name)]
        moments = lanes.crossings(table["time"], table[f"ck{phase}"], table[f"ck{(phase + 4) % 8}"])
        outputs = np.interp(moments + 110e-12, table["time"], table[f"q{name}"])
        inside = (moments >= first) & (moments <= last)
        decided.append(list(zip(moments[inside], trim_codes.decisions(outputs[inside], vdd))))
    return lanes.sampling_offset(decided, table["time"], table["sp"] - table["sn"])


def burst_delay(table, sent):
    """Return the delay from a bit boundary of the burst's 1010 to its zero crossing at the sampler inputs, and
    the spread of the crossings, on the transistors of the pre-check."""
    level = table["sp"] - table["sn"]
    found = np.concatenate([lanes.crossings(table["time"], level, np.zeros_like(level), rising)
                            for rising in (True, False)])
    return lanes.settled_delay(found, sent.starts, skip=BURST_SKIP, last=BURST_BITS)


def crossing_delay(parameters):
    """Return the delay from a bit boundary at the transmitter to the zero crossing at the sampler inputs, on the model."""
    from model import eye as model_eye
    sent = transmitter.transmit(0.0, ppm=PPM, preamble_ui=PREAMBLE_UI, flush_bits=0)
    time_axis, level = model_eye.waveform(parameters, sent.bits, sent.starts)
    boundaries = sent.starts[PREAMBLE_UI // 2:PREAMBLE_UI]
    return lanes.boundary_delay(time_axis, level, boundaries, sent.ui)


# pull-in from half a UI

def unplaced(corner, channel):
    """Return whether the transmitter starts half a UI off at this corner and channel."""
    return corner["name"] in UNPLACED_CORNERS and channel == UNPLACED_CHANNEL


def model_edge_positions(parameters, codes, anchor, length, ppm=PPM, seed=LANE_SEED):
    """Run the model lane on a 1010 from line position anchor, and return the edge samplers' positions.

    Positions are in UI since the first preamble bit, one row of e0..e3 a ring cycle."""
    from model.lane import LaneModel
    lane = LaneModel(parameters, seed)
    lane.set_controls(codes["band"], codes["dac"], codes["trims"], True)

    # Place the line; the model draws its own start phase, which this run replaces
    lane.anchor_position = anchor
    lane.set_line("1010", ppm)
    first = lane.line.segments[-1][0]
    lane.trace = []
    for _ in range(int(math.ceil(length / 16))):
        lane.next_cycle()
    return np.array(lane.trace)[:, 4:] - first


def model_pull_in(parameters, codes, frequency, ppm=PPM, length=PULL_IN_RUN_UI, starts=PULL_IN_STARTS):
    """Return the model lane's pull-in (UI) from half a UI off its lock, the worst of starts, and each start's.

    The model runs on the lane's own parameter set at the logic's codes, with its ring scaled to the
    pre-check's frequency. A first run from any phase gives the edge samplers' settled phase, and
    each start then puts them half a UI plus a small step from it. The pull-in ends where their
    error stays within PULL_IN_TOLERANCE UI of the settled phase."""
    ui = transmitter.unit_interval(ppm)
    scale = frequency / parameters.frequency(codes["band"], codes["dac"])
    ring_table = [[value * scale for value in row] for row in parameters.band_table]
    scaled = dataclasses.replace(parameters, band_table=ring_table)

    # Find the settled phase from any start
    positions = model_edge_positions(scaled, codes, 0.0, length, ppm)
    phases = (positions - np.round(positions)).reshape(-1) * ui
    settled = lanes.mean_edge_error(phases[-PULL_IN_SETTLED:], ui).mean / ui
    first = positions[0, 0]

    # Start half a UI from it on either side
    found = []
    for step in starts:
        anchor = (settled + 0.5 + step - (first - round(first))) % 1.0
        positions = model_edge_positions(scaled, codes, anchor, length, ppm).reshape(-1)
        result = lanes.pull_in(positions, (positions - np.round(positions)) * ui, ui, PULL_IN_TOLERANCE,
                               PULL_IN_SETTLED)
        if result.at is None:
            raise lanes.LaneError(f"the model lane did not settle within {length} UI from half a UI off")
        found.append(result.at)
    return max(found), found


def held_parameters(parameters, held):
    """Return the set with both unit steps scaled so that their mean is the held step."""
    ratio = held / parameters.prop_step
    return dataclasses.replace(parameters, prop_step=held, prop_step_up=parameters.step_up * ratio,
                               prop_step_down=parameters.step_down * ratio)


def estimated_pull_in(prop_step, error, frequency, ppm=PPM):
    """Return the pull-in (UI) from half a UI at four votes a cycle against the ring's frequency error."""
    ui = transmitter.unit_interval(ppm)
    period = 1.0 / frequency
    slew = (VOTES_1010 * prop_step - abs(error)) * period
    if slew <= 0:
        return math.inf
    cycles = ui / 2 / slew
    return cycles * period / ui


def preamble_length(pull_in_ui, spare=PULL_IN_SPARE_UI):
    """Return the preamble: the pull-in plus spare UI, rounded up to an even count of UI."""
    if not (math.isfinite(pull_in_ui) and pull_in_ui >= 0):
        raise lanes.LaneError(f"pull-in {pull_in_ui!r} UI is no length")
    length = int(math.ceil(pull_in_ui + spare))
    return length + length % 2


def prop_level():
    """Return the level that ties prop_en: the supply, or ground where LANE_PROP_EN=0 asks for the open loop."""
    value = os.environ.get("LANE_PROP_EN", "1").strip()
    if value not in ("0", "1"):
        raise spice.SimulationError(f"LANE_PROP_EN={value!r}: give 1 (the product's setting) or 0 (open loop)")
    return "supply" if value == "1" else "0"


# whole lane

def clock_spacing(table, band, frequency):
    """Return the eight buffered clocks' departures from k T / 8 in a band's segment of the search run."""
    begin, end = segment_window(band)
    return lanes.phase_spacing(table["time"], [table[clock] for clock in CLOCKS], begin, end, frequency)


def back_end_state():
    """Return .ic lines that hold every node of the CMOS back end at 0 V for the operating point.

    With the clocks standing still at the operating point, the flops' dynamic nodes have no DC path
    but the 10 Gohm shunts, and with mismatch on every device Newton's method and its gmin and
    source stepping fail to settle them. Held, they leave the analog operating point to converge;
    the transient then sets them within the first clock edges, long before the data arrives."""
    texts = [Path(path).read_text() for path in sources()]
    nets = lanes.inner_nets(texts, "rx_lane", "xlane.", list(lanes.DROPPED))
    nets += [f"data{index}" for index in range(16)] + [f"edge{index}" for index in range(16)] + ["clk1g"]
    return "\n".join(".ic " + " ".join(f"v({net})=0" for net in nets[index:index + 16])
                     for index in range(0, len(nets), 16)), len(nets)


def lane_deck(corner, codes, sent, stop, saves, channel, prop_en="supply"):
    """Return the whole lane deck: transmitter, channel, lane at the codes, and the outputs to write."""
    includes = "\n".join([spice.corner_includes()] + [spice.level(name) for name in LEVELS]
                         + [spice.level(f"{channel}.sp")])
    levels = {**peak_levels(channel), "prop_en": prop_en, "vdd_lane": "supply", "vss_lane": "0",
              **rails(codes["dac"], ring.dac_bits(), "dac"), **rails(codes["band"], 3, "band"),
              **trim_rails(codes["trims"])}
    loads = "\n".join(f"Cload_{name} {name} 0 1f" for name in COLUMNS[3:3 + 33])
    held, _ = back_end_state()
    ports = lanes.subcircuit_ports((ROOT / "spice" / "rx_lane.sp").read_text(), "rx_lane")
    return f"""revolvingphase lane at {corner['name']} through {channel}
{includes}

* supply, reference and transmitter
* The supply node is not named vdd: on an instance of more than 100 ports ngspice's numparam turns a
* node named like the corner's .param vdd into the expression {{vdd}}, a new floating node.
Vvdd supply 0 {{vdd}}
Iref 0 iref 50u
Vtxp txp_open 0 {sent.positive}
Vtxn txn_open 0 {sent.negative}
Rtxp txp_open txp 50
Rtxn txn_open txn 50
Xchannel txp txn rxp rxn {channel}

* lane, with its codes tied to the rails
{lanes.instance("Xlane", "rx_lane", ports, levels)}
Vdiv_rst div_rst 0 pwl(0 {{vdd}} {DIVIDER_RESET:.3e} {{vdd}} {DIVIDER_RESET + 20e-12:.3e} 0)

* logic inputs
{loads}

{start_state()}
* back end held for the operating point
{held}

* A 10 Gohm shunt on every node keeps the TSPC flops' dynamic nodes defined at the operating point,
* where the clocks stand still; it is far above any leakage path of the devices.
.options method=gear klu rshunt=1e10
.save {saves}
.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata lane.data {saves}
.endc
.end
"""


def edge_report(table, sent, offset, preamble, vdd):
    """Log the edge samplers' error against the data crossings at the preamble's start and end and over the
    PRBS period, and return those errors and the pull-in measured on the transistors.

    The line holds its first bit before the preamble, so the first crossing at the sampler inputs is
    that of bit boundary 1, and every later crossing is numbered from it."""
    level = table["outp"] - table["outn"]
    found = np.sort(np.concatenate([lanes.crossings(table["time"], level, np.zeros_like(level), rising)
                                    for rising in (True, False)]))
    found = found[found > sent.starts[1]]
    if found.size == 0:
        raise lanes.LaneError("the data never cross zero at the sampler inputs")
    indices = lanes.crossing_indices(found, found[0], sent.ui)
    instants = sampling_instants(table, ["e0", "e1", "e2", "e3"], offset, table["time"][0], table["time"][-1])
    inside = (found > instants[0]) & (found < instants[-1])
    found, indices = found[inside], indices[inside]
    errors = lanes.edge_errors(found, instants, sent.ui)

    # Report each window
    windows = {"start": (1, 1 + EDGE_WINDOW_UI), "end": (preamble - EDGE_WINDOW_UI, preamble),
               "prbs": (preamble, preamble + sent.prbs_count)}
    names = {"start": f"the preamble's first {EDGE_WINDOW_UI} UI", "end": f"the preamble's last {EDGE_WINDOW_UI} UI",
             "prbs": "the PRBS period"}
    results = {}
    for key, (first, last) in windows.items():
        chosen = (indices > first - 0.5) & (indices < last - 0.5)
        if not np.any(chosen):
            raise lanes.LaneError(f"no data crossing over {names[key]}")
        item = lanes.mean_edge_error(errors[chosen], sent.ui)
        results[key] = item
        log(f"lane: edge samplers against the data crossings over {names[key]}: mean {item.mean * 1e12:+.1f} ps "
            f"({item.mean / sent.ui:+.3f} UI), {item.low * 1e12:+.1f} to {item.high * 1e12:+.1f} ps over "
            f"{item.count} crossings")

    # Measure how long the votes stay on over the preamble's first half, after the loop's latency
    begin, end = sent.starts[16], sent.starts[max(17, preamble // 2)]
    shares = [lanes.occupancy(table["time"], table[vote], begin, end, vdd / 2) for vote in lanes.VOTES]
    log(f"lane: votes on from UI 16 to {max(17, preamble // 2)} of the preamble (share of the time): "
        + " ".join(f"{vote} {share:.2f}" for vote, share in zip(lanes.VOTES, shares)))

    # Measure the pull-in on the transistors, settled on the crossings by the preamble's end
    chosen = indices < preamble - 0.5
    measured = lanes.pull_in(indices[chosen], errors[chosen], sent.ui, PULL_IN_TOLERANCE, EDGE_WINDOW_UI)
    if measured.at is not None and abs(measured.reference) > PULL_IN_TOLERANCE * sent.ui:
        measured = lanes.PullIn(None, measured.reference)
    if measured.at is None:
        log(f"lane: the edge samplers had not settled within {PULL_IN_TOLERANCE} UI of the data crossings by the "
            f"preamble's end")
    else:
        log(f"lane: pull-in on the transistors: the edge samplers stay within {PULL_IN_TOLERANCE} UI of their "
            f"settled error ({measured.reference * 1e12:+.1f} ps) from UI {measured.at:.0f} of the preamble")
    return results, measured


def main(arguments):
    clock = Clock()
    channel = channel_argument(arguments)
    corner = spice.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/lane")) / "lane"
    try:
        draw = {"seed": int(os.environ.get("SIGNOFF_SEED") or LANE_SEED),
                "sigma": float(os.environ["SIGNOFF_VTH_SIGMA"])}
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_VTH_SIGMA is missing or SIGNOFF_SEED is no number; run the bench "
                                    "through signoff") from None
    vdd = corner["vdd"]
    log(f"lane: corner {corner['name']}, {corner['process']} {vdd} V {corner['temp']} C, wire_scale "
        f"{corner['wire_scale']:g}; mismatch seed {draw['seed']}, {draw['sigma'] * 1e3:.1f} mV for one fin; channel "
        f"{channel}, CTLE peaking code {peak_code(channel)}")
    log("lane: every block of the data path is transistors (rx_lane.sp); every deck of the lane below, reduced or "
        "whole, draws its mismatch on the whole lane's instance paths, so a device keeps its threshold offset from "
        "deck to deck; the model bench's block decks stay nominal, as the model bench runs them")

    # Measure the lane's own ring and samplers, then the model's blocks
    table, plan = search_run(corner, draw, folder / "search", channel)
    clock.step("ring table and sampler searches")
    blocks = model_blocks(folder / "model", channel)
    clock.step("model blocks")

    # Ring table from the search run
    frequencies = ring_table(table, plan)
    middles = frequencies[:BANDS]
    steps = apart_steps(table)
    prop_step = (steps[0] + steps[1]) / 2
    held_prop_step = held_step(table)
    nearest = sorted(range(BANDS), key=lambda band: abs(middles[band] - TARGET_HZ))[:2]
    spacing = clock_spacing(table, nearest[0], frequencies[nearest[0]])
    log(f"lane: proportional step {prop_step * 100:.4f} % a vote as the units switch ({steps[0] * 100:.4f} % an up vote "
        f"and {steps[1] * 100:.4f} % a down vote), {held_prop_step * 100:.4f} % held ({held_prop_step / prop_step:.2f} of "
        f"it); clock spacing errors at band {nearest[0]}: "
        + " ".join(f"{value * 1e12:+.2f}" for value in spacing) + " ps")

    # Sampler offsets and trim steps
    figures = search_results(table, vdd)
    log("lane: sampler  R      F      middle  step mV  offset mV  hysteresis mV (codes on the idle line)")
    for name, item in zip(SAMPLERS, figures):
        log(f"lane: {name}       {item.rising.value:+6.1f} {item.falling.value:+6.1f} {item.middle:+7.2f} "
            f"{item.step * 1e3:7.3f}{' (at most)' if item.step_bound else ''} {item.offset * 1e3:+9.2f} "
            f"{item.hysteresis * 1e3:9.2f}")

    # Measure the band nearest the target, which the logic's band search keeps, at static codes
    top = 2 ** ring.dac_bits() - 1
    middle = 2 ** (ring.dac_bits() - 1)
    ends = {nearest[0]: {}}
    for code in (0, top):
        ends[nearest[0]].update(static_run(corner, draw, folder / f"ends{code}", nearest[:1], code,
                                           ENDS_START, channel)[nearest[0]])
    settled = static_run(corner, draw, folder / f"middle{middle}", nearest[:1], middle, RING_START,
                         channel)[nearest[0]][middle]
    log(f"lane: band {nearest[0]} at mid code with the samplers at rest: {settled / 1e9:.5f} GHz, "
        f"{(settled / middles[nearest[0]] - 1) * 100:+.3f} % from the search run's reading")
    middles[nearest[0]] = settled
    band_rows = lanes.band_table(middles, ends, top)
    clock.step(f"ring at static codes, band {nearest[0]}")

    # Train the logic on this lane's model
    parameters = lane_parameters(corner, draw, blocks, band_rows, prop_step, steps, spacing, figures, channel)
    trained = train(parameters, folder)
    codes = trained[PPM]
    log(f"lane: codes from the logic on the model: band {codes['band']} DAC {codes['dac']} trims "
        + " ".join(f"{name}:{code:+d}" for name, code in zip(SAMPLERS, codes["trims"])))
    for name, item, code in zip(SAMPLERS, figures, codes["trims"]):
        log(f"lane: {name}: offset {item.offset * 1e3:+.2f} mV, after trim code {code:+d} {(item.middle - code) * item.step * 1e3:+.2f} mV")
    clock.step("logic on the model")

    # Margin on the lane's own set
    seeded_margin(parameters, figures, trained)
    clock.step("margin on the seeded set")

    # Pre-check the ring at the codes against the proportional reach
    pre, burst = precheck(corner, draw, codes, folder / "precheck", channel)
    frequency = lanes.segment_frequency(pre["time"], pre["ph0"], pre["ph4"], SETTLED_FROM, PRECHECK_STOP)
    error = frequency / TARGET_HZ - 1
    reach_prbs, reach_1010 = VOTES_PRBS * prop_step, VOTES_1010 * prop_step
    log(f"lane: pre-check at band {codes['band']} DAC {codes['dac']}: {frequency / 1e9:.6f} GHz from "
        f"{SETTLED_FROM * 1e9:.1f} to {PRECHECK_STOP * 1e9:.1f} ns, {error * 100:+.3f} % from {TARGET_HZ / 1e9:.6f} GHz "
        f"(limit +-{TOLERANCE * 100:.1f} %); proportional reach {reach_prbs * 100:.3f} % on PRBS ({VOTES_PRBS} votes "
        f"a cycle) and {reach_1010 * 100:.3f} % on a 1010 ({VOTES_1010} votes) at {prop_step * 100:.4f} % a vote, "
        f"{VOTES_PRBS * held_prop_step * 100:.3f} and {VOTES_1010 * held_prop_step * 100:.3f} % with the units held")
    if abs(error) > TOLERANCE:
        raise lanes.LaneError(f"the ring at the logic's codes runs {error * 100:+.3f} % from the data rate, outside "
                              f"{TOLERANCE * 100:.1f} %")

    # Find where the samplers sample and where the data cross
    ui = transmitter.unit_interval(PPM)
    measured_delay, spread = burst_delay(pre, burst)
    model_delay = crossing_delay(parameters)
    delay = measured_delay % ui
    offset, low, high = measured_offset(pre, burst, vdd, measured_delay)
    instants = sampling_instants(pre, ["e0", "e1", "e2", "e3"], offset, PRECHECK_FROM, PRECHECK_STOP)
    placed = lanes.first_start(instants, PLACE_AT, ui, delay)
    log(f"lane: samplers decide {offset * 1e12:+.1f} ps from their clock crossings ({low * 1e12:+.1f} to "
        f"{high * 1e12:+.1f} ps explain the most decisions of the burst); the burst's 1010 crosses zero at the "
        f"sampler inputs {measured_delay * 1e12:.1f} ps after its bit boundaries (spread {spread * 1e12:.1f} ps over "
        f"boundaries {BURST_SKIP} to {BURST_BITS - 1}), {delay * 1e12:.1f} ps modulo one UI, where the model puts "
        f"{model_delay * 1e12:.1f} ps; a transmitter start at {placed * 1e9:.4f} ns puts the preamble's crossings on "
        "the edge samplers' instants of this pre-check, which ran the same seeded ring from the same start state")

    # Place the data, or start half a UI off with the model's pull-in as preamble
    if unplaced(corner, channel):
        modelled, starts = model_pull_in(held_parameters(parameters, held_prop_step), codes, frequency)
        estimate = estimated_pull_in(held_prop_step, error, frequency)
        pull = max(modelled, estimate)
        preamble = preamble_length(pull)
        start = placed + ui / 2
        log(f"lane: pull-in from half a UI on the model lane with this lane's parameter set, the logic's codes and "
            f"the ring at the pre-check's {frequency / 1e9:.6f} GHz, with the held step of "
            f"{held_prop_step * 100:.4f} % a vote: "
            + ", ".join(f"{value:.0f}" for value in starts)
            + f" UI from starts {', '.join(f'{0.5 + step:.3f}' for step in PULL_IN_STARTS)} UI off the settled phase, "
            f"until the edge samplers stay within {PULL_IN_TOLERANCE} UI of it; from the lane's own figures, "
            f"{VOTES_1010} held votes a cycle of {held_prop_step * 100:.4f} % less the pre-check's "
            f"{abs(error) * 100:.3f} % close half a UI in {estimate:.0f} UI")
        log(f"lane: the transmitter starts half a UI off, at {start * 1e9:.4f} ns, with {preamble} UI of preamble, the "
            f"larger pull-in ({pull:.0f} UI) plus {PULL_IN_SPARE_UI} UI")
    else:
        pull, preamble, start = None, PREAMBLE_UI, placed
        log(f"lane: the transmitter starts at {start * 1e9:.4f} ns with {preamble} UI of preamble, on the edge "
            "samplers' instants")
    clock.step("pre-check and pull-in")

    # Run the whole lane
    prop_en = prop_level()
    if prop_en == "0":
        log("lane: prop_en is tied low (LANE_PROP_EN=0), so the proportional path is open; this is the open-loop "
            "run, which must make errors, and no sign-off point")
    sent = transmitter.transmit(0.7 * vdd, ppm=PPM, preamble_ui=preamble, flush_bits=FLUSH_BITS, start=start)
    stop = sent.stop + TAIL
    saves = " ".join(["v(xlane.sp)", "v(xlane.sn)", "i(vvdd)", "v(clk1g)"] + [f"v(data{index})" for index in range(16)]
                     + [f"v(edge{index})" for index in range(16)] + [f"v(xlane.{name})" for name in CLOCKS]
                     + [f"v(xlane.{vote})" for vote in lanes.VOTES])
    _, held = back_end_state()
    log(f"lane: whole lane to {stop * 1e9:.2f} ns, {len(sent.sent)} bits sent: {preamble} UI of 1010 preamble, "
        f"one PRBS7 period and {FLUSH_BITS} bits of flush at +{PPM:.0f} ppm through {channel}, with the logic's codes "
        f"and prop_en {'high' if prop_en == 'supply' else 'low'}; {held} nodes of the CMOS back end start at 0 V")
    simulate(seeded(lane_deck(corner, codes, sent, stop, saves, channel, prop_en), "whole lane", draw),
             folder / "long", "lane")
    (folder / "long" / "transmitter.json").write_text(json.dumps(
        {"start": start, "placed_start": placed, "preamble_ui": preamble, "flush_bits": FLUSH_BITS, "ppm": PPM,
         "stop": stop, "channel": channel, "peak_code": peak_code(channel), "prop_en": int(prop_en == "supply")})
        + "\n")
    long = spice.read_table(folder / "long" / "lane.data", COLUMNS, stop=stop)
    clock.step("whole lane")

    # Compare the bits
    alignment = bits.compare(long, vdd, sent.bits, sent.prbs_first)
    log(f"lane: aligned at offset {alignment.offset}, {alignment.bits} PRBS bits compared through {channel}, "
        f"{alignment.errors} errors")
    edges, measured = edge_report(long, sent, offset, preamble, vdd)

    # Measure eye and energy over the PRBS period
    prbs_bits = sent.bits[sent.prbs_first:sent.prbs_first + sent.prbs_count]
    prbs_starts = sent.starts[sent.prbs_first:sent.prbs_first + sent.prbs_count]
    opening = eye.measure(long["time"], long["outp"] - long["outn"], prbs_bits, prbs_starts, sent.ui)
    first, last = sent.prbs_window()
    energy_pj = energy.energy_per_bit(long["time"], -long["supply"], vdd, first + opening.delay, last + opening.delay)

    # Compare the model's noiseless eye over the same bits
    from model import eye as model_eye
    model = model_eye.untracked_eye(parameters, codes, ppm=PPM, preamble_ui=preamble, flush_bits=FLUSH_BITS)
    log(f"lane: eye at the sampler inputs: transistors {opening.height * 1e3:.1f} mV, {opening.width_ui:.3f} UI; "
        f"model {model.height * 1e3:.1f} mV, {model.width_ui:.3f} UI (noiseless, untracked, same bits and codes)")
    height_error = lanes.error_pct(model.height, opening.height)
    width_error = lanes.error_pct(model.width_ui, opening.width_ui)
    clock.step("comparison and model eye")

    print(f"errors = {alignment.errors}")
    print(f"bits = {alignment.bits}")
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.4f}")
    print(f"energy_pj_per_bit = {energy_pj:.4f}")
    print(f"eye_height_error_pct = {height_error:.2f}")
    print(f"eye_width_error_pct = {width_error:.2f}")
    print(f"precheck_error_pct = {error * 100:.4f}")
    print(f"reach_prbs_pct = {reach_prbs * 100:.4f}")
    print(f"reach_1010_pct = {reach_1010 * 100:.4f}")
    print(f"reach_held_prbs_pct = {VOTES_PRBS * held_prop_step * 100:.4f}")
    print(f"reach_held_1010_pct = {VOTES_1010 * held_prop_step * 100:.4f}")
    print(f"preamble_ui = {preamble}")
    if pull is not None:
        print(f"pull_in_ui = {pull:.0f}")
        print(f"pull_in_model_ui = {modelled:.0f}")
    if measured.at is not None:
        print(f"pull_in_lane_ui = {measured.at:.0f}")
    for key in ("start", "end"):
        print(f"edge_error_{key}_ps = {edges[key].mean * 1e12:.2f}")
        print(f"edge_error_{key}_ui = {edges[key].mean / sent.ui:.4f}")
    print(f"cpu_s = {clock.total():.0f}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, ring.RingError, mismatch.MismatchError, trim_codes.OffsetError, ValueError,
            RuntimeError) as failure:
        print(f"lane: FAILED: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
