#!/usr/bin/env python3
"""Plot the lane's eye at the sampler inputs from a lane run's data file."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from revolvingphase import eye, spice, transmitter  # noqa: E402
import lane  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("point", help="folder of one lane point, holding long/lane.data and long/transmitter.json")
    parser.add_argument("--vdd", type=float, required=True, help="the point's supply, which sets the swing sent")
    parser.add_argument("--run", required=True, help="words naming the run, for the title")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # Rebuild the bits sent and read the waveform
    folder = Path(args.point) / "long"
    for name in ("lane.data", "transmitter.json"):
        if not (folder / name).exists():
            sys.exit(f"plot_eye: no {folder / name}")
    setting = json.loads((folder / "transmitter.json").read_text())
    tx = transmitter.transmit(0.7 * args.vdd, ppm=setting["ppm"], preamble_ui=setting["preamble_ui"],
                              flush_bits=setting["flush_bits"], start=setting["start"])
    table = spice.read_table(folder / "lane.data", lane.COLUMNS, stop=setting["stop"])
    first, count = tx.prbs_first, tx.prbs_count
    bits, starts = tx.bits[first:first + count], tx.starts[first:first + count]
    differential = table["outp"] - table["outn"]
    opening = eye.measure(table["time"], differential, bits, starts, tx.ui)
    print(f"eye: {opening.height * 1e3:.2f} mV, {opening.width_ui:.4f} UI", flush=True)

    # Fold two UI around each bit
    origin, values = eye.resample(table["time"], differential)
    grid = np.arange(-0.5 * tx.ui, 1.5 * tx.ui, eye.FINEST_STEP)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    for start in starts:
        times = start + opening.delay + grid
        axes.plot(grid / tx.ui, 1e3 * np.interp(times, origin + eye.FINEST_STEP * np.arange(values.size), values),
                  color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(f"eye at the sampler inputs: {opening.height * 1e3:.0f} mV, {opening.width_ui:.2f} UI\n{args.run}",
                   fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
