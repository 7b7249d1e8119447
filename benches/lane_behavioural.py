#!/usr/bin/env python3
"""Behavioural lane bench."""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from revolvingphase import bits, energy, eye, spice, transmitter  # noqa: E402

VDD = 0.70
PPM = 300.0
FLUSH_BITS = 64
MAX_STEP = 0.5e-12
PROBE_STEP = 1e-12
TAIL_SETTLE = 3e-9
TAIL = 1e-3
DIVIDER = 20e3
FRONT = f"zero=2g pole=8g output_pole=20g gain=0.4 tail={TAIL:g}"
COLUMNS = (["outp", "outn", "supply", "clk1g"] + [f"data{index}" for index in range(16)]
           + [f"edge{index}" for index in range(16)])


def log(message):
    print(message, flush=True)


def deserialiser():
    """Return the subcircuit of ideal quarter-rate samplers, retiming and 1:4 demultiplexers."""
    ports = " ".join(["outp outn clk1g"] + COLUMNS[4:])
    lines = [f".subckt behavioural_deserialiser {ports}", "+ params: vdd=0.7 phase=0 period=250p"]

    # Clock eight phases, a retiming edge between E3 and the next D0, and the word clock
    for index in range(8):
        lines.append(f"Vphase{index} phase{index} 0 pulse(0 1 {{phase+{index}*period/8}} 1p 1p "
                     "{period/2-1p} {period})")
    lines.append("Vretime retime 0 pulse(0 1 {phase+7.5*period/8} 1p 1p {period/2-1p} {period})")
    lines.append("Vword clk1g 0 pulse(0 {vdd} {phase+7.5*period/8+period/2} 10p 10p {2*period-10p} {4*period})")
    analog = " ".join(f"phase{index}" for index in range(8))
    digital = " ".join(f"dphase{index}" for index in range(8))
    lines.append(f"Aclocks [{analog} retime] [{digital} dretime] clock_bridge")
    lines.append("Aword [clk1g] [dword] word_bridge")

    # Slice the differential input at zero
    lines.append("Ediff difference 0 outp outn 1")
    lines.append("Aslice [difference] [dslice] slice_bridge")

    # Sample, retime and shift each stream; the oldest cycle lands in bit k, the newest in 12 + k
    for kind, odd in (("data", 0), ("edge", 1)):
        for k in range(4):
            name = f"{kind[0]}{k}"
            lines.append(f"Asample_{name} dslice dphase{2 * k + odd} NULL NULL {name}_q NULL flop")
            lines.append(f"Aretime_{name} {name}_q dretime NULL NULL {name}_s0 NULL flop")
            for stage in (1, 2, 3):
                lines.append(f"Ashift_{name}_{stage} {name}_s{stage - 1} dretime NULL NULL {name}_s{stage} NULL flop")
            for cycle in range(4):
                lines.append(f"Aword_{name}_{cycle} {name}_s{3 - cycle} dword NULL NULL "
                             f"{kind}_w{4 * cycle + k} NULL flop")

    # Drive the CMOS outputs
    for kind in ("data", "edge"):
        words = " ".join(f"{kind}_w{index}" for index in range(16))
        outputs = " ".join(f"{kind}{index}" for index in range(16))
        lines.append(f"A{kind} [{words}] [{outputs}] output_bridge")

    lines += [
        ".model clock_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)",
        ".model word_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)",
        ".model slice_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1e-13 fall_delay=1e-13)",
        ".model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 "
        "fall_delay=1e-12 ic=0)",
        ".model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)",
        ".ends behavioural_deserialiser",
    ]
    return "\n".join(lines)


def deck(sent, phase, stop, probe=False):
    """Return the lane deck, or with probe only its analog path up to the sampler inputs."""
    if probe:
        vectors, step, back_end = "v(outp) v(outn)", PROBE_STEP, ""
    else:
        vectors = "v(outp) v(outn) i(vvdd) " + " ".join(f"v({name})" for name in COLUMNS[3:])
        step = MAX_STEP
        back_end = (f"Xdeserialiser outp outn clk1g {' '.join(COLUMNS[4:])} behavioural_deserialiser "
                    f"vdd={{vdd}} phase={phase:.6e} period={4 * sent.ui:.9e}")
    return f"""* behavioural lane, bench-side check of the measurement chain
.temp 25
.param vdd={VDD} res_scale=1 cap_scale=1 wire_scale=1 vth_sigma=0.02
{spice.level("channel14.sp")}
.include {ROOT / "benches" / "behavioural" / "front.sp"}
{"" if probe else deserialiser()}

Vvdd vdd 0 {{vdd}}
Vtx_p tx_p 0 {sent.positive}
Vtx_n tx_n 0 {sent.negative}
Rtx_p tx_p inp 50
Rtx_n tx_n inn 50
Xchannel inp inn rxp rxn channel14
Xfront rxp rxn outp outn vdd 0 behavioural_front {FRONT}
Cwire_p outp 0 {{8f*wire_scale*cap_scale}}
Cwire_n outn 0 {{8f*wire_scale*cap_scale}}
{back_end}

.tran {step / 2:.3e} {stop:.6e} 0 {step:.3e}
.control
run
wrdata lane.data {vectors}
.endc
.end
"""


def simulate(sent, phase, stop, folder, name, probe=False):
    log(f"running {name}" + ("" if probe else f" with the sampling phase at {phase * 1e12:.2f} ps"))
    begin = time.time()
    spice.run(deck(sent, phase, stop, probe), folder, name)
    table = spice.read_table(Path(folder) / "lane.data", COLUMNS[:2] if probe else COLUMNS, stop)
    if not probe:
        table["supply"] = -table["supply"]
    log(f"{name} done, {len(table['time'])} points in {time.time() - begin:.0f} s")
    return table


def measure_eye(table, sent):
    first = sent.prbs_first
    window = slice(first, first + sent.prbs_count)
    return eye.measure(table["time"], table["outp"] - table["outn"], sent.bits[window], sent.starts[window], sent.ui)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="/tmp/rp_lane/behavioural")
    arguments = parser.parse_args()

    # Build the transmitter stream
    sent = transmitter.transmit(0.7 * VDD, ppm=PPM, preamble_ui=160, flush_bits=FLUSH_BITS)
    stop = sent.stop + TAIL_SETTLE
    period = 4 * sent.ui
    log(f"sending {len(sent.sent)} bits at UI {sent.ui * 1e12:.4f} ps, stop {stop * 1e9:.2f} ns")

    # Find the eye centre on the analog path alone, then sample there
    # The probe runs at a 1 ps step, which moved the eye by under 1 % against 0.5 ps.
    try:
        probe_stop = sent.prbs_window()[1] + 2e-9
        first = measure_eye(simulate(sent, 0.0, probe_stop, arguments.folder, "lane_probe", probe=True), sent)
        log(f"probe eye {first.height * 1e3:.1f} mV, {first.width_ui:.3f} UI, centre {first.centre * 1e12:.2f} ps")
        if not np.isfinite(first.centre):
            raise ValueError("the probe eye is closed at zero, so no sampling phase can be chosen")
        phase = (sent.starts[sent.prbs_first] + first.centre) % period
        table = simulate(sent, phase, stop, arguments.folder, "lane")
        result = measure_eye(table, sent)
        alignment = bits.compare(table, VDD, sent.bits, sent.prbs_first)
        start, end = sent.prbs_window()
        energy_pj = energy.energy_per_bit(table["time"], table["supply"], VDD, start + result.delay,
                                          end + result.delay)
    except (spice.SimulationError, ValueError) as failure:
        log(f"FAILED: {failure}")
        return 1

    # Compare the supply with the front end's own tail and divider
    expected = VDD * (TAIL + VDD / DIVIDER) / 16e9 * 1e12
    log(f"aligned at offset {alignment.offset}, {'exact' if alignment.exact else 'least-error'} match")
    log(f"supply energy {energy_pj:.4f} pJ/bit against {expected:.4f} from the tail and divider")
    print(f"errors = {alignment.errors}")
    print(f"bits = {alignment.bits}")
    print(f"eye_height_mv = {result.height * 1e3:.2f}")
    print(f"eye_width_ui = {result.width_ui:.4f}")
    print(f"energy_pj_per_bit = {energy_pj:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
