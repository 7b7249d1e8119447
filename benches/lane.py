#!/usr/bin/env python3
"""Whole transistor lane"""
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from revolvingphase import bits, energy, eye, ring, spice, transmitter  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import ring as ring_bench  # noqa: E402

PPM = 300.0
TARGET_HZ = 4e9 * (1 + PPM * 1e-6)
TOLERANCE = 0.002
CODE_TRIES = 3
FLUSH_BITS = 32
PEAK_CODE = (0, 1)
PRECHECK_STOP = 4e-9
PRECHECK_FROM = 2.8e-9
DIVIDER_RESET = 1e-9
STEP = "1p"
MAX_STEP = "2.5p"
LEVELS = ["front_end.sp", "sampler.sp", "ring.sp", "clock_path.sp", "aligner.sp", "divider.sp", "demux.sp",
          "rx_lane.sp"]
SAMPLERS = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]
COLUMNS = (["outp", "outn", "supply", "clk1g"] + [f"data{index}" for index in range(16)]
           + [f"edge{index}" for index in range(16)])


def log(message):
    print(message, flush=True)


def code_levels(codes, prop_en):
    """Return the level of every static code input, 1 for vdd and 0 for ground."""
    levels = {"peak0": PEAK_CODE[0], "peak1": PEAK_CODE[1], "prop_en": prop_en}
    for bit in range(3):
        levels[f"band{bit}"] = (codes["band"] >> bit) & 1
    for bit in range(ring_bench.BITS):
        levels[f"dac{bit}"] = (codes["dac"] >> bit) & 1
    for name in SAMPLERS:
        trim = codes["trim"][name] & 0x7F
        for bit in range(7):
            levels[f"trim_{name}_{bit}"] = (trim >> bit) & 1
    return levels


def lane_instance(levels):
    """Return the lane instance with its code inputs tied straight to vdd or ground."""
    ports = (["rxp", "rxn", "iref", "peak0", "peak1", "band0", "band1", "band2"]
             + [f"dac{bit}" for bit in range(ring_bench.BITS)]
             + [f"trim_{name}_{bit}" for name in SAMPLERS for bit in range(7)]
             + ["prop_en", "div_rst"] + [f"data{index}" for index in range(16)]
             + [f"edge{index}" for index in range(16)] + ["clk1g", "supply", "0"])
    ports = [("supply" if levels[port] else "0") if port in levels else port for port in ports]
    words = ["Xlane"] + ports + ["rx_lane"]
    return "\n+ ".join(" ".join(words[index:index + 12]) for index in range(0, len(words), 12))


def deck(corner, codes, tx, stop, prop_en, saves):
    """Return the lane deck: transmitter, channel, lane, codes and the outputs to write."""
    includes = "\n".join([spice.corner_includes()] + [spice.level(name) for name in LEVELS]
                         + [spice.level("channel14.sp")])
    loads = "\n".join(f"Cload_{name} {name} 0 1f" for name in COLUMNS[3:])
    return f"""revolvingphase lane at {corner['name']}
{includes}

* supply, reference and transmitter
* The supply node is not named vdd: on an instance of more than 100 ports ngspice's numparam turns a
* node named like the corner's .param vdd into the expression {{vdd}}, a new floating node.
Vvdd supply 0 {{vdd}}
Iref 0 iref 50u
Vtxp txp_open 0 {tx.positive}
Vtxn txn_open 0 {tx.negative}
Rtxp txp_open txp 50
Rtxn txn_open txn 50
Xchannel txp txn rxp rxn channel14

* lane, with its codes tied to the rails
{lane_instance(code_levels(codes, prop_en))}
Vdiv_rst div_rst 0 pwl(0 {{vdd}} {DIVIDER_RESET:.3e} {{vdd}} {DIVIDER_RESET + 20e-12:.3e} 0)

* logic inputs
{loads}

{ring_bench.START_STATE.replace("v(ph", "v(xlane.ph")}

* A 10 Gohm shunt on every node keeps the TSPC flops' dynamic nodes defined at the operating point,
* where the clocks stand still; it is far above any leakage path of the devices.
.options method=gear klu rshunt=1e10
.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
wrdata lane.data {saves}
.endc
.end
"""


def precheck(corner, codes, folder):
    """Run the lane with its proportional path off and return the ring frequency at the codes."""
    tx = transmitter.transmit(0.7 * corner["vdd"], ppm=PPM, flush_bits=0)
    text = deck(corner, codes, tx, PRECHECK_STOP, prop_en=0, saves="v(xlane.ph0) v(xlane.ph4)")
    spice.run(text, folder, "precheck")
    table = spice.read_table(Path(folder) / "lane.data", ["ph0", "ph4"], stop=PRECHECK_STOP)
    return ring.segment_frequency(table["time"], table["ph0"], table["ph4"], PRECHECK_FROM, PRECHECK_STOP)


def ring_frequencies(plan, code, start_state, folder, name):
    """Return the frequency of each (band, up, dn) segment of plan on the ring with the lane's load."""
    text, stop = ring_bench.deck(code, start_state, plan)
    spice.run(text, folder, name)
    table = spice.read_table(Path(folder) / f"code{code}.txt", ring_bench.PHASES + ["supply"], stop)
    return [ring.segment_frequency(table["time"], table["ph0"], table["ph4"], *ring_bench.window(index), periods=1)
            for index in range(len(plan))]


def choose_codes(corner, folder):
    """Pick band and DAC on the ring with the lane's load, then correct the DAC on the lane itself."""
    folder = Path(folder)
    start_state = ring_bench.warm_start(folder / "ring")

    # Pick the band whose mid code lies nearest the target
    middle, top = ring_bench.MIDDLE, ring_bench.TOP
    mids = ring_frequencies([(band, 0, 0) for band in range(8)], middle, start_state, folder / "ring", "bands")
    band = int(np.argmin([abs(frequency - TARGET_HZ) for frequency in mids]))
    log(f"lane: bands at DAC {middle}: " + " ".join(f"{frequency / 1e9:.4f}" for frequency in mids) + " GHz")

    # Interpolate the DAC code between the band's ends
    table = {band: {middle: mids[band]}}
    for code in (0, top):
        table[band][code] = ring_frequencies([(band, 0, 0)], code, start_state, folder / "ring", f"end{code}")[0]
    band, dac, predicted = ring.choose_code(table, TARGET_HZ)
    slope = (table[band][top] - table[band][0]) / top
    codes = {"band": band, "dac": dac, "trim": {name: 0 for name in SAMPLERS}}
    log(f"lane: ring table gives band {band} dac {dac}, {predicted / 1e9:.5f} GHz for {TARGET_HZ / 1e9:.5f} GHz")

    # Stop here when the band cannot reach the target, before any lane run
    if abs(predicted / TARGET_HZ - 1) > TOLERANCE:
        raise spice.SimulationError(f"band {band} reaches only {predicted / 1e9:.4f} GHz at DAC {dac} with the "
                                    f"lane's load, so the ring cannot run at {TARGET_HZ / 1e9:.4f} GHz here")

    # Correct the DAC on the lane's own ring, a fixed number of tries
    for attempt in range(1, CODE_TRIES + 1):
        frequency = precheck(corner, codes, folder / f"precheck{attempt}")
        error = frequency / TARGET_HZ - 1
        log(f"lane: pre-check {attempt}: band {codes['band']} dac {codes['dac']} "
            f"{frequency / 1e9:.5f} GHz, {error * 100:+.3f} %")
        if abs(error) <= TOLERANCE:
            return codes, frequency
        codes["dac"] = int(np.clip(codes["dac"] + round((TARGET_HZ - frequency) / slope), 0, top))
    raise spice.SimulationError(f"ring at the chosen codes is {error * 100:+.3f} % from target after "
                                f"{CODE_TRIES} tries, outside {TOLERANCE * 100:.1f} %")


def main():
    started = time.process_time()
    corner = spice.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/lane")) / "lane"
    log(f"lane: corner {corner['name']}, {corner['process']} {corner['vdd']} V {corner['temp']} C, "
        f"wire_scale {corner['wire_scale']}")
    log("lane: every block of the data path is transistors (rx_lane.sp); no mismatch in this run")

    # Choose codes on the lane's own ring
    codes, frequency = choose_codes(corner, folder)
    log(f"lane: pre-check passed, ring {frequency / 1e9:.6f} GHz within {TOLERANCE * 100:.1f} % of "
        f"{TARGET_HZ / 1e9:.6f} GHz")

    # Run preamble, PRBS period and flush
    tx = transmitter.transmit(0.7 * corner["vdd"], ppm=PPM, flush_bits=FLUSH_BITS)
    stop = tx.stop + 1e-9
    saves = " ".join(["v(xlane.sp)", "v(xlane.sn)", "i(vvdd)", "v(clk1g)"]
                     + [f"v(data{index})" for index in range(16)] + [f"v(edge{index})" for index in range(16)])
    log(f"lane: transient to {stop * 1e9:.2f} ns, {len(tx.sent)} bits sent, "
        f"{tx.prbs_first} UI of preamble, one PRBS7 period")
    spice.run(deck(corner, codes, tx, stop, prop_en=1, saves=saves), folder / "long", "lane")
    table = spice.read_table(folder / "long" / "lane.data", COLUMNS, stop=stop)

    # Compare the bits
    alignment = bits.compare(table, corner["vdd"], tx.bits, tx.prbs_first)
    log(f"lane: aligned at offset {alignment.offset}, {alignment.bits} PRBS bits compared")

    # Measure eye and energy over the PRBS period
    prbs_bits = tx.bits[tx.prbs_first:tx.prbs_first + tx.prbs_count]
    prbs_starts = tx.starts[tx.prbs_first:tx.prbs_first + tx.prbs_count]
    opening = eye.measure(table["time"], table["outp"] - table["outn"], prbs_bits, prbs_starts, tx.ui)
    first, last = tx.prbs_window()
    energy_pj = energy.energy_per_bit(table["time"], -table["supply"], corner["vdd"],
                                      first + opening.delay, last + opening.delay)

    # Report
    log(f"lane: codes band {codes['band']} dac {codes['dac']} peak {PEAK_CODE[0] + 2 * PEAK_CODE[1]}, trims 0")
    print(f"errors = {alignment.errors}")
    print(f"bits = {alignment.bits}")
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.4f}")
    print(f"energy_pj_per_bit = {energy_pj:.4f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"lane: CPU time {time.process_time() - started:.0f} s here and "
        f"{children.ru_utime + children.ru_stime:.0f} s in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ring.RingError, ValueError) as failure:
        print(f"lane: FAILED: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)
