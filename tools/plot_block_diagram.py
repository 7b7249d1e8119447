#!/usr/bin/env python3
"""Block diagram of the slice."""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyArrowPatch, FancyBboxPatch  # noqa: E402

ANALOG = "#dbe9f6"
CMOS = "#e3f1dc"
LOGIC = "#fbe7c6"
BENCH = "#eeeeee"

# name: (x, y, width, height, colour, text)
BLOCKS = {
    "tx": (0.1, 5.0, 1.4, 0.9, BENCH, "bench TX\nand channel"),
    "term": (2.2, 5.0, 1.3, 0.9, ANALOG, "rx_term\n50 ohm"),
    "ctle": (4.0, 5.0, 1.7, 0.9, ANALOG, "CTLE\n2 stages"),
    "samplers": (6.3, 4.6, 2.2, 1.7, ANALOG, "8 samplers\ndata on φ0 φ2 φ4 φ6\nedge on φ1 φ3 φ5 φ7"),
    "buffers": (6.3, 2.8, 2.2, 0.9, ANALOG, "4 clock buffers"),
    "ring": (3.4, 2.8, 2.3, 0.9, ANALOG, "ring, 4 stages\n8 phases, 4 GHz"),
    "bias": (0.2, 2.8, 1.5, 0.9, ANALOG, "bias\niref 50 µA"),
    "aligner": (9.2, 4.6, 1.7, 1.7, CMOS, "cml2cmos,\naligner\non φ6 and φ2"),
    "pd": (9.2, 2.8, 1.7, 0.9, CMOS, "Alexander\nphase detector"),
    "demux": (11.5, 4.6, 1.8, 1.7, CMOS, "divider ÷4,\n8 demux 1:4"),
    "logic": (11.5, 0.5, 1.8, 1.4, LOGIC, "rx_logic\n(SystemVerilog)"),
}

# label and the corners of each route, the last point at the arrow's head
ROUTES = [
    ("rxp rxn", [(1.5, 5.45), (2.2, 5.45)]),
    ("", [(3.5, 5.45), (4.0, 5.45)]),
    ("", [(5.7, 5.45), (6.3, 5.45)]),
    ("φ0..φ7", [(5.7, 3.25), (6.3, 3.25)]),
    ("clocks", [(7.4, 3.7), (7.4, 4.6)]),
    ("8 decisions", [(8.5, 5.45), (9.2, 5.45)]),
    ("", [(10.05, 4.6), (10.05, 3.7)]),
    ("", [(10.9, 5.45), (11.5, 5.45)]),
    ("up dn", [(10.05, 2.8), (10.05, 2.3), (5.1, 2.3), (5.1, 2.8)]),
    ("data edge clk1g", [(12.4, 4.6), (12.4, 1.9)]),
    ("band dac trims prop_en div_rst", [(11.5, 1.2), (4.0, 1.2), (4.0, 2.8)]),
    ("", [(1.7, 3.25), (3.4, 3.25)]),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(8, 4.2), dpi=80)
    for name, (x, y, width, height, colour, text) in BLOCKS.items():
        axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.03", facecolor=colour,
                                      edgecolor="black", linewidth=0.8))
        axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=7)

    # Draw each route as straight runs
    for label, points in ROUTES:
        xs, ys = zip(*points)
        axes.plot(xs[:-1] + (xs[-1],), ys, color="black", linewidth=0.8)
        axes.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>", mutation_scale=9, linewidth=0.8,
                                       color="black"))
        if label:
            (x0, y0), (x1, y1) = points[0], points[1]
            axes.text((x0 + x1) / 2 + (0.08 if x0 == x1 else 0), (y0 + y1) / 2 + (0.1 if y0 == y1 else 0), label,
                      ha="left" if x0 == x1 else "center", va="bottom" if y0 == y1 else "center", fontsize=6)
    axes.text(13.4, 1.2, "registers,\nclk_ref 125 MHz", ha="left", va="center", fontsize=6)

    # Name the colours
    for index, (colour, text) in enumerate(((ANALOG, "CML, transistors"), (CMOS, "CMOS, transistors"),
                                            (LOGIC, "RTL"), (BENCH, "testbench, not the IP"))):
        axes.add_patch(FancyBboxPatch((0.2 + 2.4 * index, 6.55), 0.3, 0.25, boxstyle="square,pad=0",
                                      facecolor=colour, edgecolor="black", linewidth=0.5))
        axes.text(0.6 + 2.4 * index, 6.67, text, va="center", fontsize=6)
    axes.set_xlim(0, 14.6)
    axes.set_ylim(0, 7)
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_block_diagram: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
