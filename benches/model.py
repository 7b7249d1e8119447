#!/usr/bin/env python3
"""Bit-by-bit model bench."""
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Import the model package ahead of the benches, because this file's own name would hide it
ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]
from model import eye as model_eye  # noqa: E402
from model import measure  # noqa: E402
from model import pullin  # noqa: E402
from model.parameters import LaneParameters  # noqa: E402
from revolvingphase import beat, channel, ring, spice  # noqa: E402

sys.path.append(str(ROOT / "benches"))
import channel as channel_bench  # noqa: E402
import lane as lane_bench  # noqa: E402
import ring as ring_bench  # noqa: E402
import sampler as sampler_bench  # noqa: E402

UI = 62.5e-12
PPM = 300.0
LATENCY_CYCLES = 2.5
SWEEP_STEP = 50e6
SWEEP_STOP = 100e9
NOISE_START = 1e6
NOISE_STOP = 50e9
NOISE_SWEEP_STOP = 100e9
NOISE_POINTS_PER_DECADE = 20
TX_COMMON = 0.7
DC_SWEEP = 2.4
CHAIN_TOLERANCE = 0.02
DC_STEP = 0.01
SAMPLER_LABELS = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]
BANDS = 8
PROP_BAND = 4
UNITS = 4
COARSE_DF = 80e6
COARSE_CYCLES = 12
COARSE_MEET = 4
FINE_CYCLES = 32
WIDE_DF_FACTOR = 4
TRIM_PROBE = 16
ZERO_SPAN = 0.024
PROBE_SPAN = 0.072
TRIM_SETTLE = 4
TRIM_CYCLES = 24


def log(message):
    print(message, flush=True)


# front end

def phase_sources():
    """Return DC sources for the eight ring phases through 50 ohm, phases 0 to 3 high and 4 to 7 low.

    With this snapshot of the ring, the masters of the samplers on phases 0 to 3 hold and the
    other four track, as in the lane at any instant."""
    common, amplitude = sampler_bench.CLOCK_COMMON, sampler_bench.CLOCK_AMPLITUDE
    lines = []
    for k in range(8):
        sign = "+" if k < 4 else "-"
        lines.append(f"Vphase{k} phase_source{k} 0 {{{common}{sign}{amplitude}}}")
        lines.append(f"Rphase{k} phase_source{k} ph{k} 50")
        lines.append(f"Cw_ph{k} ph{k} 0 {{5f*wire_scale*cap_scale}}")
    return "\n".join(lines)


def samplers():
    """Return the eight samplers on the CTLE outputs, trim code zero, with their output loads."""
    lines = []
    for k, label in enumerate(SAMPLER_LABELS):
        lines.append(f"X{label} sp sn ph{k} ph{(k + 4) % 8} 0 0 0 0 0 0 0 q{label} vb_latch vdd 0 sampler")
        lines.append(f"Cq{label} q{label} 0 {{2f*wire_scale*cap_scale}}")
    return "\n".join(lines)


def front_end_deck(control, options=".options klu", channel="channel14"):
    """Return the deck of transmitter, channel, front end and eight samplers, with a control block."""
    peak = lane_bench.peak_code(channel)
    return f"""* transmitter, {channel} and front end with its eight samplers
{options}
{spice.corner_includes()}
{spice.level(f"{channel}.sp")}
{spice.level("front_end.sp")}
{spice.level("sampler.sp")}

* supplies and bias
Vdd vdd 0 {{vdd}}
Iref 0 iref 50u
Xbias iref vb_ctle vb_latch vb_ring vdd 0 bias
Cvb_ring vb_ring 0 {{20f*wire_scale*cap_scale}}

* bench transmitter, 1 V open-circuit differential for .ac
Vtxp txp_open 0 dc {{{TX_COMMON}*vdd}} ac 0.5
Vtxn txn_open 0 dc {{{TX_COMMON}*vdd}} ac 0.5 180
Rtxp txp_open txp 50
Rtxn txn_open txn 50
Xchannel txp txn rxp rxn {channel}

* front end at the lane's peaking code
Vpeak0 peak0 0 {{{peak & 1}*vdd}}
Vpeak1 peak1 0 {{{peak >> 1 & 1}*vdd}}
Xfront rxp rxn sp sn vb_ctle peak0 peak1 vdd 0 front_end

* samplers on a snapshot of the ring's phases
{phase_sources()}
{samplers()}

.control
{control}
.endc
.end
"""


def measure_front_end(folder, channel="channel14"):
    """Return the transfer from the open transmitter to the sampler inputs, their common mode and noise."""
    points = int(round(SWEEP_STOP / SWEEP_STEP)) + 1
    log(f"front end: .ac of transmitter, {channel}, front end and eight samplers, {points} points")
    spice.run(front_end_deck("\n".join([
        "op",
        "print v(sp) v(sn)",
        "print all",
        f"ac lin {points} 0 {SWEEP_STOP}",
        "let source = v(txp_open) - v(txn_open)",
        "let transfer = (v(sp) - v(sn)) / source",
        "let middle = (v(xfront.middle_p) - v(xfront.middle_n)) / source",
        "wrdata front_ac.txt re(transfer) im(transfer) re(middle) im(middle)",
    ]), channel=channel), folder, "front_ac")
    table = spice.read_table(Path(folder) / "front_ac.txt", ["re", "im", "middle_re", "middle_im"], stop=SWEEP_STOP)
    text = (Path(folder) / "front_ac.log").read_text()
    common = spice.measures(text, ["v(sp)", "v(sn)"])
    log(f"front end: common mode at the sampler inputs {common['v(sp)']:.4f} V and {common['v(sn)']:.4f} V")

    # Integrate the noise at the sampler inputs
    # .noise refuses KLU, and without it the operating point fails at ff_cold, so start it from KLU's
    log(f"front end: .noise at the sampler inputs, integrated from {NOISE_START:.0e} to {NOISE_STOP:.0e} Hz")
    nodes = spice.operating_point(text)
    log(f"front end: .noise starts from the .ac deck's operating point on {len(nodes)} nodes")
    spice.run(front_end_deck("\n".join([
        f"noise v(sp,sn) vtxp dec {NOISE_POINTS_PER_DECADE} {NOISE_START} {NOISE_SWEEP_STOP}",
        "setplot noise1",
        "wrdata front_noise.txt onoise_spectrum",
    ]), options=spice.nodeset(nodes), channel=channel), folder, "front_noise")
    noise = spice.read_table(Path(folder) / "front_noise.txt", ["density"], stop=0.99 * NOISE_SWEEP_STOP)
    rms = measure.integrated_noise(noise["time"], noise["density"], NOISE_STOP)
    log(f"front end: noise {rms * 1e3:.3f} mV rms")
    transfer = np.asarray(table["re"]) + 1j * np.asarray(table["im"])
    middle = np.asarray(table["middle_re"]) + 1j * np.asarray(table["middle_im"])
    return table["time"], transfer, middle, (common["v(sp)"] + common["v(sn)"]) / 2, rms


def measure_compression(folder, channel="channel14"):
    """Return the DC curves of both CTLE stages from a sweep of the transmitter's open differential."""
    log(f"front end: DC sweep of the transmitter's differential over +-{DC_SWEEP:.1f} V through {channel}")
    old = f"Vtxp txp_open 0 dc {{{TX_COMMON}*vdd}} ac 0.5\nVtxn txn_open 0 dc {{{TX_COMMON}*vdd}} ac 0.5 180"
    new = (f"Vdifference difference 0 0\nBtxp txp_open 0 v = {TX_COMMON}*vdd + v(difference) / 2\n"
           f"Btxn txn_open 0 v = {TX_COMMON}*vdd - v(difference) / 2")
    deck = front_end_deck("\n".join([
        f"dc Vdifference {-DC_SWEEP} {DC_SWEEP} {DC_STEP}",
        "wrdata front_dc.txt v(xfront.middle_p)-v(xfront.middle_n) v(sp)-v(sn)",
    ]), channel=channel)
    if old not in deck:
        raise spice.SimulationError("the front-end deck's transmitter lines changed; the DC sweep cannot replace them")
    spice.run(deck.replace(old, new), folder, "front_dc")
    table = spice.read_table(Path(folder) / "front_dc.txt", ["middle", "output"], stop=DC_SWEEP * 0.999)
    first = measure.stage_curve(table["time"], table["middle"])
    second = measure.stage_curve(table["middle"], table["output"])
    total = measure.stage_curve(table["time"], table["output"])
    bit = int(np.argmin(np.abs(table["time"] - measure.BIT_SWING)))
    log(f"front end: a DC input of one full bit ({measure.BIT_SWING:.1f} V open) reaches "
        f"{table['middle'][bit] / first[0][bit]:.3f} of stage 1's linear output and "
        f"{table['output'][bit] / total[0][bit]:.3f} of the whole front end's")
    return first, second


# sampler

def trim_deck(common, stop):
    """Return a deck of two samplers on the bench's sine clock, each on its own input ramp.

    The sampler at trim code 0 sees a ramp up and back down, the one at TRIM_PROBE a single wider
    ramp up."""
    fck = sampler_bench.FCK
    clock_common, amplitude = sampler_bench.CLOCK_COMMON, sampler_bench.CLOCK_AMPLITUDE
    edge = sampler_bench.clock_edge
    middle, end = edge(TRIM_SETTLE + TRIM_CYCLES // 2), edge(TRIM_SETTLE + TRIM_CYCLES)
    ramps = {"zero": [(0, -ZERO_SPAN), (edge(TRIM_SETTLE), -ZERO_SPAN), (middle, ZERO_SPAN), (end, -ZERO_SPAN)],
             "probe": [(0, -PROBE_SPAN), (edge(TRIM_SETTLE), -PROBE_SPAN), (end, PROBE_SPAN)]}
    lines = []
    for name, code in (("zero", 0), ("probe", TRIM_PROBE)):
        points = " ".join(f"{moment:.6e} {volts:.5f}" for moment, volts in ramps[name])
        bits = " ".join(f"trim_{name}_{bit}" for bit in range(7))
        lines += [f"Vinput_{name} input_{name} 0 PWL({points})",
                  f"Bdata_{name}_p source_{name}_p 0 v = v(common) + v(input_{name}) / 2",
                  f"Bdata_{name}_n source_{name}_n 0 v = v(common) - v(input_{name}) / 2",
                  f"Rdata_{name}_p source_{name}_p dp_{name} 50",
                  f"Rdata_{name}_n source_{name}_n dn_{name} 50",
                  f"Cwire_{name}_p dp_{name} 0 {{8f*wire_scale*cap_scale}}",
                  f"Cwire_{name}_n dn_{name} 0 {{8f*wire_scale*cap_scale}}",
                  f"X{name} dp_{name} dn_{name} ckp ckn {bits} q_{name} vb_latch vdd 0 sampler",
                  f"Cq_{name} q_{name} 0 {{2f*wire_scale*cap_scale}}"]
        lines += [f"Vtrim_{name}_{bit} trim_{name}_{bit} 0 {{{(code & 0x7F) >> bit & 1}*vdd}}" for bit in range(7)]
        lines.append("")
    return f"""* sampler offset and trim step from input ramps
{spice.corner_includes()}
{spice.level("sampler.sp")}

* supplies and bias
Vdd vdd 0 {{vdd}}
Iref 0 iref 50u
Xbias iref vb_ctle vb_latch vb_ring vdd 0 bias
Cvb_ctle vb_ctle 0 {{20f*wire_scale*cap_scale}}
Cvb_ring vb_ring 0 {{20f*wire_scale*cap_scale}}

* clock shaped like a ring phase pair, 50 ohm a side
Vclock_p clock_source_p 0 SIN({{{clock_common}}} {amplitude} {fck:.6e} {edge(0):.6e})
Vclock_n clock_source_n 0 SIN({{{clock_common}}} {-amplitude} {fck:.6e} {edge(0):.6e})
Rclock_p clock_source_p ckp 50
Rclock_n clock_source_n ckn 50
Cwire_ckp ckp 0 {{5f*wire_scale*cap_scale}}
Cwire_ckn ckn 0 {{5f*wire_scale*cap_scale}}

* differential input ramps about the CTLE's output common mode, 50 ohm a side
Vcommon common 0 {common:.5f}
{chr(10).join(lines)}
.tran {sampler_bench.STEP} {stop:.6e} 0 {sampler_bench.MAX_STEP}
.control
run
wrdata trim.txt v(q_zero) v(q_probe)
.endc
.end
"""


def measure_trim(folder, common):
    """Return (offset, trim step, hysteresis) in volts from the inputs at which two samplers turn."""
    vdd = spice.corner()["vdd"]
    edge = sampler_bench.clock_edge
    log(f"sampler: trim code 0 on a ramp of +-{ZERO_SPAN * 1e3:.0f} mV up and down, code {TRIM_PROBE} on a ramp "
        f"of +-{PROBE_SPAN * 1e3:.0f} mV up, {TRIM_CYCLES} cycles")
    stop = edge(TRIM_SETTLE + TRIM_CYCLES) + sampler_bench.period()
    spice.run(trim_deck(common, stop), folder, "trim")
    table = spice.read_table(Path(folder) / "trim.txt", ["zero", "probe"], stop=stop)

    # Read each sampler at every cycle of its ramp
    def read(name, cycles):
        instants = [edge(k) + sampler_bench.SAMPLE_AFTER_EDGE for k in cycles]
        return beat.sample_bits(table["time"], table[name], instants, 0.3 * vdd, 0.7 * vdd)

    half = TRIM_CYCLES // 2
    rising = range(TRIM_SETTLE, TRIM_SETTLE + half + 1)
    falling = range(TRIM_SETTLE + TRIM_CYCLES, TRIM_SETTLE + half - 1, -1)
    zero_step = 2 * ZERO_SPAN / half
    up = measure.turning_input([-ZERO_SPAN + zero_step * (k - TRIM_SETTLE) for k in rising], read("zero", rising))
    down = measure.turning_input([ZERO_SPAN - zero_step * (k - TRIM_SETTLE - half) for k in falling],
                                 read("zero", falling))
    probe = range(TRIM_SETTLE, TRIM_SETTLE + TRIM_CYCLES + 1)
    probe_step = 2 * PROBE_SPAN / TRIM_CYCLES
    turned = measure.turning_input([-PROBE_SPAN + probe_step * (k - TRIM_SETTLE) for k in probe],
                                   read("probe", probe))
    log(f"sampler: code 0 turns at {up * 1e3:+.2f} mV rising and {down * 1e3:+.2f} mV falling, code {TRIM_PROBE} "
        f"at {turned * 1e3:+.2f} mV rising")
    return measure.trim_figures(up, down, turned, TRIM_PROBE)


def beat_record(folder, name, df, meet, cycles, falling):
    """Simulate a 1010 at fCK/2 + df whose edge meets the clock crossing at record cycle meet, and
    return its decisions from the first record cycle on, and the table."""
    bit = 1 / (sampler_bench.FCK + 2 * df)
    edge_cycle = sampler_bench.SETTLE_CYCLES + meet
    table = sampler_bench.run_pattern(folder, name, bit, sampler_bench.clock_edge(edge_cycle), edge_cycle, cycles,
                                      falling)
    vdd = spice.corner()["vdd"]
    return sampler_bench.decisions(table, sampler_bench.SETTLE_CYCLES, cycles, vdd), table


def slip_per_cycle(df):
    """Return how much earlier the data edge meets each next clock crossing, in seconds."""
    return 1 / sampler_bench.FCK - 1 / (sampler_bench.FCK + 2 * df)


def measure_aperture(folder):
    """Return (setup plus hold, clock to output) from a coarse beat and a fine beat on the rising data edge.

    The coarse record finds where the latch decides to within one 10 ps step, so the fine record at
    the bench's 0.5 ps a cycle can be short. A fine record whose window does not fit is run once more
    at 2 ps a cycle. The falling edge is not run: the nominal sampler is symmetric, and the two
    windows of the first runs matched within one cycle."""
    vdd = spice.corner()["vdd"]
    log(f"sampler: coarse beat at fCK/2 + {COARSE_DF / 1e6:.0f} MHz, {COARSE_CYCLES} cycles")
    bits, table = beat_record(folder, "coarse", COARSE_DF, COARSE_MEET, COARSE_CYCLES, False)
    failed = beat.failed_transitions(bits, 0, len(bits))
    if not failed or failed[0] <= 1 or failed[-1] - failed[0] > 2 or failed[-1] >= len(bits) - 2:
        raise measure.MeasurementError(f"coarse beat: failed transitions at {failed}, not one slip inside the record")
    decision = -((failed[0] + failed[-1]) / 2 - COARSE_MEET - 0.5) * slip_per_cycle(COARSE_DF)
    log(f"sampler: the latch decides {decision * 1e12:+.1f} ps from the clock crossing")
    clean = [sampler_bench.SETTLE_CYCLES + k for k in range(1, len(bits)) if min(abs(k - failed[0]),
                                                                                 abs(k - failed[-1])) > 2]
    clock_to_q = float(np.median(sampler_bench.clock_to_q(table, vdd, clean)))

    # Centre the fine record on that instant
    offsets = (sampler_bench.DF, WIDE_DF_FACTOR * sampler_bench.DF)
    for df in offsets:
        meet = int(round(FINE_CYCLES / 2 + decision / slip_per_cycle(df)))
        log(f"sampler: fine beat at fCK/2 + {df / 1e6:.0f} MHz, {FINE_CYCLES} cycles")
        bits = beat_record(folder, f"fine{df / 1e6:.0f}", df, meet, FINE_CYCLES, False)[0]
        try:
            window = beat.beat_windows(bits, FINE_CYCLES, 1)[0]
            break
        except beat.MeasurementError as failure:
            if df == offsets[-1]:
                raise
            log(f"sampler: {failure}; running again at {WIDE_DF_FACTOR} times the offset")
    log(f"sampler: error window {window} cycles")
    return beat.setup_hold(window, sampler_bench.FCK, df), clock_to_q


# ring

def ring_dac_width():
    """Return the number of DAC inputs of the ring level."""
    text = (ROOT / "spice" / "ring.sp").read_text()
    header = re.search(r"^\.subckt\s+ring\s+(.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not header:
        raise spice.SimulationError("spice/ring.sp holds no .subckt ring")
    return len(re.findall(r"\bdac\d+\b", header.group(1)))


def ring_segments(folder, name, code, plan, start_state):
    """Run the ring bench's deck at one DAC code through plan and return (frequencies, table)."""
    text, stop = ring_bench.deck(code, start_state, plan)
    spice.run(text, Path(folder) / name, name)
    table = spice.read_table(Path(folder) / name / f"code{code}.txt", ring_bench.PHASES + ["supply"], stop)
    frequencies = [ring.segment_frequency(table["time"], table["ph0"], table["ph4"], *ring_bench.window(index),
                                          periods=1) for index in range(len(plan))]
    return frequencies, table


def measure_ring(folder, bits):
    """Return band codes, band table, proportional step and phase errors from the ring with its lane load.

    Every band is run at mid code, and the end codes at the middle band only. The other bands keep
    that band's fractional reach, because the DAC sets the ring's current and the band its capacitance:
    bands 0 and 7 of the first runs reached within 0.15 % of each other's fractions."""
    width = ring_dac_width()
    top, middle = 2 ** width - 1, 2 ** (width - 1)
    log(f"ring: warm start, then all bands at code {middle} with the proportional units, and band {PROP_BAND} "
        f"at codes 0 and {top}")
    start_state = ring_bench.warm_start(Path(folder))
    plan = [(band, 0, 0) for band in range(BANDS)] + [(PROP_BAND, UNITS, 0), (PROP_BAND, 0, UNITS)]
    frequencies, table = ring_segments(folder, "middle", middle, plan, start_state)
    low, high = (ring_segments(folder, f"code{code}", code, [(PROP_BAND, 0, 0)], start_state)[0][0]
                 for code in (0, top))

    # Give every band the middle band's fractional reach
    reach = (low / frequencies[PROP_BAND], high / frequencies[PROP_BAND])
    band_table = [[mid * reach[0], mid, mid * reach[1]] for mid in frequencies[:BANDS]]
    for band, row in enumerate(band_table):
        log(f"ring: band {band}: " + "  ".join(f"{value / 1e9:.4f}" for value in row) + " GHz")

    # Take the step from up against down, and the spacing at the proportional band
    up, down = frequencies[BANDS], frequencies[BANDS + 1]
    step = measure.proportional_step(up, down, UNITS)
    errors = measure.phase_errors(table["time"], [table[phase] for phase in ring_bench.PHASES],
                                  *ring_bench.window(PROP_BAND), frequencies[PROP_BAND])
    log(f"ring: {up / 1e9:.4f} GHz with every up unit on, {down / 1e9:.4f} GHz with every dn unit on, "
        f"proportional step {step * 100:+.4f} % a vote")
    if not step > 0:
        log("ring: the up units do not speed the ring up, so the proportional path's feedback is not negative")
    log("ring: phase errors "
        + " ".join(f"{error * 1e12:+.2f}" for error in errors) + " ps")

    # Scale the ring's own codes onto the package's width where they differ
    codes = [0, 2 ** (bits - 1), 2 ** bits - 1]
    note = ""
    if width != bits:
        note = (f"the ring has {width} DAC inputs and the logic's package {bits} bits, so the ring's codes "
                f"0, {middle} and {top} stand for 0, {codes[1]} and {codes[2]}")
        log(f"ring: {note}")
    return codes, band_table, step, errors, note


# parameters

def measure_blocks(corner, folder):
    """Measure every block at the corner and return the model's parameter set."""
    bits = measure.dac_bits()
    log(f"model: DAC_BITS = {bits} from the logic's package")
    with ThreadPoolExecutor(1) as pool:
        ring_job = pool.submit(measure_ring, folder / "ring", bits)

        # Channel alone, then the whole path to the sampler inputs
        channel_frequency, s21 = channel_bench.measure_ac(folder / "channel", "channel14")
        loss = channel.loss_db(channel_frequency, s21, 8e9)
        frequency, transfer, middle, common, noise = measure_front_end(folder / "front")
        start, pulse = measure.pulse_response(frequency, transfer, UI)
        boost = (loss - channel.loss_db(frequency, transfer, 8e9)
                 - channel.loss_db(channel_frequency, s21, 0) + channel.loss_db(frequency, transfer, 0))
        log(f"model: channel loss {loss:.2f} dB at 8 GHz, front end {boost:.2f} dB more gain at 8 GHz than at DC; "
            f"pulse peak {pulse.max() * 1e3:.1f} mV")

        # Split the front end at stage 1's output for its compression
        middle_start, middle_pulse = measure.pulse_response(frequency, middle, UI)
        kernel_start, kernel = measure.impulse_response(frequency, transfer / middle)
        first_curve, second_curve = measure_compression(folder / "front")
        error = measure.chain_error(start, pulse, middle_start, middle_pulse, kernel_start, kernel)
        log(f"model: stage 1's pulse through stage 2's impulse response matches the whole pulse within "
            f"{error * 100:.2f} % of its peak")
        if error > CHAIN_TOLERANCE:
            raise measure.MeasurementError(f"the front end split at stage 1 misses the whole pulse by {error:.1%}")

        # Samplers
        offset, trim_step, hysteresis = measure_trim(folder / "trim", common)
        log(f"sampler: offset {offset * 1e3:+.2f} mV, trim step {trim_step * 1e3:.3f} mV, hysteresis "
            f"{hysteresis * 1e3:.1f} mV")
        aperture, clock_to_q = measure_aperture(folder / "sampler")
        log(f"sampler: aperture {aperture * 1e12:.2f} ps, clock to output {clock_to_q * 1e12:.1f} ps")
        codes, table, step, errors, ring_note = ring_job.result()

    notes = {"noise": f"front-end noise from .noise at the sampler inputs, {NOISE_START:.0e} to {NOISE_STOP:.0e} Hz",
             "offsets": f"every sampler takes the offset of one nominal sampler; its turns on rising and falling "
                        f"inputs differ by {hysteresis * 1e3:.1f} mV, which the model does not carry",
             "ring": f"band ends measured at band {PROP_BAND} and scaled to the others; activity shift not "
                     "measured" + (f"; {ring_note}" if ring_note else ""),
             "latency": "proportional latency of 2.5 cycles from the plan, not measured",
             "front end": "linear responses from .ac, compression from a DC sweep at stage 1's and stage 2's outputs"}
    return LaneParameters(
        generated=f"measured by benches/model.py at {corner['name']}, wire_scale {corner['wire_scale']:g}, in {folder}",
        corner=corner["name"], wire_scale=corner["wire_scale"], dac_bits=bits, band_codes=codes, band_table=table,
        prop_step=step, prop_latency_cycles=LATENCY_CYCLES, phase_errors=errors, activity_shift=0.0, ui=UI,
        pulse_start=float(start), pulse_step=measure.PULSE_STEP, pulse_response=[float(value) for value in pulse],
        noise_rms=noise, aperture=aperture, offsets=[offset] * len(SAMPLER_LABELS), trim_step=trim_step,
        clock_to_output=clock_to_q, middle_pulse_start=float(middle_start),
        middle_pulse_response=[float(value) for value in middle_pulse], first_stage_curve=first_curve,
        second_stage_curve=second_curve, second_stage_start=float(kernel_start),
        second_stage_response=[float(value) for value in kernel], notes=notes)


# model runs

def model_figures(parameters):
    """Print the noiseless eye, and the tracked eye at 1e-12 at +300 and -300 ppm, and return the margin.

    Where no band reaches the data rate the lane cannot track, so the tracked eye has no width."""
    agreement = model_eye.untracked_eye(parameters, ppm=PPM)
    log(f"model: noiseless untracked eye at +{PPM:.0f} ppm, one PRBS7 period: {agreement.height * 1e3:.1f} mV, "
        f"{agreement.width_ui:.3f} UI")
    log(f"model: tracked eye assumes {model_eye.RANDOM_JITTER * 1e12:.1f} ps rms random jitter and "
        f"{parameters.noise_rms * 1e3:.2f} mV rms front-end noise as Gaussian tails, +-{model_eye.Q_1E12} sigma "
        f"at 1e-12, over {model_eye.TRACKED_BITS} tracked bits at each of +-{PPM:.0f} ppm")
    eyes = []
    for ppm in (PPM, -PPM):
        try:
            tracked = model_eye.tracked_eye(parameters, ppm)
        except model_eye.NoLockingCodes as failure:
            log(f"model: {ppm:+.0f} ppm: {failure}, so the lane cannot track and its eye has no width")
            tracked = model_eye.TrackedEye(width_ui=0.0, height=0.0, left_ui=0.0, right_ui=0.0, dither_pp=0.0,
                                           bits=0, codes={})
            eyes.append(tracked)
            continue
        log(f"model: {ppm:+.0f} ppm at band {tracked.codes['band']} DAC {tracked.codes['dac']}: "
            f"{tracked.width_ui:.3f} UI ({tracked.left_ui:.3f} left, {tracked.right_ui:.3f} right of the sampling "
            f"phase), {tracked.height * 1e3:.1f} mV, dither {tracked.dither_pp * 1e12:.2f} ps peak to peak")
        eyes.append(tracked)
    worst = model_eye.worst(eyes)
    print(f"untracked_eye_height_mv = {agreement.height * 1e3:.2f}")
    print(f"untracked_eye_width_ui = {agreement.width_ui:.4f}")
    print(f"eye_width_ui = {worst['width_ui']:.4f}")
    print(f"eye_height_mv = {worst['height'] * 1e3:.2f}")
    print(f"dither_pp_ps = {worst['dither_pp'] * 1e12:.2f}")
    print(f"aperture_ps = {parameters.aperture * 1e12:.2f}")
    print(f"prop_step_pct = {parameters.prop_step * 100:.4f}")
    margin = worst["width_ui"] - parameters.aperture / UI
    print(f"margin_ui = {margin:.4f}", flush=True)
    return margin


def pull_in_figures(parameters):
    """Print the pull-in from a quarter UI off with the ring 0.1 % against it, on 1010 and on PRBS7."""
    log(f"model: pull-in from {pullin.START_UI:.2f} UI late and early, the ring {pullin.RING_OFFSET:.1%} slow and "
        f"fast against it, at +{pullin.PPM:.0f} ppm on the locking codes")
    try:
        results = pullin.cases(parameters)
    except model_eye.NoLockingCodes as failure:
        log(f"model: {failure}, so no pull-in is run")
        results = [pullin.unlocked()]
    for result in results:
        state = "locked" if result.locked else "NOT LOCKED"
        log(f"model: pull-in on {result.pattern} from {result.start_ui:+.2f} UI, ring {result.ring_offset:+.1%}: "
            f"{state} after {result.pull_in_ui:.0f} UI ({result.pull_in_ns:.1f} ns), D0 at "
            f"{result.final_phase_ui:+.3f} UI against {result.reference_phase_ui:+.3f} UI, span "
            f"{result.hold_span_ui:.3f} UI, {result.errors} errors in {result.bits} bits")
    worst = pullin.slowest(results)
    print(f"pull_in_ui = {worst.pull_in_ui:.1f}")
    print(f"pull_in_ns = {worst.pull_in_ns:.2f}")
    print(f"pull_in_unlocked = {sum(not result.locked for result in results)}", flush=True)


def main():
    started = time.process_time()
    corner = spice.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")) / "model"
    log(f"model bench at {corner['name']}: {corner['process']} {corner['vdd']} V {corner['temp']} C, "
        f"wire_scale {corner['wire_scale']:g}; every block nominal, no mismatch")

    # Measure the blocks and keep the parameter set
    parameters = measure_blocks(corner, folder)
    parameters.save(folder / "parameters.json")
    log(f"model: parameters written to {folder / 'parameters.json'}")
    if os.environ.get("MODEL_BLOCKS_ONLY"):
        report_cpu(started)
        return 0

    model_figures(parameters)
    pull_in_figures(parameters)

    # Close the logic's loops around the model from every start band
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    name, slowest, missed = acquisition(folder / "parameters.json", folder / "logic")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"model: logic cases took {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s of CPU")
    if missed:
        log(f"model: {len(missed)} acquisition cases missed; a case that never locked counts at its time-out")
    log(f"model: slowest acquisition {slowest:.2f} us in {name}")
    print(f"acquisition_us = {slowest:.3f}")
    print(f"acquisition_missed = {len(missed)}")
    report_cpu(started)
    return 0


def acquisition(parameters_path, build):
    """Run the logic's acquisition cases, every start band at +300 and -300 ppm, and return the slowest
    case's name and time, and the names of the cases that missed."""
    if not (ROOT / "tb" / "run.py").exists():
        raise spice.SimulationError("tb/run.py, the logic's cocotb runner, is not there, so no acquisition is run")
    from tb import run as logic
    names = logic.ACQUISITION_CASES
    log(f"model: {len(names)} acquisition cases of the logic around the model, {names[0]} to {names[-1]}")
    results = logic.run(names, parameters_path, build=build)
    for result in results:
        log(f"model: {result['name']}: {'pass' if result['passed'] else 'MISS'}, {result['detail']}")
    return measure.worst_acquisition(results, names, measure.case_time_out)


def report_cpu(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    here = time.process_time() - started
    simulators = children.ru_utime + children.ru_stime
    log(f"model: CPU {here:.0f} s in Python, {simulators:.0f} s in ngspice and Icarus")
    print(f"cpu_s = {here + simulators:.0f}", flush=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, ring.RingError, beat.MeasurementError,
            ValueError) as failure:
        print(f"model bench failed: {failure}", flush=True)
        report_cpu(0.0)
        sys.exit(1)
