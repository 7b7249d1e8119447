#!/usr/bin/env python3
"""Sampler trim bench"""
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from revolvingphase import spice, trim  # noqa: E402

FCK = 4e9
CLOCK_COMMON = "vdd-0.125"
CLOCK_AMPLITUDE = 0.11
CLOCK_DELAY = 100e-12
DATA_COMMON = "vdd-0.15"
SAMPLE_AFTER_EDGE = 200e-12
TEMPERATURES = (-40.0, 125.0)
SETTLE_CYCLES = 6
BITS = 7

# Servo steps in volts a cycle, each held for its count of cycles; the last stage is read. Its 48 cycles
# cross a band of 25 mV, as the latch has at ff_cold with the hold gate 0.2 vdd above the track gate, at
# least once each way.
STAGES = ((0.008, 10), (0.003, 6), (0.0015, 48))
SEGMENT_CYCLES = sum(cycles for _, cycles in STAGES)

# Codes measured: the step from -16 to 15, and the reach at both ends of the code range
LSB_CODES = (-16, 15)
REACH_CODES = (-64, 63)
CODES = (*LSB_CODES, *REACH_CODES)
# Start each search near the threshold of a 1.5 mV step; the coarse stage reaches 98 mV from it
START_STEP = 0.0015
STEP = "1p"
MAX_STEP = "1.5p"


def period():
    return 1 / FCK


def clock_edge(k):
    """Return the time at which ckp - ckn rises through zero in cycle k."""
    return CLOCK_DELAY + k * period()


def segment_start(index):
    return clock_edge(SETTLE_CYCLES + index * SEGMENT_CYCLES)


def code_bits(code):
    return [(code & 0x7F) >> bit & 1 for bit in range(BITS)]


def servo_lines():
    """Return the servo sources: one integrator a segment, each with its start and step schedule.

    Each integrator is a 1 pF capacitor charged by v(rate) pA, so it moves by v(rate) volts a second."""
    rate_points = ["0 0"]
    for index in range(len(CODES)):
        time = segment_start(index)
        for volts, cycles in STAGES:
            rate = volts / period()
            rate_points += [f"{time + 1e-13:.6e} {rate:.6e}", f"{time + cycles * period() - 1e-13:.6e} {rate:.6e}"]
            time += cycles * period()
    lines = [f"Vrate rate 0 PWL({' '.join(rate_points)})"]
    terms = []
    for index, code in enumerate(CODES):
        begin = segment_start(index) - period() / 2
        end = segment_start(index + 1) - period() / 2
        window = f"(time > {begin:.6e} && time <= {end:.6e} ? 1 : 0)"
        start = (code + 0.5) * START_STEP
        lines += [f"Bservo{index} 0 servo{index} I=1e-12*v(rate)*(v(q) > vdd/2 ? -1 : 1)*{window}",
                  f"Cservo{index} servo{index} 0 1p",
                  f"Rservo{index} servo{index} 0 1e15"]
        terms.append(f"{window}*({start:.6e}+v(servo{index}))")
    lines.append(f"Bdrive drive 0 V={'+'.join(terms)}")
    return lines


def trim_sources():
    """Return the trim pins' sources, each code held through its segment and changed between them."""
    lines = []
    for bit in range(BITS):
        points = []
        for index, code in enumerate(CODES):
            level = "{vdd}" if code_bits(code)[bit] else "0"
            begin = segment_start(index) - 0.6 * period() if index else 0
            end = segment_start(index + 1) - 0.7 * period()
            points += [f"{begin:.6e} {level}", f"{end:.6e} {level}"]
        lines.append(f"Vtrim{bit} trim{bit} 0 PWL({' '.join(points)})")
    return lines


def deck(title, temperature):
    """Return a deck of one sampler whose input a servo drives to its threshold at each code in turn."""
    stop = segment_start(len(CODES))
    servo = "\n".join(servo_lines())
    trims = "\n".join(trim_sources())
    pins = " ".join(f"trim{bit}" for bit in range(BITS))
    return f"""* {title}
{spice.corner_includes()}
{spice.level("sampler.sp")}
.temp {temperature:g}

* supplies and bias
Vdd vdd 0 {{vdd}}
Iref 0 iref 50u
Xbias iref vb_ctle vb_latch vb_ring vdd 0 bias
Cvb_ctle vb_ctle 0 {{20f*wire_scale*cap_scale}}
Cvb_ring vb_ring 0 {{20f*wire_scale*cap_scale}}

* clock shaped like a ring phase pair, 50 ohm a side
Vclock_p clock_source_p 0 SIN({{{CLOCK_COMMON}}} {CLOCK_AMPLITUDE} {FCK:.6e} {clock_edge(0):.6e})
Vclock_n clock_source_n 0 SIN({{{CLOCK_COMMON}}} {-CLOCK_AMPLITUDE} {FCK:.6e} {clock_edge(0):.6e})
Rclock_p clock_source_p ckp 50
Rclock_n clock_source_n ckn 50
Cwire_ckp ckp 0 {{5f*wire_scale*cap_scale}}
Cwire_ckn ckn 0 {{5f*wire_scale*cap_scale}}

* servo: the input falls after a 1 and rises after a 0, 50 ohm a side
{servo}
Bdata_p data_source_p 0 V={DATA_COMMON}+v(drive)/2
Bdata_n data_source_n 0 V={DATA_COMMON}-v(drive)/2
Rdata_p data_source_p dp 50
Rdata_n data_source_n dn 50
Cwire_dp dp 0 {{8f*wire_scale*cap_scale}}
Cwire_dn dn 0 {{8f*wire_scale*cap_scale}}

* trim codes, one a segment
{trims}

* sampler under test and its flip-flop input
Xsampler dp dn ckp ckn {pins} q vb_latch vdd 0 sampler
Nflop_n flop_node q 0 0 nmos_lvt nfin=1 l=21n
Nflop_p flop_node q vdd vdd pmos_lvt nfin=1 l=21n
Cflop flop_node 0 {{0.15f*wire_scale*cap_scale}}

.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata {title}.txt v(q) v(dp) v(dn)
.endc
.end
""", stop


def run_temperature(folder, temperature):
    """Simulate the servo at one temperature, and return the thresholds by code and the hysteresis."""
    name = f"servo_{temperature:g}".replace("-", "m")
    text, stop = deck(name, temperature)
    spice.run(text, folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt", ["q", "dp", "dn"], stop)
    thresholds, hysteresis = {}, {}
    for index, code in enumerate(CODES):
        first = SETTLE_CYCLES + index * SEGMENT_CYCLES + SEGMENT_CYCLES - STAGES[-1][1]
        edges = np.array([clock_edge(k) for k in range(first, first + STAGES[-1][1])])
        inputs = np.interp(edges, table["time"], table["dp"] - table["dn"])
        levels = np.interp(edges + SAMPLE_AFTER_EDGE, table["time"], table["q"])
        vdd = spice.corner()["vdd"]
        if np.any((levels > 0.3 * vdd) & (levels < 0.7 * vdd)):
            raise trim.TrimError(f"code {code} at {temperature:g} C: q is undecided at a sampling instant")
        decisions = (levels > vdd / 2).astype(int)
        try:
            thresholds[code], hysteresis[code] = trim.servo_threshold(inputs, decisions)
        except trim.TrimError as error:
            raise trim.TrimError(f"code {code} at {temperature:g} C: {error}") from None
    return thresholds, hysteresis


def main():
    corner = spice.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"trim bench at {corner['name']}: {corner['process']}, vdd {corner['vdd']} V, "
          f"run at {TEMPERATURES[0]:g} and {TEMPERATURES[1]:g} C", flush=True)
    print(f"one sampler, its input servoed to the decision threshold at codes {', '.join(map(str, CODES))}, "
          f"{SEGMENT_CYCLES} cycles a code", flush=True)

    # Run both temperatures at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {temperature: pool.submit(run_temperature, folder, temperature) for temperature in TEMPERATURES}
        results = {temperature: job.result() for temperature, job in jobs.items()}
    print("both servo runs reached their stop time", flush=True)

    # Read step and reach at each temperature
    steps, reaches = {}, {}
    for temperature, (thresholds, hysteresis) in results.items():
        for code in CODES:
            print(f"{temperature:g} C, code {code:+d}: threshold {thresholds[code] * 1e3:+.2f} mV, "
                  f"hysteresis {hysteresis[code] * 1e3:.2f} mV", flush=True)
        steps[temperature], reaches[temperature] = trim.step_and_reach(thresholds, LSB_CODES, REACH_CODES)
        if steps[temperature] <= 0:
            raise trim.TrimError(f"a larger code lowers the threshold at {temperature:g} C")
    print("q is high while dp - dn lies above the threshold, and a larger code raises the threshold, "
          "so it moves the decisions towards 0", flush=True)

    cold, hot = TEMPERATURES
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_lsb_cold_mv = {steps[cold] * 1e3:.3f}")
    print(f"trim_lsb_hot_mv = {steps[hot] * 1e3:.3f}")
    print(f"trim_range_cold_mv = {reaches[cold] * 1e3:.1f}")
    print(f"trim_range_hot_mv = {reaches[hot] * 1e3:.1f}")
    print(f"trim_lsb_mv = {max(steps.values()) * 1e3:.3f}")
    print(f"trim_lsb_min_mv = {min(steps.values()) * 1e3:.3f}")
    print(f"trim_range_mv = {min(reaches.values()) * 1e3:.1f}")
    print(f"trim_tempco_ratio = {steps[hot] / steps[cold]:.3f}")
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError) as error:
        print(f"trim bench failed: {error}", flush=True)
        sys.exit(1)
