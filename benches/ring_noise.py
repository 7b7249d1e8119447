#!/usr/bin/env python3
"""Ring's own random walk"""
import argparse
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
import ring as ring_bench  # noqa: E402
from revolvingphase import ring, ring_noise, spice  # noqa: E402

TARGET = 4e9
START_CYCLES = 10
FLOOR_CYCLES = 12
NOISE_CYCLES = 96
STOP_MARGIN = 1.03
SAMPLE_STEP = 4e-12
SEEDS = (1, 2, 3, 4)
CHECK_SCALE = 2.0
NOISE_START = 1e3
NOISE_STOP = 1e11
NOISE_POINTS_PER_DECADE = 10
CELLS = ["bias", "clock_buffer", "cml_latch", "cml2cmos"]
LIMITS = ROOT / "signoff" / "revolvingphase.limits.toml"
MODELS = {"tt": "TT", "ss": "SS", "ff": "FF"}


def log(message):
    print(message, flush=True)


# band and code

def probe_table(folder, log):
    """Return the band table {band: {code: Hz}} of the ring with its lane load, as the model bench builds it.

    Every band runs at mid code and the proportional band at both end codes; the other bands take
    that band's fractional reach."""
    top, middle = 2 ** ring_bench.BITS - 1, 2 ** (ring_bench.BITS - 1)
    log(f"ring noise: band table probe, bands 0 to 7 at code {middle}, band {ring_bench.PROP_BAND} at codes 0 "
        f"and {top}")
    mids = run_segments(folder, "probe_middle", middle, [(band, 0, 0) for band in range(ring_bench.BANDS)])
    ends = [run_segments(folder, f"probe_code{code}", code, [(ring_bench.PROP_BAND, 0, 0)])[0] for code in (0, top)]
    reach = [end / mids[ring_bench.PROP_BAND] for end in ends]
    return {band: {0: mid * reach[0], middle: mid, top: mid * reach[1]} for band, mid in enumerate(mids)}


def run_segments(folder, name, code, plan):
    text, stop = ring_bench.deck(code, ring_bench.START_STATE, plan)
    spice.run(text.replace(f"code{code}.txt", f"{name}.txt"), folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt", ring_bench.PHASES + ["supply"], stop)
    return [ring.segment_frequency(table["time"], table["ph0"], table["ph4"], *ring_bench.window(index), periods=1)
            for index in range(len(plan))]


# stage noise at its operating point

def ring_nets(deck):
    """Return the ring's port map onto the deck's nets, and each stage's input and output pairs in the deck."""
    ring_text = (ROOT / "spice" / "ring.sp").read_text()
    ports = ring_noise.subckt_ports(ring_text, "ring")
    outer = ring_noise.instances(deck, "Xring", "ring")["Xring"]
    if len(outer) != len(ports):
        raise ring_noise.WalkError(f"Xring connects {len(outer)} nets to a ring of {len(ports)} ports")
    stages = ring_noise.instances(ring_text, "Xstage", "ring_stage")
    return dict(zip(ports, outer)), stages


def deck_name(net, mapping):
    """Return the name that an operating-point print gives a net of the ring level."""
    return mapping[net].lower() if net in mapping else f"xring.{net}".lower()


def stage_deck(stage_ports, nets, mapping, nodes):
    """Return a deck of one ring stage at the ring's balanced operating point, its outputs shorted.

    Each bias port sits on a source at the ring's own node voltage, so the bias lines' noise is left
    out; it is common to all four stages and reaches their differential outputs only through mismatch."""
    if [port[:2] for port in stage_ports[:4]] != ["in", "in", "ou", "ou"]:
        raise ring_noise.WalkError(f"ring_stage ports start {stage_ports[:4]}, not two inputs and two outputs")
    lines, connection = [], []
    first, second = (nodes.get(deck_name(net, mapping)) for net in nets[:2])
    if first is None or second is None:
        raise ring_noise.WalkError(f"the operating point names no {nets[0]} or {nets[1]}")
    if abs(first - second) > 1e-3:
        raise ring_noise.WalkError(f"the ring's operating point is not balanced: {first:.4f} and {second:.4f} V")
    lines.append(f"Vinput input 0 dc {first:.6g} ac 1")
    connection += ["input", "input", "outp", "outn"]
    for port, net in zip(stage_ports[4:], nets[4:]):
        name = deck_name(net, mapping)
        if name == "0":
            connection.append("0")
            continue
        if name not in nodes:
            raise ring_noise.WalkError(f"the operating point names no {name} for port {port}")
        lines.append(f"Vbias_{port} bias_{port} 0 {nodes[name]:.6g}")
        connection.append(f"bias_{port}")
    return f"""* ring stage noise at the ring's balanced operating point
{spice.corner_includes()}

* inputs together at the ring's common mode, bias ports at the ring's own voltages
{chr(10).join(lines)}
Xstage {' '.join(connection)} ring_stage

* differential output shorted, its current read through 1 ohm
Vshort outp outn 0
Hsense sense 0 Vshort 1

.control
noise v(sense) Vinput dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata stage_noise.txt onoise_spectrum
.endc
.end
"""


def stage_noise(folder, band, code, log):
    """Return the noise sizing of one ring stage at the ring's balanced operating point at band and code."""
    text, _ = ring_bench.deck(code, ring_bench.START_STATE, [(band, 0, 0)], 1e-9, "op\nprint all")
    nodes = spice.operating_point(spice.run(text, folder, "balance"))
    mapping, stages = ring_nets(text)
    name, nets = next(iter(stages.items()))
    stage_ports = ring_noise.subckt_ports(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "ring_stage")
    if len(nets) != len(stage_ports):
        raise ring_noise.WalkError(f"{name} connects {len(nets)} nets to a ring_stage of {len(stage_ports)} ports")
    log(f"ring noise: {name} balanced at {nodes[deck_name(nets[0], mapping)]:.4f} V, .noise of its shorted "
        f"differential output from {NOISE_START:.0e} to {NOISE_STOP:.0e} Hz")
    spice.run(stage_deck(stage_ports, nets, mapping, nodes), folder, "stage_noise")
    frequency, density = ring_noise.read_listing(Path(folder) / "stage_noise.txt")
    sizing = ring_noise.size_noise(frequency, density)
    sizing["listing"] = (frequency, density)
    return sizing, mapping, stages


# walk run

def noise_files(folder, sizing, count, first, log):
    """Write one noise record a stage, zero before sample first, and return the file names."""
    names = []
    for stage, seed in enumerate(SEEDS):
        values = np.zeros(count)
        values[first:] = ring_noise.draw_noise(sizing["white"], sizing["flicker"], SAMPLE_STEP, count - first, seed)
        name = f"noise{stage}.txt"
        np.savetxt(Path(folder) / name, np.column_stack([np.arange(count) * SAMPLE_STEP, values]), fmt="%.6e")
        names.append(name)
    log(f"ring noise: seeds {' '.join(str(seed) for seed in SEEDS)} for stages 0 to {len(SEEDS) - 1}, "
        f"{count - first} samples every {SAMPLE_STEP * 1e12:g} ps")
    return names


def walk_run(folder, name, band, code, stop, outputs, phase, files, scale):
    """Run the ring bench's deck at band and code with a noise current across every stage's output,
    and return the zero crossings of the phase pair."""
    saves = " ".join(f"v({net})" for net in phase)
    run = f"save {saves}\ntran {ring_bench.STEP} {stop:.6e} 0 {ring_bench.MAX_STEP}\nwrdata {name}.txt {saves}"
    text, _ = ring_bench.deck(code, ring_bench.START_STATE, [(band, 0, 0)], stop, run)

    # The file sources set no breakpoints, whereas a PWL of the same samples cut the time step fourfold.
    sources = ["* seeded noise current across each stage's differential output"]
    for stage, ((positive, negative), file) in enumerate(zip(outputs, files)):
        sources.append(f"Anoise{stage} [%id({positive} {negative})] noise_record{stage}")
        sources.append(f".model noise_record{stage} filesource (file=\"{file}\" amploffset=[0] amplscale=[{scale:g}] "
                       "timeoffset=0 timescale=1 timerelative=false amplstep=false)")
    marker = "\n.control\n"
    if marker not in text:
        raise ring_noise.WalkError("the ring bench's deck holds no control block")
    text = text.replace(marker, "\n" + "\n".join(sources) + "\n" + marker, 1)
    spice.run(text, folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt", ["positive", "negative"], stop)
    return ring_noise.edges(table["time"], table["positive"] - table["negative"])


def windows(crossings, floor_start, noise_start, cycles):
    """Split the crossings into the floor window and the first cycles of the noise window."""
    floor = crossings[(crossings >= floor_start) & (crossings < noise_start)]
    noisy = crossings[crossings >= noise_start][:2 * cycles + 1]
    return floor, noisy


def describe(name, fit, log):
    shown = ", ".join(f"{cycles:g}: {value * 1e24:.3f} ({value / cycles * 1e24:.3f})"
                      for cycles, value in fit["variances"].items())
    log(f"ring noise: {name}: {fit['cycles']:.1f} cycles of {fit['period'] * 1e12:.3f} ps, kappa^2 "
        f"{fit['kappa2'] * 1e24:.4f} +- {fit['kappa2_error'] * 1e24:.4f} ps^2 a cycle")
    log(f"ring noise: {name}: phase error variance in ps^2 at lags of n cycles (and per cycle), {shown}")


def measure_ring_walk(folder, log, table=None, scale=1.0):
    """Return the ring's own random walk at the corner, from seeded noise sized by the stage's .noise.

    table is the model bench's band table {band: {code: Hz}}; without it the ring is probed first,
    at about 45 s more CPU, which cpu_s leaves out. scale multiplies every noise current. cpu_s counts
    this thread and every child process that ended during the call."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if table is None:
        started, children = time.thread_time(), resource.getrusage(resource.RUSAGE_CHILDREN)
        table = probe_table(folder, log)
        log(f"ring noise: band table probe took {cpu_since(started, children):.0f} s of CPU, not counted below")
    started, children = time.thread_time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    band, code, predicted = ring.choose_code(table, TARGET)
    log(f"ring noise: band {band} code {code}, {predicted / 1e9:.4f} GHz from the band table")

    # Size the noise from one stage
    sizing, mapping, stages = stage_noise(folder, band, code, log)
    sigma = ring_noise.white_sigma(sizing["white"], SAMPLE_STEP)
    log(f"ring noise: stage density {sizing['white']:.4g} A^2/Hz white ({np.sqrt(sizing['white']) * 1e12:.3f} "
        f"pA/rtHz), 1/f corner {sizing['corner'] / 1e3:.1f} kHz, fit within {sizing['miss']:.1%} below "
        f"{ring_noise.WHITE_TOP:.0e} Hz")
    frequency, density = sizing["listing"]
    log(f"ring noise: density at the ring's frequency {np.interp(predicted, frequency, density ** 2):.4g} and at "
        f"three times it {np.interp(3 * predicted, frequency, density ** 2):.4g} A^2/Hz")
    log(f"ring noise: {sigma * 1e6:.3f} uA rms a stage over {1 / (2 * SAMPLE_STEP) / 1e9:.0f} GHz, "
        f"scaled by {scale:g}")

    # Place the floor and noise windows by the predicted period
    period = 1 / predicted
    floor_start = START_CYCLES * period
    noise_start = (START_CYCLES + FLOOR_CYCLES + 0.5) * period
    stop = noise_start + (NOISE_CYCLES + 1) * period * STOP_MARGIN
    count = int(np.ceil(stop / SAMPLE_STEP)) + 2
    outputs = [tuple(deck_name(net, mapping) for net in nets[2:4]) for nets in stages.values()]
    phase = tuple(deck_name(net, mapping) for net in next(iter(stages.values()))[:2])
    if len(outputs) != len(SEEDS):
        raise ring_noise.WalkError(f"the ring holds {len(outputs)} stages, and {len(SEEDS)} seeds are set")
    files = noise_files(folder, sizing, count, int(np.ceil(noise_start / SAMPLE_STEP)), log)
    log(f"ring noise: the ring bench's deck with its lane load, quiet to {noise_start * 1e9:.2f} ns, noise on to "
        f"{stop * 1e9:.2f} ns, phase {phase[0]} against {phase[1]}")
    crossings = walk_run(folder, "walk", band, code, stop, outputs, phase, files, scale)

    # Read the floor and the walk
    floor, noisy = windows(crossings, floor_start, noise_start, NOISE_CYCLES)
    floor_fit = ring_noise.walk(floor)
    noisy_fit = ring_noise.walk(noisy)
    describe("floor, noise off", floor_fit, log)
    describe("noise on", noisy_fit, log)
    result = ring_noise.net_walk(noisy_fit, floor_fit)
    log(f"ring noise: floor {result['floor'] * 1e12:.4f} ps/rt(cycle), {result['floor_share']:.2%} of the walk's "
        f"power, taken off")
    cpu = cpu_since(started, children)
    return {"walk_ps": result["kappa"] * 1e12 / scale, "walk_error_pct": 100 * result["relative_error"],
            "white_a2_per_hz": sizing["white"], "flicker_corner_hz": sizing["corner"], "cycles": noisy_fit["cycles"],
            "cpu_s": cpu, "floor_ps": result["floor"] * 1e12 / scale, "scale": scale, "band": band, "code": code,
            "frequency_hz": 1 / noisy_fit["period"], "seeds": list(SEEDS), "crossings": (floor, noisy),
            "table": table, "kappa2": noisy_fit["kappa2"] - max(floor_fit["kappa2"], 0.0)}


def cpu_since(started, children):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.thread_time() - started + after.ru_utime + after.ru_stime - children.ru_utime - children.ru_stime


# standalone corner

def ring_cells():
    """Return the leaf cells that spice/ring.sp instantiates."""
    cells = []
    for line in (ROOT / "spice" / "ring.sp").read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0][0] in "Xx" and words[-1] not in cells:
            cells.append(words[-1])
    if "ring_stage" not in cells:
        raise spice.SimulationError("spice/ring.sp instantiates no ring_stage")
    return cells


def environment(corner_name, folder, netlists):
    """Write the corner header and cell netlist that signoff would, and point the SIGNOFF_ variables at them."""
    limits = tomllib.loads(LIMITS.read_text())
    corner = next((entry for entry in limits["corner"] if entry["name"] == corner_name), None)
    if corner is None:
        raise spice.SimulationError(f"{LIMITS.name} holds no corner {corner_name}")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / \
        f"7nm_{MODELS[corner['process']]}.pm"
    if not models.exists():
        raise spice.SimulationError(f"no model file {models}")
    folder.mkdir(parents=True, exist_ok=True)
    header = [f"* {corner_name}", f".include {models}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    header += [f".param {name}={value}" for name, value in corner["params"].items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    texts = []
    for cell in CELLS + ring_cells():
        path = netlists / f"{cell}.spice"
        if not path.exists():
            raise spice.SimulationError(f"no netlist {path}; run make netlists")
        texts.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(texts))
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_CORNER": corner_name, "SIGNOFF_PROCESS": corner["process"],
                       "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_SEED": "1"})
    os.environ.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in corner["params"].items()})


def main():
    parser = argparse.ArgumentParser(description="the ring's own random walk at one corner")
    parser.add_argument("--corner", help="a corner of the limits file, for a run outside signoff")
    parser.add_argument("--out", help="run folder (default build/ring-noise/CORNER)")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist"), help="folder of the cell netlists")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on every noise current")
    parser.add_argument("--check", action="store_true",
                        help=f"run again with every noise current {CHECK_SCALE:g} times larger")
    args = parser.parse_args()
    if args.corner:
        folder = Path(args.out or ROOT / "build" / "ring-noise" / args.corner).resolve()
        environment(args.corner, folder, Path(args.netlist).resolve())
    else:
        folder = Path(os.environ.get("SIGNOFF_DIR", args.out or "build/ring-noise")) / "ring_noise"
    corner = spice.corner()
    log(f"ring noise bench at {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
        f"wire_scale {corner['wire_scale']:g}) in {folder}")
    result = measure_ring_walk(folder, log, scale=args.scale)
    print(f"ring_walk_ps = {result['walk_ps']:.4f}")
    print(f"ring_walk_error_pct = {result['walk_error_pct']:.2f}")
    print(f"ring_walk_floor_ps = {result['floor_ps']:.4f}")
    print(f"ring_walk_cycles = {result['cycles']:.1f}")
    print(f"ring_white_a2_per_hz = {result['white_a2_per_hz']:.4g}")
    print(f"ring_flicker_corner_hz = {result['flicker_corner_hz']:.4g}")
    print(f"ring_noise_band = {result['band']}")
    print(f"ring_noise_code = {result['code']}")
    print(f"ring_noise_frequency_ghz = {result['frequency_hz'] / 1e9:.4f}")
    print(f"ring_walk_cpu_s = {result['cpu_s']:.0f}", flush=True)

    # Check that four times the noise density reads twice the walk
    if args.check:
        larger = measure_ring_walk(folder / "check", log, table=result["table"], scale=args.scale * CHECK_SCALE)
        ratio = larger["walk_ps"] * CHECK_SCALE / result["walk_ps"]
        log(f"ring noise: {CHECK_SCALE ** 2:g} times the noise density reads {ratio:.3f} times the walk, "
            f"{CHECK_SCALE:g} expected, same seeds")
        print(f"ring_walk_check_ratio = {ratio:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ring.RingError, ring_noise.WalkError) as failure:
        print(f"ring noise bench failed: {failure}", flush=True)
        sys.exit(1)
