#!/usr/bin/env python3
"""Ring oscillator band table bench."""
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from revolvingphase import ring, spice  # noqa: E402

BANDS = 8
CODES = (0, 128, 255)
PROP_BAND = 4
PROP_CODE = 128
UNITS = 4
WARM = 12e-9
WARM_STEP = "6p"
START = 0.25e-9
SETTLE = 0.15e-9
MEASURE = 0.75e-9
TAIL = 20e-12
EDGE = 10e-12
STEP = "1p"
MAX_STEP = "2p"
DATA_COMMON = "vdd-0.15"
DATA_SWING = 0.1
PHASES = [f"ph{k}" for k in range(8)]
DRIVEN = re.compile(r"vdd|vdd_ring|dp|dn|(band|dac|up|dn)\d")

# Start from a snapshot of the running ring. No phase sits exactly at vdd, because a load with no
# voltage across it makes the first operating point meet a singular matrix.
START_STATE = ".ic " + " ".join(f"v(ph{k})={{vdd-{0.16 - 0.14 * np.cos(np.pi * k / 4):.3f}}}" for k in range(8))


def segments(code):
    """Return the (band, up, dn) settings of each segment of the transient at one DAC code."""
    plan = [(band, 0, 0) for band in range(BANDS)]
    if code == PROP_CODE:
        plan[PROP_BAND + 1:PROP_BAND + 1] = [(PROP_BAND, UNITS, 0), (PROP_BAND, 0, UNITS)]
    return plan


def window(index):
    """Return the start and stop of the measured part of segment index."""
    begin = START + index * (SETTLE + MEASURE)
    return begin, begin + MEASURE


def pwl(levels):
    """Return a PWL source text that holds levels[i] (0 or 1) through segment i."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            switch = window(index - 1)[1]
            points.append(f"{switch:.6e} {{{levels[index - 1]}*vdd}}")
            points.append(f"{switch + EDGE:.6e} {{{levels[index]}*vdd}}")
    return f"PWL({' '.join(points)})"


def deck(code, start_state, plan=None, stop=None, run=None):
    """Return a deck of the ring with its lane load at one DAC code, stepping through plan."""
    plan = plan or segments(code)
    stop = stop or window(len(plan) - 1)[1] + TAIL
    run = run or f"tran {STEP} {stop:.6e} 0 {MAX_STEP}\nwrdata code{code}.txt " + \
        " ".join(f"v({phase})" for phase in PHASES) + " i(Vdd_ring)"
    controls = []
    for bit in range(3):
        controls.append(f"Vband{bit} band{bit} 0 {pwl([band >> bit & 1 for band, _, _ in plan])}")
    for bit in range(8):
        controls.append(f"Vdac{bit} dac{bit} 0 {{{code >> bit & 1}*vdd}}")
    for unit in range(UNITS):
        controls.append(f"Vup{unit} up{unit} 0 {pwl([int(unit < up) for _, up, _ in plan])}")
        controls.append(f"Vdn{unit} dn{unit} 0 {pwl([int(unit < dn) for _, _, dn in plan])}")
    loads = []
    for k in range(8):
        complement = PHASES[(k + 4) % 8]
        loads.append(f"Xsampler{k} dp dn {PHASES[k]} {complement} 0 0 0 0 0 0 0 q{k} vb_latch vdd 0 sampler")
        loads.append(f"Xconvert{k} {PHASES[k]} {complement} clock{k} vdd 0 cml2cmos")
        loads.append(f"Cq{k} q{k} 0 {{2f*wire_scale*cap_scale}}")
        loads.append(f"Cclock{k} clock{k} 0 {{1f*wire_scale*cap_scale}}")
    ports = " ".join(PHASES + [f"band{b}" for b in range(3)] + [f"dac{b}" for b in range(8)]
                     + [f"up{u}" for u in range(UNITS)] + [f"dn{u}" for u in range(UNITS)])
    text = f"""* ring band table at DAC code {code}
{spice.corner_includes()}
{spice.level("ring.sp")}
{spice.level("sampler.sp")}

* supplies and bias
Vdd vdd 0 {{vdd}}
Vdd_ring vdd_ring 0 {{vdd}}
Iref 0 iref 50u
Xbias iref vb_ctle vb_latch vb_ring vdd 0 bias
Cvb_latch vb_latch 0 {{20f*wire_scale*cap_scale}}
Cvb_ring vb_ring 0 {{20f*wire_scale*cap_scale}}

* static codes, band and proportional units stepped between segments
{chr(10).join(controls)}

* ring under test
Xring {ports} vb_ring vdd_ring 0 ring

* lane load: samplers with idle data and clock converters on every phase
Vdata_p dp 0 {{{DATA_COMMON}+{DATA_SWING / 2}}}
Vdata_n dn 0 {{{DATA_COMMON}-{DATA_SWING / 2}}}
{chr(10).join(loads)}

* start state
{start_state}
.control
{run}
.endc
.end
"""
    return text, stop


def warm_start(folder):
    """Run the ring until the slow bias nodes of its load settle, and return .ic lines of that state.

    The samplers' clock inputs are biased through large resistors, and their mean level takes
    several nanoseconds to settle, which moves the frequency by about 1 %. The coarse time step
    is enough for that mean."""
    run = f"save all\ntran {STEP} {WARM:.6e} {WARM - 20e-12:.6e} {WARM_STEP}\nset filetype=ascii\nwrite warm.raw"
    text, _ = deck(PROP_CODE, START_STATE, [(PROP_BAND, 0, 0)], WARM, run)
    print(f"warm start: band {PROP_BAND}, code {PROP_CODE}, {WARM * 1e9:.0f} ns", flush=True)
    spice.run(text, folder, "warm")
    names, values = read_raw(Path(folder) / "warm.raw", WARM)
    lines = [f"v({name})={value:.6f}" for name, value in zip(names, values)
             if "#" not in name and not DRIVEN.fullmatch(name)]
    if len(lines) < 100:
        raise spice.SimulationError(f"warm start holds only {len(lines)} node voltages")
    return "\n".join(".ic " + " ".join(lines[index:index + 8]) for index in range(0, len(lines), 8))


def read_raw(path, stop):
    """Return the node names and the last values of an ASCII rawfile, failing unless it reached stop."""
    if not path.exists():
        raise spice.SimulationError(f"{path.name} was not written")
    text = path.read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        start = text.index("Variables:") + 1
        names = [line.split()[1] for line in text[start:start + count]]
        first = text.index("Values:") + 1
        rows = [line.split()[-1] for line in text[first:] if line.strip()]
        last = [float(value) for value in rows[-count:]]
    except (StopIteration, ValueError, IndexError) as failure:
        raise spice.SimulationError(f"{path.name} is not a readable rawfile: {failure}") from None
    if names[0] != "time" or last[0] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{path.name} stops at {last[0]:.4g}, before {stop:.4g}")
    voltages = [(name, value) for name, value in zip(names, last) if not name.startswith("i(")]
    return [name[2:-1] if name.startswith("v(") else name for name, _ in voltages[1:]], [v for _, v in voltages[1:]]


def simulate(code, folder, start_state):
    text, stop = deck(code, start_state)
    print(f"code {code}: {len(segments(code))} segments, {stop * 1e9:.1f} ns", flush=True)
    spice.run(text, folder, f"code{code}")
    table = spice.read_table(Path(folder) / f"code{code}.txt", PHASES + ["supply"], stop)
    results = []
    for index, setting in enumerate(segments(code)):
        begin, end = window(index)
        frequency = ring.segment_frequency(table["time"], table["ph0"], table["ph4"], begin, end, periods=1)
        swings = [ring.segment_swing(table["time"], table[phase], begin, end) for phase in PHASES]
        inside = (table["time"] >= begin) & (table["time"] <= end)
        current = -float(np.mean(table["supply"][inside]))
        results.append((setting, frequency, swings, current, spacing(table, begin, end, frequency)))
        band, up, dn = setting
        print(f"code {code} band {band} up {up} dn {dn}: {frequency / 1e9:.4f} GHz, "
              f"swing {1e3 * min(swings):.0f} to {1e3 * max(swings):.0f} mV, {1e3 * current:.2f} mA", flush=True)
    return results


def spacing(table, begin, end, frequency):
    """Return the largest error of the eight phases from k x T/8, from their rising crossings."""
    period = 1 / frequency
    inside = (table["time"] >= begin) & (table["time"] <= end)
    common = np.mean([table[phase][inside].mean() for phase in PHASES])
    first = ring.crossings(table["time"][inside], table["ph0"][inside], common)
    if first.size < 1:
        raise ring.RingError("ph0 never rises in its window")
    errors = []
    for k, phase in enumerate(PHASES):
        edges = ring.crossings(table["time"][inside], table[phase][inside], common)
        lag = (edges - first[0]) % period
        nearest = lag[np.argmin(np.abs(lag - k * period / 8))] if edges.size else np.nan
        errors.append(nearest - k * period / 8)
    if not np.all(np.isfinite(errors)):
        raise ring.RingError("a phase never rises in its window")
    return float(np.max(np.abs(errors)))


def main():
    corner = spice.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ring")) / "ring"
    print(f"ring bench at {corner['name']}: bands 0 to 7 at DAC codes {CODES}, eight samplers and eight "
          f"converters on the phases, bias cell on 50 uA", flush=True)
    try:
        with ThreadPoolExecutor(2) as pool:
            start_state = warm_start(folder)
            runs = dict(zip(CODES, pool.map(lambda code: simulate(code, folder, start_state), CODES)))
    except (spice.SimulationError, ring.RingError) as failure:
        print(f"ring bench failed: {failure}", flush=True)
        return 1

    table = {band: {} for band in range(BANDS)}
    swings, currents, spacings = [], [], []
    prop = {}
    for code, results in runs.items():
        for (band, up, dn), frequency, swing, current, error in results:
            swings += swing
            currents.append(current)
            spacings.append(error)
            if up or dn:
                prop[(up, dn)] = frequency
            else:
                table[band][code] = frequency
    try:
        summary = ring.band_summary(table)
    except ring.RingError as failure:
        print(f"ring bench failed: {failure}", flush=True)
        return 1

    # take the step from up against dn, because the load's slow bias leaves the earlier
    # segment at the same code a few tenths of a percent off
    centre = (prop[(UNITS, 0)] + prop[(0, UNITS)]) / 2
    step = (prop[(UNITS, 0)] - prop[(0, UNITS)]) / (2 * UNITS * centre)

    print("band table, GHz at DAC codes " + ", ".join(str(code) for code in CODES), flush=True)
    for band in range(BANDS):
        print(f"band {band}: " + "  ".join(f"{table[band][code] / 1e9:.4f}" for code in CODES), flush=True)
    for name, value in summary.items():
        print(f"{name} = {value:.4f}")
    print(f"swing_mv = {1e3 * min(swings):.1f}")
    print(f"swing_max_mv = {1e3 * max(swings):.1f}")
    print(f"max_freq_ghz = {summary['band_high_ghz'] * (1 + UNITS * max(step, 0)):.4f}")
    print(f"prop_step_pct = {100 * step:.4f}")
    print(f"phase_error_ps = {1e12 * max(spacings):.2f}")
    print(f"ring_current_ma = {1e3 * max(currents):.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
