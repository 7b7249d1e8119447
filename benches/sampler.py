#!/usr/bin/env python3
"""Sampler beat-frequency bench."""
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from revolvingphase import beat, spice  # noqa: E402

FCK = 4e9
DF = 4e6
BEATS = 2
CYCLES_PER_BEAT = int(round(FCK / (2 * DF)))
SETTLE_CYCLES = 8
SWING = 0.100
EDGE = 20e-12
CLOCK_COMMON = 0.50
CLOCK_SWING = 0.30
CLOCK_DELAY = 100e-12
SAMPLE_AFTER_EDGE = 150e-12
RAMP_CYCLES = 120
RAMP_END = 0.060
STEP = "1p"
# Hold the step at 1 ps: with 2 ps the ff_cold beat stops with a time step too small
MAX_STEP = "1p"


def period():
    return 1 / FCK


def clock_edge(k):
    """Return the time at which ckp - ckn rises through zero in cycle k."""
    return CLOCK_DELAY + EDGE / 2 + k * period()


def deck(title, data_bit, data_delay, offset_ramp, stop):
    """Return a deck of one sampler on bench clock and data, loaded as in the lane."""
    vcm = "vdd-0.15"
    low, high = CLOCK_COMMON - CLOCK_SWING / 2, CLOCK_COMMON + CLOCK_SWING / 2
    ramps = {"p": "0", "n": "0"}
    if offset_ramp:
        start, end, differential = offset_ramp
        for side, half in (("p", differential / 2), ("n", -differential / 2)):
            ramps[side] = f"PWL(0 0 {start:.6e} 0 {end:.6e} {half:.6f})"
    return f"""* {title}
{spice.corner_includes()}
{spice.level("sampler.sp")}

* supplies and bias
Vdd vdd 0 {{vdd}}
Vdd_sampler vdd_sampler 0 {{vdd}}
Iref 0 iref 50u
Xbias iref vb_ctle vb_latch vb_ring vdd 0 bias
Cvb_ctle vb_ctle 0 {{20f*wire_scale*cap_scale}}
Cvb_ring vb_ring 0 {{20f*wire_scale*cap_scale}}

* clock, 50 ohm a side
Vclock_p clock_source_p 0 PULSE({low} {high} {CLOCK_DELAY:.6e} {EDGE:.3e} {EDGE:.3e} {period() / 2 - EDGE:.6e} {period():.6e})
Vclock_n clock_source_n 0 PULSE({high} {low} {CLOCK_DELAY:.6e} {EDGE:.3e} {EDGE:.3e} {period() / 2 - EDGE:.6e} {period():.6e})
Rclock_p clock_source_p ckp 50
Rclock_n clock_source_n ckn 50
Cwire_ckp ckp 0 {{5f*wire_scale*cap_scale}}
Cwire_ckn ckn 0 {{5f*wire_scale*cap_scale}}

* data 1010, 50 ohm a side, with an optional DC offset in series
Vdata_p data_source_p data_offset_p PULSE({{{vcm}-{SWING / 4}}} {{{vcm}+{SWING / 4}}} {data_delay:.6e} {EDGE:.3e} {EDGE:.3e} {data_bit - EDGE:.6e} {2 * data_bit:.6e})
Vdata_n data_source_n data_offset_n PULSE({{{vcm}+{SWING / 4}}} {{{vcm}-{SWING / 4}}} {data_delay:.6e} {EDGE:.3e} {EDGE:.3e} {data_bit - EDGE:.6e} {2 * data_bit:.6e})
Voffset_p data_offset_p 0 {ramps['p']}
Voffset_n data_offset_n 0 {ramps['n']}
Rdata_p data_source_p dp 50
Rdata_n data_source_n dn 50
Cwire_dp dp 0 {{8f*wire_scale*cap_scale}}
Cwire_dn dn 0 {{8f*wire_scale*cap_scale}}

* sampler under test, trim code zero
Xsampler dp dn ckp ckn 0 0 0 0 0 0 0 q vb_latch vdd_sampler 0 sampler

* flip-flop input on q, an inverter of 1 fin a side
Nflop_n flop_node q 0 0 nmos_lvt nfin=1 l=21n
Nflop_p flop_node q vdd vdd pmos_lvt nfin=1 l=21n
Cflop flop_node 0 {{0.15f*wire_scale*cap_scale}}

* rest of a ring phase: the opposite sampler's latches and the clock converters
Xload_master dummy_data dummy_data ckp ckn load_mp load_mn vb_latch vdd 0 cml_latch
Xload_slave load_mp load_mn ckn ckp load_sp load_sn vb_latch vdd 0 cml_latch
Vdummy_data dummy_data 0 {{{vcm}}}
Xload_convert_p ckp ckn load_cp vdd 0 cml2cmos
Xload_convert_n ckn ckp load_cn vdd 0 cml2cmos

.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata {title}.txt v(q) v(ckp) v(ckn) v(xsampler.master_p) v(xsampler.master_n) i(vdd_sampler)
.endc
.end
"""


COLUMNS = ["q", "ckp", "ckn", "master_p", "master_n", "idd"]


def run_beat(folder):
    """Simulate two beats of 1010 at FCK/2 + DF and return the table."""
    bit = 1 / (FCK + 2 * DF)
    middle = SETTLE_CYCLES + CYCLES_PER_BEAT // 2
    # Put the data edge on the clock edge in the middle of the first beat
    delay = clock_edge(middle) - EDGE / 2 - middle * bit
    delay -= np.floor(delay / (2 * bit)) * 2 * bit
    stop = clock_edge(SETTLE_CYCLES + BEATS * CYCLES_PER_BEAT) + 0.5 * period()
    text = deck("beat", bit, delay, None, stop)
    spice.run(text, folder, "beat")
    return spice.read_table(Path(folder) / "beat.txt", COLUMNS, stop)


def run_ramp(folder, sign):
    """Simulate 1010 at FCK/2, data edges midway between clock edges, with a DC offset ramp."""
    bit = period()
    delay = clock_edge(0) + bit / 2 - EDGE / 2
    start = clock_edge(SETTLE_CYCLES)
    end = clock_edge(SETTLE_CYCLES + RAMP_CYCLES)
    stop = end + period()
    name = f"ramp_{sign}"
    differential = RAMP_END if sign == "positive" else -RAMP_END
    text = deck(name, bit, delay, (start, end, differential), stop)
    spice.run(text, folder, name)
    return spice.read_table(Path(folder) / f"{name}.txt", COLUMNS, stop), start, end


def decisions(table, first, count, vdd):
    instants = [clock_edge(k) + SAMPLE_AFTER_EDGE for k in range(first, first + count)]
    return beat.sample_bits(table["time"], table["q"], instants, 0.3 * vdd, 0.7 * vdd)


def clock_to_q(table, vdd, skip):
    """Return the delays from each clock edge to the next q crossing, outside the given cycles."""
    crossings = np.sort(np.concatenate([
        beat.crossing_times(table["time"], table["q"], vdd / 2, rising=True),
        beat.crossing_times(table["time"], table["q"], vdd / 2, rising=False)]))
    delays, considered = [], 0
    for k in range(SETTLE_CYCLES, SETTLE_CYCLES + BEATS * CYCLES_PER_BEAT):
        if k in skip:
            continue
        considered += 1
        edge = clock_edge(k)
        after = crossings[(crossings > edge) & (crossings < edge + period())]
        if after.size:
            delays.append(after[0] - edge)
    if considered == 0 or len(delays) < considered:
        raise beat.MeasurementError(f"q toggled in {len(delays)} of {considered} cycles outside the windows")
    return np.array(delays)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"sampler bench at {corner['name']}: vdd {vdd} V, {corner['temp']} C", flush=True)
    print("bias from the bias cell, 50 uA into iref; trim code 0", flush=True)

    # Run the beat and both offset ramps, two at a time
    print(f"running {BEATS} beats of {CYCLES_PER_BEAT} cycles and two DC offset ramps", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        beat_job = pool.submit(run_beat, folder)
        ramp_jobs = [pool.submit(run_ramp, folder, sign) for sign in ("positive", "negative")]
        table = beat_job.result()
        print("beat run reached its stop time", flush=True)
        ramps = [job.result() for job in ramp_jobs]
        print("offset ramps reached their stop time", flush=True)

    # Find the error window of each beat
    bits = decisions(table, SETTLE_CYCLES, BEATS * CYCLES_PER_BEAT, vdd)
    windows = beat.beat_windows(bits, CYCLES_PER_BEAT, BEATS)
    for index, window in enumerate(windows):
        print(f"beat {index}: window {window} cycles, {window / FCK * 1e9:.2f} ns", flush=True)
    worst = max(windows)

    # Time clock to q and the master swing away from the windows
    failures = beat.failed_transitions(bits, 0, len(bits))
    skip = {SETTLE_CYCLES + k + shift for k in failures for shift in range(-20, 21)}
    delays = clock_to_q(table, vdd, skip)
    instants = [clock_edge(k) + 0.4 * period() for k in range(SETTLE_CYCLES, SETTLE_CYCLES + BEATS * CYCLES_PER_BEAT)
                if k not in skip]
    held = np.abs(np.interp(instants, table["time"], table["master_p"] - table["master_n"]))
    span = (table["time"] > clock_edge(SETTLE_CYCLES)) & (table["time"] < clock_edge(SETTLE_CYCLES + 400))
    current = -np.trapezoid(table["idd"][span], table["time"][span]) / np.ptp(table["time"][span])

    # Read each ramp as offset against correct transition
    # The ambiguity width is taken as in "30 Gb/s InP HBT master-slave D flip-flops", section 2: the
    # data swing less the span of DC offsets over which the output still alternates correctly. The
    # offset is swept as a slow ramp from zero outward on each side, 0.5 mV a cycle.
    offsets, correct = [], []
    for (ramp, start, end), sign in zip(ramps, (1, -1)):
        count = RAMP_CYCLES + 1
        ramp_bits = decisions(ramp, SETTLE_CYCLES - 1, count + 1, vdd)
        for k in range(1, count + 1):
            instant = clock_edge(SETTLE_CYCLES - 1 + k)
            offsets.append(sign * RAMP_END * np.clip((instant - start) / (end - start), 0, 1) * 1e3)
            decided = ramp_bits[k] is not None and ramp_bits[k - 1] is not None
            correct.append(decided and ramp_bits[k] != ramp_bits[k - 1])
    ambiguity = beat.ambiguity_width(offsets, np.array(correct, dtype=bool), SWING * 1e3)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"clock_to_q_ps = {np.median(delays) * 1e12:.1f}")
    print(f"clock_to_q_max_ps = {delays.max() * 1e12:.1f}")
    print(f"sampler_current_ma = {current * 1e3:.3f}")
    print(f"latch_swing_mv = {np.median(held) * 1e3:.1f}")
    print(f"ambiguity_mv = {ambiguity:.1f}")
    print(f"phase_margin_deg = {beat.phase_margin(worst, FCK, DF):.2f}")
    print(f"setup_hold_ps = {beat.setup_hold(worst, FCK, DF) * 1e12:.2f}")
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, beat.MeasurementError) as error:
        print(f"sampler bench failed: {error}", flush=True)
        sys.exit(1)
