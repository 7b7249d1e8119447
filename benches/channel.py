#!/usr/bin/env python3
"""Channel bench."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from revolvingphase import channel, spice  # noqa: E402
from revolvingphase.transmitter import pwl  # noqa: E402

DECKS = {"channel14": "loss_db", "channel17": "loss17_db"}
FREQUENCY = 8e9
SWEEP_STEP = 50e6
SWEEP_STOP = 100e9
TERMINATION = 50

# pulse check
SWING = 0.4
EDGE = 20e-12
UI = 62.5e-12
PULSE_START = 100e-12
STEP = 1e-12
STOP = 4e-9
LIMIT_PCT = 5.0


def ends(subckt, positive, negative):
    """Return the source, channel and load lines shared by both analyses."""
    return "\n".join([
        f"Vp sp 0 {positive}",
        f"Vn sn 0 {negative}",
        f"Rsp sp inp {TERMINATION}",
        f"Rsn sn inn {TERMINATION}",
        f"Xchannel inp inn outp outn {subckt}",
        f"Rlp outp 0 {TERMINATION}",
        f"Rln outn 0 {TERMINATION}",
    ])


def ac_deck(subckt):
    points = int(round(SWEEP_STOP / SWEEP_STEP)) + 1
    return "\n".join([
        f"* {subckt} differential S21",
        spice.level(f"{subckt}.sp"),
        ends(subckt, "dc 0 ac 0.5", "dc 0 ac 0.5 180"),
        ".control",
        f"ac lin {points} 0 {SWEEP_STOP}",
        "let s21 = 2 * (v(outp) - v(outn)) / (v(sp) - v(sn))",
        f"wrdata {subckt}_ac.txt re(s21) im(s21)",
        ".endc",
        ".end",
        "",
    ])


def pulse_deck(subckt):
    corners = channel.trapezoid_corners(SWING, PULSE_START, EDGE, UI, EDGE)
    positive = pwl(corners + [(STOP, 0.0)])
    negative = pwl([(moment, -volts) for moment, volts in corners] + [(STOP, 0.0)])
    return "\n".join([
        f"* {subckt} single-bit pulse",
        spice.level(f"{subckt}.sp"),
        ends(subckt, positive, negative),
        ".control",
        f"tran {STEP} {STOP} 0 {STEP}",
        f"wrdata {subckt}_pulse.txt v(outp)-v(outn)",
        ".endc",
        ".end",
        "",
    ])


def measure_ac(folder, subckt):
    print(f"running .ac of {subckt}", flush=True)
    spice.run(ac_deck(subckt), folder, f"{subckt}_ac")
    frequency, s21 = channel.read_s21(folder / f"{subckt}_ac.txt", SWEEP_STOP)
    print(f"{subckt}: .ac read, {frequency.size} points", flush=True)
    return frequency, s21


def check_pulse(folder, subckt, frequency, s21):
    print(f"running pulse transient of {subckt}", flush=True)
    spice.run(pulse_deck(subckt), folder, f"{subckt}_pulse")
    table = spice.read_table(folder / f"{subckt}_pulse.txt", ["vout"], stop=STOP)

    # Predict from the same source, on a record as long as the sweep's resolution allows
    points = int(round(1 / SWEEP_STEP / STEP))
    moments = np.arange(points) * STEP
    source = channel.trapezoid(moments, 2 * SWING, PULSE_START, EDGE, UI, EDGE)
    predicted = channel.pulse_response(frequency, s21, STEP, points, source)

    error = channel.pulse_error_pct(table["time"], table["vout"], moments, predicted)
    delay = channel.peak_delay(moments, predicted, PULSE_START + EDGE / 2 + UI / 2)
    peak = float(np.max(predicted))
    print(f"{subckt}: pulse peak {peak * 1e3:.1f} mV after {delay * 1e12:.1f} ps", flush=True)
    return error, delay, peak


def plot(curves, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for subckt, (frequency, s21) in curves.items():
        band = frequency <= 20e9
        axes.plot(frequency[band] / 1e9, 20 * np.log10(np.abs(s21[band])), label=subckt)
        marked = channel.loss_db(frequency, s21, FREQUENCY)
        axes.plot([FREQUENCY / 1e9], [-marked], "k.")
        axes.annotate(f"{marked:.2f} dB", (FREQUENCY / 1e9, -marked), textcoords="offset points", xytext=(6, 4),
                      fontsize=8)
    axes.axvline(FREQUENCY / 1e9, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title(f"Channel loss with pads, ngspice .ac by benches/channel.py, corner {corner}", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="also write the loss plot to this file")
    args = parser.parse_args()

    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set; run the bench through signoff", flush=True)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]) / "channel"
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    started = time.process_time()

    try:
        # Sweep both decks
        curves = {}
        for subckt, figure in DECKS.items():
            curves[subckt] = measure_ac(folder, subckt)
            print(f"{figure} = {channel.loss_db(*curves[subckt], FREQUENCY):.3f}", flush=True)

        # Check the transient against the sweep
        error, delay, _ = check_pulse(folder, "channel14", *curves["channel14"])
        print(f"pulse_error_pct = {error:.3f}", flush=True)
        print(f"delay_ps = {delay * 1e12:.1f}", flush=True)

        plot(curves, folder / "channel_loss.png", corner)
        if args.plot:
            plot(curves, Path(args.plot), corner)
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"channel bench failed: {failure}", flush=True)
        return 1

    children = os.times()
    print(f"cpu seconds: {time.process_time() - started:.1f} in Python, "
          f"{children.children_user + children.children_system:.1f} in ngspice", flush=True)
    if error > LIMIT_PCT:
        print(f"pulse error {error:.2f} % exceeds {LIMIT_PCT} %", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
