#!/usr/bin/env python3
"""Bathtub of the tracked model lane."""
import argparse
import math
import sys
import time
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import eye as model_eye  # noqa: E402
from model.parameters import load as load_parameters  # noqa: E402

FLOOR = 1e-18
TAIL = np.frompyfunc(lambda x: 0.5 * math.erfc(x / math.sqrt(2.0)), 1, 1)


class BathtubError(Exception):
    pass


def log(message):
    print(f"plot_bathtub: {message}", flush=True)


def bit_error_rate(margins, sigmas):
    """Return the mean error probability of decisions whose margins carry Gaussian tails of the given sigmas.

    A decision with margin m and sigma s errs with probability Q(m / s), so a margin of 7.03 s gives
    1e-12 and a margin of 0 gives one half."""
    margins = np.asarray(margins, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if margins.size == 0 or margins.shape != sigmas.shape:
        raise BathtubError(f"margins {margins.shape} and sigmas {sigmas.shape} must match and hold decisions")
    if not np.all(np.isfinite(margins)) or not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise BathtubError("every margin must be finite and every sigma finite and positive")
    return float(np.mean(TAIL(margins / sigmas).astype(float)))


def bathtub(parameters, ppm, bits=model_eye.TRACKED_BITS, seed=1, jitter=model_eye.RANDOM_JITTER):
    """Return sampling offsets (UI) and the error rate of the tracked data samplers at each.

    The loop runs as the model bench's margin runs it: locked at the codes where the integral path would
    settle, with its proportional path, and the random jitter and noise added as Gaussian tails."""
    codes = model_eye.locking_codes(parameters, ppm)
    decisions = model_eye.TrackedDecisions(parameters, ppm, codes, bits, seed)
    ui = decisions.ui

    # Scan the offsets within one UI of the sampling phase
    offsets = np.arange(-0.5 * ui, 0.5 * ui + model_eye.OFFSET_STEP / 2, model_eye.OFFSET_STEP)
    rates = []
    for offset in offsets:
        value, sigmas = decisions.at(offset, jitter)
        rates.append(bit_error_rate(decisions.expected * value, sigmas))
    return offsets / ui, np.array(rates), codes, int(decisions.positions.size)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder; its model point at tt gives the parameter set")
    parser.add_argument("--parameters", help="a parameter set to use instead, such as tests/cases/model_tt.json")
    parser.add_argument("--label", required=True, help="words naming the run, for the title")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    started = time.process_time()

    path = Path(args.parameters) if args.parameters else Path(args.run) / "spec" / "model" / "tt" / "model" / "parameters.json"
    if not path.exists():
        raise BathtubError(f"no parameter set {path}")
    parameters = load_parameters(path)
    log(f"parameters {path}, aperture {parameters.aperture * 1e12:.2f} ps, noise {parameters.noise_rms * 1e3:.2f} mV rms")

    # Scan both ends of the frequency offset
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    for ppm, colour in ((300, "tab:blue"), (-300, "tab:orange")):
        offsets, rates, codes, decisions = bathtub(parameters, ppm)
        opened = offsets[rates <= 1e-12]
        width = opened.max() - opened.min() + (offsets[1] - offsets[0]) if opened.size else 0.0
        log(f"{ppm:+d} ppm at band {codes['band']} DAC {codes['dac']}: {decisions} decisions, "
            f"{opened.size} offsets at or under 1e-12, about {width:.3f} UI, lowest rate {rates.min():.2e}")
        axes.semilogy(offsets, np.maximum(rates, FLOOR), color=colour, linewidth=1.0,
                      label=f"{ppm:+d} ppm, band {codes['band']}, DAC {codes['dac']}")
    axes.axhline(1e-12, color="grey", linewidth=0.6, linestyle="--")
    axes.text(-0.48, 2e-12, "1e-12", fontsize=7, color="grey")
    axes.set_ylim(FLOOR, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling offset from the tracked phase (UI)")
    axes.set_ylabel("estimated bit error rate")
    axes.set_title(f"bathtub, model at tt, 0.5 ps rms jitter and front-end noise\n{args.label}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(args.out)
    log(f"wrote {args.out}, {time.process_time() - started:.0f} CPU s")


if __name__ == "__main__":
    try:
        main()
    except BathtubError as error:
        print(f"plot_bathtub: error: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
