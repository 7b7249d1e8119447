#!/usr/bin/env python3
"""Ring over fixed mismatch seeds"""
import argparse
import os
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from revolvingphase import mismatch, ring, spice  # noqa: E402

SEEDS = range(1, 17)
CORNER = "tt"
CELLS = ["bias", "ring_stage", "ring_replica", "ring_dac", "clock_buffer", "cml_latch", "cml2cmos"]
MEASURE_START = 4.0e-9
MEASURE_STOP = 5.0e-9
CODE_HOLD = 5e-9
CODE_EDGE = 10e-12
CODE_STEP = "50p"
READ_FROM = 0.7
LIMITS = ROOT / "signoff" / "revolvingphase.limits.toml"
MODELS = {"tt": "TT", "ss": "SS", "ff": "FF"}


def log(message):
    print(message, flush=True)


def environment(folder):
    """Write the corner header and cell netlist that signoff would, and point the SIGNOFF_ variables at them."""
    limits = tomllib.loads(LIMITS.read_text())
    corner = next((entry for entry in limits["corner"] if entry["name"] == CORNER), None)
    if corner is None:
        raise spice.SimulationError(f"{LIMITS.name} holds no corner {CORNER}")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
    models = pdk / f"7nm_{MODELS[corner['process']]}.pm"
    if not models.exists():
        raise spice.SimulationError(f"no model file {models}")
    folder.mkdir(parents=True, exist_ok=True)
    header = [f"* {CORNER}", f".include {models}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    header += [f".param {name}={value}" for name, value in corner["params"].items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    texts = []
    for cell in CELLS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.exists():
            raise spice.SimulationError(f"no netlist {path}; run make netlists")
        texts.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(texts))
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_CORNER": CORNER, "SIGNOFF_PROCESS": corner["process"],
                       "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]),
                       "SIGNOFF_SEED": "1"})
    os.environ.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in corner["params"].items()})
    return corner


def sources(folder):
    return [folder / "cells.spice", ROOT / "spice" / "ring.sp", ROOT / "spice" / "clock_path.sp"]


def frequency_deck(bench, code):
    """Return the ring bench's deck at its band for the units and one code, writing the phases and clocks."""
    saves = " ".join(f"v({name})" for name in bench.PHASES + bench.CLOCKS)
    run = f"tran {bench.STEP} {MEASURE_STOP + bench.TAIL:.6e} 0 {bench.MAX_STEP}\nwrdata phases.txt {saves}"
    text, _ = bench.deck(code, bench.START_STATE, [(bench.PROP_BAND, 0, 0)], MEASURE_STOP + bench.TAIL, run)
    return text


def frequency(bench, deck, where, name):
    """Run a frequency deck and return the ring frequency and the eight clock spacing errors."""
    spice.run(deck, where, name)
    table = spice.read_table(where / "phases.txt", bench.PHASES + bench.CLOCKS, MEASURE_STOP)
    value = ring.segment_frequency(table["time"], table["ph0"], table["ph4"], MEASURE_START, MEASURE_STOP)
    errors = ring.phase_errors(table["time"], [table[clock] for clock in bench.CLOCKS], MEASURE_START, MEASURE_STOP)
    return value, errors


def dac_deck(bench):
    """Return a deck of the DAC, with the instance paths of the ring, that steps through every code in time.

    Each code is held for CODE_HOLD and its current read late in the hold, so a step carries the
    mismatch of the resistor switches, the amplifier and the pass device as in the ring. The sink is
    held at the replica's low level, where the replica loop keeps it at every code."""
    ports = " ".join(f"dac{bit}" for bit in range(bench.BITS))
    sources_lines = []
    for bit in range(bench.BITS):
        points = ["0 0"]
        for code in range(1, bench.TOP + 1):
            level, before = code >> bit & 1, code - 1 >> bit & 1
            if level != before:
                points.append(f"{code * CODE_HOLD:.6e} {{{before}*vdd}}")
                points.append(f"{code * CODE_HOLD + CODE_EDGE:.6e} {{{level}*vdd}}")
        sources_lines.append(f"Vdac{bit} dac{bit} 0 PWL({' '.join(points)})")
    stop = (bench.TOP + 1) * CODE_HOLD
    return f"""* ring DAC current at every code
{spice.corner_includes()}

.subckt ring_bias {ports} vb_ring vdd vss
Vsink sink 0 {{vdd*4/7}}
Xdac {ports} vb_ring sink vdd vss ring_dac
.ends

* The reference is the bias cell's ring tap, 50 uA into 5k; the steps do not depend on it, and the
* bias cell's other loops are left out of this long run.
Vdd vdd 0 {{vdd}}
Vreference vb_ring 0 {{50u*5k*res_scale}}
{chr(10).join(sources_lines)}
Xring {ports} vb_ring vdd 0 ring_bias
.control
tran 10p {stop:.6e} 0 {CODE_STEP}
wrdata dac.txt i(v.xring.vsink)
.endc
.end
"""


def read_currents(path, top):
    """Return the mean DAC current over the late part of each code's hold, checking that every code was run."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data[-1, 0] < (top + 1) * CODE_HOLD * (1 - 1e-6):
        raise spice.SimulationError(f"{path.name} stops before the last code")
    slot = np.floor(data[:, 0] / CODE_HOLD * (1 + 1e-9)).astype(int)
    late = (data[:, 0] - slot * CODE_HOLD) > READ_FROM * CODE_HOLD
    currents = np.zeros(top + 1)
    for code in range(top + 1):
        inside = late & (slot == code)
        if inside.sum() < 2:
            raise spice.SimulationError(f"{path.name} holds no samples late in code {code}")
        currents[code] = data[inside, 1].mean()
    return np.abs(currents)


def run_seed(bench, folder, seed):
    """Return the frequency, the eight clock spacing errors and the DAC currents of one seed (None: no mismatch)."""
    where = folder / (f"seed{seed}" if seed is not None else "nominal")
    sigma = float(os.environ["SIGNOFF_VTH_SIGMA"])
    deck, dac = frequency_deck(bench, bench.MIDDLE), dac_deck(bench)
    if seed is not None:
        deck, devices = mismatch.seeded_deck(deck, sources(folder), seed, sigma)
        dac, _ = mismatch.seeded_deck(dac, sources(folder)[:1], seed, sigma)
        log(mismatch.summary(devices, seed, sigma))
    value, errors = frequency(bench, deck, where, "ring")
    spice.run(dac, where, "dac")
    currents = read_currents(where / "dac.txt", bench.TOP)
    log(f"{where.name}: {value / 1e9:.4f} GHz, clock spacing errors "
        + " ".join(f"{1e12 * error:+.2f}" for error in errors) + f" ps, DAC {1e6 * currents[0]:.2f} to "
        f"{1e6 * currents[-1]:.2f} uA")
    return value, errors, currents


def ends(bench, folder):
    """Return the nominal frequencies at code 0 and the top code, for the slope of frequency on DAC current."""
    where = folder / "nominal"
    return [frequency(bench, frequency_deck(bench, code), where, f"code{code}")[0] for code in (0, bench.TOP)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "ring_seeds"))
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    environment(folder)
    import ring as bench
    log(f"ring over seeds {SEEDS.start} to {SEEDS.stop - 1} at {CORNER}: mismatch on, threshold offsets of "
        f"{1e3 * float(os.environ['SIGNOFF_VTH_SIGMA']):.0f} mV for one fin over sqrt(nfin) on every FinFET, drawn "
        f"from the seed and the instance path; band {bench.PROP_BAND}, code {bench.MIDDLE}, every DAC code")
    try:
        with ThreadPoolExecutor(2) as pool:
            nominal = pool.submit(run_seed, bench, folder, None)
            slope = pool.submit(ends, bench, folder)
            seeded = list(pool.map(lambda seed: run_seed(bench, folder, seed), SEEDS))
            nominal, slope = nominal.result(), slope.result()
    except (spice.SimulationError, ring.RingError, mismatch.MismatchError) as failure:
        log(f"ring seeds failed: {failure}")
        return 1

    # frequency spread and mean shift at mid code
    frequencies = np.array([entry[0] for entry in seeded])
    sigma = frequencies.std(ddof=1) / frequencies.mean()
    shift = frequencies.mean() / nominal[0] - 1

    # spacing of the clocks that the samplers see, one sigma for each phase about the seed's own mean
    # phase, so phase 0 is judged like the others rather than taken as exact
    errors = np.array([entry[1] for entry in seeded])
    errors = errors - errors.mean(axis=1, keepdims=True)
    spacing = errors.std(axis=0, ddof=1)

    # every code step as a share of frequency, through the measured slope of frequency on DAC current
    exponent = ring.exponent(slope, nominal[2][[0, -1]])
    steps = np.array([exponent * np.diff(entry[2]) / entry[2][:-1] for entry in seeded])
    bound = steps.mean(axis=0) + 3 * steps.std(axis=0, ddof=1)
    worst = int(np.argmax(bound))

    log(f"frequency at band {bench.PROP_BAND} code {bench.MIDDLE}: nominal {nominal[0] / 1e9:.4f} GHz, seeds "
        + " ".join(f"{value / 1e9:.4f}" for value in frequencies))
    log("clock spacing, one sigma by phase: " + " ".join(f"{1e12 * value:.2f}" for value in spacing) + " ps")
    log(f"largest code step {100 * steps.max():.4f} % at code {int(np.argmax(steps.max(axis=0)))}; largest mean plus "
        f"three sigma {100 * bound[worst]:.4f} % from code {worst} to {worst + 1}; frequency taken as DAC current to "
        f"the power {exponent:.3f}")
    print(f"sigma_pct = {100 * sigma:.3f}")
    print(f"three_sigma_pct = {300 * sigma:.3f}")
    print(f"mean_shift_pct = {100 * shift:.3f}")
    print(f"spacing_sigma_ps = {1e12 * spacing.max():.3f}")
    print(f"largest_step_pct = {100 * steps.max():.4f}")
    print(f"step_three_sigma_pct = {100 * bound[worst]:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
