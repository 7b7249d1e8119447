#!/usr/bin/env python3
"""Routed logic plot"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("asap7") / "rx_logic" / "base"
OUTPUT = ROOT / "doc" / "plots" / "logic_routed.png"
PIXELS = 800
LIMIT_BYTES = 200_000

# GDS layer numbers of the platform's metals, lowest first, and their colours
ROUTING_LAYERS = {"M1": (19, 0xd0d0d0), "M2": (20, 0x4169e1), "M3": (30, 0x2e8b57), "M4": (40, 0xdaa520),
                  "M5": (50, 0xc71585), "M6": (60, 0x8b4513), "M7": (70, 0x000000)}

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    # Rerun under the Python that carries klayout
    python = os.environ.get("PYTHON_EXE")
    if python and Path(python).resolve() != Path(sys.executable).resolve():
        os.execv(python, [python, *sys.argv])
    sys.exit("plot_routed: no klayout module; set PYTHON_EXE to a Python that has it")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="the flow's WORK_HOME (default build/flow)")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="PNG to write")
    arguments = parser.parse_args()
    gds = arguments.work / "results" / DESIGN / "6_final.gds"
    if not gds.exists():
        sys.exit(f"plot_routed: no {gds}")

    # Load the layout and show its routing layers alone
    print(f"plot_routed: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for name, (number, colour) in ROUTING_LAYERS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0"
        node.name = name
        node.fill_color = 0xff000000 | colour
        node.frame_color = 0xff000000 | colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    print(f"plot_routed: top cell {top.name}, {box.width():.2f} x {box.height():.2f} um", flush=True)

    # Render
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(arguments.out), PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
    size = arguments.out.stat().st_size
    print(f"plot_routed: wrote {arguments.out}, {size} bytes", flush=True)
    if size > LIMIT_BYTES:
        sys.exit(f"plot_routed: {arguments.out} is over {LIMIT_BYTES} bytes")


if __name__ == "__main__":
    main()
