#!/usr/bin/env python3
"""Sampler beat-frequency bench."""
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from revolvingphase import beat, latch_noise, ring, spice  # noqa: E402

FCK = 4e9
DF = 4e6
CYCLES_PER_BEAT = int(round(FCK / (2 * DF)))
# Each fine record is centred on the slip that a coarse run found: 8 cycles of guard at either end,
# up to 24 cycles (12 ps) of window, and 12 cycles either side for the coarse run's 5 ps step
RECORD_CYCLES = 64
RECORD_GUARD = 8
WIDEST_WINDOW = 24
LOCATE_DF = 40e6
LOCATE_CYCLES = 18
LOCATE_FROM = 15e-12
SETTLE_CYCLES = 5
QUIET_FROM = 4
RAMP_START = 10
SWING = 0.100
EDGE = 20e-12
DATA_COMMON = "vdd-0.15"
# level of a buffered clock, used by the model bench's own clock sources
CLOCK_COMMON = "vdd-0.125"
CLOCK_AMPLITUDE = 0.11
CLOCK_DELAY = 100e-12
# The ring stage that drives the buffer steers a clipped sine of current into its load, so it is
# drawn as its open-circuit voltage (fundamental and third harmonic, in vdd) behind the load's
# large-signal resistance, 3/7 vdd over a stage's 106 uA, and its own node capacitance. A ring at
# 4 GHz puts 45 degrees in each stage, so the node's pole, with the buffer's gate on it, sits near
# fCK and the node holds 0.204 vdd of fundamental a side, as the ring's phases do.
RING_COMMON = 11 / 14
RING_FUNDAMENTAL = 0.289
RING_THIRD = 0.068
RING_RESISTANCE = 2.7e3
RING_CAPACITANCE = 12e-15
LEAD_CYCLES = 4
LEAD_SPREAD = 1.5e-12
SAMPLE_AFTER_EDGE = 200e-12
RACE_SWING = 0.600
RACE_DF = 40e6
RACE_CYCLES = 24
RACE_START = 20e-12
RAMP_JUMP_CYCLES = 4
RAMP_CYCLES = 40
RAMP_FROM = 0.038
RAMP_END = 0.058
# The noisy scan slips the data 0.1 ps a cycle. Its records are sized from the noise, and the
# passings of NOISE_BEATS beats are drawn as one noise record, half a beat apart as on silicon.
NOISE_DF = 0.8e6
NOISE_BEATS = 2
NOISE_GUARD = 4
NOISE_TRIES = 3
NOISE_SIGMAS = 3
NOISE_MARGIN = 4
NOISE_SEED = 7
NOISE_STEP = 10e-12
NOISE_TAIL_CYCLES = 400
NOISE_SWEEP = (1e3, 1e11)
NOISE_TOP = 1e11
NOISE_POINTS_PER_DECADE = 20
STEP = "1p"
# 1.5 ps reads the same as 1 ps; 2 ps once stalled the ff_cold beat with a time step too small
MAX_STEP = "1.5p"


def period():
    return 1 / FCK


def clock_edge(k):
    """Return the time at which ckp - ckn rises through zero in cycle k."""
    return CLOCK_DELAY + EDGE / 2 + k * period()


def pwl(points, sign):
    """Return a PWL source of sign times the given (time, volts) corners, on continuation lines."""
    pairs = [f"{time:.6e} {sign * volts:.6g}" for time, volts in points]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "PWL(\n+ " + "\n+ ".join(lines) + ")"


def deck(title, data_bit, data_delay, offset_ramp, stop, falling=False, swing=SWING, lead=0.0, noise=None):
    """Return a deck of one sampler on data and a buffered ring phase pair, loaded as in the lane.

    The ring source starts lead seconds before CLOCK_DELAY, so that a lead equal to the clock
    path's delay puts the rising crossings of ckp - ckn on clock_edge. An offset ramp or a noise
    record, each (time, volts) corners of the differential input, is split across the two sides."""
    vcm = DATA_COMMON
    data_low, data_high = f"{{{vcm}-{swing / 4}}}", f"{{{vcm}+{swing / 4}}}"
    first, second = (data_high, data_low) if falling else (data_low, data_high)
    if offset_ramp and noise is not None:
        raise beat.MeasurementError("a deck takes an offset ramp or a noise record, not both")
    ramps = {"p": "0", "n": "0"}
    if offset_ramp:
        for side, sign in (("p", 0.5), ("n", -0.5)):
            points = " ".join(f"{time:.6e} {sign * volts:.6f}" for time, volts in offset_ramp)
            ramps[side] = f"PWL(0 0 {points})"
    if noise is not None:
        ramps = {"p": pwl(noise, 0.5), "n": pwl(noise, -0.5)}
    start = CLOCK_DELAY + EDGE / 2 - lead
    start -= np.floor(start / period()) * period()
    ring_wire, clock_wire = spice.wire_load("ring.sp", "ph0"), spice.wire_load("clock_path.sp", "ck0")
    return f"""* {title}
{spice.corner_includes()}
{spice.level("sampler.sp")}

* supplies and bias
Vdd vdd 0 {{vdd}}
Vdd_sampler vdd_sampler 0 {{vdd}}
Vdd_clock vdd_clock 0 {{vdd}}
Iref 0 iref 50u
Xbias iref vb_ctle vb_latch vb_ring vdd 0 bias
Cvb_ctle vb_ctle 0 {{20f*wire_scale*cap_scale}}
Cvb_ring vb_ring 0 {{20f*wire_scale*cap_scale}}

* ring stage output pair: open-circuit voltage behind the stage's load
Vring_p ring_source_p ring_third_p SIN({{{RING_COMMON:.5f}*vdd}} {{{RING_FUNDAMENTAL}*vdd}} {FCK:.6e} {start:.6e})
Vring_n ring_source_n ring_third_n SIN({{{RING_COMMON:.5f}*vdd}} {{{-RING_FUNDAMENTAL}*vdd}} {FCK:.6e} {start:.6e})
Vthird_p ring_third_p 0 SIN(0 {{{RING_THIRD}*vdd}} {3 * FCK:.6e} {start:.6e})
Vthird_n ring_third_n 0 SIN(0 {{{-RING_THIRD}*vdd}} {3 * FCK:.6e} {start:.6e})
Rring_p ring_source_p php {RING_RESISTANCE:.4g}
Rring_n ring_source_n phn {RING_RESISTANCE:.4g}
Cring_p php 0 {RING_CAPACITANCE:.4g}
Cring_n phn 0 {RING_CAPACITANCE:.4g}
Cwire_php php 0 {ring_wire}
Cwire_phn phn 0 {ring_wire}

* clock buffer of the phase pair, on its own supply
Xbuffer php phn ckp ckn vb_latch vdd_clock 0 clock_buffer
Cwire_ckp ckp 0 {clock_wire}
Cwire_ckn ckn 0 {clock_wire}

* data 1010, 50 ohm a side, with an optional DC offset in series
Vdata_p data_source_p data_offset_p PULSE({first} {second} {data_delay:.6e} {EDGE:.3e} {EDGE:.3e} {data_bit - EDGE:.6e} {2 * data_bit:.6e})
Vdata_n data_source_n data_offset_n PULSE({second} {first} {data_delay:.6e} {EDGE:.3e} {EDGE:.3e} {data_bit - EDGE:.6e} {2 * data_bit:.6e})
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

* rest of the buffer's load: the sampler on the opposite phase, on the same data, and two converters
Xload dp dn ckn ckp 0 0 0 0 0 0 0 load_q vb_latch vdd 0 sampler
Xload_convert_p ckp ckn load_cp vdd 0 cml2cmos
Xload_convert_n ckn ckp load_cn vdd 0 cml2cmos

.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata {title}.txt v(q) v(ckp) v(ckn) v(xsampler.master_p) v(xsampler.master_n) i(vdd_sampler) v(vb_latch) v(xbias.drive_latch) v(xsampler.xmaster.clock_track) v(xsampler.xmaster.clock_hold)
.endc
.end
"""


COLUMNS = ["q", "ckp", "ckn", "master_p", "master_n", "idd", "vb_latch", "loop_drive", "track_gate", "hold_gate"]


def noise_deck(title, track_gate, hold_gate):
    """Return a .noise deck of the sampler's master in track, its inputs balanced at the data common mode.

    The latch couples its clock onto its switch gates through capacitors, so an operating point
    would leave both switches at their bias. Sources on the master's two gate nodes hold them at
    the levels of the middle of the track phase instead. The 50 ohm data sources are noiseless, so
    the result is the sampler's own noise."""
    return f"""* {title}
{spice.corner_includes()}
{spice.level("sampler.sp")}

* supplies and bias
Vdd vdd 0 {{vdd}}
Iref 0 iref 50u
Xbias iref vb_ctle vb_latch vb_ring vdd 0 bias
Cvb_ctle vb_ctle 0 {{20f*wire_scale*cap_scale}}
Cvb_ring vb_ring 0 {{20f*wire_scale*cap_scale}}

* differential input around the data common mode
Vinput input 0 dc 0 ac 1
Edata_p data_source_p 0 vol='{DATA_COMMON}+0.5*v(input)'
Edata_n data_source_n 0 vol='{DATA_COMMON}-0.5*v(input)'
Rdata_p data_source_p dp 50 noisy=0
Rdata_n data_source_n dn 50 noisy=0
Cwire_dp dp 0 {{8f*wire_scale*cap_scale}}
Cwire_dn dn 0 {{8f*wire_scale*cap_scale}}

* master in track
Vclock_p ckp 0 {{{CLOCK_COMMON}}}
Vclock_n ckn 0 {{{CLOCK_COMMON}}}
Vtrack_gate xsampler.xmaster.clock_track 0 {track_gate:.5f}
Vhold_gate xsampler.xmaster.clock_hold 0 {hold_gate:.5f}
Xsampler dp dn ckp ckn 0 0 0 0 0 0 0 q vb_latch vdd 0 sampler

.control
op
print v(xsampler.master_p) v(xsampler.master_n) v(xsampler.xmaster.clock_track) v(xsampler.xmaster.clock_hold)
noise v(xsampler.master_p,xsampler.master_n) vinput dec {NOISE_POINTS_PER_DECADE} {NOISE_SWEEP[0]:.6e} {NOISE_SWEEP[1]:.6e}
setplot noise1
wrdata {title}.txt inoise_spectrum onoise_spectrum
.endc
.end
"""


_leads = {}
_leads_lock = threading.Lock()


def clock_lead(folder):
    """Return the clock path's delay from the ring source to the rising crossings of ckp - ckn.

    One short run with quiet data finds it; every later deck in the folder starts its ring
    source that much earlier."""
    key = str(Path(folder).resolve())
    with _leads_lock:
        if key not in _leads:
            count = SETTLE_CYCLES + LEAD_CYCLES
            stop = clock_edge(count) + 0.5 * period()
            spice.run(deck("clock", period(), 0.0, None, stop, swing=0.0), folder, "clock")
            table = spice.read_table(Path(folder) / "clock.txt", COLUMNS, stop)
            edges = [clock_edge(k) for k in range(SETTLE_CYCLES, count)]
            lag, spread = beat.clock_offset(table["time"], table["ckp"], table["ckn"], edges, period())
            if spread > LEAD_SPREAD:
                raise beat.MeasurementError(f"buffered clock's crossings spread over {spread * 1e12:.2f} ps")
            inside = (table["time"] > edges[0]) & (table["time"] < edges[-1])
            try:
                rise = ring.rise_time(table["time"], table["ckp"], table["ckn"], edges[0], edges[-1])
            except ring.RingError as error:
                raise beat.MeasurementError(f"buffered clock: {error}") from None
            print(f"buffered clock crosses {lag * 1e12:.1f} ps after the ring source: common mode "
                  f"{np.mean(table['ckp'][inside]):.3f} V, {np.ptp(table['ckp'][inside]) / 2 * 1e3:.0f} mV a side, "
                  f"20-80 % rise {rise * 1e12:.1f} ps", flush=True)
            _leads[key] = lag
        return _leads[key]


def track_gates(folder):
    """Return the master's track and hold gate levels in the middle of the track phase, from the clock run."""
    lag = clock_lead(folder)
    stop = clock_edge(SETTLE_CYCLES + LEAD_CYCLES) + 0.5 * period()
    table = spice.read_table(Path(folder) / "clock.txt", COLUMNS, stop)

    # The clock run starts its ring source without the lead, so its crossings lie lag after clock_edge
    instants = [clock_edge(k) + lag - period() / 4 for k in range(SETTLE_CYCLES, SETTLE_CYCLES + LEAD_CYCLES)]
    return (float(np.mean(np.interp(instants, table["time"], table["track_gate"]))),
            float(np.mean(np.interp(instants, table["time"], table["hold_gate"]))))


def noise_band():
    """Return the band in which the scan sees noise: from one over the span of its passings to NOISE_TOP."""
    return NOISE_DF / NOISE_BEATS, NOISE_TOP


def size_noise(folder):
    """Run .noise on the master in track and return its input-referred noise."""
    track, hold = track_gates(folder)
    print(f"noise: master's gates held at {track:.3f} V (track) and {hold:.3f} V (hold), the middle of the "
          "track phase in the clock run", flush=True)
    spice.run(noise_deck("noise", track, hold), folder, "noise")
    frequency, input_density, output_density = latch_noise.read_spectrum(Path(folder) / "noise.txt")
    low, high = noise_band()
    sized = latch_noise.size(frequency, input_density, output_density, low, high)
    sized["joined"] = latch_noise.joined_fraction(frequency, output_density, NOISE_STEP, low, high)
    return sized


def timing_sigma(rms, bandwidth):
    """Return the timing noise of the data edge that rms of input noise gives, seen through the master.

    The master is taken as one pole of the given noise bandwidth, which slows the data's 20 ps edge,
    so the edge's steepest slope at the master's output, referred to its input, sets the result."""
    pole = 2 * bandwidth / np.pi
    slope = SWING / EDGE * (1 - np.exp(-2 * np.pi * pole * EDGE))
    return rms / slope


def noise_scale():
    """Return the factor on the sized noise, 1 unless the run sets the noise_scale parameter."""
    text = os.environ.get("SIGNOFF_NOISE_SCALE", "1")
    try:
        scale = float(text)
    except ValueError:
        raise beat.MeasurementError(f"noise_scale {text!r} is not a number") from None
    if not (scale >= 0 and np.isfinite(scale)):
        raise beat.MeasurementError(f"noise_scale {scale} must be zero or more")
    return scale


def run_pattern(folder, name, bit, edge_time, edge_cycle, cycles, falling, swing=SWING, noise=None):
    """Simulate a 1010 of the given bit length, one of its edges at edge_time in cycle edge_cycle."""
    lead = clock_lead(folder)
    delay = edge_time - EDGE / 2 - edge_cycle * bit
    delay -= np.floor(delay / (2 * bit)) * 2 * bit
    stop = clock_edge(SETTLE_CYCLES + cycles) + 0.5 * period()
    spice.run(deck(name, bit, delay, None, stop, falling, swing, lead, noise), folder, name)
    return spice.read_table(Path(folder) / f"{name}.txt", COLUMNS, stop)


def edge_step(df):
    """Return how much earlier the data edge comes against the clock each cycle, at FCK/2 + df."""
    return period() - 1 / (FCK + 2 * df)


def run_locate(folder, falling):
    """Simulate a coarse beat at FCK/2 + LOCATE_DF and return where the data edge lies at the slip.

    The edge starts LOCATE_FROM after the clock's crossing and comes 5 ps earlier each cycle, to 70 ps
    before it. The latch decides 20 to 36 ps before the crossing at the four corners."""
    name = "locate_falling" if falling else "locate_rising"
    table = run_pattern(folder, name, 1 / (FCK + 2 * LOCATE_DF), clock_edge(SETTLE_CYCLES) + LOCATE_FROM,
                        SETTLE_CYCLES, LOCATE_CYCLES, falling)
    positions = LOCATE_FROM - edge_step(LOCATE_DF) * np.arange(LOCATE_CYCLES)
    return beat.slip_position(decisions(table, SETTLE_CYCLES, LOCATE_CYCLES, spice.corner()["vdd"]), positions)


def run_beat(folder, falling, slip):
    """Simulate the part of a beat around one passing of a data edge, and return the table.

    The data is 1010 at FCK/2 + DF. The data edge meets the clock's crossing where the slip, found
    by the coarse run slip seconds from that crossing, falls in the middle of the record. The next
    passing, half a beat of 125 ns later, is the opposite data edge, so the falling record stands for
    it with the pattern inverted."""
    meet = SETTLE_CYCLES + RECORD_CYCLES // 2 + int(round(slip / edge_step(DF)))
    name = "beat_falling" if falling else "beat_rising"
    return run_pattern(folder, name, 1 / (FCK + 2 * DF), clock_edge(meet), meet, RECORD_CYCLES, falling), meet


def noise_cycles(window, sigma):
    """Return the length of a noisy record for a noiseless window of the given width in seconds.

    The record holds the window, NOISE_SIGMAS of timing noise sigma on either side of it, the
    rounding of the window's centre and a guard at each end, all at NOISE_DF's step."""
    step = edge_step(NOISE_DF)
    spread = int(np.ceil(NOISE_SIGMAS * sigma / step - 0.01))
    return 2 * (NOISE_GUARD + NOISE_MARGIN + spread) + int(np.ceil(window / step - 0.01))


def run_noisy(folder, falling, beat_index, position, cycles, noise):
    """Simulate one passing of a data edge at NOISE_DF with input noise, and return its decisions.

    The data edge passes position, the middle of the noiseless window, in the record's middle
    cycle. noise holds the samples of the whole scan, NOISE_STEP apart, and the passing takes those
    from its own time on: passings lie half a beat apart, the rising edge's first in each beat."""
    meet = SETTLE_CYCLES + cycles // 2 + int(round(position / edge_step(NOISE_DF)))
    stop = clock_edge(SETTLE_CYCLES + cycles) + 0.5 * period()
    first = int(round((2 * beat_index + falling) / (2 * NOISE_DF) / NOISE_STEP))
    count = int(np.ceil(stop / NOISE_STEP)) + 1
    if first + count > noise.size:
        raise beat.MeasurementError("the noise record ends before the last passing")
    points = list(zip(np.arange(count) * NOISE_STEP, noise[first:first + count]))
    name = f"noisy_{'falling' if falling else 'rising'}_{beat_index}"
    table = run_pattern(folder, name, 1 / (FCK + 2 * NOISE_DF), clock_edge(meet), meet, cycles, falling,
                        noise=points)
    return decisions(table, SETTLE_CYCLES, cycles, spice.corner()["vdd"])


def run_race(folder, falling):
    """Simulate a large 1010 whose edges slide through the falling clock crossing, and return the table.

    The data runs RACE_DF above FCK/2, so each cycle its edge comes 5 ps earlier, from RACE_START
    after the falling crossing to 100 ps before it. The sampling instant stays 25 ps or more from an
    edge, so every decision must alternate. A master that opens before the slave closes lets the next
    bit through, which shows as a failed transition here."""
    crossing = clock_edge(SETTLE_CYCLES) + period() / 2 + RACE_START
    name = "race_falling" if falling else "race_rising"
    return run_pattern(folder, name, 1 / (FCK + 2 * RACE_DF), crossing, SETTLE_CYCLES, RACE_CYCLES, falling,
                       RACE_SWING)


def ramp_points(sign):
    """Return the (time, volts) corners of the differential offset: zero, a jump, then a slow ramp.

    The sampler decides far from its threshold below RAMP_FROM, so that span is crossed in a few
    cycles, and the ramp slows to 0.5 mV a cycle where the decisions start to fail."""
    start = clock_edge(RAMP_START)
    jumped = clock_edge(RAMP_START + RAMP_JUMP_CYCLES)
    end = clock_edge(RAMP_START + RAMP_JUMP_CYCLES + RAMP_CYCLES)
    return [(start, 0.0), (jumped, sign * RAMP_FROM), (end, sign * RAMP_END)]


def run_ramp(folder, sign):
    """Simulate 1010 at FCK/2, data edges midway between clock edges, with a DC offset ramp."""
    bit = period()
    delay = clock_edge(0) + bit / 2 - EDGE / 2
    points = ramp_points(1 if sign == "positive" else -1)
    stop = points[-1][0] + period()
    name = f"ramp_{sign}"
    spice.run(deck(name, bit, delay, points, stop, lead=clock_lead(folder)), folder, name)
    return spice.read_table(Path(folder) / f"{name}.txt", COLUMNS, stop), points


def decisions(table, first, count, vdd):
    instants = [clock_edge(k) + SAMPLE_AFTER_EDGE for k in range(first, first + count)]
    return beat.sample_bits(table["time"], table["q"], instants, 0.3 * vdd, 0.7 * vdd)


def clock_to_q(table, vdd, cycles):
    """Return the delays from the clock edges of the given cycles to the next q crossing."""
    crossings = np.sort(np.concatenate([
        beat.crossing_times(table["time"], table["q"], vdd / 2, rising=True),
        beat.crossing_times(table["time"], table["q"], vdd / 2, rising=False)]))
    delays = []
    for k in cycles:
        edge = clock_edge(k)
        after = crossings[(crossings > edge) & (crossings < edge + period())]
        if after.size:
            delays.append(after[0] - edge)
    if len(delays) < len(cycles):
        raise beat.MeasurementError(f"q toggled in {len(delays)} of {len(cycles)} cycles at zero offset")
    return np.array(delays)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"sampler bench at {corner['name']}: vdd {vdd} V, {corner['temp']} C", flush=True)
    print("bias from the bias cell, 50 uA into iref; trim code 0", flush=True)

    # Place the ring source so that the buffered clock crosses on clock_edge
    print(f"clock from a clock_buffer on a ring stage's output pair ({RING_RESISTANCE / 1e3:.1f} kohm), loaded by "
          "the opposite sampler and two converters", flush=True)
    clock_lead(folder)

    # Size the master's input noise
    sized = size_noise(folder)
    scale = noise_scale()
    low, high = noise_band()
    sigma = timing_sigma(sized["rms"] * scale, sized["bandwidth"])
    print(f"noise: master's input-referred density {sized['white'] * 1e9:.2f} nV/sqrt(Hz) white, flicker corner "
          f"{sized['corner'] / 1e6:.3f} MHz, gain {sized['gain']:.2f} in track, noise bandwidth "
          f"{sized['bandwidth'] / 1e9:.2f} GHz", flush=True)
    print(f"noise: {sized['rms'] * 1e3:.3f} mV rms at the input from {low / 1e3:.0f} kHz to {high / 1e9:.0f} GHz "
          f"through the master's own bandwidth; scaled by {scale:g}, about {sigma * 1e12:.2f} ps rms on the data's "
          "edge as the master sees it", flush=True)
    print(f"latch_noise_uv = {sized['rms'] * 1e6:.1f}", flush=True)
    print(f"latch_noise_density_nv = {sized['white'] * 1e9:.2f}", flush=True)
    count = int(np.ceil((NOISE_BEATS / NOISE_DF + clock_edge(NOISE_TAIL_CYCLES)) / NOISE_STEP))

    # Raise the drawn density by the power that the PWL's linear joins take from the master's band
    white = sized["white"] * scale / np.sqrt(sized["joined"])
    noise = latch_noise.draw(white, sized["corner"], NOISE_STEP, count, NOISE_SEED)
    if scale > 0:
        drawn = latch_noise.density(noise, NOISE_STEP, 1e9, 1e10)
        print(f"noise: drawn record of {count} samples {NOISE_STEP * 1e12:.0f} ps apart (seed {NOISE_SEED}), "
              f"{drawn * 1e9:.2f} nV/sqrt(Hz) from 1 to 10 GHz, raised by {1 / np.sqrt(sized['joined']):.3f} "
              "for the joins", flush=True)
        if abs(drawn / white - 1) > 0.1:
            raise beat.MeasurementError("the drawn noise is more than 10 % off the sized density")

    # Find each slip on a coarse beat, then run both edge passings, both race sweeps and both offset
    # ramps, two at a time
    print(f"locating each data edge's slip on {LOCATE_CYCLES} cycles of a coarse beat at fCK/2 + "
          f"{LOCATE_DF / 1e6:.0f} MHz, then {RECORD_CYCLES} cycles around each of the two passings of a beat "
          f"({CYCLES_PER_BEAT} cycles each), two race sweeps at {RACE_SWING * 1e3:.0f} mVppd and two DC offset "
          f"ramps", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        slips = [job.result() for job in [pool.submit(run_locate, folder, falling) for falling in (False, True)]]
        for name, slip in zip(("rising", "falling"), slips):
            print(f"{name} data edge slips {-slip * 1e12:.1f} ps before the clock's crossing", flush=True)
        beat_jobs = [pool.submit(run_beat, folder, falling, slip) for falling, slip in zip((False, True), slips)]
        race_jobs = [pool.submit(run_race, folder, falling) for falling in (False, True)]
        ramp_jobs = [pool.submit(run_ramp, folder, sign) for sign in ("positive", "negative")]
        tables, meets = zip(*[job.result() for job in beat_jobs])
        print("both beat records reached their stop time", flush=True)

        # Find the error window of each passing
        records = [decisions(table, SETTLE_CYCLES, RECORD_CYCLES, vdd) for table in tables]
        bounds = beat.window_bounds(records[0] + records[1], RECORD_CYCLES, 2, RECORD_GUARD, WIDEST_WINDOW)
        windows = [last - first for first, last in bounds]
        for name, window in zip(("rising", "falling"), windows):
            print(f"{name} data edge: window {window} cycles, {window / FCK * 1e9:.2f} ns", flush=True)
        worst = max(windows)

        # Repeat each passing with noise, 0.1 ps a cycle, centred on its noiseless window
        print(f"noisy scan: {NOISE_BEATS} beats at fCK/2 + {NOISE_DF / 1e6:.1f} MHz, "
              f"{edge_step(NOISE_DF) * 1e12:.2f} ps a cycle; the window is the span of slip over which the "
              "decisions of all passings of an edge are not all right", flush=True)
        noisy_jobs, positions = {}, {}
        for falling, (first, last), meet in zip((False, True), bounds, meets):
            middle = SETTLE_CYCLES + (first + last) / 2
            position = positions[falling] = -(middle - meet) * edge_step(DF)
            cycles = noise_cycles((last - first) * edge_step(DF), sigma)
            print(f"noisy scan: {'falling' if falling else 'rising'} passings centred {-position * 1e12:.2f} ps "
                  f"before the clock's crossing, {cycles} cycles each", flush=True)
            noisy_jobs[falling] = (cycles, [pool.submit(run_noisy, folder, falling, beat_index, position, cycles,
                                                        noise) for beat_index in range(NOISE_BEATS)])
        races = [job.result() for job in race_jobs]
        print("both race sweeps reached their stop time", flush=True)
        ramps = [job.result() for job in ramp_jobs]
        print("offset ramps reached their stop time", flush=True)
        noisy_windows = []
        for falling, (cycles, jobs) in noisy_jobs.items():
            # Rerun every passing of the edge on a record twice as long where failures reach a guard
            for attempt in range(NOISE_TRIES):
                try:
                    first, last = beat.passing_window([job.result() for job in jobs], NOISE_GUARD,
                                                      cycles - 2 * NOISE_GUARD - 1)
                    break
                except beat.CutWindow as error:
                    if attempt == NOISE_TRIES - 1:
                        raise
                    cycles *= 2
                    print(f"noisy scan: {error}; rerunning the {'falling' if falling else 'rising'} passings on "
                          f"{cycles} cycles", flush=True)
                    jobs = [pool.submit(run_noisy, folder, falling, beat_index, positions[falling], cycles, noise)
                            for beat_index in range(NOISE_BEATS)]
            noisy_windows.append(last - first)
            print(f"noisy scan: {'falling' if falling else 'rising'} data edge: window {last - first} cycles "
                  f"({first} to {last} of {cycles}) over {len(jobs)} passings", flush=True)

    # Count decisions lost to a race through both latches
    race_failures = 0
    for table in races:
        bits = decisions(table, SETTLE_CYCLES, RACE_CYCLES, vdd)
        race_failures += len(beat.failed_transitions(bits, 0, len(bits)))
    print(f"race_cycles = {race_failures}", flush=True)
    if race_failures:
        print(f"{race_failures} decisions changed after the falling clock crossing, so master and slave were "
              "open together; the bench goes on to its other figures", flush=True)

    # Time clock to q, master swing and current at zero offset, data edges midway between clock edges
    quiet = range(QUIET_FROM, RAMP_START)
    delays = np.concatenate([clock_to_q(ramp, vdd, quiet) for ramp, _ in ramps])
    instants = [clock_edge(k) + 0.4 * period() for k in quiet]
    held = np.concatenate([np.abs(np.interp(instants, ramp["time"], ramp["master_p"] - ramp["master_n"]))
                           for ramp, _ in ramps])
    table = ramps[0][0]
    span = (table["time"] > clock_edge(QUIET_FROM)) & (table["time"] < clock_edge(RAMP_START))
    current = -np.trapezoid(table["idd"][span], table["time"][span]) / np.ptp(table["time"][span])
    bias = np.mean(table["vb_latch"][span])
    drive = np.mean(table["loop_drive"][span])

    # Read each ramp as offset against correct transition
    # The ambiguity width is taken as in "30 Gb/s InP HBT master-slave D flip-flops", section 2: the
    # data swing less the span of DC offsets over which the output still alternates correctly.
    offsets, correct = [], []
    for ramp, points in ramps:
        count = RAMP_JUMP_CYCLES + RAMP_CYCLES + 1
        ramp_bits = decisions(ramp, RAMP_START - 1, count + 1, vdd)
        times, volts = zip(*points)
        for k in range(1, count + 1):
            instant = clock_edge(RAMP_START - 1 + k)
            offsets.append(float(np.interp(instant, times, volts)) * 1e3)
            decided = ramp_bits[k] is not None and ramp_bits[k - 1] is not None
            correct.append(decided and ramp_bits[k] != ramp_bits[k - 1])
    ambiguity = beat.ambiguity_width(offsets, np.array(correct, dtype=bool), SWING * 1e3)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"clock_to_q_ps = {np.median(delays) * 1e12:.1f}")
    print(f"clock_to_q_max_ps = {delays.max() * 1e12:.1f}")
    print(f"sampler_current_ma = {current * 1e3:.3f}")
    print(f"latch_swing_mv = {np.median(held) * 1e3:.1f}")
    print(f"latch_bias_v = {bias:.3f}")
    print(f"latch_loop_drive_v = {drive:.3f}")
    print(f"ambiguity_mv = {ambiguity:.1f}")
    print(f"phase_margin_deg = {beat.phase_margin(worst, FCK, DF):.2f}")
    print(f"setup_hold_ps = {beat.setup_hold(worst, FCK, DF) * 1e12:.2f}")
    print(f"setup_hold_noise_ps = {beat.setup_hold(max(noisy_windows), FCK, NOISE_DF) * 1e12:.2f}")
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, beat.MeasurementError) as error:
        print(f"sampler bench failed: {error}", flush=True)
        sys.exit(1)
