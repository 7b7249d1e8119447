#!/usr/bin/env python3
"""Floorplan of the lane slice on paper."""
import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from revolvingphase import arithmetic, mismatch  # noqa: E402

RAILS = {"0", "vdd", "vss", "gnd", "vdd_lane", "vss_lane"}

# device footprints, assumed: the kit draws no analog device
FIN_UM2 = 4 * 0.027 * 0.054        # fin pitch by gate pitch, four times for dummies, contacts and spacing
MOM_FF_PER_UM2 = 10.0               # finger capacitor on M2 to M5 between two signals
MOS_FF_PER_UM2 = 20.0               # capacitor with one plate on a rail, drawn as gate over fins
OHM_PER_UM2 = 170e3                 # unsalicided gate strip at 1 kohm a square, 54 nm wide on a 108 nm pitch
PASSIVE_ENDS_UM2 = 0.02             # contacts and spacing at the ends of each resistor and capacitor
FILL = 1.5                          # wiring and spacing inside a block

# the logic's cells from the pre-flow synthesis (make logic-timing), at a placement utilisation
LOGIC_CELLS_UM2 = 1667.0
LOGIC_UTILISATION = 0.7

# the ring's proportional units sit at the replica's corner under the ring, this far along its top edge
PROPORTIONAL_UNITS = 0.95

# routes of the global nets run on M4 and M5 and are costed on the larger of the two
ROUTE_LAYERS = ("M4", "M5")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FloorplanError(Exception):
    pass


def log(message):
    print(f"floorplan: {message}", flush=True)


def value(text, scales=None):
    """Return a SPICE value or brace expression with the scales at 1, or with the ones given."""
    names = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0, **(scales or {})}
    text = text.strip().strip("{}'")
    text = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])(?![a-z])",
                  lambda match: f"({match.group(1)}*{SUFFIX[match.group(2).lower()]!r})", text, flags=re.I)

    try:
        return arithmetic.evaluate(text, names)
    except arithmetic.ExpressionError as error:
        raise FloorplanError(str(error)) from None


def subcircuits(paths):
    """Return each subcircuit's device and .param lines, continuation lines joined, from the netlist files."""
    cells = {}
    for path in paths:
        try:
            _, found = mismatch.parse(Path(path).read_text(), path)
        except mismatch.MismatchError as error:
            raise FloorplanError(str(error)) from None
        for name, subcircuit in found.items():
            lines = [line.split() for line in subcircuit.body]
            cells[name] = [words for words in lines
                           if words and (words[0][0] not in "*$." or words[0].lower() == ".param")]
    return cells


def assignments(words, names=None):
    """Return the name=value pairs among the words, evaluated with the names given."""
    pairs = {}
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            if not key or not text:
                raise FloorplanError(f"unparsed parameter {word}")
            pairs[key.lower()] = value(text, names)
    return pairs


def parameters(cells, name, given=None):
    """Return a subcircuit's parameters: its own .param defaults, overridden by those its instance gives."""
    names = {}
    for words in cells[name]:
        if words[0].lower() == ".param":
            names.update(assignments(words[1:], names))
    unknown = sorted(set(given or {}) - set(names))
    if unknown:
        raise FloorplanError(f"{name} has no parameter {', '.join(unknown)}")
    return {**names, **(given or {})}


def multiplier(words, names=None):
    factors = [value(word[2:], names) for word in words if word.lower().startswith("m=")]
    return factors[0] if factors else 1.0


def is_wire_load(words):
    return words[0].lower().startswith(("cw_", "cwire"))


@dataclass
class Content:
    fins: float = 0.0
    devices: float = 0.0
    mom_f: float = 0.0
    mos_f: float = 0.0
    ohms: float = 0.0
    passives: float = 0.0

    def add(self, other, times=1.0):
        for name in ("fins", "devices", "mom_f", "mos_f", "ohms", "passives"):
            setattr(self, name, getattr(self, name) + times * getattr(other, name))

    def area_um2(self):
        devices = (self.fins * FIN_UM2 + self.mom_f * 1e15 / MOM_FF_PER_UM2 + self.mos_f * 1e15 / MOS_FF_PER_UM2
                   + self.ohms / OHM_PER_UM2 + self.passives * PASSIVE_ENDS_UM2)
        return FILL * devices


def content(cells, name, seen=(), given=None):
    """Count the devices of one subcircuit and everything below it; wire loads are left out."""
    if name not in cells:
        raise FloorplanError(f"no subcircuit {name} in the netlists")
    if name in seen:
        raise FloorplanError(f"subcircuit {name} contains itself")
    names = parameters(cells, name, given)
    total = Content()
    for words in cells[name]:
        if words[0].lower() == ".param":
            continue
        kind, times = words[0][0].upper(), multiplier(words, names)
        if kind in "NM":
            fins = [word for word in words if word.lower().startswith("nfin=")]
            if not fins:
                raise FloorplanError(f"{name}: {words[0]} gives no nfin")
            total.add(Content(fins=value(fins[0][5:], names), devices=1), times)
        elif kind == "R":
            total.add(Content(ohms=value(words[3], names), passives=1), times)
        elif kind == "C" and not is_wire_load(words):
            on_rail = words[1].lower() in RAILS or words[2].lower() in RAILS
            size = value(words[3], names)
            total.add(Content(mos_f=size, passives=1) if on_rail else Content(mom_f=size, passives=1), times)
        elif kind == "X":
            if times != 1:
                raise FloorplanError(f"{name}: {words[0]} carries m, which ngspice ignores on these devices")
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            overrides = assignments([word for word in words[1:] if "=" in word], names)
            total.add(content(cells, cell, seen + (name,), overrides))
        elif kind not in "C":
            raise FloorplanError(f"{name}: unexpected device {words[0]}")
    return total


def wire_estimates(cells):
    """Return the wire load that the netlists put on each net, in farads at wire_scale 1, by (cell, net)."""
    loads = {}
    for cell, lines in cells.items():
        for words in lines:
            if words[0][0].upper() == "C" and is_wire_load(words) and words[2] == "0":
                loads[(cell, words[1])] = value(words[3])
    return loads


def layer_capacitance(path):
    """Return the kit's wire capacitance in fF per um for each metal layer, from its layer RC settings."""
    text = Path(path).read_text()
    layers = {}
    for line in text.splitlines():
        if line.strip().startswith("set_layer_rc") and "-layer" in line:
            match = re.search(r"-layer\s+(\S+).*?-capacitance\s+(\S+)", line)
            if not match:
                raise FloorplanError(f"unparsed layer line in {path}: {line.strip()}")
            layers[match.group(1)] = float(match.group(2))
    missing = [layer for layer in ROUTE_LAYERS if layer not in layers]
    if missing:
        raise FloorplanError(f"no capacitance for {', '.join(missing)} in {path}")
    return layers


@dataclass
class Block:
    name: str
    label: str
    width: float
    height: float
    x: float = 0.0
    y: float = 0.0

    def centre(self):
        return self.x + self.width / 2, self.y + self.height / 2

    def pin(self, side, fraction=0.5):
        """Return a point on one side of the block, fraction along it from its lower or left end."""
        if side == "left":
            return (self.x, self.y + fraction * self.height)
        if side == "right":
            return (self.x + self.width, self.y + fraction * self.height)
        if side == "bottom":
            return (self.x + fraction * self.width, self.y)
        if side == "top":
            return (self.x + fraction * self.width, self.y + self.height)
        raise FloorplanError(f"no side {side}")


@dataclass
class Net:
    name: str
    path: str
    pins: list
    estimate: tuple
    matched: str = ""
    trunk: str = "vertical"
    segments: list = field(default_factory=list)

    def route(self):
        """Route the net as one straight trunk with straight stubs to its pins, and return its length."""
        if len(self.pins) < 2:
            raise FloorplanError(f"{self.name} has fewer than two pins")
        xs = sorted(point[0] for point in self.pins)
        ys = sorted(point[1] for point in self.pins)
        self.segments = []
        if self.trunk == "vertical":
            x = xs[(len(xs) - 1) // 2]
            self.segments.append(((x, ys[0]), (x, ys[-1])))
            self.segments += [((x, py), (px, py)) for px, py in self.pins if px != x]
        else:
            y = ys[(len(ys) - 1) // 2]
            self.segments.append(((xs[0], y), (xs[-1], y)))
            self.segments += [((px, y), (px, py)) for px, py in self.pins if py != y]
        return sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in self.segments)


def square(name, label, area, height=None):
    height = height or area ** 0.5
    return Block(name, label, area / height, height)


def place(cells):
    """Place the blocks of the slice around one vertical spine, and return them by name."""
    area = {name: content(cells, name).area_um2() for name in (
        "rx_term", "bias", "ctle_stage1", "ctle_stage2", "sampler", "clock_buffer", "cml2cmos", "cmos_clock",
        "ring_stage", "ring_replica", "ring_dac", "aligner", "alexander_pd", "divider", "demux")}
    blocks = {}

    def put(name, label, width, height, x, y):
        blocks[name] = Block(name, label, width, height, x, y)
        return blocks[name]

    # spine between two columns of four samplers, their latches at the spine and passives outwards
    gap = 0.5
    spine = 3.0
    sampler_height = 3.0
    sampler_width = area["sampler"] / sampler_height
    # rows from the top: the farthest row takes the buffer nearest the bank
    rows = [("e0", "e2"), ("d0", "d2"), ("d1", "d3"), ("e1", "e3")]
    bank_height = len(rows) * sampler_height
    left = -spine / 2 - sampler_width
    for row, (west, east) in enumerate(rows):
        y = bank_height - (row + 1) * sampler_height
        put(west, west.upper(), sampler_width, sampler_height, left, y)
        put(east, east.upper(), sampler_width, sampler_height, spine / 2, y)

    # front end above the spine, pads to the left
    ctle2 = area["ctle_stage2"] ** 0.5
    ctle1 = area["ctle_stage1"] ** 0.5
    term = area["rx_term"] ** 0.5
    bias = area["bias"] ** 0.5
    put("ctle2", "CTLE 2", ctle2, ctle2, -ctle2 / 2, bank_height + gap)
    put("ctle1", "CTLE 1", ctle1, ctle1, -ctle2 / 2 - gap - ctle1, bank_height + gap)
    put("term", "rx_term,\n2 pF vcm", term, term, blocks["ctle1"].x - gap - term, bank_height + gap)
    put("bias", "bias", bias, bias, ctle2 / 2 + gap, bank_height + gap)

    # retiming at the foot of the spine
    aligner_height = area["aligner"] / spine
    put("aligner", "align", spine, aligner_height, -spine / 2, -gap - aligner_height)

    # ring core under it, four stages two by two in ring order
    stage = area["ring_stage"] ** 0.5
    core_top = blocks["aligner"].y - 3 * gap - 2 * area["clock_buffer"] ** 0.5
    for k, (column, row) in enumerate(((0, 0), (1, 0), (1, 1), (0, 1))):
        put(f"stage{k}", f"S{k}", stage, stage, (column - 1) * stage, core_top - (1 + row) * stage)
    core_bottom = core_top - 2 * stage

    # buffer k at the seam where stage k-1 hands phase k to stage k, its converters outside it
    buffer = area["clock_buffer"] ** 0.5
    converters = {index: area["cmos_clock" if index in (2, 6) else "cml2cmos"] / buffer for index in range(8)}
    seams = {1: (0.0, core_top, "top"), 2: (stage, core_top - stage, "right"),
             3: (0.0, core_bottom, "bottom"), 0: (-stage, core_top - stage, "left")}
    for k, (x, y, side) in seams.items():
        if side in ("top", "bottom"):
            y = y + gap if side == "top" else y - gap - buffer
            put(f"buffer{k}", f"B{k}", buffer, buffer, x - buffer / 2, y)
            for index, offset in ((k, -buffer / 2 - converters[k]), (k + 4, buffer / 2)):
                put(f"convert{index}", "", converters[index], buffer, x + offset, y)
        else:
            x = x + gap if side == "right" else x - gap - buffer
            put(f"buffer{k}", f"B{k}", buffer, buffer, x, y - buffer / 2)
            for index, offset in ((k, buffer / 2), (k + 4, -buffer / 2 - converters[k + 4])):
                put(f"convert{index}", "", buffer, converters[index], x, y + offset)

    # replica and DAC below the ring
    replica = area["ring_replica"] ** 0.5
    bottom = min(block.y for block in blocks.values())
    put("replica", "ring replica,\nloop capacitors", replica, replica, stage - replica, bottom - gap - replica)
    dac_height = area["ring_dac"] / replica
    put("dac", "ring DAC", replica, dac_height, stage - replica, blocks["replica"].y - gap - dac_height)

    # phase detector, divider and demultiplexers beside the ring
    detector = area["alexander_pd"] ** 0.5
    demux = area["demux"] ** 0.5
    divider = area["divider"] ** 0.5
    x = blocks["buffer2"].x + blocks["buffer2"].width + gap
    top = blocks["aligner"].y
    put("detector", "PD", detector, detector, x, top - detector)
    put("divider", "/4", divider, divider, x + detector + gap, top - divider)
    put("demux", "demux", demux, demux, x, blocks["detector"].y - gap - demux)

    # logic to the right, below the east samplers
    side = (LOGIC_CELLS_UM2 / LOGIC_UTILISATION) ** 0.5
    x = max(blocks[name].x + blocks[name].width for name in ("divider", "demux", "replica")) + gap
    put("logic", "logic", side, side, x, -gap - side)
    return blocks


def nets(blocks):
    """Return the slice's global nets with their pins and where the netlists estimate them."""
    def centre(name):
        return blocks[name].centre()

    def latch_end(name, fraction):
        block = blocks[name]
        return block.pin("right" if block.x < 0 else "left", fraction)

    samplers = ["d0", "d2", "e0", "e2", "d1", "d3", "e1", "e3"]
    result = []

    # CTLE outputs down the spine to every sampler's data pair
    for side, net in (("p", "outp"), ("n", "outn")):
        pins = [blocks["ctle2"].pin("bottom", 0.45 if side == "p" else 0.55)]
        pins += [latch_end(name, 0.75) for name in samplers]
        result.append(Net(f"s{side}", "CTLE output to the eight samplers", pins, ("front_end", net)))

    # buffered clocks: buffer k drives the samplers on phases k and k+4 and two converters
    users = {0: ("d0", "d2"), 1: ("e0", "e2"), 2: ("d1", "d3"), 3: ("e1", "e3")}
    for k in range(8):
        buffer = k % 4
        pins = [centre(f"buffer{buffer}")] + [latch_end(name, 0.5) for name in users[buffer]]
        pins += [centre(f"convert{buffer}"), centre(f"convert{buffer + 4}")]
        result.append(Net(f"ck{k}", f"clock buffer {buffer} to two samplers and two converters", pins,
                          ("clock_path", f"ck{k}"), matched="ck"))

    # ring phases: stage k-1 drives phase k into stage k and buffer k mod 4
    for k in range(8):
        pins = [centre(f"stage{(k - 1) % 4}"), centre(f"stage{k % 4}"), centre(f"buffer{k % 4}")]
        result.append(Net(f"ph{k}", "ring stage to the next stage and its clock buffer", pins, ("ring", f"ph{k}"),
                          matched="ph"))

    # sampler outputs to the retiming flops
    for name in samplers:
        pins = [latch_end(name, 0.25), centre("aligner")]
        result.append(Net(f"q{name}", "sampler output to the aligner", pins, ("sampler", "q")))

    # CMOS clocks from the two working converters
    pins = [centre("convert2"), centre("aligner"), centre("detector"), centre("divider"), centre("demux")]
    result.append(Net("c2", "converter on phase 2 to the aligner, detector, divider and demultiplexers", pins,
                      ("rx_lane", "c2")))
    result.append(Net("c6", "converter on phase 6 to the aligner", [centre("convert6"), centre("aligner")],
                      ("rx_lane", "c6")))

    # aligned streams, and the detector's votes into the ring's replica
    for stream in ("ad0", "ae0", "ad1", "ae1", "ad2", "ae2", "ad3", "ae3"):
        pins = [centre("aligner"), centre("detector"), centre("demux")]
        result.append(Net(stream, "aligned stream to the detector and demultiplexers", pins, ("rx_lane", stream)))
    for vote in ("up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3"):
        pins = [centre("detector"), blocks["replica"].pin("top", PROPORTIONAL_UNITS)]
        result.append(Net(vote, "detector vote to the ring's proportional units", pins, ("rx_lane", vote)))

    # divided clock and the words into the logic
    logic = blocks["logic"].pin("left", 0.95)
    pins = [centre("divider"), centre("demux"), logic]
    result.append(Net("clk1g", "divider to the demultiplexers and the logic's clock input", pins, ("divider", "clk1g")))
    for word in [f"data{k}" for k in range(16)] + [f"edge{k}" for k in range(16)]:
        pins = [centre("demux"), logic]
        result.append(Net(word, "demultiplexer output to the logic", pins, ("demux", word)))
    return result


def rc_file():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FloorplanError("FLOW_HOME is not set, so the kit's layer RC settings cannot be read")
    return Path(home) / "platforms" / "asap7" / "setRC.tcl"


@dataclass
class Row:
    net: Net
    length: float
    routed: float
    figure_f: float
    estimate_f: float

    @property
    def covered(self):
        return self.estimate_f >= self.figure_f


def estimate(cells, net, loads=None):
    """Return the netlists' wire estimate for a net at wire_scale 1, or fail where it has none."""
    loads = wire_estimates(cells) if loads is None else loads
    if net.estimate not in loads:
        raise FloorplanError(f"{net.name}: no wire load on {net.estimate[1]} in subcircuit {net.estimate[0]}")
    return loads[net.estimate]


def table(cells, blocks, per_um):
    """Route every net, match the clock groups to their longest member, and return the rows."""
    routed = {}
    for net in nets(blocks):
        routed[net.name] = (net, net.route())
    longest = {}
    for net, length in routed.values():
        if net.matched:
            longest[net.matched] = max(longest.get(net.matched, 0.0), length)
    loads = wire_estimates(cells)
    rows = []
    for net, length in routed.values():
        used = longest[net.matched] if net.matched else length
        rows.append(Row(net, length, used, used * per_um * 1e-15, estimate(cells, net, loads)))
    return rows


def markdown(rows, blocks, layers, source):
    """Return the net table as a Markdown page."""
    per_um = max(layers[layer] for layer in ROUTE_LAYERS)
    lines = ["# Global wire estimate",
             "",
             "Generated by tools/floorplan.py (`make floorplan`) from the netlists and the kit's layer RC "
             "settings; do not edit.",
             "",
             f"Each net is routed on paper as one straight trunk with straight stubs to its pins (the floorplan "
             f"plot in the plots folder beside this page), on M4 and M5 at {per_um:.4f} fF/um, the larger of the two layers' "
             f"values in {source}. The clock buffers' outputs and the ring's phases are matched in length, so each "
             f"carries the longest of its group. A net whose netlist estimate (at wire_scale 1) is below its "
             f"floorplan figure is marked 'raise'. wire_scale 2 doubles every estimate.",
             "",
             "| net | route | length (um) | costed (um) | floorplan (fF) | netlist estimate (fF) | |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        verdict = "covered" if row.covered else "raise"
        lines.append(f"| {row.net.name} | {row.net.path} | {row.length:.1f} | {row.routed:.1f} | "
                     f"{row.figure_f * 1e15:.2f} | {row.estimate_f * 1e15:.2f} | {verdict} |")
    width = max(block.x + block.width for block in blocks.values()) - min(block.x for block in blocks.values())
    height = max(block.y + block.height for block in blocks.values()) - min(block.y for block in blocks.values())
    lines += ["",
              f"The slice, logic included, spans {width:.0f} um by {height:.0f} um on paper. Block areas come from "
              f"the netlists' devices at the footprints assumed at the head of tools/floorplan.py, times "
              f"{FILL} for wiring inside each block; no block is drawn. Bias nets and the logic's static controls "
              f"are not costed, since they carry no signal. Local nets inside a block keep the specification's "
              f"0.15 fF and are not checked here.",
              ""]
    return "\n".join(lines)


def draw(blocks, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    colours = {"term": "#c9d8ef", "ctle1": "#c9d8ef", "ctle2": "#c9d8ef", "bias": "#dddddd", "replica": "#f4d6c6",
               "dac": "#f4d6c6", "logic": "#e4e4f4", "aligner": "#d5ecd0", "detector": "#d5ecd0",
               "divider": "#d5ecd0", "demux": "#d5ecd0"}
    styles = {"s": ("tab:blue", "CTLE output"), "k": ("tab:red", "buffered clocks"),
              "p": ("tab:orange", "ring phases"), "q": ("tab:green", "sampler outputs"),
              "o": ("tab:purple", "back end and logic")}
    kinds = {"sp": "s", "sn": "s", "ck": "k", "ph": "p", "qd": "q", "qe": "q"}
    figure, panels = plt.subplots(1, 2, figsize=(9.0, 4.6), dpi=90, gridspec_kw={"width_ratios": [1.25, 1]})
    spine = [block for name, block in blocks.items() if name.startswith(("stage", "buffer", "convert", "align"))]
    zoom = (min(block.x for block in spine) - 3, max(block.x + block.width for block in spine) + 6,
            min(block.y for block in spine) - 1.5, 13.0)
    for axes, small in zip(panels, (False, True)):
        for block in blocks.values():
            colour = colours.get(block.name, "#f7e9a8" if block.name[0] in "de" else "#f4d6c6")
            axes.add_patch(Rectangle((block.x, block.y), block.width, block.height, facecolor=colour,
                                     edgecolor="black", linewidth=0.4))
            size = block.width * block.height
            if block.label and (size > 40 or (small and size > 0.8)):
                axes.text(block.x + block.width / 2, block.y + block.height / 2, block.label, ha="center",
                          va="center", fontsize=5 if small else 6, clip_on=True)
        seen = set()
        for row in rows:
            key = kinds.get(row.net.name[:2], "o")
            colour, label = styles[key]
            for start, end in row.net.segments:
                axes.plot([start[0], end[0]], [start[1], end[1]], color=colour, linewidth=0.6,
                          label=None if key in seen else label)
                seen.add(key)
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
        axes.set_ylabel("y (um)")
        if small:
            axes.set_xlim(zoom[0], zoom[1])
            axes.set_ylim(zoom[2], zoom[3])
            axes.set_title("spine: aligner, ring core with its four buffers", fontsize=8)
        else:
            axes.autoscale_view()
            axes.set_title("slice on paper, global routes as straight runs", fontsize=8)
            axes.legend(fontsize=6, loc="center right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "wire-estimate.md"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "floorplan.png"))
    args = parser.parse_args()

    # read the netlists and the kit's wire capacitance
    paths = sorted((ROOT / "spice").glob("*.sp")) + sorted(Path(args.netlists).glob("*.spice"))
    if not list(Path(args.netlists).glob("*.spice")):
        raise FloorplanError(f"no leaf netlists in {args.netlists}; run make netlists")
    cells = subcircuits(paths)
    source = rc_file()
    layers = layer_capacitance(source)
    per_um = max(layers[layer] for layer in ROUTE_LAYERS)
    log(f"read {len(paths)} netlist files, {len(cells)} subcircuits; {per_um:.4f} fF/um from {source}")

    # place, route and compare
    blocks = place(cells)
    rows = table(cells, blocks, per_um)
    for row in rows:
        log(f"{row.net.name}: {row.length:.1f} um, costed {row.routed:.1f} um, {row.figure_f * 1e15:.2f} fF "
            f"against {row.estimate_f * 1e15:.2f} fF in the netlists{'' if row.covered else ', raise'}")

    # write the table and the plot
    citation = "the layer RC settings of the asap7 platform of OpenROAD-flow-scripts"
    Path(args.table).write_text(markdown(rows, blocks, layers, citation))
    draw(blocks, rows, args.plot)
    log(f"wrote {args.table} and {args.plot}")
    short = [row.net.name for row in rows if not row.covered]
    if short:
        log(f"{len(short)} nets carry less than their floorplan figure: {', '.join(short)}")
        return 1
    log("every global net's estimate covers its floorplan figure")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FloorplanError as error:
        print(f"floorplan: error: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
