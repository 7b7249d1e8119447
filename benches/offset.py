#!/usr/bin/env python3
"""Sampler offset bench"""
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb" / "offset"))

from revolvingphase import mismatch, offset, spice  # noqa: E402
import search as trim_search  # noqa: E402

SEEDS = tuple(range(1, 17))
FCK = 4e9
SETTLE_CYCLES = 1
# Clock shaped like a ring phase pair, as on the sampler bench
CLOCK_COMMON = "vdd-0.125"
CLOCK_AMPLITUDE = 0.11
CLOCK_RESISTANCE = 50

# Solve the operating point with every slave open and every master tracking. Where the clock gates sit at
# their divider bias, as at the clock's crossing, sixteen slaves held by their own hold skew have several
# operating points each, and gmin and source stepping fail at -40 C. The clock therefore starts at its low
# extreme, where the masters track, and .ic holds each slave's track gate as with the clock high and its
# hold gate at ground for the operating point only. The slave's hold gate then recovers through its 20k
# bias feed (0.44 ns), so the first edge comes six periods after the first rising crossing.
CLOCK_PHASE = 270
FIRST_EDGE = 6.25 / FCK
# Clock gate swing against the clock pin's (20 fF coupling against the switch gate, AC at tt)
GATE_COUPLING = 0.91
# Clock gate divider: gates centred at 10/13 vdd, the hold gate hold_skew above the track gate
GATE_CENTRE = 10 / 13
# The second CTLE stage is driven as by the first: its 197 ohm loads at 11/14 of vdd
STAGE1_RESISTANCE = 197
STAGE1_COMMON = "vdd*11/14"
# Peaking off: the offset is a DC figure, and without peaking the stage settles in a fraction of a cycle
PEAK_CODE = (0, 0)
OTHER_SAMPLERS = 7
TEMPERATURES = (-40.0, 125.0)

# Pause after each decision edge once the master has regenerated, and set the next input while the
# master still holds: an input that steps during the master's tracking can flip a latch whose
# hysteresis band holds the new input. Codes change once the master tracks again, since a full-scale
# trim step can overturn a held decision.
PAUSE = 45e-12
CODE_CHANGE = 150e-12
READ_INPUT = -20e-12
READ_OUTPUT = 150e-12

# Searches: limits of the stage input (V) and cycles. With the hold gate 0.2 vdd above the track gate the
# code 0 edges of the sixteen seeds lie up to 45 mV from zero at the stage input at ff_cold, and a trimmed
# seed's edges up to 25 mV.
ZERO_LIMIT = 0.08
ZERO_CYCLES = 15
NEAR_LIMIT = 0.04
NEAR_CYCLES = 13
END_LIMIT = 0.15
END_CYCLES = 10
STEP_CODE = 16
STEP_LIMIT = 0.1
STEP_CYCLES = 14
RESIDUAL_LIMIT = 0.05
RESIDUAL_CYCLES = 13
# The widest hysteresis that the probes allow for, at the stage input: about 40 mV there at ff_cold with the
# hold gate 0.2 vdd above the track gate
HYSTERESIS_LIMIT = 0.1
# A frozen code scales the trim only from 8 codes out: over fewer, the edges' own width swamps the step
SCALE_CODES = 8
# Older decisions move an edge by a tenth of a millivolt or so through the stage's slow settling
TOLERANCE = 0.5e-3
SWEEP = (-0.8, 0.8, 0.01)
# Hold the step at 4 ps: at 5 ps sixteen latches regenerating together stop the run at -40 C
MAX_STEP = "4p"
RETRY_STEP = "2p"
STOPPED = ("transient op failed", "timestep too small")
INITIAL_STATE = 0


def log(message):
    print(message, flush=True)


def edge_time(cycle):
    return FIRST_EDGE + cycle / FCK


@dataclass
class Segment:
    """One two-edge search at fixed codes.

    codes holds a code for each seed, or None where the code is chosen from the first segment:
    -STEP_CODE when its rising edge lies above the idle input, else STEP_CODE - 1, the side that the
    logic's search takes from its first decision. The two codes are each other's complement."""
    name: str
    codes: list
    cycles: int
    limit: float
    relative: bool = False
    reach: bool = False
    centres: list = None
    shift: float = 0.0
    first: int = 0

    @property
    def adaptive(self):
        return any(code is None for code in self.codes)

    @property
    def last(self):
        return self.first + self.cycles


def schedule(segments):
    """Place the segments in cycles; each one starts with a cycle that only sets the latch state."""
    cycle = SETTLE_CYCLES
    for segment in segments:
        segment.first = cycle
        cycle += 1 + segment.cycles
    return cycle


def slice_subcircuit(name, with_sampler):
    """Return one seed's slice: second CTLE stage and its loads, and the sampler under test."""
    peak = [("vdd" if level else "vss") for level in PEAK_CODE]
    fins = OTHER_SAMPLERS * 32
    tail = OTHER_SAMPLERS * 20
    ports = "in_p in_n ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vb_ctle vb_latch vdd vss" \
        if with_sampler else "in_p in_n outp outn vb_ctle vb_latch vdd vss"
    sampler = """Xsampler outp outn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vb_latch vdd vss sampler
* flip-flop input on q, an inverter of 1 fin a side
Nflop_n flop q vss vss nmos_lvt nfin=1 l=21n
Nflop_p flop q vdd vdd pmos_lvt nfin=1 l=21n
Cw_flop flop 0 {0.15f*wire_scale*cap_scale}
""" if with_sampler else ""
    return f"""* one seed: second CTLE stage{' and one sampler' if with_sampler else ''}, loaded as in the lane
.subckt {name} {ports}
Xctle in_p in_n outp outn vb_ctle {peak[0]} {peak[1]} vdd vss ctle_stage2
{sampler}* input pairs and tails of the seven other samplers on the stage, as in track
Nother_p vdd outp other_source vss nmos_slvt nfin={fins} l=21n
Nother_n vdd outn other_source vss nmos_slvt nfin={fins} l=21n
Nother_tail other_source vb_latch vss vss nmos_lvt nfin={tail} l=21n
* wire loads
Cw_outp outp 0 {{8f*wire_scale*cap_scale}}
Cw_outn outn 0 {{8f*wire_scale*cap_scale}}
Cw_other other_source 0 {{0.15f*wire_scale*cap_scale}}
.ends {name}
"""


BIAS = """* one bias cell for every slice, as one serves every sampler of a lane
Iref 0 iref 50u
Xbias iref vb_ctle vb_latch vb_ring vdd 0 bias
Cw_vb_ctle vb_ctle 0 {0.15f*wire_scale*cap_scale}
Cw_vb_latch vb_latch 0 {0.15f*wire_scale*cap_scale}
Cw_vb_ring vb_ring 0 {0.15f*wire_scale*cap_scale}"""


def seeded(text, name, temperature, note):
    """Return a deck with threshold mismatch on every FinFET of every seed's slice."""
    sources = [os.environ["SIGNOFF_NETLIST"], ROOT / "spice" / "sampler.sp"]
    sigma = float(os.environ.get("SIGNOFF_VTH_SIGMA", mismatch.ONE_FIN_SIGMA))
    text, devices = mismatch.seeded_deck(text, sources, SEEDS[0], sigma, {f"xslice{seed}": seed for seed in SEEDS})
    log(f"{name}: mismatch on, seeds {SEEDS[0]} to {SEEDS[-1]} (the bias cell seed {SEEDS[0]}), {len(devices)} "
        f"FinFETs drawn at {sigma * 1e3:.1f} mV for one fin over sqrt(nfin); {note} at {temperature:g} C")
    return text


def hold_skews(netlist, sampler):
    """Return the master's and the slave's hold skew (fractions of vdd) from the cell netlist and the sampler."""
    bodies = re.findall(r"^\.subckt\s+cml_latch\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    default = re.findall(r"^\.param\s+hold_skew\s*=\s*(\S+)\s*$", bodies[0], re.M | re.I) if len(bodies) == 1 else []
    if len(default) != 1:
        raise spice.SimulationError("the cell netlist gives cml_latch no single hold_skew default")
    skews = []
    for instance in ("xmaster", "xslave"):
        lines = [line.split() for line in sampler.splitlines() if line.lower().startswith(instance + " ")]
        if len(lines) != 1:
            raise spice.SimulationError(f"the sampler has no single {instance}")
        given = [word.split("=", 1)[1] for word in lines[0] if word.lower().startswith("hold_skew=")]
        skews.append(float(given[0] if given else default[0]))
    return tuple(skews)


def clock_gates(vdd, skews, seeds=SEEDS):
    """Return an .ic card of every latch's clock gates for the operating point, the clock at its low extreme.

    The sampler's ckp is then low and its ckn high. The master takes its clocks crossed, so its track
    gate sits above its bias and its hold gate below. The slave's track gate sits as high above its
    bias, and its hold gate at ground, so that the slave is open."""
    swing = GATE_COUPLING * CLOCK_AMPLITUDE
    master, slave = skews
    gates = {"xmaster.clock_track": vdd * (GATE_CENTRE - master / 2) + swing,
             "xmaster.clock_hold": vdd * (GATE_CENTRE + master / 2) - swing,
             "xslave.clock_track": vdd * (GATE_CENTRE - slave / 2) + swing,
             "xslave.clock_hold": 0.0}
    items = [f"v(xslice{seed}.xsampler.{node})={level:.6g}" for seed in seeds for node, level in gates.items()]
    return ".ic\n" + "\n".join("+ " + " ".join(items[i:i + 4]) for i in range(0, len(items), 4))


def sweep_deck(corner, temperature):
    """Return the deck that sweeps every seed's stage from -0.8 to 0.8 V differential at DC."""
    lines = [f"* revolvingphase offset, stage sweep, {corner['name']} at {temperature:g} C",
             spice.corner_includes(), spice.level("sampler.sp"), f".temp {temperature:g}",
             slice_subcircuit("offset_stage", with_sampler=False),
             "Vdd vdd 0 {vdd}", f"Vcommon common 0 {{{STAGE1_COMMON}}}", BIAS,
             "* differential input, split evenly about the common mode",
             "Vsweep drive_p drive_n 0", "Rsplit_p drive_p common 1", "Rsplit_n common drive_n 1"]
    for seed in SEEDS:
        lines += [f"Rdrive_p_{seed} drive_p in_p_{seed} {{{STAGE1_RESISTANCE}*res_scale}}",
                  f"Rdrive_n_{seed} drive_n in_n_{seed} {{{STAGE1_RESISTANCE}*res_scale}}",
                  f"Xslice{seed} in_p_{seed} in_n_{seed} outp_{seed} outn_{seed} vb_ctle vb_latch vdd 0 offset_stage"]
    outputs = " ".join(f"v(outp_{seed})-v(outn_{seed})" for seed in SEEDS)
    lines += [".control", f"dc vsweep {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", f"wrdata transfer.txt {outputs}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfers(corner, temperature, folder):
    """Return each seed's stage transfer at a temperature."""
    tag = f"{temperature:g}".replace("-", "m")
    name = f"sweep_{tag}"
    spice.run(seeded(sweep_deck(corner, temperature), name, temperature, "DC sweep of the stages"),
              Path(folder) / name, name)
    table = np.loadtxt(Path(folder) / name / "transfer.txt", ndmin=2)
    expected = int(round((SWEEP[1] - SWEEP[0]) / SWEEP[2])) + 1
    if table.shape != (expected, 2 * len(SEEDS)):
        raise spice.SimulationError(f"{name}: transfer sweep has shape {table.shape}, expected {expected} points")
    return {seed: offset.Transfer(table[:, 2 * index], table[:, 2 * index + 1]) for index, seed in enumerate(SEEDS)}


def control(segments, vdd, cycles):
    """Return the control script that runs every seed's two-edge search while the transient pauses.

    After each decision edge the transient stops, each seed's decision is read from its master,
    and the limits of the edge that the latch's previous state tested close in on the input just
    applied: the rising edge after a 0, the falling edge after a 1. The next input is the middle of
    the limits that the new state tests, and the drive sources are altered to it. Where that edge is
    already known to under half the other's width, the input goes a quarter width beyond it instead,
    which turns the latch over so that the next cycles test the other edge. Each name holds one
    element a seed."""
    count = len(SEEDS)
    lines = [f"let {name} = vector({count})*0" for name in ("decision", "state", "probe", "side")]

    def pause(cycle):
        lines.extend([f"let pause = {edge_time(cycle) + PAUSE:.6e}", "delete all", "stop when time > $&pause"])

    def decide():
        for index, seed in enumerate(SEEDS):
            master = (f"v(xslice{seed}.xsampler.master_p)[length(time)-1]"
                      f"-v(xslice{seed}.xsampler.master_n)[length(time)-1]")
            lines.append(f"let decision[{index}] = ({master}) gt 0")

    def update(index):
        select = {"lu": "(1-state)*(1-decision)", "hu": "(1-state)*decision", "ld": "state*(1-decision)",
                  "hd": "state*decision"}
        for name, factor in select.items():
            lines.append(f"let {name}{index} = {name}{index}+{factor}*(probe-{name}{index})")

    def recode(segment):
        if any(code is None for code in segment.codes):
            lines.append("let side = (lu0+hu0) gt 0")
        for index, seed in enumerate(SEEDS):
            code = segment.codes[index]
            for bit, level in enumerate(offset.code_bits(-STEP_CODE if code is None else code)):
                if code is None:
                    lines.append(f"let level = {'' if level else '(1-'}side[{index}]{'' if level else ')'}*{vdd:.6g}")
                else:
                    lines.append(f"let level = {vdd * level:.6g}")
                lines.append(f"alter vtrim_{seed}_{bit} dc = level")

    def enter(index, segment):
        lines.append(f"let centre{index} = " + ("(lu0+hu0+ld0+hd0)/4" if segment.relative else f"vector({count})*0")
                     + f"{segment.shift:+.6g}")
        for position, centre in enumerate(segment.centres or []):
            lines.append(f"let centre{index}[{position}] = {centre:.6g}")
        for name, sign in (("lu", -1), ("hu", 1), ("ld", -1), ("hd", 1)):
            lines.append(f"let {name}{index} = centre{index}{sign * segment.limit:+.6g}")

    def probe(index, segment):
        lu, hu, ld, hd = (f"{name}{index}" for name in ("lu", "hu", "ld", "hd"))
        top, bottom = f"(centre{index}+{segment.limit:.6g})", f"(centre{index}-{segment.limit:.6g})"
        # Narrow each edge's limits by the other's: the falling edge lies below the rising one, by at most
        # HYSTERESIS_LIMIT. The limits only place the probes, and the edges are read with the same order.
        width = f"{HYSTERESIS_LIMIT:.6g}"
        lines.extend([f"let rising_low = {lu}+({ld} gt {lu})*({ld}-{lu})",
                      f"let rising_high = {hu}-({hu} gt ({hd}+{width}))*({hu}-{hd}-{width})",
                      f"let falling_low = {ld}+(({lu}-{width}) gt {ld})*({lu}-{width}-{ld})",
                      f"let falling_high = {hd}-({hd} gt {hu})*({hd}-{hu})",
                      "let rising = rising_high-rising_low", "let falling = falling_high-falling_low",
                      "let force = (1-state)*(rising lt (0.5*falling))+state*(falling lt (0.5*rising))",
                      "let above = rising_high+0.25*rising", f"let above = above-(above gt {top})*(above-{top})",
                      "let below = falling_low-0.25*falling", f"let below = below+(below lt {bottom})*({bottom}-below)",
                      "let middle = (1-state)*(rising_low+rising_high)/2+state*(falling_low+falling_high)/2",
                      "let probe = (1-force)*middle+force*((1-state)*above+state*below)"])
        for position, seed in enumerate(SEEDS):
            lines.extend([f"let level = probe[{position}]/2", f"alter vdrive_p_{seed} dc = level",
                          f"let level = -probe[{position}]/2", f"alter vdrive_n_{seed} dc = level"])

    # Settle, then start the first search
    pause(SETTLE_CYCLES - 1)
    lines.append(f"tran 1p {edge_time(cycles - 1) + READ_OUTPUT + 10e-12:.6e} 0 {MAX_STEP}")
    for index, segment in enumerate(segments):
        decide()
        if index > 0:
            update(index - 1)
        lines.append("let state = decision")
        enter(index, segment)
        probe(index, segment)
        lines.extend([f"let pause = {edge_time(segment.first - 1) + CODE_CHANGE:.6e}", "delete all",
                      "stop when time > $&pause", "resume"])
        recode(segment)
        pause(segment.first)
        lines.append("resume")

        # Set the state from the first decision at the new codes, then search
        decide()
        lines.append("let state = decision")
        probe(index, segment)
        pause(segment.first + 1)
        lines.extend(["resume", f"repeat {segment.cycles - 1}"])
        decide()
        update(index)
        lines.append("let state = decision")
        probe(index, segment)
        lines.extend([f"let pause = pause + {1 / FCK:.6e}", "delete all", "stop when time > $&pause", "resume", "end"])
    decide()
    update(len(segments) - 1)
    lines.extend(["delete all", "resume"])
    return lines


def search_deck(corner, temperature, segments):
    """Return the deck of every seed's slice, driven and read by its search."""
    cycles = schedule(segments)
    stop = edge_time(cycles - 1) + READ_OUTPUT + 10e-12
    count = len(SEEDS)
    vdd = corner["vdd"]
    lines = [f"* revolvingphase sampler offset, {corner['name']} at {temperature:g} C",
             spice.corner_includes(), spice.level("sampler.sp"), f".temp {temperature:g}",
             slice_subcircuit("offset_slice", with_sampler=True),
             "* supply, common mode of the first stage and clock",
             "Vdd vdd 0 {vdd}", f"Vcommon common 0 {{{STAGE1_COMMON}}}", BIAS,
             f"Vclock_p clock_source_p 0 SIN({{{CLOCK_COMMON}}} {CLOCK_AMPLITUDE} {FCK:.6e} 0 0 {CLOCK_PHASE})",
             f"Vclock_n clock_source_n 0 SIN({{{CLOCK_COMMON}}} {-CLOCK_AMPLITUDE} {FCK:.6e} 0 0 {CLOCK_PHASE})",
             "* each sampler's phases through 50 ohm of their own"]
    first_code = segments[0].codes
    for seed in SEEDS:
        levels = offset.code_bits(first_code[SEEDS.index(seed)])
        lines += [f"* seed {seed}: drive as from the first stage, trim inputs at the rails",
                  f"Vdrive_p_{seed} drive_p_{seed} common 0", f"Vdrive_n_{seed} drive_n_{seed} common 0",
                  f"Rdrive_p_{seed} drive_p_{seed} in_p_{seed} {{{STAGE1_RESISTANCE}*res_scale}}",
                  f"Rdrive_n_{seed} drive_n_{seed} in_n_{seed} {{{STAGE1_RESISTANCE}*res_scale}}",
                  f"Rclock_p_{seed} clock_source_p ckp_{seed} {CLOCK_RESISTANCE}",
                  f"Rclock_n_{seed} clock_source_n ckn_{seed} {CLOCK_RESISTANCE}",
                  f"Cw_ckp_{seed} ckp_{seed} 0 {{5f*wire_scale*cap_scale}}",
                  f"Cw_ckn_{seed} ckn_{seed} 0 {{5f*wire_scale*cap_scale}}"]
        lines += [f"Vtrim_{seed}_{bit} trim_{seed}_{bit} 0 {vdd * level:.6g}" for bit, level in enumerate(levels)]
        trims = " ".join(f"trim_{seed}_{bit}" for bit in range(offset.BITS))
        lines.append(f"Xslice{seed} in_p_{seed} in_n_{seed} ckp_{seed} ckn_{seed} {trims} q_{seed} vb_ctle vb_latch "
                     "vdd 0 offset_slice")

    # Record the input, the master and the output of every seed, and the end codes chosen
    adaptive = any(segment.adaptive for segment in segments)
    records = []
    for seed in SEEDS:
        records += [f"v(drive_p_{seed})-v(drive_n_{seed})",
                    f"v(xslice{seed}.xsampler.master_p)-v(xslice{seed}.xsampler.master_n)", f"v(q_{seed})"]
        if adaptive:
            records += [f"v(trim_{seed}_0)", f"v(trim_{seed}_{offset.SIGN_BIT})"]
    for index, segment in enumerate(segments):
        lines.append(f"* search {index}: {segment.name}, cycles {segment.first} to {segment.last}")
    saves = [f"v(xslice{seed}.xsampler.{node})" for seed in SEEDS for node in ("master_p", "master_n")]
    saves += [f"v({node}_{seed})" for seed in SEEDS for node in ("q", "drive_p", "drive_n")]
    if adaptive:
        saves += [f"v(trim_{seed}_{bit})" for seed in SEEDS for bit in (0, offset.SIGN_BIT)]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    sampler = (ROOT / "spice" / "sampler.sp").read_text()
    lines += ["* masters tracking and slaves open for the operating point", clock_gates(vdd, hold_skews(netlist, sampler))]
    # Keep only what is read: the control script finds each name in the list of saved vectors
    lines += ["* A 10 Gohm shunt on every node lets the operating point of sixteen latches converge at -40 C.",
              ".options klu rshunt=1e10", ".save " + " ".join(saves), ".control"]
    lines += control(segments, vdd, cycles)
    lines += ["rusage traniter tranpoints", f"wrdata record.txt {' '.join(records)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


@dataclass
class Run:
    """What one ngspice run measured, seed by seed."""
    temperature: float
    segments: list
    transfers: dict
    edges: dict
    codes: dict
    records: dict
    late: int
    models: dict = None
    centres: dict = None


def simulate(corner, temperature, segments, folder, name, stage):
    """Run one search deck and return the edges of every segment and the codes applied."""
    text, stop = search_deck(corner, temperature, segments)
    note = f"{len(segments)} searches in {schedule(segments)} cycles"
    report = run_deck(seeded(text, name, temperature, note), folder, name)
    counts = re.findall(r"Transient (iterations|timepoints) = (\d+)", report)
    if len(counts) == 2:
        log(f"{name}: {counts[0][1]} Newton iterations over {counts[1][1]} time points")
    folder = Path(folder)

    # Read the decisions at each cycle
    per_seed = 5 if any(segment.adaptive for segment in segments) else 3
    columns = [f"{kind}_{seed}" for seed in SEEDS for kind in ("probe", "master", "q", "bit0", "bit6")[:per_seed]]
    table = spice.read_table(folder / "record.txt", columns, stop)
    edges, codes, records, late = {}, {}, {}, 0
    vdd = corner["vdd"]
    for seed in SEEDS:
        edges[seed], codes[seed], records[seed] = [], [], []
        for segment in segments:
            cycles = range(segment.first, segment.last + 1)
            instants = np.array([edge_time(cycle) for cycle in cycles])
            levels = np.interp(instants + READ_INPUT, table["time"], table[f"probe_{seed}"])
            bits = offset.decisions(np.interp(instants + READ_OUTPUT, table["time"], table[f"q_{seed}"]), vdd)
            master = np.interp(instants + PAUSE, table["time"], table[f"master_{seed}"])
            late += int(np.sum((master > 0) != (bits == 1)))
            code = segment.codes[SEEDS.index(seed)]
            if code is None:
                low = offset.decisions(np.interp(instants, table["time"], table[f"bit0_{seed}"]), vdd)
                sign = offset.decisions(np.interp(instants, table["time"], table[f"bit6_{seed}"]), vdd)
                code = -STEP_CODE if sign[0] else STEP_CODE - 1
                if np.any(low != offset.code_bits(code)[0]) or np.any(sign != sign[0]):
                    raise offset.OffsetError(f"seed {seed}: the chosen code is not held at {-STEP_CODE} or "
                                             f"{STEP_CODE - 1}")
            records[seed].append(list(zip(levels, bits)))
            edges[seed].append(None if segment.reach else
                               offset.edge_brackets(records[seed][-1], TOLERANCE, ordered=True))
            codes[seed].append(code)

    return Run(temperature, segments, stage, edges, codes, records, late)


def run_deck(deck, folder, name):
    """Run a search deck, and once more from op's node voltages at a shorter step if its transient stops."""
    try:
        return spice.run(deck, folder, name)
    except spice.SimulationError as failure:
        if not any(reason in str(failure).lower() for reason in STOPPED):
            raise

    # Retry from a plain operating point at half the step. Where the transient's own operating point
    # fails in source stepping at -40 C op still converges, and a latch driven hard by the input and
    # the trim together can stop a 4 ps transient.
    log(f"{name}: the transient stopped; retrying from op's node voltages at a {RETRY_STEP} maximum step")
    retry = with_nodeset(deck, folder, f"{name}_op")
    shorter = retry.replace(f" 0 {MAX_STEP}\n", f" 0 {RETRY_STEP}\n")
    if shorter == retry:
        raise spice.SimulationError(f"{name}: no transient at a {MAX_STEP} maximum step to shorten")
    return spice.run(shorter, folder, name)


def with_nodeset(deck, folder, name):
    """Return the deck with a .nodeset of the node voltages that op finds for its circuit alone."""
    if deck.count(".control") != 1 or deck.count(".endc") != 1:
        raise spice.SimulationError(f"{name}: the deck has no single control block")
    head, rest = deck.split(".control", 1)
    tail = rest.split(".endc", 1)[1]
    plain = "\n".join(line for line in head.splitlines() if not line.startswith(".save "))
    report = spice.run(plain + "\n.control\nop\nprint all\n.endc" + tail, folder, name)
    nodes = spice.operating_point(report)
    log(f"{name}: op holds {len(nodes)} nodes")
    return head + spice.nodeset(nodes) + "\n.control" + rest


def referred(run, seed, index):
    """Return the middle of a segment's two edges after the stage (V), and whether it is only a bound."""
    rising, falling, bound = offset.edge_values(*run.edges[seed][index])
    return offset.centre_offset(rising, falling, run.transfers[seed]), bound


def search_side(pair):
    """Return the side that the logic's search takes from its first decision at code 0 on an idle line."""
    rising = offset.edge_values(*pair)[0]
    return -1 if rising > 0 else 1


def models_of(run, index, fallback=None):
    """Return each seed's trim model from its code 0 search and a search at a code on the search's side.

    A seed whose code there lies fewer than SCALE_CODES from 0 or on the other side, or left an edge
    open, takes its scale from the fallback models instead, about the same temperature's code 0."""
    models, borrowed = {}, []
    for seed in SEEDS:
        zero = offset.edge_values(*run.edges[seed][0])[:2]
        code, edges = run.codes[seed][index], run.edges[seed][index]
        side = search_side(run.edges[seed][0])
        # The deck picks the step code's side from its own limits, which can disagree with the edges read
        # here when the rising edge lies within a fraction of a millivolt of zero, so a step code on
        # either side counts
        adaptive_step = run.segments[index].adaptive and code in (-STEP_CODE, STEP_CODE - 1)
        measured = code * side >= SCALE_CODES or adaptive_step
        if measured and all(edge.closed for edge in edges):
            point = (code,) + tuple(edge.middle for edge in edges)
        elif fallback is not None:
            borrowed.append(seed)
            code = -STEP_CODE if side < 0 else STEP_CODE - 1
            point = (code,) + tuple(zero[edge] + fallback[seed].threshold(code, edge) - fallback[seed].zero[edge]
                                    for edge in (offset.RISING, offset.FALLING))
        else:
            raise offset.OffsetError(f"seed {seed}: no measured code on the search's side to scale the trim")
        models[seed] = offset.TrimModel(zero, *((point, None) if point[0] < 0 else (None, point)))
    if borrowed:
        log(f"trim model at {run.temperature:g} C: seeds {', '.join(map(str, borrowed))} take their step from the "
            f"other temperature, since their frozen code lies within {SCALE_CODES - 1} of 0 or on the other side, "
            "or left an edge open")
    return models


def characterise(corner, temperature, folder, both_ends=False, frozen=None, near=None, fallback=None):
    """Search the edges at code 0, then at a code on the search's side, at one temperature.

    That code is the step code, or the codes frozen at the other temperature where they are given.
    With both_ends the end codes are searched too, for the trim's reach. near holds each seed's
    code 0 middle at another temperature, about which the code 0 search then starts."""
    count = len(SEEDS)
    if near is None:
        segments = [Segment("code 0", [0] * count, ZERO_CYCLES, ZERO_LIMIT)]
    else:
        segments = [Segment("code 0", [0] * count, NEAR_CYCLES, NEAR_LIMIT, centres=[near[seed] for seed in SEEDS])]
    if frozen is None:
        segments.append(Segment(f"code {-STEP_CODE} or {STEP_CODE - 1}", [None] * count, STEP_CYCLES, STEP_LIMIT,
                                relative=True))
    if both_ends:
        segments += [Segment("code -64", [offset.CODE_MIN] * count, END_CYCLES, END_LIMIT, relative=True, reach=True,
                             shift=-END_LIMIT),
                     Segment("code 63", [offset.CODE_MAX] * count, END_CYCLES, END_LIMIT, relative=True, reach=True,
                             shift=END_LIMIT)]
    for name, codes in (frozen or {}).items():
        segments.append(Segment(name, [codes[seed] for seed in SEEDS], RESIDUAL_CYCLES, RESIDUAL_LIMIT))
    tag = f"{temperature:g}".replace("-", "m")
    stage = transfers(corner, temperature, folder)
    run = simulate(corner, temperature, segments, Path(folder) / f"characterise_{tag}", f"characterise_{tag}", stage)
    run.models = models_of(run, 1, fallback)
    run.centres = {seed: 0.5 * sum(offset.edge_values(*run.edges[seed][0])[:2]) for seed in SEEDS}
    return run


def residuals(corner, temperature, folder, frozen, stage):
    """Search the edges at each set of frozen codes."""
    segments = [Segment(name, [codes[seed] for seed in SEEDS], RESIDUAL_CYCLES, RESIDUAL_LIMIT)
                for name, codes in frozen.items()]
    tag = f"{temperature:g}".replace("-", "m")
    return simulate(corner, temperature, segments, Path(folder) / f"residual_{tag}", f"residual_{tag}", stage)


def trim(run, folder):
    """Run the logic's trim search on decisions that follow the run's measured edges."""
    tag = f"{run.temperature:g}".replace("-", "m")
    models = [run.models[seed] for seed in SEEDS]
    log(f"trim search at {run.temperature:g} C: rtl/trim_search.sv in Icarus, decisions from the measured "
        f"edges, idle input, latch state {INITIAL_STATE} at the start")
    codes = trim_search.search(models, Path(folder) / f"search_{tag}", initial_state=INITIAL_STATE)
    found = dict(zip(SEEDS, codes))
    log(f"codes at {run.temperature:g} C: " + " ".join(f"{seed}:{code:+d}" for seed, code in found.items()))
    return found


def reach_of(run, seed, index):
    """Return how far an end code moves the decision from code 0's middle, referred (V), and its kind."""
    code = run.codes[seed][index]
    level, kind = offset.held_against(run.records[seed][index], 1 if code > 0 else -1)
    rising, falling, _ = offset.edge_values(*run.edges[seed][0])
    transfer = run.transfers[seed]
    moved = transfer.referred(level) - offset.centre_offset(rising, falling, transfer)
    return (moved if code > 0 else -moved), kind


def report(run, label):
    """Log every seed's edges, code and referred middle for each segment of a run."""
    for index, segment in enumerate(run.segments):
        if segment.reach:
            log(f"{label} at {run.temperature:g} C, {segment.name}: how far the code moves the decision in its own "
                "direction from code 0 (mV after the stage)")
            for seed in SEEDS:
                moved, kind = reach_of(run, seed, index)
                words = {"beyond": "at least ", "short": "less than ", "within": ""}[kind]
                log(f"  seed {seed:2d}: {words}{moved * 1e3:+7.2f} mV")
            continue
        log(f"{label} at {run.temperature:g} C, {segment.name}: edges at the stage input (mV, rising and "
            "falling, > or < where an edge lies beyond the search), code, middle after the stage (mV)")
        for seed in SEEDS:
            rising, falling = run.edges[seed][index]
            marks = ["" if edge.closed else "?" if edge.open_low and edge.open_high else
                     ">" if edge.open_high else "<" for edge in (rising, falling)]
            values = offset.edge_values(rising, falling)
            value, bound = referred(run, seed, index)
            transfer = run.transfers[seed]
            hysteresis = transfer.referred(values[0]) - transfer.referred(values[1])
            width = max(rising.width, falling.width)
            known = f"edges within {width * 1e3:.2f} mV" if np.isfinite(width) else "an edge left open"
            log(f"  seed {seed:2d}: {marks[0]}{values[0] * 1e3:8.2f} {marks[1]}{values[1] * 1e3:8.2f}  "
                f"code {run.codes[seed][index]:+3d}  {'at least ' if bound else ''}{value * 1e3:+7.2f} mV, "
                f"hysteresis {hysteresis * 1e3:.2f} mV, {known}")


def worst_of(run, index, label):
    """Return the worst referred middle of a segment over the seeds (V), saying when it is a bound."""
    values, bounds = zip(*(referred(run, seed, index) for seed in SEEDS))
    position, value = offset.worst(values)
    log(f"{label}: worst {value * 1e3:+.2f} mV at seed {SEEDS[position]}"
        f"{', a lower bound: an edge lies beyond the search' if bounds[position] else ''}")
    return abs(value)


def main():
    started = time.process_time()
    corner = spice.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/offset"))
    home = corner["temp"]
    log(f"offset bench at {corner['name']}: {corner['process']} {corner['vdd']} V {home:g} C; "
        f"{len(SEEDS)} seeds, each the second CTLE stage and one sampler at {FCK / 1e9:g} GHz, on one bias cell")
    log("each search finds the input at which the sampler's decision turns, after a 0 (rising edge) and "
        "after a 1 (falling edge); the offset is their middle, referred through the seed's own stage")

    # Characterise at the corner, with both end codes
    home_run = characterise(corner, home, folder, both_ends=True)
    report(home_run, "characterise")
    home_codes = trim(home_run, folder)

    # Trim at each temperature end, then read the codes at the other end
    if home in TEMPERATURES:
        other = TEMPERATURES[1] if home == TEMPERATURES[0] else TEMPERATURES[0]
        other_run = characterise(corner, other, folder, frozen={f"codes from {home:g} C": home_codes},
                                 near=home_run.centres, fallback=home_run.models)
        report(other_run, "characterise")
        other_codes = trim(other_run, folder)
        home_check = residuals(corner, home, folder, {"own codes": home_codes, f"codes from {other:g} C": other_codes},
                               home_run.transfers)
        report(home_check, "residual")
        own, frozen_checks = (home_check, 0), [(other_run, 1), (home_check, 1)]
    else:
        cold, hot = TEMPERATURES
        cold_run = characterise(corner, cold, folder, near=home_run.centres)
        report(cold_run, "characterise")
        cold_codes = trim(cold_run, folder)
        hot_run = characterise(corner, hot, folder, frozen={f"codes from {cold:g} C": cold_codes},
                               near=home_run.centres, fallback=cold_run.models)
        report(hot_run, "characterise")
        hot_codes = trim(hot_run, folder)
        cold_check = residuals(corner, cold, folder, {f"codes from {hot:g} C": hot_codes}, cold_run.transfers)
        report(cold_check, "residual")
        home_check = residuals(corner, home, folder, {"own codes": home_codes}, home_run.transfers)
        report(home_check, "residual")
        own, frozen_checks = (home_check, 0), [(hot_run, 1), (cold_check, 0)]

    # Figures at the corner
    before = worst_of(home_run, 0, f"offset at code 0, {home:g} C")
    after = worst_of(own[0], own[1], f"offset at the found codes, {home:g} C")
    temperature = max(worst_of(run, index, f"offset at {run.temperature:g} C with the other end's codes")
                      for run, index in frozen_checks)
    steps, reaches, hysteresis = [], [], []
    for seed in SEEDS:
        transfer = home_run.transfers[seed]
        steps.append(offset.largest_step(home_run.models[seed], transfer))
        reaches += [reach_of(home_run, seed, index) for index in (2, 3)]
        rising, falling = home_run.edges[seed][0]
        if rising.closed and falling.closed:
            hysteresis.append(transfer.referred(rising.middle) - transfer.referred(falling.middle))
    largest = int(np.argmax(steps))
    smallest_step, mean_step, largest_step, sigma = offset.step_spread(steps)
    log(f"trim step a code over the seeds: {smallest_step * 1e3:.3f} to {largest_step * 1e3:.3f} mV, mean "
        f"{mean_step * 1e3:.3f} mV, {100 * sigma:.1f} % of the mean at one sigma")
    smallest = min(range(len(reaches)), key=lambda index: reaches[index][0])
    log(f"largest trim step a code at seed {SEEDS[largest]}, from code 0 to code {-STEP_CODE} or {STEP_CODE - 1}; "
        f"smallest reach at seed {SEEDS[smallest // 2]}, code {(offset.CODE_MIN, offset.CODE_MAX)[smallest % 2]}"
        f"{', a lower bound' if reaches[smallest][1] == 'beyond' else ''}")
    if len(hysteresis) < len(SEEDS):
        log(f"hysteresis from the {len(hysteresis)} seeds whose code 0 edges were both bracketed")
    late = home_run.late + own[0].late
    if late:
        log(f"{late} decisions at {home:g} C turned after the master had regenerated, {PAUSE * 1e12:.0f} ps "
            "after the edge, so something overturned a held decision")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"offset: CPU time {time.process_time() - started:.0f} s here and "
        f"{children.ru_utime + children.ru_stime:.0f} s in ngspice and Icarus")
    print(f"offset_before_mv = {before * 1e3:.2f}")
    print(f"offset_after_mv = {after * 1e3:.2f}")
    print(f"trim_lsb_mv = {largest_step * 1e3:.2f}")
    print(f"trim_lsb_min_mv = {smallest_step * 1e3:.2f}")
    print(f"trim_lsb_sigma_pct = {100 * sigma:.1f}")
    print(f"trim_range_mv = {reaches[smallest][0] * 1e3:.2f}")
    print(f"offset_temperature_mv = {temperature * 1e3:.2f}")
    if hysteresis:
        print(f"hysteresis_mv = {max(hysteresis) * 1e3:.2f}")
    print(f"cpu_seconds = {time.process_time() - started + children.ru_utime + children.ru_stime:.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, offset.OffsetError, mismatch.MismatchError, trim_search.SearchError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
