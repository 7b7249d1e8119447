#!/usr/bin/env python3
"""Bit-by-bit model bench."""
import dataclasses
import math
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
from model.lane import PHASE_OF, alexander_votes  # noqa: E402
from model.parameters import NOMINAL_UI, LaneParameters  # noqa: E402
from model.waveform import PulseTable, steady_waveform  # noqa: E402
from revolvingphase import beat, channel, ring, spice  # noqa: E402

sys.path.append(str(ROOT / "benches"))
import backend as backend_bench  # noqa: E402
import channel as channel_bench  # noqa: E402
import lane as lane_bench  # noqa: E402
import ring as ring_bench  # noqa: E402
import sampler as sampler_bench  # noqa: E402

UI = 62.5e-12
PPM = 300.0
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
TARGET = 4e9

# back end's run of vote patterns from cycle to cycle, and the ring's run at the operating point
VOTE_PLAN = (("none", 0), ("up", 5))
VOTE_STOP_CYCLE = 10
VOTE_SPAN_CYCLES = 4
RING_PLAN = ("none", "up", "up", "none", "none", "dn", "dn", "none")
RING_SETTLE = 0.3e-9
STEP_RECORD = 2.5e-9
SUPPLY_STEP = 0.01
PUSHING_FREQUENCIES = (0.0, 10e6, 100e6)
# decisions d0..d3 e0..e3 that hold the detector's outputs still: no vote, four up, four dn
PATTERNS = {"none": [1, 1, 1, 1, 1, 1, 1, 1], "up": [1, 0, 1, 0, 0, 1, 0, 1], "dn": [1, 0, 1, 0, 1, 0, 1, 0]}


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
    """Return band codes, band table and phase errors from the ring with its lane load.

    Every band is run at mid code, and the end codes at the middle band only. The other bands keep
    that band's fractional reach, because the DAC sets the ring's current and the band its capacitance:
    bands 0 and 7 of the first runs reached within 0.15 % of each other's fractions."""
    width = ring_dac_width()
    top, middle = 2 ** width - 1, 2 ** (width - 1)
    log(f"ring: warm start, then all bands at code {middle}, and band {PROP_BAND} at codes 0 and {top}")
    start_state = ring_bench.warm_start(Path(folder))
    plan = [(band, 0, 0) for band in range(BANDS)]
    frequencies, table = ring_segments(folder, "middle", middle, plan, start_state)
    low, high = (ring_segments(folder, f"code{code}", code, [(PROP_BAND, 0, 0)], start_state)[0][0]
                 for code in (0, top))

    # Give every band the middle band's fractional reach
    reach = (low / frequencies[PROP_BAND], high / frequencies[PROP_BAND])
    band_table = [[mid * reach[0], mid, mid * reach[1]] for mid in frequencies[:BANDS]]
    for band, row in enumerate(band_table):
        log(f"ring: band {band}: " + "  ".join(f"{value / 1e9:.4f}" for value in row) + " GHz")

    # Take the spacing at the middle band
    errors = measure.phase_errors(table["time"], [table[phase] for phase in ring_bench.PHASES],
                                  *ring_bench.window(PROP_BAND), frequencies[PROP_BAND])
    log("ring: phase errors "
        + " ".join(f"{error * 1e12:+.2f}" for error in errors) + " ps")

    # Scale the ring's own codes onto the package's width where they differ
    codes = [0, 2 ** (bits - 1), 2 ** bits - 1]
    note = ""
    if width != bits:
        note = (f"the ring has {width} DAC inputs and the logic's package {bits} bits, so the ring's codes "
                f"0, {middle} and {top} stand for 0, {codes[1]} and {codes[2]}")
        log(f"ring: {note}")
    ring_table = {band: {0: row[0], middle: row[1], top: row[2]} for band, row in enumerate(band_table)}
    return codes, band_table, errors, note, ring_table


def measure_walk(folder, table):
    """Return the ring's own random walk near 4 GHz from the ring's noise bench."""
    try:
        import ring_noise
    except ImportError as failure:
        raise spice.SimulationError(f"the ring's noise bench cannot be imported ({failure}), so the ring's walk "
                                    "is not measured") from None
    log("ring noise: the ring's own walk from seeded noise sized by .noise")
    walk = ring_noise.measure_ring_walk(folder, log, table=table)
    if not (isinstance(walk.get("walk_ps"), float) and math.isfinite(walk["walk_ps"]) and walk["walk_ps"] >= 0):
        raise measure.MeasurementError(f"the ring's noise bench gave no walk: {walk.get('walk_ps')!r}")
    log(f"ring noise: {walk['walk_ps']:.4f} ps per root cycle within {walk['walk_error_pct']:.1f} % at band "
        f"{walk['band']} code {walk['code']}, {walk['cpu_s']:.0f} s of CPU")
    return walk


# operating point: units apart, latency and pushing

def pattern_streams(pattern):
    """Return a pattern's decisions in the back end's stream order d0 e0 d1 e1 ..."""
    decided = PATTERNS[pattern]
    return [decided[PHASE_OF.index(phase)] for phase in range(8)]


def vote_cycles():
    """Return each back-end cycle's decisions in stream order."""
    rows = []
    for cycle in range(VOTE_STOP_CYCLE + 1):
        pattern = [name for name, first in VOTE_PLAN if first <= cycle][-1]
        rows.append(pattern_streams(pattern))
    return np.array(rows, dtype=int)


def sampled_sources(rows, clock_to_output):
    """Return the eight sampler outputs as CML pairs into converters, switching clock_to_output after their phases."""
    converter = backend_bench.CONVERTER_GUESS
    lines = []
    for stream, name in enumerate(backend_bench.STREAMS):
        changes_p, changes_n = [], []
        for cycle in range(1, rows.shape[0]):
            new = int(rows[cycle, stream])
            target = backend_bench.phase_crossing(backend_bench.FCK, cycle, stream) + clock_to_output
            centre = target - converter["rise" if new else "fall"]
            changes_p.append((centre, new))
            changes_n.append((centre, 1 - new))
        first = int(rows[0, stream])
        swing = backend_bench.DATA_SWING
        lines += [f"Vdata_{name}_p source_{name}_p 0 {backend_bench.cml_pwl(changes_p, first, 'vdd', swing)}",
                  f"Vdata_{name}_n source_{name}_n 0 {backend_bench.cml_pwl(changes_n, 1 - first, 'vdd', swing)}",
                  f"Rdata_{name}_p source_{name}_p cml_{name}_p {backend_bench.DATA_SOURCE}",
                  f"Rdata_{name}_n source_{name}_n cml_{name}_n {backend_bench.DATA_SOURCE}",
                  f"Xconvert_{name} cml_{name}_p cml_{name}_n {name} vdd 0 cml2cmos",
                  f"Cw_{name} {name} 0 {spice.wire_load('sampler.sp', 'q')}"]
    return "\n".join(lines)


def sample_time(cycle):
    """Return when D0 samples in a back-end cycle."""
    return backend_bench.phase_crossing(backend_bench.FCK, cycle, 0)


def votes_deck(clock_to_output):
    """Return the deck of converters, aligner and phase detector on held sampler outputs, its units loaded
    by the ring replica's switches."""
    stop = sample_time(VOTE_STOP_CYCLE)
    outputs = backend_bench.PD_OUTPUTS
    loads = "\n".join(f"Nswitch_{name} switch_{name} {name} 0 0 nmos_lvt nfin=1 l=21n\n"
                      f"Rswitch_{name} vdd switch_{name} {{1.65Meg*res_scale}}" for name in outputs)
    wires = "\n".join(f"Cw_{name} {name} 0 {spice.wire_load('rx_lane.sp', name)}"
                      for name in backend_bench.ALIGNED + outputs)
    text = f"""* converters, aligner and phase detector from held sampler outputs to the ring's units
{spice.corner_includes()}
{spice.level("cmos_clock.sp")}
{spice.level("aligner.sp")}
.param frequency={backend_bench.FCK:.6e}

* supply, ramped from zero as in the back end's bench
Vdd vdd 0 PWL(0 0 {backend_bench.SUPPLY_RAMP:.3e} {{vdd}})

* ring phases 2 and 6 into the two clock converters
{backend_bench.clock_sources()}
Xclock2 ph2 ph6 c2 vdd 0 cmos_clock
Xclock6 ph6 ph2 c6 vdd 0 cmos_clock
Cw_c2 c2 0 {spice.wire_load("rx_lane.sp", "c2")}
Cw_c6 c6 0 {spice.wire_load("rx_lane.sp", "c6")}

* sampler outputs through their converters
{sampled_sources(vote_cycles(), clock_to_output)}

* aligner and phase detector as in the lane, each unit's switch gate on its output
Xalign d0 e0 d1 e1 d2 e2 d3 e3 c2 c6 ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 vdd 0 aligner
Xpd ad0 ae0 ad1 ae1 ad2 ae2 ad3 ae3 c2 vdd up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd 0 alexander_pd
{wires}
{loads}

{backend_bench.OPTIONS}
.tran {backend_bench.STEP} {stop:.6e} 0 {backend_bench.MAX_STEP}
.control
run
wrdata votes.txt {" ".join(f"v({name})" for name in outputs)} v(c2)
.endc
.end
"""
    return text, stop


def ring_operating_deck(band, code):
    """Return the ring bench's deck at band and code through no units, four up and four dn units, then every
    supply of the ring, its bias and its buffers stepped by SUPPLY_STEP."""
    step = ring_bench.window(len(RING_PLAN) - 1)[1]
    stop = step + STEP_RECORD
    run = (f"tran {ring_bench.STEP} {stop:.6e} 0 {ring_bench.MAX_STEP}\n"
           "wrdata operating.txt v(ph0) v(ph4) v(up0)")
    plan = [(band, ring_bench.UNITS * (name == "up"), ring_bench.UNITS * (name == "dn")) for name in RING_PLAN]
    text, _ = ring_bench.deck(code, ring_bench.START_STATE, plan, stop, run=run)
    stepped = f"PWL(0 {{vdd}} {step:.6e} {{vdd}} {step + ring_bench.EDGE:.6e} {{vdd+{SUPPLY_STEP}}})"
    lines = text.splitlines()
    supplies = {"Vdd vdd 0 {vdd}", "Vdd_ring vdd_ring 0 {vdd}", "Vdd_clock vdd_clock 0 {vdd}"}
    found = [index for index, line in enumerate(lines) if line.strip() in supplies]
    if len(found) != len(supplies):
        raise spice.SimulationError("the ring bench's deck no longer holds its three supplies")
    for index in found:
        lines[index] = lines[index].replace("{vdd}", stepped)
    return "\n".join(lines) + "\n", stop, step


def raised_supply(folder, band, code):
    """Return the ring's frequency at band and code with every supply SUPPLY_STEP above the corner's."""
    supply = spice.corner()["vdd"] + SUPPLY_STEP
    text, stop = ring_bench.deck(code, ring_bench.START_STATE, [(band, 0, 0)], supply=supply,
                                 run=f"tran {ring_bench.STEP} {ring_bench.window(0)[1] + ring_bench.TAIL:.6e} 0 "
                                     f"{ring_bench.MAX_STEP}\nwrdata raised.txt v(ph0) v(ph4)")
    spice.run(text, folder, "raised")
    table = spice.read_table(Path(folder) / "raised.txt", ["ph0", "ph4"], stop)
    return ring.segment_frequency(table["time"], table["ph0"], table["ph4"], *ring_bench.window(0), periods=1)


def unit_sums(step_up, step_down):
    """Return the model's weighted units (up step x U - down step x D) of every back-end cycle."""
    rows = vote_cycles()
    sums, previous = [], (1, 1)
    for row in rows:
        decided = [row[phase] for phase in PHASE_OF]
        up, down = alexander_votes(decided, *previous)
        previous = (decided[3], decided[7])
        sums.append(step_up * up - step_down * down)
    return sums


def held(index):
    """Return the measured window of the last segment of the hold that RING_PLAN[index] belongs to."""
    while index + 1 < len(RING_PLAN) and RING_PLAN[index + 1] == RING_PLAN[index]:
        index += 1
    return ring_bench.window(index)


def ring_changes():
    """Return (before, after, index of the first segment after) of every change of RING_PLAN."""
    return [(RING_PLAN[index - 1], RING_PLAN[index], index) for index in range(1, len(RING_PLAN))
            if RING_PLAN[index] != RING_PLAN[index - 1]]


def measure_ring_point(folder, band, code):
    """Return the ring's frequency without units, its up and down steps a unit, the delay from the units'
    gates to the ring's equivalent step at each change, and its pushing."""
    text, stop, supply = ring_operating_deck(band, code)
    log(f"operating point: ring at band {band} code {code}, " + ", ".join(RING_PLAN) +
        f", then vdd {SUPPLY_STEP * 1e3:+.0f} mV; and a run at vdd {SUPPLY_STEP * 1e3:+.0f} mV")
    spice.run(text, folder, "operating")
    raised = raised_supply(folder, band, code)
    table = spice.read_table(Path(folder) / "operating.txt", ["ph0", "ph4", "up0"], stop)
    crossings = ring.crossings(table["time"], table["ph0"] - table["ph4"])

    # Take each hold against the rests on either side of it
    frequencies = [ring.segment_frequency(table["time"], table["ph0"], table["ph4"], *held(index), periods=1)
                   for index in range(len(RING_PLAN))]
    steps, quiet = {}, []
    for name in ("up", "dn"):
        first = RING_PLAN.index(name)
        last = max(index for index, item in enumerate(RING_PLAN) if item == name)
        if RING_PLAN[first - 1] != "none" or last + 1 >= len(RING_PLAN) or RING_PLAN[last + 1] != "none":
            raise measure.MeasurementError(f"the ring's plan holds no rest on either side of {name}")
        rest = (frequencies[first - 1] + frequencies[last + 1]) / 2
        quiet.append(rest)
        steps[name] = (frequencies[first] / rest - 1) / ring_bench.UNITS
        log(f"operating point: {rest / 1e9:.5f} GHz at rest around {name}, {frequencies[first] / 1e9:.5f} GHz with "
            f"four {name} units, {steps[name] * 100:+.4f} % a unit")
    quiet = float(np.mean(quiet))
    step_up, step_down = steps["up"], -steps["dn"]

    # Place the ring's step after the changes that the back end's run holds
    delays = {}
    measured = {(before[0], after[0]) for before, after in zip(VOTE_PLAN[:-1], VOTE_PLAN[1:])}
    for before, after, index in ring_changes():
        if (before, after) not in measured:
            continue
        switch = ring_bench.window(index - 1)[1]
        gate = switch + ring_bench.EDGE / 2
        moment, _, _ = measure.step_time(crossings, ring_bench.window(index - 1),
                                         (switch + RING_SETTLE, held(index)[1]))
        delays[(before, after)] = moment - gate
        log(f"operating point: {before} to {after}: the ring steps {delays[(before, after)] * 1e12:.1f} ps after the "
            "gates switch")

    # Read the ring's response to the supply step against the raised supply's run
    settled = (raised / quiet - 1) / SUPPLY_STEP
    before = frequencies[-1]
    after = crossings[crossings > supply]
    middles = (after[1:] + after[:-1]) / 2
    fractions = 1 / np.diff(after) / before - 1
    pushing = measure.pushing_response(middles, fractions, supply, SUPPLY_STEP, PUSHING_FREQUENCIES, settled)
    log(f"operating point: {raised / 1e9:.5f} GHz at vdd {SUPPLY_STEP * 1e3:+.0f} mV; the step moves the ring "
        f"{fractions[0] * 100:+.4f} % in its first period and {fractions[-1] * 100:+.4f} % "
        f"{(middles[-1] - supply) * 1e9:.1f} ns after it")
    log("operating point: pushing " + ", ".join(f"{value * 100 / 1e3:+.4f} %/mV at {frequency / 1e6:g} MHz"
                                                for frequency, value in zip(PUSHING_FREQUENCIES, pushing)))
    return {"frequency": float(quiet), "step_up": float(step_up), "step_down": float(step_down), "delays": delays,
            "pushing": [[frequency, value] for frequency, value in zip(PUSHING_FREQUENCIES, pushing)]}


def measure_votes(folder, clock_to_output, step_up, step_down):
    """Return the equivalent time of each change of the units' gates after D0's edge, from the back end."""
    text, stop = votes_deck(clock_to_output)
    log(f"operating point: converters, aligner and phase detector, sampler outputs {clock_to_output * 1e12:.1f} ps "
        f"after their phases, " + ", ".join(f"{name} from cycle {first}" for name, first in VOTE_PLAN))
    spice.run(text, folder, "votes")
    outputs = backend_bench.PD_OUTPUTS
    table = spice.read_table(Path(folder) / "votes.txt", outputs + ["c2"], stop)
    vdd = spice.corner()["vdd"]
    weighted = sum(step_up * table[name] / vdd for name in outputs[:4]) \
        - sum(step_down * table[name] / vdd for name in outputs[4:])
    sums = unit_sums(step_up, step_down)
    found = []
    for (before, _), (after, first) in zip(VOTE_PLAN[:-1], VOTE_PLAN[1:]):
        sample = sample_time(first)
        window = (sample, sample + VOTE_SPAN_CYCLES / backend_bench.FCK)
        ends = np.interp(window, table["time"], weighted)
        expected = (sums[first - 1], sums[first + VOTE_SPAN_CYCLES - 1])
        if not np.allclose(ends, expected, atol=0.1 * abs(expected[1] - expected[0])):
            raise measure.MeasurementError(f"{before} to {after}: the detector's units read {ends} against the "
                                           f"model's {expected}")
        moment = measure.step_centroid(table["time"], weighted, *window)
        deficit = measure.vote_deficit(sums[first - 1:first + VOTE_SPAN_CYCLES])
        found.append((before, after, moment - sample, deficit))
        log(f"operating point: {before} to {after} at cycle {first}: the units' gates step {(moment - sample) * 1e12:.1f} "
            f"ps after D0's edge; the model's votes lag a clean step by {deficit:.2f} cycles")
    return found


def measure_operating_point(folder, band, code, clock_to_output):
    """Return the up and down steps, the proportional latency and the supply pushing at band and code."""
    point = measure_ring_point(folder, band, code)
    wrong_way = not (point["step_up"] > 0 and point["step_down"] > 0)
    if wrong_way:
        log("operating point: a unit moves the ring the wrong way, so the proportional path's feedback is not "
            "negative")
    gates = measure_votes(folder, clock_to_output, point["step_up"], point["step_down"])
    period = 1 / backend_bench.FCK
    latencies = []
    for before, after, gate, deficit in gates:
        delay = point["delays"].get((before, after))
        if delay is None:
            continue

        # Drop the ring's part where its step runs against the units, since its fitted time means nothing there
        if wrong_way:
            log(f"operating point: {before} to {after}: the ring's own delay ({delay * 1e12:.1f} ps) is not read, "
                f"because its step runs against the units; the latency is the back end's part alone")
            delay = 0.0
        latencies.append(measure.latency_cycles(gate + delay, 0.0, period, deficit))
        log(f"operating point: {before} to {after}: latency {latencies[-1]:.2f} cycles")
    if len(latencies) != len(gates):
        raise measure.MeasurementError("the back end's run and the ring's run hold different changes of units")
    latency = float(np.mean(latencies))
    return {**point, "latency_cycles": latency, "latency_ps": latency * period * 1e12}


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
        codes, table, errors, ring_note, ring_table = ring_job.result()

        # Units, latency and pushing at the code nearest 4 GHz, beside the ring's walk
        band, code, predicted = ring.choose_code(ring_table, TARGET)
        log(f"model: operating point band {band} code {code}, {predicted / 1e9:.4f} GHz from the band table")
        point_job = pool.submit(measure_operating_point, folder / "operating", band, code, clock_to_q)
        walk = measure_walk(folder / "noise", ring_table)
        point = point_job.result()

    step = (point["step_up"] + point["step_down"]) / 2
    notes = {"noise": f"front-end noise from .noise at the sampler inputs, {NOISE_START:.0e} to {NOISE_STOP:.0e} Hz",
             "offsets": "every sampler takes the offset and hysteresis of one nominal sampler",
             "ring": f"band ends measured at band {PROP_BAND} and scaled to the others; activity shift not "
                     "measured" + (f"; {ring_note}" if ring_note else ""),
             "latency": f"proportional latency from held sampler outputs through the converters, aligner and phase "
                        f"detector to the ring's step at band {band} code {code}, plus the sampler's clock to output",
             "proportional": f"up and dn units apart at band {band} code {code}, "
                             f"{point['frequency'] / 1e9:.4f} GHz",
             "walk": f"ring walk {walk['walk_ps']:.4f} ps per root cycle within {walk['walk_error_pct']:.1f} %, band "
                     f"{walk['band']} code {walk['code']}",
             "pushing": f"from a {SUPPLY_STEP * 1e3:.0f} mV step on every ring supply at band {band} code {code}",
             "front end": "linear responses from .ac, compression from a DC sweep at stage 1's and stage 2's outputs"}
    return LaneParameters(
        generated=f"measured by benches/model.py at {corner['name']}, wire_scale {corner['wire_scale']:g}, in {folder}",
        corner=corner["name"], wire_scale=corner["wire_scale"], dac_bits=bits, band_codes=codes, band_table=table,
        prop_step=step, prop_latency_cycles=point["latency_cycles"], phase_errors=errors, activity_shift=0.0, ui=UI,
        pulse_start=float(start), pulse_step=measure.PULSE_STEP, pulse_response=[float(value) for value in pulse],
        noise_rms=noise, aperture=aperture, offsets=[offset] * len(SAMPLER_LABELS), trim_step=trim_step,
        clock_to_output=clock_to_q, middle_pulse_start=float(middle_start),
        middle_pulse_response=[float(value) for value in middle_pulse], first_stage_curve=first_curve,
        second_stage_curve=second_curve, second_stage_start=float(kernel_start),
        prop_step_up=point["step_up"], prop_step_down=point["step_down"], hysteresis=hysteresis,
        ring_walk=walk["walk_ps"] * 1e-12, supply_pushing=point["pushing"],
        second_stage_response=[float(value) for value in kernel], notes=notes)


# model runs

def tracked_eyes(parameters):
    """Return the tracked eyes at +300 and -300 ppm; where no band reaches the data rate, an eye with no width."""
    eyes = []
    for ppm in (PPM, -PPM):
        try:
            tracked = model_eye.tracked_eye(parameters, ppm)
        except model_eye.NoLockingCodes as failure:
            log(f"model: {ppm:+.0f} ppm: {failure}, so the lane cannot track and its eye has no width")
            eyes.append(model_eye.TrackedEye(width_ui=0.0, height=0.0, left_ui=0.0, right_ui=0.0, dither_pp=0.0,
                                             bits=0, codes={}))
            continue
        log(f"model: {ppm:+.0f} ppm at band {tracked.codes['band']} DAC {tracked.codes['dac']}: "
            f"{tracked.width_ui:.3f} UI ({tracked.left_ui:.3f} left, {tracked.right_ui:.3f} right of the sampling "
            f"phase), {tracked.height * 1e3:.1f} mV, dither {tracked.dither_pp * 1e12:.2f} ps peak to peak, "
            f"{tracked.phase_rms * 1e12:.2f} ps rms")
        eyes.append(tracked)
    return eyes


def crossing_slope(parameters):
    """Return the median slope (V/s) of the noiseless PRBS7 waveform where it crosses zero."""
    table = PulseTable(*parameters.pulse(), NOMINAL_UI)
    both = steady_waveform(parameters, table, "prbs7")
    value, slope = both[..., 0].ravel(), both[..., 1].ravel()
    turning = np.nonzero(np.sign(value[:-1]) != np.sign(value[1:]))[0]
    if turning.size == 0:
        raise measure.MeasurementError("the PRBS7 waveform never crosses zero")
    return float(np.median(np.abs(slope[turning])))


def model_figures(parameters):
    """Print the noiseless eye, the tracked eyes at 1e-12 with and without the ring's walk, the timing
    budget's parts and the margin, and return the margin with the walk."""
    agreement = model_eye.untracked_eye(parameters, ppm=PPM)
    log(f"model: noiseless untracked eye at +{PPM:.0f} ppm, one PRBS7 period: {agreement.height * 1e3:.1f} mV, "
        f"{agreement.width_ui:.3f} UI")
    hysteresis = parameters.sampler_hysteresis()
    log(f"model: tracked eye assumes {model_eye.RANDOM_JITTER * 1e12:.1f} ps rms random jitter and "
        f"{parameters.noise_rms * 1e3:.2f} mV rms front-end noise as Gaussian tails, +-{model_eye.Q_1E12} sigma "
        f"at 1e-12, over {model_eye.TRACKED_BITS} tracked bits at each of +-{PPM:.0f} ppm, with "
        f"{max(hysteresis) * 1e3:.1f} mV of hysteresis, units of {parameters.step_up * 100:+.4f} and "
        f"{-parameters.step_down * 100:+.4f} % at {parameters.prop_latency_cycles:.2f} cycles")
    log(f"model: tracked eyes with the ring's walk of {parameters.ring_walk * 1e12:.4f} ps per root cycle")
    eyes_with = tracked_eyes(parameters)
    walking = model_eye.worst(eyes_with)
    log("model: tracked eyes without the walk")
    quiet_eyes = tracked_eyes(dataclasses.replace(parameters, ring_walk=0.0))
    quiet = model_eye.worst(quiet_eyes)
    rms_walk = max(item.phase_rms for item in eyes_with)
    rms_quiet = max(item.phase_rms for item in quiet_eyes)
    tracked_walk = math.sqrt(max(rms_walk ** 2 - rms_quiet ** 2, 0.0))
    noise_time = 2 * model_eye.Q_1E12 * parameters.noise_rms / crossing_slope(parameters)
    margin = walking["width_ui"] - parameters.aperture / UI
    margin_quiet = quiet["width_ui"] - parameters.aperture / UI
    print(f"untracked_eye_height_mv = {agreement.height * 1e3:.2f}")
    print(f"untracked_eye_width_ui = {agreement.width_ui:.4f}")
    print(f"eye_width_ui = {walking['width_ui']:.4f}")
    print(f"eye_height_mv = {walking['height'] * 1e3:.2f}")
    print(f"eye_width_no_walk_ui = {quiet['width_ui']:.4f}")
    print(f"random_jitter_ps = {2 * model_eye.Q_1E12 * model_eye.RANDOM_JITTER * 1e12:.2f}")
    print(f"tracked_walk_ps = {tracked_walk * 1e12:.3f}")
    print(f"dither_pp_ps = {quiet['dither_pp'] * 1e12:.2f}")
    print(f"dither_walk_pp_ps = {walking['dither_pp'] * 1e12:.2f}")
    print(f"phase_spacing_ps = {max(abs(error) for error in parameters.phase_errors) * 1e12:.2f}")
    print(f"noise_time_ps = {noise_time * 1e12:.2f}")
    print(f"aperture_ps = {parameters.aperture * 1e12:.2f}")
    print(f"hysteresis_mv = {max(hysteresis) * 1e3:.2f}")
    print(f"prop_step_pct = {parameters.prop_step * 100:.4f}")
    print(f"prop_step_up_pct = {parameters.step_up * 100:.4f}")
    print(f"prop_step_down_pct = {-parameters.step_down * 100:.4f}")
    print(f"latency_cycles = {parameters.prop_latency_cycles:.3f}")
    print(f"latency_ps = {parameters.prop_latency_cycles / backend_bench.FCK * 1e12:.1f}")
    print(f"ring_walk_ps = {parameters.ring_walk * 1e12:.4f}")
    for frequency in PUSHING_FREQUENCIES:
        label = "dc" if frequency == 0 else f"{frequency / 1e6:g}mhz"
        print(f"pushing_{label}_pct_per_mv = {parameters.pushing(frequency) * 100 / 1e3:+.5f}")
    print(f"margin_no_walk_ui = {margin_quiet:.4f}")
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
            f"{state} after {result.pull_in_ui:.0f} UI ({result.pull_in_ns:.1f} ns), D0 held at "
            f"{result.final_phase_ui:+.3f} UI against {result.reference_phase_ui:+.3f} +- {result.band_ui:.3f} UI "
            f"(wander {result.wander_ui:.3f} UI), {result.crossings} half-UI crossings, {result.errors} errors in "
            f"{result.bits} bits")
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
