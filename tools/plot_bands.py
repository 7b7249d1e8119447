#!/usr/bin/env python3
"""Ring band table from the ring bench's logs."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = 8
TOP_CODE = 1023
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TARGET_GHZ = 4.0
END_LINE = re.compile(r"^code (\d+) band (\d+) up 0 dn 0: (\S+) GHz")
MIDDLE_HEAD = re.compile(r"^activity: band (\d+) code (\d+),")
MIDDLE_LINE = re.compile(r"^activity dc: (\S+) GHz")
SEEDED_LINE = re.compile(r"^lane: band (\d+), 0 up, 0 down units at mid code: (\S+) GHz")


class BandError(Exception):
    pass


def log(message):
    print(f"plot_bands: {message}", flush=True)


def value(text, path):
    try:
        return float(text)
    except ValueError:
        raise BandError(f"{path}: unparsed frequency {text!r}") from None


def read_ring(path):
    """Return {band: {code: GHz}} from a ring bench log, with the mid-code reading of its activity run.

    Every band must be there at code 0 and the top code, or the log is rejected."""
    path = Path(path)
    if not path.exists():
        raise BandError(f"no ring log {path}")
    table = {band: {} for band in range(BANDS)}
    middle = None
    for line in path.read_text(errors="replace").splitlines():
        match = END_LINE.match(line)
        if match:
            band, code = int(match.group(2)), int(match.group(1))
            if band >= BANDS:
                raise BandError(f"{path}: band {band} out of range")
            if code in table[band]:
                raise BandError(f"{path}: band {band} at code {code} printed twice")
            table[band][code] = value(match.group(3), path)
            continue
        match = MIDDLE_HEAD.match(line)
        if match:
            middle = (int(match.group(1)), int(match.group(2)))
            continue
        match = MIDDLE_LINE.match(line)
        if match and middle is not None:
            band, code = middle
            table[band].setdefault(code, value(match.group(1), path))
    missing = [f"band {band} code {code}" for band in range(BANDS) for code in (0, TOP_CODE) if code not in table[band]]
    if missing:
        raise BandError(f"{path}: no frequency for {', '.join(missing)}")
    return table


def read_seeded(path):
    """Return {band: GHz} at mid code from the lane bench's reduced lane, or {} where the log is missing."""
    path = Path(path)
    if not path.exists():
        return {}
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = SEEDED_LINE.match(line)
        if match:
            found[int(match.group(1))] = value(match.group(2), path)
    return found


def reaches(table, target=TARGET_GHZ):
    """Return the bands whose span from code 0 to the top code holds the target."""
    return [band for band in range(BANDS) if table[band][0] <= target <= table[band][TOP_CODE]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder holding spec/ring/CORNER/command.log")
    parser.add_argument("--label", required=True, help="words naming the run, for the title")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    spec = Path(args.run) / "spec"

    figure, panels = plt.subplots(1, len(CORNERS), figsize=(8, 3.0), dpi=80, sharey=True)
    for axes, corner in zip(panels, CORNERS):
        table = read_ring(spec / "ring" / corner / "command.log")
        seeded = read_seeded(spec / "lane" / corner / "command.log")
        log(f"{corner}: bands {table[7][0]:.3f} to {table[0][TOP_CODE]:.3f} GHz, 4 GHz in bands "
            f"{reaches(table)}, {len(seeded)} seeded mid-code readings")

        # Draw each band's reach and its mid-code readings
        for band in range(BANDS):
            low, high = table[band][0], table[band][TOP_CODE]
            axes.plot([band, band], [low, high], color="tab:blue", linewidth=4, solid_capstyle="butt")
            for code, frequency in table[band].items():
                if code not in (0, TOP_CODE):
                    axes.plot(band, frequency, marker="o", color="black", markersize=4)
            if band in seeded:
                axes.plot(band, seeded[band], marker="o", markerfacecolor="none", color="tab:red", markersize=4)
        axes.axhline(TARGET_GHZ, color="grey", linewidth=0.8, linestyle="--")
        axes.set_title(corner, fontsize=8)
        axes.set_xticks(range(BANDS))
        axes.set_xlabel("band", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("ring frequency (GHz)", fontsize=8)
    panels[0].plot([], [], color="tab:blue", linewidth=4, label="DAC code 0 to 1023")
    panels[0].plot([], [], marker="o", color="black", linestyle="none", label="code 512, ring bench")
    panels[0].plot([], [], marker="o", markerfacecolor="none", color="tab:red", linestyle="none",
                   label="code 512, seeded lane")
    panels[0].legend(fontsize=6, loc="upper right")
    figure.suptitle(f"ring bands, 4 GHz dashed; {args.label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    log(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except BandError as error:
        print(f"plot_bands: error: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
