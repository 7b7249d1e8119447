#!/usr/bin/env python3
"""Ring oscillator bench"""
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from revolvingphase import ring, spice  # noqa: E402

BITS = ring.dac_bits()
TOP = 2 ** BITS - 1
MIDDLE = 2 ** (BITS - 1)
BANDS = 8
PROP_BAND = 4
UNITS = 4
START = 4.0e-9
SETTLE = 0.1e-9
MEASURE = 0.8e-9
TAIL = 20e-12
EDGE = 10e-12
STEP = "1p"
MAX_STEP = "2p"
PHASES = [f"ph{k}" for k in range(8)]
CLOCKS = [f"ck{k}" for k in range(8)]
DATA_COMMON = "vdd-0.15"
DATA_SWING = 0.1
COMMON_MODE = 11 / 14

# drift points, at the band table's own band and code
DRIFT_BAND = PROP_BAND
DRIFT_CODE = 0
DRIFT_TEMPS = (-40, 125)
DRIFT_SUPPLIES = (0.665, 0.735)
DRIFT_STOP = START + MEASURE + TAIL
IREF = 50e-6
IREF_POINTS = (47.5e-6, 52.5e-6)
MODE_SPREAD = 0.53

# supply pushing at band 4 and mid code, with the proportional units measured apart after the nominal point;
# the bias loops ring for about 8 ns from the operating point, and the buffers drive their route alone
PUSH_CODE = MIDDLE
PUSH_STEP = 0.005
PUSH_PLAN = [(PROP_BAND, 0, 0), (PROP_BAND, UNITS, 0), (PROP_BAND, 0, UNITS)]
PUSH_START = 10e-9
PUSH_MEASURE = 4e-9

# supply ripple: both tones at once, read over whole periods of the slower one after the bias settles
RIPPLE_TONES = (10e6, 100e6)
RIPPLE_AMPLITUDE = 0.005
RIPPLE_START = PUSH_START
RIPPLE_STOP = RIPPLE_START + 1 / min(RIPPLE_TONES)
RIPPLE_MAX_STEP = "4p"

# code step across the carry, at the logic's edge rate; the replica loop takes about 10 ns to settle
CARRY_FROM = MIDDLE - 1
CARRY_TO = MIDDLE
CARRY_STEP = PUSH_START + PUSH_MEASURE
CARRY_SETTLE = 10e-9
CARRY_STOP = CARRY_STEP + CARRY_SETTLE + 2e-9
CARRY_EDGE = 20e-12
# Keep the band table's 2 ps step and give the code lines 20 ps edges. At a 4 ps step ngspice stopped on
# its last step to the end, and with 10 ps edges in the middle of the edge at ff_cold with slow passives,
# both times on a 1e-24 s step ("Timestep too small").

# activity run: 16 Gb/s data through the front end, then the proportional units
# Start after the bias loops settle, as the pushing decks do. From 3 ns the loops' ringing read as
# activity at ss_cold with 0.735 V and at ff_cold with slow passives.
ACTIVITY_START = PUSH_START
UI = 62.5e-12
TX_EDGE = 20e-12
TX_SWING = 0.4
ACTIVITY_SETTLE = 0.2e-9
ACTIVITY_MEASURE = 1.0e-9
ACTIVITY = ["dc", "1010", "dc"]

# Start from the phases of a running ring around the common mode that its own loop holds, so the
# common-mode amplifier starts near balance; the bias loops start from the operating point.
START_STATE = ".ic " + " ".join(f"v(ph{k})={{vdd*{COMMON_MODE:.4f}+{0.13 * np.cos(np.pi * k / 4):.3f}}}"
                                for k in range(8))


def log(message):
    print(message, flush=True)


def segments(code):
    """Return the (band, up, dn) settings of each segment of the band table run at one DAC code."""
    plan = [(band, 0, 0) for band in range(BANDS)]
    if code == TOP:
        plan += [(0, UNITS, 0), (0, 0, UNITS)]
    return plan


def window(index, start=START, first=MEASURE):
    """Return the start and stop of the measured part of segment index, the first lasting first."""
    if index == 0:
        return start, start + first
    begin = start + first + SETTLE + (index - 1) * (SETTLE + MEASURE)
    return begin, begin + MEASURE


def activity_window(index):
    """Return the start and stop of the measured part of activity segment index."""
    begin = ACTIVITY_START + index * (ACTIVITY_SETTLE + ACTIVITY_MEASURE)
    return begin, begin + ACTIVITY_MEASURE


def pwl(levels, windows, level="vdd"):
    """Return a PWL source text that holds levels[i] (0 or 1) times level through segment i."""
    points = [f"0 {{{levels[0]}*{level}}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            switch = windows(index - 1)[1]
            points.append(f"{switch:.6e} {{{levels[index - 1]}*{level}}}")
            points.append(f"{switch + EDGE:.6e} {{{levels[index]}*{level}}}")
    return f"PWL({' '.join(points)})"


def controls(code, plan, windows, level, dac=None):
    """Return the band, DAC and proportional sources for a plan of (band, up, dn) segments.

    dac, if given, maps each DAC bit to its own source text in place of the static level."""
    lines = [f"Vband{bit} band{bit} 0 {pwl([band >> bit & 1 for band, _, _ in plan], windows, level)}"
             for bit in range(3)]
    lines += [f"Vdac{bit} dac{bit} 0 {(dac or {}).get(bit, f'{{{code >> bit & 1}*{level}}}')}" for bit in range(BITS)]
    for unit in range(UNITS):
        lines.append(f"Vup{unit} up{unit} 0 {pwl([int(unit < up) for _, up, _ in plan], windows, level)}")
        lines.append(f"Vdn{unit} dn{unit} 0 {pwl([int(unit < dn) for _, _, dn in plan], windows, level)}")
    return "\n".join(lines)


def ring_ports():
    return " ".join(PHASES + [f"band{bit}" for bit in range(3)] + [f"dac{bit}" for bit in range(BITS)]
                    + [f"up{unit}" for unit in range(UNITS)] + [f"dn{unit}" for unit in range(UNITS)])


def supplies(level, ripple=None):
    """Return the three supply sources, all at level, or all on one rippled rail."""
    if not ripple:
        return f"Vdd vdd 0 {level}\nVdd_ring vdd_ring 0 {level}\nVdd_clock vdd_clock 0 {level}"
    tones = [f"Vtone{index} tone{index + 1} tone{index} SIN(0 {ripple[1]} {frequency:.6e})"
             for index, frequency in enumerate(ripple[0])]
    rail = f"tone{len(tones)}"
    return "\n".join([f"Vrail tone0 0 {level}"] + tones + [
        f"Vdd vdd {rail} 0", f"Vdd_ring vdd_ring {rail} 0", f"Vdd_clock vdd_clock {rail} 0"])


def core(level, iref=IREF, ripple=None):
    """Return the supplies, bias, ring and clock path, the ring and buffers each on a supply of their own."""
    return f"""* supplies and bias
{supplies(level, ripple)}
Iref 0 iref {iref:.6e}
Xbias iref vb_ctle vb_latch vb_ring vdd 0 bias
Cvb_latch vb_latch 0 {{20f*wire_scale*cap_scale}}
Cvb_ring vb_ring 0 {{20f*wire_scale*cap_scale}}

* ring and its four clock buffers
Xring {ring_ports()} vb_ring vdd_ring 0 ring
Xclock {' '.join(PHASES + CLOCKS)} vb_latch vdd_clock 0 clock_path"""


def deck(code, start_state, plan=None, stop=None, run=None, supply=None, temp=None, iref=IREF, ripple=None,
         dac=None, loads=True, windows=window):
    """Return a deck of the ring and buffers with the buffers' sampler clock load, stepping through plan.

    Each buffer drives the master and slave latches of its two samplers and two clock converters;
    the latches hold static data. supply and temp override the corner's for the drift points, iref
    the reference current, ripple = (tones, amplitude) adds sines to every supply, and dac replaces
    the static code lines. Without loads the buffers drive their route estimate only. windows places
    the segments."""
    plan = plan or segments(code)
    stop = stop or windows(len(plan) - 1)[1] + TAIL
    level = f"{supply}" if supply else "{vdd}"
    run = run or f"tran {STEP} {stop:.6e} 0 {MAX_STEP}\nwrdata code{code}.txt " + \
        " ".join(f"v({phase})" for phase in PHASES) + " i(Vdd_ring)"
    latches = []
    for k in range(8 if loads else 0):
        positive, negative = CLOCKS[k], CLOCKS[(k + 4) % 8]
        latches.append(f"Xmaster{k} dp dn {negative} {positive} master_p{k} master_n{k} vb_latch vdd 0 cml_latch")
        latches.append(f"Xslave{k} master_p{k} master_n{k} {positive} {negative} slave_p{k} slave_n{k} vb_latch vdd 0 "
                       "cml_latch")
        latches.append(f"Xconvert{k} {positive} {negative} clock{k} vdd 0 cml2cmos")
        latches.append(f"Cclock{k} clock{k} 0 {{1f*wire_scale*cap_scale}}")
    state = start_state if not supply else start_state.replace("{vdd*", f"{{{supply}*")
    text = f"""* ring band table at DAC code {code}
{spice.corner_includes()}
{spice.level("ring.sp")}
{spice.level("clock_path.sp")}
{f".temp {temp}" if temp is not None else ""}

{core(level, iref, ripple)}

* static DAC code, band and proportional units stepped between segments
{controls(code, plan, windows, level.strip("{}") if not supply else supply, dac)}

* clock load of two samplers and two converters on every buffer, data held
Vdata_p dp 0 {{{DATA_COMMON if not supply else f"{supply}-0.15"}+{DATA_SWING / 2}}}
Vdata_n dn 0 {{{DATA_COMMON if not supply else f"{supply}-0.15"}-{DATA_SWING / 2}}}
{chr(10).join(latches)}

* start state
{state}
.control
{run}
.endc
.end
"""
    return text, stop


def warm_start(folder):
    """Return the start state. The bias loops settle from the operating point within START, so no run is needed."""
    return START_STATE


def transmit_pwl(plan, windows):
    """Return the PWL texts of the two transmitter legs: a long one for 'dc', a 16 Gb/s 1010 for '1010'."""
    points = [(0.0, 1)]
    for index, data in enumerate(plan):
        begin = 0.0 if index == 0 else windows(index - 1)[1]
        end = windows(index)[1] if index < len(plan) - 1 else windows(index)[1] + TAIL
        bit = points[-1][1]
        if data == "1010":
            time = begin
            while time + UI < end:
                bit = 1 - bit
                points.append((time, 1 - bit))
                points.append((time + TX_EDGE, bit))
                time += UI
        elif bit != 1:
            points.append((begin, bit))
            points.append((begin + TX_EDGE, 1))
    legs = []
    for sign in (1, -1):
        text = " ".join(f"{time:.6e} {{0.7*vdd{sign * TX_SWING * (2 * bit - 1) / 2:+.3f}}}" for time, bit in points)
        legs.append(f"PWL({text})")
    return legs


def activity_deck(start_state):
    """Return the deck of the ring, buffers, front end and the samplers' latches on DC data, then 1010, then DC.

    Each sampler is its master and slave latch wired as in the sampler level; its trim DAC and output
    converter load no clock and are left out to keep the run short."""
    plan = [(PROP_BAND, 0, 0)] * len(ACTIVITY)
    stop = activity_window(len(ACTIVITY) - 1)[1] + TAIL
    positive, negative = transmit_pwl(ACTIVITY, activity_window)
    samplers = []
    for k in range(4):
        for kind, phase in (("d", 2 * k), ("e", 2 * k + 1)):
            clock, complement = CLOCKS[phase], CLOCKS[(phase + 4) % 8]
            name = f"{kind}{k}"
            samplers.append(f"Xmaster_{name} sp sn {complement} {clock} master_p_{name} master_n_{name} vb_latch vdd 0 "
                            "cml_latch")
            samplers.append(f"Xslave_{name} master_p_{name} master_n_{name} {clock} {complement} slave_p_{name} "
                            f"slave_n_{name} vb_latch vdd 0 cml_latch")
    converters = [f"Xconvert{k} {CLOCKS[k]} {CLOCKS[(k + 4) % 8]} clock{k} vdd 0 cml2cmos\n"
                  f"Cclock{k} clock{k} 0 {{1f*wire_scale*cap_scale}}" for k in range(8)]
    saves = " ".join(f"v({name})" for name in PHASES + CLOCKS) + " i(Vdd_ring) i(Vdd_clock)"
    text = f"""* ring with its lane load on 16 Gb/s data
{spice.corner_includes()}
{spice.level("ring.sp")}
{spice.level("clock_path.sp")}
{spice.level("front_end.sp")}

{core("{vdd}")}

* codes at mid scale, proportional units stepped at the end
{controls(MIDDLE, plan, activity_window, "vdd")}

* transmitter, 50 ohm a leg, into the termination and both CTLE stages
Vtx_p tx_p 0 {positive}
Vtx_n tx_n 0 {negative}
Rtx_p tx_p rxp 50
Rtx_n tx_n rxn 50
Xfront rxp rxn sp sn vb_ctle 0 vdd vdd 0 front_end

* the latches of eight samplers and eight clock converters on the buffers
{chr(10).join(samplers)}
{chr(10).join(converters)}

* start state
{start_state}
.control
tran {STEP} {stop:.6e} 0 {MAX_STEP}
wrdata activity.txt {saves}
.endc
.end
"""
    return text, stop


def band_run(code, folder, start_state):
    text, stop = deck(code, start_state)
    plan = segments(code)
    log(f"code {code}: {len(plan)} segments, {stop * 1e9:.1f} ns")
    spice.run(text, folder, f"code{code}")
    table = spice.read_table(Path(folder) / f"code{code}.txt", PHASES + ["supply"], stop)
    results = []
    for index, setting in enumerate(plan):
        begin, end = window(index)
        frequency = ring.segment_frequency(table["time"], table["ph0"], table["ph4"], begin, end, periods=1)
        swings = [ring.segment_swing(table["time"], table[phase], begin, end) for phase in PHASES]
        inside = (table["time"] >= begin) & (table["time"] <= end)
        current = -float(np.mean(table["supply"][inside]))
        results.append((setting, frequency, swings, current))
        band, up, dn = setting
        log(f"code {code} band {band} up {up} dn {dn}: {frequency / 1e9:.4f} GHz, "
            f"swing {1e3 * min(swings):.0f} to {1e3 * max(swings):.0f} mV, ring {1e3 * current:.3f} mA")
    return results


def drift_run(temp, supply, folder, start_state):
    plan = [(DRIFT_BAND, 0, 0)]
    name = f"drift_{'cold' if temp < 0 else 'hot'}_{int(round(supply * 1000))}"
    text, stop = deck(DRIFT_CODE, start_state, plan, DRIFT_STOP, supply=supply, temp=temp,
                      run=f"tran {STEP} {DRIFT_STOP:.6e} 0 {MAX_STEP}\nwrdata {name}.txt v(ph0) v(ph4)")
    spice.run(text, folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt", ["ph0", "ph4"], stop)
    frequency = ring.segment_frequency(table["time"], table["ph0"], table["ph4"], *window(0), periods=1)
    log(f"drift point {temp:+.0f} C, {supply:.3f} V: band {DRIFT_BAND} code {DRIFT_CODE}, {frequency / 1e9:.4f} GHz")
    return frequency


def single_run(name, code, folder, start_state, stop, **options):
    """Run one deck at a fixed code and band 4 and return its ph0 and ph4 table."""
    plan = options.pop("plan", [(PROP_BAND, 0, 0)])
    step = options.pop("max_step", MAX_STEP)
    text, stop = deck(code, start_state, plan, stop, run=f"tran {STEP} {stop:.6e} 0 {step}\nwrdata {name}.txt v(ph0) v(ph4)",
                      **options)
    spice.run(text, folder, name)
    return spice.read_table(Path(folder) / f"{name}.txt", ["ph0", "ph4"], stop)


def iref_run(iref, folder, start_state):
    name = f"iref_{iref * 1e7:.0f}"
    table = single_run(name, DRIFT_CODE, folder, start_state, DRIFT_STOP, iref=iref)
    frequency = ring.segment_frequency(table["time"], table["ph0"], table["ph4"], *window(0), periods=1)
    log(f"drift point iref {iref * 1e6:.1f} uA: band {DRIFT_BAND} code {DRIFT_CODE}, {frequency / 1e9:.4f} GHz")
    return frequency


def push_run(offset, folder, start_state):
    """Return the frequencies of each pushing segment at the corner's supply plus offset."""
    corner_vdd = spice.corner()["vdd"]
    name = f"push_{'nominal' if not offset else ('plus' if offset > 0 else 'minus')}"
    plan = PUSH_PLAN if not offset else PUSH_PLAN[:1]
    supply = round(corner_vdd + offset, 6) if offset else None
    windows = partial(window, start=PUSH_START, first=PUSH_MEASURE)
    table = single_run(name, PUSH_CODE, folder, start_state, windows(len(plan) - 1)[1] + TAIL, plan=plan,
                       supply=supply, windows=windows, loads=False)
    frequencies = [ring.segment_frequency(table["time"], table["ph0"], table["ph4"], *windows(index), periods=1)
                   for index in range(len(plan))]
    for (band, up, dn), frequency in zip(plan, frequencies):
        log(f"pushing point {corner_vdd + offset:.3f} V: band {band} code {PUSH_CODE} up {up} dn {dn}, "
            f"{frequency / 1e9:.5f} GHz")
    return frequencies


def ripple_run(folder, start_state):
    """Return the signed transfer of each ripple tone, in % a millivolt."""
    tones = ", ".join(f"{tone / 1e6:.0f} MHz" for tone in RIPPLE_TONES)
    log(f"ripple: {1e3 * RIPPLE_AMPLITUDE:.0f} mV at {tones} on every supply, band {PROP_BAND} code {PUSH_CODE}, "
        f"buffers without their sampler load, {RIPPLE_STOP * 1e9:.0f} ns")
    table = single_run("ripple", PUSH_CODE, folder, start_state, RIPPLE_STOP + TAIL,
                       ripple=(RIPPLE_TONES, RIPPLE_AMPLITUDE), loads=False, max_step=RIPPLE_MAX_STEP)
    result = {}
    for tone in RIPPLE_TONES:
        result[tone] = ring.ripple_transfer(table["time"], table["ph0"], table["ph4"], RIPPLE_START, RIPPLE_STOP,
                                            tone, 1e3 * RIPPLE_AMPLITUDE)
        log(f"ripple {tone / 1e6:.0f} MHz: {result[tone]:+.4f} %/mV")
    return result


def carry_run(folder, start_state):
    """Return the frequency change and the phase kick of the step from CARRY_FROM to CARRY_TO."""
    level = "vdd"
    lines = {}
    for bit in range(BITS):
        before, after = CARRY_FROM >> bit & 1, CARRY_TO >> bit & 1
        lines[bit] = (f"PWL(0 {{{before}*{level}}} {CARRY_STEP:.6e} {{{before}*{level}}} "
                      f"{CARRY_STEP + CARRY_EDGE:.6e} {{{after}*{level}}})")
    log(f"carry: code {CARRY_FROM} to {CARRY_TO} at {CARRY_STEP * 1e9:.1f} ns in {CARRY_EDGE * 1e12:.0f} ps, band {PROP_BAND}, "
        f"buffers without their sampler load")
    table = single_run("carry", CARRY_FROM, folder, start_state, CARRY_STOP + TAIL, dac=lines, loads=False)
    change, kick = ring.code_step_kick(table["time"], table["ph0"], table["ph4"], PUSH_START, CARRY_STEP,
                                       CARRY_SETTLE, CARRY_STOP)
    log(f"carry: frequency {100 * change:+.4f} %, phase kick {1e12 * kick:+.3f} ps")
    return change, kick


def activity_run(folder, start_state):
    text, stop = activity_deck(start_state)
    log(f"activity: band {PROP_BAND} code {MIDDLE}, front end and the latches of eight samplers, {stop * 1e9:.1f} ns")
    spice.run(text, folder, "activity")
    table = spice.read_table(Path(folder) / "activity.txt", PHASES + CLOCKS + ["ring", "clock"], stop)
    result = {"frequency": [], "clock": []}
    for index, data in enumerate(ACTIVITY):
        begin, end = activity_window(index)
        frequency = ring.segment_frequency(table["time"], table["ph0"], table["ph4"], begin, end, periods=2)
        result["frequency"].append(frequency)
        log(f"activity {data}: {frequency / 1e9:.5f} GHz")
        inside = (table["time"] >= begin) & (table["time"] <= end)
        commons = [float(table[clock][inside].mean()) for clock in CLOCKS]
        amplitudes = [ring.segment_swing(table["time"], table[clock], begin, end) / 2 for clock in CLOCKS]
        rises = [ring.rise_time(table["time"], table[CLOCKS[k]], table[CLOCKS[k + 4]], begin, end) for k in range(4)]
        errors = ring.phase_errors(table["time"], [table[clock] for clock in CLOCKS], begin, end)
        swings = [ring.segment_swing(table["time"], table[phase], begin, end) for phase in PHASES]
        result["clock"].append({"common": commons, "amplitude": amplitudes, "rise": rises, "errors": errors,
                                "swing": swings, "buffers": -float(np.mean(table["clock"][inside])),
                                "ring": -float(np.mean(table["ring"][inside]))})
        log(f"activity {data}: clocks {min(commons):.3f} to {max(commons):.3f} V common mode, "
            f"{1e3 * min(amplitudes):.0f} to {1e3 * max(amplitudes):.0f} mV a side, 20-80 % rise "
            f"{1e12 * min(rises):.1f} to {1e12 * max(rises):.1f} ps, spacing error "
            f"{1e12 * np.max(np.abs(errors)):.2f} ps")
    return result


def supply_jobs(pool, folder, start_state):
    """Submit the ripple, pushing, reference and carry runs, the longest first."""
    jobs = {"ripple": pool.submit(ripple_run, folder, start_state)}
    jobs.update({("push", offset): pool.submit(push_run, offset, folder, start_state)
                 for offset in (0, PUSH_STEP, -PUSH_STEP)})
    jobs.update({("iref", iref): pool.submit(iref_run, iref, folder, start_state) for iref in IREF_POINTS})
    jobs["carry"] = pool.submit(carry_run, folder, start_state)
    return jobs


def supply_figures(results):
    """Print the pushing, ripple, proportional and carry figures and return the worst DC slope."""
    nominal, faster, slower = results[("push", 0)]
    plus, minus = results[("push", PUSH_STEP)][0], results[("push", -PUSH_STEP)][0]
    up, down = ring.pushing(nominal, plus, minus, 1e3 * PUSH_STEP)
    slope = ring.worst([up, down])
    ripple = results["ripple"]
    change, kick = results["carry"]
    log(f"pushing at band {PROP_BAND} code {PUSH_CODE}: {up:+.4f} %/mV from +{1e3 * PUSH_STEP:.0f} mV, "
        f"{down:+.4f} %/mV from -{1e3 * PUSH_STEP:.0f} mV; ripple " + ", ".join(
            f"{tone / 1e6:.0f} MHz {value:+.4f} %/mV" for tone, value in ripple.items()))
    print(f"pushing_signed_pct_per_mv = {slope:.4f}")
    print(f"pushing_pct_per_mv = {abs(slope):.4f}")
    for tone, value in ripple.items():
        print(f"pushing_{tone / 1e6:.0f}mhz_signed_pct_per_mv = {value:.4f}")
        print(f"pushing_{tone / 1e6:.0f}mhz_pct_per_mv = {abs(value):.4f}")
    print(f"prop_step_up_pct = {100 * (faster / nominal - 1) / UNITS:.4f}")
    print(f"prop_step_down_pct = {100 * (1 - slower / nominal) / UNITS:.4f}")
    print(f"carry_step_pct = {100 * change:.4f}")
    print(f"carry_kick_signed_ps = {1e12 * kick:.3f}")
    print(f"carry_kick_ps = {1e12 * abs(kick):.3f}")
    return slope


def main():
    parser = argparse.ArgumentParser(description="ring oscillator bench")
    parser.add_argument("--supply-only", action="store_true",
                        help="run only the pushing, ripple, reference and carry points")
    args = parser.parse_args()
    corner = spice.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ring")) / "ring"
    log(f"ring bench at {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, wire_scale "
        f"{corner['wire_scale']}): {BITS}-bit DAC, bands 0 to 7 at codes 0 and {TOP} with the buffers' sampler "
        f"clock load, data activity and proportional units at code {MIDDLE}, drift at band {DRIFT_BAND} code "
        f"{DRIFT_CODE}; bias cell on 50 uA")
    start_state = warm_start(folder)
    with ThreadPoolExecutor(2) as pool:
        jobs = supply_jobs(pool, folder, start_state)
        if not args.supply_only:
            jobs["activity"] = pool.submit(activity_run, folder, start_state)
            jobs.update({code: pool.submit(band_run, code, folder, start_state) for code in (0, TOP)})
            jobs.update({("drift", temp, supply): pool.submit(drift_run, temp, supply, folder, start_state)
                         for temp in DRIFT_TEMPS for supply in DRIFT_SUPPLIES})
        results, failures = {}, []
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except (spice.SimulationError, ring.RingError) as failure:
                failures.append(f"{key}: {failure}")
    if failures:
        for failure in failures:
            log(f"ring bench failed: {failure}")
        return 1
    try:
        supply_figures(results)
    except ring.RingError as failure:
        log(f"ring bench failed: {failure}")
        return 1
    if args.supply_only:
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}", flush=True)
        return 0
    activity = results["activity"]
    runs = {code: results[code] for code in (0, TOP)}
    drift_points = {key[1:]: value for key, value in results.items() if isinstance(key, tuple) and key[0] == "drift"}
    iref_points = {key[1]: value for key, value in results.items() if isinstance(key, tuple) and key[0] == "iref"}

    # band table and DAC
    table = {band: {} for band in range(BANDS)}
    swings, currents = [], []
    units = {}
    for code, results in runs.items():
        for (band, up, dn), frequency, swing, current in results:
            swings += swing
            currents.append(current)
            if up or dn:
                units[(up, dn)] = frequency
            else:
                table[band][code] = frequency
    max_frequency = units.get((UNITS, 0))
    try:
        summary = ring.band_summary(table)
        step = ring.band_step(table)
        own = table[DRIFT_BAND][DRIFT_CODE]
        drift = ring.drift([own] + list(drift_points.values()) + list(iref_points.values()))
    except ring.RingError as failure:
        log(f"ring bench failed: {failure}")
        return 1
    if max_frequency is None or max_frequency < summary["band_high_ghz"] * 1e9:
        log("ring bench failed: the fastest band with every up unit is not the fastest code")
        return 1

    # the band's own slope from code 0 to mid scale, measured with the full lane load
    frequencies = activity["frequency"]
    middle = frequencies[0]
    low_slope = (middle - table[PROP_BAND][0]) / MIDDLE / table[PROP_BAND][0]
    lsb = max(summary["dac_lsb_pct"], 100 * low_slope)
    quiet = (frequencies[0] + frequencies[2]) / 2
    shift = frequencies[1] / quiet - 1
    faster, slower = units[(UNITS, 0)], units[(0, UNITS)]
    prop = (faster - slower) / (2 * UNITS * (faster + slower) / 2)
    clocks = activity["clock"]
    commons = [value for entry in clocks for value in entry["common"]]
    amplitudes = [value for entry in clocks for value in entry["amplitude"]]
    rises = [value for entry in clocks for value in entry["rise"]]
    spacing = max(float(np.max(np.abs(entry["errors"]))) for entry in clocks)
    need = 100 * (step + 2 * drift) + 0.8 + MODE_SPREAD

    log(f"band table, GHz at DAC codes 0 and {TOP}")
    for band in range(BANDS):
        log(f"band {band}: " + "  ".join(f"{table[band][code] / 1e9:.4f}" for code in (0, TOP)))
    log(f"drift points: {corner['name']} own {own / 1e9:.4f} GHz, " + ", ".join(
        f"{temp:+.0f} C {supply:.3f} V {value / 1e9:.4f} GHz" for (temp, supply), value in drift_points.items()) +
        ", " + ", ".join(f"iref {iref * 1e6:.1f} uA {value / 1e9:.4f} GHz" for iref, value in iref_points.items()))
    log(f"data activity: 1010 {frequencies[1] / 1e9:.5f} GHz against DC {frequencies[0] / 1e9:.5f} and "
        f"{frequencies[2] / 1e9:.5f} GHz, {100 * shift:+.4f} %")
    log(f"DAC span needed: band step {100 * step:.2f} % + twice the drift of {100 * drift:.2f} % + twice the "
        f"band search's count error of 0.4 % + the clocking modes' spread of {MODE_SPREAD} % = {need:.2f} %")
    for name, value in summary.items():
        if name != "dac_lsb_pct":
            print(f"{name} = {value:.4f}")
    print(f"dac_lsb_pct = {lsb:.4f}")
    print(f"dac_span_need_pct = {need:.3f}")
    print(f"dac_span_spare_pct = {summary['dac_span_pct'] - need:.3f}")
    print(f"band_step_pct = {100 * step:.3f}")
    print(f"max_freq_ghz = {max_frequency / 1e9:.4f}")
    print(f"prop_step_pct = {100 * prop:.4f}")
    print(f"activity_shift_pct = {100 * abs(shift):.4f}")
    print(f"drift_pct = {100 * drift:.3f}")
    print(f"swing_mv = {1e3 * min(swings):.1f}")
    print(f"swing_max_mv = {1e3 * max(swings):.1f}")
    print(f"phase_error_ps = {1e12 * spacing:.2f}")
    print(f"clock_common_mode_v = {np.mean(commons):.4f}")
    print(f"clock_common_mode_below_vdd_mv = {1e3 * (corner['vdd'] - np.mean(commons)):.1f}")
    print(f"clock_amplitude_mv = {1e3 * min(amplitudes):.1f}")
    print(f"clock_rise_ps = {1e12 * max(rises):.2f}")
    print(f"ring_current_ma = {1e3 * max(currents):.3f}")
    print(f"buffer_current_ma = {1e3 * max(entry['buffers'] for entry in clocks) / 4:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
