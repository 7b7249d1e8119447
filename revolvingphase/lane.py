"""Reduced lane and the lane bench's own measurements"""
import math
from dataclasses import dataclass

import numpy as np

from revolvingphase import offset as trim_codes
from revolvingphase import ring
from revolvingphase.mismatch import joined_lines

SAMPLERS = ("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3")
# ring phase of each sampler; Dk decides on phase 2k and Ek on phase 2k + 1
PHASE_OF = (0, 2, 4, 6, 1, 3, 5, 7)
DROPPED = ("xalign", "xpd", "xdivider", "xdemux")
VOTES = ["up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3"]
DECISIONS = [f"q{name}" for name in ("d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3")]
EXPOSED = VOTES + DECISIONS
SUPPLIES = ("vdd_lane", "vss_lane")
CODE_LOW = trim_codes.CODE_MIN
CODE_HIGH = trim_codes.CODE_MAX
# codes by which a search widens an edge's limits when a decision contradicts them
REOPEN = 4


class LaneError(ValueError):
    """A netlist, record or result that the lane bench cannot use."""


# netlists

def _nodes(words):
    kind = words[0][0].upper()
    if kind == "X":
        return [word for word in words[1:] if "=" not in word][:-1]
    if kind in "RCLVI":
        return words[1:3]
    raise LaneError(f"unexpected line in the lane level: {' '.join(words)}")


def reduced_lane(text, name="rx_lane_reduced"):
    """Return (subcircuit text, ports) of the lane without its CMOS back end.

    The aligner, phase detector, divider and demultiplexers are dropped. Every kept instance keeps
    its name, so a device seeded under the same top instance draws the same mismatch as in the
    whole lane. The detector's outputs (up, dn) become ports for the bench to drive, and so do the
    sampler outputs. Every other net that a dropped instance read gets one inverter for each such
    instance, as the gate load of the flops that read it."""
    lines = joined_lines(text)
    headers = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".subckt rx_lane ")]
    if len(headers) != 1:
        raise LaneError("the lane level holds no single .subckt rx_lane")
    start = headers[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].strip().lower().startswith(".ends")),
               None)
    if end is None:
        raise LaneError("subcircuit rx_lane has no .ends")
    ports = lines[start].split()[2:]
    body = [line for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]

    # Split the kept instances from the dropped ones
    kept, dropped = [], []
    for line in body:
        words = line.split()
        if words[0][0].upper() == "X":
            (dropped if words[0].lower() in DROPPED else kept).append(words)
        elif words[0][0].upper() in "RCLVI":
            kept.append(words)
        else:
            raise LaneError(f"unexpected line in the lane level: {line}")
    missing = set(DROPPED) - {words[0].lower() for words in dropped}
    if missing:
        raise LaneError(f"the lane level holds no instance {', '.join(sorted(missing))}")
    reached = {node for words in kept if words[0][0].upper() == "X" for node in _nodes(words)}
    absent = [net for net in EXPOSED if net not in reached]
    if absent:
        raise LaneError(f"the kept instances do not reach {', '.join(absent)}")

    # Keep wire loads only on nets that a kept instance still reaches
    result = []
    for words in kept:
        if words[0][0].upper() == "C" and not any(node in reached for node in _nodes(words) if node != "0"):
            continue
        result.append(" ".join(words))

    # Load each net that a dropped instance read with one inverter an instance
    loads = [node for words in dropped for node in _nodes(words)
             if node in reached and node not in SUPPLIES and node not in VOTES]
    for index, node in enumerate(loads):
        result.append(f"Xgate_load{index} {node} gate_load{index} {SUPPLIES[0]} {SUPPLIES[1]} cmos_inv")
        result.append(f"Cw_gate_load{index} gate_load{index} 0 {{0.15f*wire_scale*cap_scale}}")

    used = reached | {node for words in kept for node in _nodes(words)}
    header = [port for port in ports if port in used and port not in SUPPLIES] + EXPOSED + list(SUPPLIES)
    folded = [" ".join(header[index:index + 16]) for index in range(0, len(header), 16)]
    return "\n".join([f".subckt {name} {folded[0]}"] + [f"+ {line}" for line in folded[1:]] + result
                     + [f".ends {name}"]) + "\n", header


def subcircuit_ports(text, name):
    """Return the ports of subcircuit name in a netlist text."""
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise LaneError(f"no subcircuit {name}")


def instance(name, subcircuit, ports, connections):
    """Return an instance line of subcircuit, each port tied to the net that connections give it, or its own name."""
    words = [name] + [connections.get(port, port) for port in ports] + [subcircuit]
    return "\n+ ".join(" ".join(words[index:index + 12]) for index in range(0, len(words), 12))


def _devices(texts):
    """Return {subcircuit: (ports, [(device, nodes, cell or None)])} from netlist texts."""
    found = {}
    for text in texts:
        current = None
        for line in joined_lines(text):
            words = line.split()
            if not words or words[0][0] in "*+":
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = (words[1].lower(), [word for word in words[2:] if "=" not in word], [])
            elif key.startswith(".ends"):
                if current is not None:
                    found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and key[0] != ".":
                if key[0] == "x":
                    plain = [word for word in words[1:] if "=" not in word]
                    current[2].append((key, plain[:-1], plain[-1].lower()))
                elif key[0] == "n":
                    current[2].append((key, words[1:5], None))
                elif key[0] in "rclvib":
                    current[2].append((key, words[1:3], None))
    return found


def inner_nets(texts, top, prefix, instances):
    """Return the full names of every net inside the given instances of top, leaf cells included.

    A net that reaches an instance through one of its ports belongs to the level above and is left
    out, as are ground and the supplies."""
    subcircuits = _devices(texts)
    if top.lower() not in subcircuits:
        raise LaneError(f"no subcircuit {top}")
    wanted = [name.lower() for name in instances]
    found = [device for device in subcircuits[top.lower()][1] if device[0] in wanted]
    if len(found) != len(wanted):
        raise LaneError(f"{top} holds {len(found)} of the instances {', '.join(instances)}")
    names = []

    def walk(cell, path, mapping):
        if cell not in subcircuits:
            raise LaneError(f"no subcircuit {cell} below {path}")
        for device, nodes, inner in subcircuits[cell][1]:
            resolved = [mapping[node] if node in mapping else None if node in ("0", "gnd") else f"{path}{node}"
                        for node in nodes]
            for net in resolved:
                if net is not None and net not in names:
                    names.append(net)
            if inner is not None:
                ports = subcircuits.get(inner, ([], []))[0]
                if len(ports) != len(nodes):
                    raise LaneError(f"{path}{device} connects {len(nodes)} nodes to the {len(ports)} ports of {inner}")
                walk(inner, f"{path}{device}.", dict(zip(ports, resolved)))

    for device, nodes, cell in found:
        walk(cell, f"{prefix}{device}.", {port: None for port in subcircuits[cell][0]})
    return names


# sampler searches

def search_control(analysis, vdd, start, first_cycles, settle_cycles, second_cycles, line_step, read_age,
                   first_period=250e-12):
    """Return the control lines that search the eight samplers' trim codes while the transient pauses.

    The transient pauses four times a ring cycle. At each pause the last two rising crossings of
    ck0 - ck4 give the ring's phase and period, and each sampler whose clock rose between read_age and a
    quarter cycle after it is served: its decision is read from its output, the limits of the edge
    that its previous decision tested close in, and its next code is set while its master holds.
    After a 0 a decision tests the rising edge R, the largest code that still gives a 1; after a 1
    it tests the falling edge F, the smallest code that gives a 0. The next code halves the tested
    edge's limits, or, once they are one code apart, goes to the known side to turn the sampler
    over. A decision that contradicts the tested edge's limits keeps its own code as the new limit
    and moves the other REOPEN codes away, since the latch remembers a little of how hard it decided
    before, and a search that trusted an early decision would test one code to its end. A crossing
    is served once, since a period estimate that moves between two pauses can
    put one crossing in the window of both, and a second serve would book its decision against
    the code just set. The first search takes both edges with the line idle. The line then steps
    by line_step (open-circuit differential, volts) towards the codes' middle, and after settle_cycles the
    second search takes the rising edge alone, which the step moved by line_step over the trim step.
    analysis is the tran line, which starts at the first pause. The lines end at the last pause,
    with the transient stopped. Each name holds one element a sampler, in the order d0 d1 d2 d3 e0
    e1 e2 e3."""
    count = len(SAMPLERS)
    lines = [f"let phase = vector({count})"] + [f"let phase[{index}] = {value}" for index, value in enumerate(PHASE_OF)]
    for name, value in (("state", 0), ("started", 0), ("code", 0), ("decision", 0)):
        lines.append(f"let {name} = vector({count})*0{value:+d}")
    lines += [f"let served = vector({count})*0-1"]
    lines += [f"let lor = vector({count})*0-{-CODE_LOW + 1}", f"let hir = vector({count})*0+{CODE_HIGH + 1}",
              f"let lof = vector({count})*0-{-CODE_LOW + 1}", f"let hif = vector({count})*0+{CODE_HIGH + 1}",
              f"let period = {first_period:.6e}", f"let pause = {start:.6e}", "let window = pause-8e-10",
              "stop when time > $&pause", analysis]

    def body(mode):
        steps = [
            "meas tran upward when v(xlane.ck0)=v(xlane.ck4) rise=last from=$&window",
            "let before = upward-1e-11",
            "meas tran previous when v(xlane.ck0)=v(xlane.ck4) rise=last from=$&window to=$&before",
            "let span = upward-previous",
            "let period = period+(span gt 1.5e-10)*(span lt 4e-10)*(span-period)",
            "let age = pause-upward-phase*period/8",
            "let age = age-period*floor(age/period)",
            f"let serve = (age ge {read_age:.4e})*(age lt {read_age:.4e}+period/4)",
            "let moment = pause-age",
            "let serve = serve*(moment gt served+period/2)",
            "let served = served+serve*(moment-served)",
        ]
        steps += [f"let decision[{index}] = v(q{name})[length(time)-1] gt {vdd / 2:.5f}"
                  for index, name in enumerate(SAMPLERS)]
        if mode == "settle":
            steps += ["let state = state+serve*(decision-state)", "let started = vector(8)*0"]
        else:
            steps += ["let live = serve*started", "let rising = live*(1-state)", "let falling = live*state",
                      "let lor = lor+rising*decision*(code-lor)", "let hir = hir+rising*(1-decision)*(code-hir)",
                      "let lof = lof+falling*decision*(code-lof)", "let hif = hif+falling*(1-decision)*(code-hif)",
                      "let clash = rising*(hir le lor)",
                      f"let lor = lor-clash*(1-decision)*(lor-hir+{REOPEN})",
                      f"let hir = hir+clash*decision*(lor+{REOPEN}-hir)",
                      "let clash = falling*(hif le lof)",
                      f"let lof = lof-clash*(1-decision)*(lof-hif+{REOPEN})",
                      f"let hif = hif+clash*decision*(lof+{REOPEN}-hif)",
                      f"let lor = lor+(lor lt {CODE_LOW - 1})*({CODE_LOW - 1}-lor)",
                      f"let lof = lof+(lof lt {CODE_LOW - 1})*({CODE_LOW - 1}-lof)",
                      f"let hir = hir-(hir gt {CODE_HIGH + 1})*(hir-{CODE_HIGH + 1})",
                      f"let hif = hif-(hif gt {CODE_HIGH + 1})*(hif-{CODE_HIGH + 1})",
                      "let state = state+serve*(decision-state)", "let started = started+serve*(1-started)",
                      "let nextr = (hir-lor gt 1)*floor((lor+hir)/2)+(hir-lor le 1)*lor"]
            if mode == "both":
                steps.append("let nextf = (hif-lof gt 1)*floor((lof+hif)/2)+(hif-lof le 1)*hif")
            else:
                steps.append("let nextf = hif")
            steps += ["let next = state*nextf+(1-state)*nextr",
                      f"let next = next+(next lt {CODE_LOW})*({CODE_LOW}-next)-(next gt {CODE_HIGH})*(next-{CODE_HIGH})",
                      "let code = code+serve*(next-code)",
                      "let unsigned = code+128*(code lt 0)"]
            for index, name in enumerate(SAMPLERS):
                steps.append(f"if serve[{index}] eq 1")
                for bit in range(trim_codes.BITS):
                    steps.append(f"let level = (floor(unsigned[{index}]/{2 ** bit})-2*floor(unsigned[{index}]/"
                                 f"{2 ** (bit + 1)}))*{vdd:.5f}")
                    steps.append(f"alter vtrim_{name}_{bit} dc = level")
                steps.append("end")
        steps += ["let pause = pause+period/4", "let window = pause-8e-10", "delete all", "stop when time > $&pause",
                  "resume"]
        return steps

    def loop(mode, cycles):
        return [f"repeat {4 * cycles}"] + ["  " + step for step in body(mode)] + ["end"]

    # Search both edges on the idle line
    lines += loop("both", first_cycles)

    # Step the line towards the middle of the codes and search the rising edge again
    lines += [f"let direction = 1-2*(mean(lor+hir) gt 0)",
              f"let level = {0.7 * vdd:.5f}+direction*{line_step / 2:.5f}", "alter vtxp dc = level",
              f"let level = {0.7 * vdd:.5f}-direction*{line_step / 2:.5f}", "alter vtxn dc = level"]
    lines += loop("settle", settle_cycles)
    lines += [f"let hir = hir+(direction gt 0)*({CODE_HIGH + 1}-hir)", f"let lor = lor+(direction lt 0)*({CODE_LOW - 1}-lor)",
              f"let hif = vector({count})*0+{CODE_HIGH + 1}", f"let lof = vector({count})*0-{-CODE_LOW + 1}"]
    lines += loop("rising", second_cycles)
    return lines


@dataclass(frozen=True)
class Decision:
    time: float
    code: int
    bit: int
    level: float


def crossings(time, positive, negative, rising=True):
    """Return the interpolated times at which positive - negative crosses zero upward (or downward)."""
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    try:
        return ring.crossings(time, difference if rising else -difference)
    except ring.RingError as failure:
        raise LaneError(f"clock record: {failure}") from None


def first_served(time, positive, negative, start, read_age, first_period=250e-12):
    """Return the earliest clock crossing whose decision the search's first pause, at start, reads.

    The control lines serve a sampler whose clock rose between read_age and read_age plus a
    quarter period before the pause, with the period taken from the last two rising crossings of
    the ring's clock pair, as here."""
    moments = crossings(time, positive, negative)
    before = moments[moments <= start]
    if before.size < 2:
        raise LaneError(f"the clocks cross fewer than twice before the search starts at {start * 1e9:.3f} ns")
    span = before[-1] - before[-2]
    period = span if 150e-12 < span < 400e-12 else first_period
    return start - read_age - period / 4


def segment_frequency(time, positive, negative, begin, end, spread=0.02):
    """Return the frequency of positive - negative between begin and end from its periods.

    Periods run from each rising crossing to the next and from each falling crossing to the next,
    so a window of a period and a half holds at least one. Periods that differ from their mean by
    more than spread fail as no clean tone."""
    time = np.asarray(time, dtype=float)
    if not begin < end or begin < time[0] or end > time[-1]:
        raise LaneError(f"window {begin:.4g} to {end:.4g} s lies outside the record")
    inside = (time >= begin) & (time <= end)
    periods = np.concatenate([np.diff(crossings(time[inside], np.asarray(positive)[inside],
                                                np.asarray(negative)[inside], rising)) for rising in (True, False)])
    if periods.size < 1:
        raise LaneError(f"no whole period between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    if np.max(np.abs(periods - periods.mean())) > spread * periods.mean():
        raise LaneError(f"periods spread {np.ptp(periods) / periods.mean():.1%}, not one clean tone")
    return 1.0 / periods.mean()


def code_of(levels, vdd):
    """Return the signed trim code of seven bit levels in volts, bit 0 first."""
    bits = trim_codes.decisions(levels, vdd)
    if len(bits) != trim_codes.BITS:
        raise LaneError(f"{len(bits)} trim bits, expected {trim_codes.BITS}")
    unsigned = int(sum(int(bit) << index for index, bit in enumerate(bits)))
    return unsigned - 128 if unsigned >= 64 else unsigned


def decisions(table, sampler, vdd, begin, end, read_after=110e-12, code_before=15e-12):
    """Return the decisions of one sampler between begin and end from a recorded run.

    A decision is taken at each rising crossing of the sampler's clock pair, read from its output
    read_after later, with the code that its trim inputs held code_before the crossing and the
    differential level at the sampler inputs."""
    index = SAMPLERS.index(sampler)
    phase = PHASE_OF[index]
    clock_p, clock_n = table[f"ck{phase}"], table[f"ck{(phase + 4) % 8}"]
    time = np.asarray(table["time"], dtype=float)
    found = []
    for moment in crossings(time, clock_p, clock_n):
        if not begin <= moment <= end or moment + read_after > time[-1]:
            continue
        output = float(np.interp(moment + read_after, time, table[f"q{sampler}"]))
        bit = int(trim_codes.decisions([output], vdd)[0])
        levels = [float(np.interp(moment - code_before, time, table[f"trim_{sampler}_{bit_index}"]))
                  for bit_index in range(trim_codes.BITS)]
        level = float(np.interp(moment, time, table["sp"]) - np.interp(moment, time, table["sn"]))
        found.append(Decision(moment, code_of(levels, vdd), bit, level))
    return found


@dataclass
class Edge:
    """An edge code that lies in [low, high): low is known to be at or below it, high above it."""
    low: int = CODE_LOW - 1
    high: int = CODE_HIGH + 1

    @property
    def width(self):
        return self.high - self.low

    @property
    def value(self):
        """Return the code, half-way between two codes, at which the decision turns."""
        return 0.5 * (self.low + self.high)

    @property
    def open(self):
        return self.low < CODE_LOW or self.high > CODE_HIGH


def code_edges(records, tolerance=2, clashes=2):
    """Return the rising and falling edges that a sequence of decisions at trim codes brackets.

    records holds (code, bit) in order. After a 0 the sampler decides 1 at codes up to R, the
    rising edge; after a 1 it decides 0 at codes from F, the falling edge. The first record only
    sets the state. Where the decisions put an edge both at or above one code and below another
    that lies no higher, by up to tolerance codes, the edge is taken to lie between them. A
    decision that contradicts an edge's limit by more than that clears the limit, the later
    decision being the one the search went on from; more than clashes such decisions on one edge
    mean that the sampler remembers more than its last decision, and fail."""
    records = list(records)
    if len(records) < 2:
        raise LaneError("a code search needs at least two decisions")
    for code, bit in records:
        if bit not in (0, 1) or isinstance(bit, bool) or not CODE_LOW <= code <= CODE_HIGH:
            raise LaneError(f"decision ({code}, {bit}) is not a code and a bit")
    rising, falling = Edge(), Edge()
    count = {"rising": 0, "falling": 0}
    for (_, previous), (code, bit) in zip(records, records[1:]):
        edge, name = (rising, "rising") if previous == 0 else (falling, "falling")
        if bit:
            if code - edge.high + 1 > tolerance:
                edge.high = CODE_HIGH + 1
                count[name] += 1
            edge.low = max(edge.low, code)
        else:
            if edge.low - code + 1 > tolerance:
                edge.low = CODE_LOW - 1
                count[name] += 1
            edge.high = min(edge.high, code)
    for edge, name in ((rising, "rising"), (falling, "falling")):
        if count[name] > clashes:
            raise LaneError(f"{count[name]} decisions contradict the {name} edge's earlier limits by more than "
                            f"{tolerance} codes")
        if edge.high <= edge.low:
            edge.low, edge.high = edge.high - 1, edge.low + 1
    return rising, falling


@dataclass(frozen=True)
class SamplerFigures:
    """One sampler's search results, in codes and in volts at the sampler input."""
    rising: Edge
    falling: Edge
    rising_second: Edge
    line_step: float
    middle: float
    step: float
    offset: float
    hysteresis: float
    step_bound: bool


def sampler_figures(first, second, widest=4):
    """Return a sampler's middle code, trim step, offset and hysteresis from its two searches.

    first holds the decisions on the idle line and second those after the line stepped. The middle
    lies halfway between the two turning points, R + 1/2 and F - 1/2. The step is the line's step at the sampler input over
    the rising edge's move, and the offset at the idle line is the middle code times the step, the
    input that the trim cancels there. An edge known to more than widest codes fails, and so does
    one beyond the codes; a second rising edge beyond the codes leaves the step as an upper bound."""
    if not first or not second:
        raise LaneError("a sampler needs decisions on the idle line and after the step")
    rising, falling = code_edges([(item.code, item.bit) for item in first])
    second_rising, _ = code_edges([(item.code, item.bit) for item in second])
    for edge, name in ((rising, "rising edge on the idle line"), (falling, "falling edge on the idle line")):
        if edge.open:
            raise LaneError(f"the {name} lies beyond codes {CODE_LOW} to {CODE_HIGH}, so the trim cannot reach it")
        if edge.width > widest:
            raise LaneError(f"the {name} is known only to {edge.width} codes")
    line_step = float(np.mean([item.level for item in second]) - np.mean([item.level for item in first]))
    bound = second_rising.open
    if not bound and second_rising.width > widest:
        raise LaneError(f"the rising edge after the step is known only to {second_rising.width} codes")
    moved = second_rising.value - rising.value
    if bound:
        moved = (CODE_HIGH if line_step > 0 else CODE_LOW) - rising.value
    if moved == 0 or line_step == 0 or moved * line_step < 0:
        raise LaneError(f"a line step of {line_step * 1e3:+.2f} mV moved the rising edge by {moved:+.1f} codes, so "
                        "the trim step has no value or the wrong sign")
    step = line_step / moved
    middle = 0.5 * (rising.value + falling.value)
    return SamplerFigures(rising, falling, second_rising, line_step, middle, step, middle * step,
                          (falling.value - rising.value) * step, bound)


def model_offsets(figures, step):
    """Return each sampler's offset for a model that shares one trim step: its middle code times that step.

    The model's search then ends where the sampler's own does, whatever the sampler's own step."""
    if not step > 0:
        raise LaneError(f"the model's trim step {step} is not positive")
    return [item.middle * step for item in figures]


# ring

def unit_step(faster, slower, units):
    """Return the fractional frequency change of one vote from the ring with every up unit on and with every
    down unit on, 2 x units votes apart."""
    values = np.array([faster, slower], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)) or units < 1:
        raise LaneError(f"cannot take a step from {faster} and {slower} Hz over {units} units")
    return float((faster - slower) / (2 * units * (faster + slower) / 2))


def band_table(middles, ends, top):
    """Return the band table [[f(0), f(mid), f(top)] for each band].

    middles holds every band's frequency at mid code, ends {band: {0: frequency, top: frequency}}
    both end codes of some bands. Bands without measured ends take the mean fractional reach, at
    each end, of those that have them."""
    if len(middles) < 2 or not all(value > 0 for value in middles):
        raise LaneError("band table needs a positive frequency for every band at mid code")
    if not ends:
        raise LaneError("band table needs the end codes of at least one band")
    for band, points in ends.items():
        if set(points) != {0, top}:
            raise LaneError(f"band {band} needs its frequency at code 0 and at {top}, not at {sorted(points)}")
        if not points[0] < middles[band] < points[top]:
            raise LaneError(f"band {band}'s end codes do not lie on either side of its mid code")
    reach = {code: float(np.mean([ends[band][code] / middles[band] for band in ends])) for code in (0, top)}
    return [[ends[band][0], middle, ends[band][top]] if band in ends
            else [middle * reach[0], middle, middle * reach[top]] for band, middle in enumerate(middles)]


def phase_spacing(time, clocks, begin, end, frequency):
    """Return each phase's departure (s) from k T/8, less their mean, between begin and end.

    Phase k is the differential crossing of clocks[k] - clocks[k + 4], as the samplers see it.
    Single-ended crossings against a common level move with each buffer's own common mode, which
    mismatch spreads by tens of millivolts, and read tens of picoseconds where there are none."""
    if len(clocks) != 8:
        raise LaneError(f"{len(clocks)} clocks, expected 8")
    if not (math.isfinite(frequency) and frequency > 0):
        raise LaneError(f"ring frequency {frequency} is not positive")
    time = np.asarray(time, dtype=float)
    inside = (time >= begin) & (time <= end)
    period = 1.0 / frequency
    edges = [crossings(time[inside], np.asarray(clocks[k])[inside], np.asarray(clocks[(k + 4) % 8])[inside])
             for k in range(8)]
    if any(found.size < 1 for found in edges):
        raise LaneError(f"a clock pair never rises between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    reference = edges[0][0]
    errors = [float(np.mean((found - reference - k * period / 8 + period / 2) % period - period / 2))
              for k, found in enumerate(edges)]
    return [error - float(np.mean(errors)) for error in errors]


# placement of the data

def sampling_offset(decisions_by_sampler, time, level, limit=62.5e-12, step=0.25e-12, margin=0.01, spare=0.05):
    """Return (offset, low, high): where each sampler's decision lies against its clock crossing.

    Each sampler decides the sign of the level at its sampling instant, its clock crossing plus the
    offset. Every offset from -limit to limit is tried and the decisions that disagree with the
    recorded level are counted. The offsets with the fewest form runs, and the middle of the
    longest is returned with its ends. A decision whose level lies within margin of zero at the
    instant tried is left out there, since offset and hysteresis decide it. The samplers' own
    delays differ by a picosecond or so, so a spare share of the decisions may disagree; more than
    that, or a run that reaches the end of the scan, fails."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    items = [(moment, bit) for decisions in decisions_by_sampler for moment, bit in decisions]
    if len(items) < 8:
        raise LaneError("too few decisions to place the sampling instant")
    moments = np.array([moment for moment, _ in items])
    bits = np.array([bit for _, bit in items])
    offsets = np.arange(-limit, limit + step / 2, step)
    wrong = []
    for value in offsets:
        sampled = np.interp(moments + value, time, level)
        clear = np.abs(sampled) > margin
        wrong.append(int(np.sum((sampled[clear] > 0) != (bits[clear] == 1))) if np.any(clear) else len(items))
    wrong = np.array(wrong)
    fewest = int(wrong.min())
    if fewest > spare * len(items):
        raise LaneError(f"every sampling instant leaves {fewest} of {len(items)} decisions unexplained")
    runs, start = [], None
    for index, flag in enumerate(np.append(wrong == fewest, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((start, index - 1))
            start = None
    first, last = max(runs, key=lambda run: run[1] - run[0])
    if first == 0 or last == offsets.size - 1:
        raise LaneError("the agreeing sampling instants reach the end of the scan")
    return 0.5 * (offsets[first] + offsets[last]), offsets[first], offsets[last]


def first_start(instants, earliest, ui, crossing_delay, first_boundary=1):
    """Return the transmitter's first bit start that puts the first data crossing on a sampling instant.

    instants are the edge samplers' sampling instants, crossing_delay the time from a bit boundary
    at the transmitter to the zero crossing that it makes at the sampler inputs, and first_boundary
    the index of the first bit boundary that changes level. The instant taken is the first at or
    after earliest."""
    instants = np.sort(np.asarray(instants, dtype=float))
    later = instants[instants >= earliest]
    if later.size == 0:
        raise LaneError(f"no sampling instant after {earliest * 1e9:.3f} ns")
    return float(later[0] - first_boundary * ui - crossing_delay)


def boundary_delay(time, level, boundaries, ui):
    """Return the delay, modulo one UI, from the bit boundaries of a 1010 pattern to the zero crossings of level.

    Each crossing between the first and the last boundary is taken against the boundary before it.
    A 1010 pattern crosses zero once a UI, so its crossings fix the delay only to a whole UI. Rising
    and falling crossings lie apart by the front end's duty-cycle distortion, so the delays are
    averaged on a circle of one UI, which holds when the mean lies near 0 or near one UI."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    found = np.sort(np.concatenate([crossings(time, level, np.zeros_like(level), True),
                                    crossings(time, level, np.zeros_like(level), False)]))
    boundaries = np.sort(np.asarray(boundaries, dtype=float))
    if boundaries.size < 2:
        raise LaneError("the delay needs at least two bit boundaries")
    inside = found[(found >= boundaries[0]) & (found < boundaries[-1])]
    if inside.size < boundaries.size // 2:
        raise LaneError(f"{inside.size} crossings between {boundaries.size} bit boundaries")
    previous = boundaries[np.searchsorted(boundaries, inside, side="right") - 1]
    angles = 2 * np.pi * (inside - previous) / ui
    mean = np.angle(np.mean(np.exp(1j * angles)))
    spread = np.angle(np.exp(1j * (angles - mean)))
    if np.ptp(spread) > np.pi:
        raise LaneError("the crossings do not follow the boundaries at one delay")
    return float((mean / (2 * np.pi)) % 1.0 * ui)


def settled_delay(crossings_found, starts, first_boundary=1, skip=8, last=None):
    """Return the mean delay from the bit boundaries at starts to their zero crossings, and its spread.

    The first crossing after starts[first_boundary] belongs to that boundary, and every later one to
    the boundary a whole number of UI on. The first crossings after an idle line come late while the
    channel leaves its long run, so only boundaries skip to last - 1 are averaged."""
    starts = _series("the bit starts", starts, 2)
    crossings_found = np.sort(_series("the data crossings", crossings_found))
    ui = float(np.mean(np.diff(starts)))
    if not ui > 0:
        raise LaneError("the bit starts must rise")
    last = starts.size if last is None else last
    later = crossings_found[crossings_found > starts[first_boundary]]
    if later.size == 0:
        raise LaneError("no data crossing after the first bit boundary")
    first_delay = later[0] - starts[first_boundary]
    index = np.rint((later - first_delay - starts[0]) / ui).astype(int)
    chosen = (index >= skip) & (index < min(last, starts.size))
    if np.count_nonzero(chosen) < 4:
        raise LaneError(f"{np.count_nonzero(chosen)} data crossings of boundaries {skip} to {last - 1}, too few")
    delays = later[chosen] - starts[index[chosen]]
    if np.ptp(delays) > ui / 2:
        raise LaneError(f"the crossings follow their boundaries by {np.min(delays) * 1e12:.1f} to "
                        f"{np.max(delays) * 1e12:.1f} ps, not by one delay")
    return float(np.mean(delays)), float(np.ptp(delays))


def error_pct(model, transistors):
    """Return |model - transistors| / transistors in %."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise LaneError(f"cannot compare {model} with {transistors}")
    return 100.0 * abs(model - transistors) / transistors


# edge samplers against the data crossings

def wrapped(values, ui):
    """Return values folded into [-ui/2, ui/2)."""
    values = np.asarray(values, dtype=float)
    return values - ui * np.floor(values / ui + 0.5)


def _series(name, values, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise LaneError(f"{name} must be a finite series of at least {least} values")
    return values


def _unit(ui):
    if not (isinstance(ui, (int, float, np.floating)) and math.isfinite(ui) and ui > 0):
        raise LaneError(f"unit interval {ui!r} is not a positive time")
    return float(ui)


def edge_errors(crossings_found, instants, ui):
    """Return each data crossing's error: the nearest edge sampling instant less the crossing.

    A positive error means that the edge samplers decide after the crossing. The errors are folded
    into half a UI either side, since a sampler one UI away meets the next crossing. A crossing with
    no instant within one UI means that the instants miss part of the record, and fails."""
    ui = _unit(ui)
    crossings_found = _series("the data crossings", crossings_found)
    instants = np.sort(_series("the sampling instants", instants))
    index = np.searchsorted(instants, crossings_found)
    before = instants[np.clip(index - 1, 0, instants.size - 1)]
    after = instants[np.clip(index, 0, instants.size - 1)]
    nearest = np.where(np.abs(after - crossings_found) < np.abs(crossings_found - before), after, before)
    errors = nearest - crossings_found
    far = np.nonzero(np.abs(errors) > ui)[0]
    if far.size:
        raise LaneError(f"no edge sampling instant within one UI of the crossing at {crossings_found[far[0]] * 1e9:.4f} ns")
    return wrapped(errors, ui)


@dataclass(frozen=True)
class EdgeError:
    """Mean error of the edge samplers over some crossings, with its extremes, in seconds."""
    mean: float
    low: float
    high: float
    count: int


def mean_edge_error(errors, ui):
    """Return the mean of errors on a circle of one UI, and their extremes around it.

    Half a UI from the crossings the errors lie near both ends of the fold, where a plain mean
    would read zero, so the mean is taken on the circle."""
    ui = _unit(ui)
    errors = _series("the edge errors", errors)
    mean = float(wrapped(ui * np.angle(np.mean(np.exp(2j * np.pi * errors / ui))) / (2 * np.pi), ui))
    spread = wrapped(errors - mean, ui)
    return EdgeError(mean, mean + float(spread.min()), mean + float(spread.max()), int(errors.size))


def crossing_indices(crossings_found, first_crossing, ui, first_boundary=1):
    """Return the bit boundary of each crossing, counted from the first bit sent.

    The first crossing belongs to boundary first_boundary, and every later one lies a whole number
    of UI after it."""
    ui = _unit(ui)
    crossings_found = _series("the data crossings", crossings_found)
    if not math.isfinite(first_crossing):
        raise LaneError(f"first crossing {first_crossing!r} is no time")
    return first_boundary + (crossings_found - first_crossing) / ui


def occupancy(time, level, begin, end, threshold):
    """Return the share of the time from begin to end that level spends above threshold."""
    time = _series("the time", time, 2)
    level = _series("the level", level, 2)
    if time.size != level.size or np.any(np.diff(time) <= 0):
        raise LaneError("time and level must be equal series with time rising")
    if not time[0] <= begin < end <= time[-1]:
        raise LaneError(f"window {begin:.4g} to {end:.4g} s lies outside the record")
    grid = np.linspace(begin, end, max(2, int(np.ceil((end - begin) / 0.1e-12)) + 1))
    return float(np.mean(np.interp(grid, time, level) > threshold))


@dataclass(frozen=True)
class PullIn:
    """Where the edge samplers came within tolerance of their settled error for good.

    at is in UI since the first bit sent, or None when the last entries have not settled."""
    at: float
    reference: float


def pull_in(indices, errors, ui, tolerance=0.1, settled=8, reference=None):
    """Return the UI from which every error lies within tolerance UI of the reference.

    Without a reference, the mean of the last settled entries stands for it, which serves a run
    long enough to have locked. Where any of the last settled entries lies beyond tolerance, the
    loop has not settled, and at is None."""
    ui = _unit(ui)
    indices = _series("the crossing indices", indices, settled + 1)
    errors = _series("the edge errors", errors, settled + 1)
    if indices.size != errors.size:
        raise LaneError(f"{indices.size} indices against {errors.size} errors")
    if np.any(np.diff(indices) < 0):
        raise LaneError("the crossing indices must not decrease")
    if not 0 < tolerance < 0.5:
        raise LaneError(f"tolerance {tolerance} UI must lie between 0 and half a UI")
    if reference is None:
        reference = mean_edge_error(errors[-settled:], ui).mean
    elif not math.isfinite(reference):
        raise LaneError(f"reference {reference!r} is no time")
    outside = np.abs(wrapped(errors - reference, ui)) > tolerance * ui
    if np.any(outside[-settled:]):
        return PullIn(None, float(reference))
    late = np.nonzero(outside)[0]
    return PullIn(float(indices[late[-1] + 1] if late.size else indices[0]), float(reference))


# margin on the seeded set

def directional_steps(readings, units):
    """Return the fractional frequency change of one up vote and of one down vote.

    readings are five ring frequencies at one band and code, in equal segments one after another:
    at rest, every up unit on, at rest, every down unit on, at rest. Each step is taken against the
    mean of the two readings at rest around it, so a ring that drifts evenly through the segments
    gives the same steps as one that holds still. Both steps are positive where the up units speed the
    ring and the down units slow it."""
    values = np.asarray(readings, dtype=float)
    if values.shape != (5,) or not (np.all(np.isfinite(values)) and np.all(values > 0)) or units < 1:
        raise LaneError(f"cannot take steps from readings {list(readings)} over {units} units")
    up = (values[1] / ((values[0] + values[2]) / 2) - 1) / units
    down = (1 - values[3] / ((values[2] + values[4]) / 2)) / units
    return float(up), float(down)


def trimmed_residuals(figures, trims):
    """Return each sampler's offset (V) left at the logic's trim codes, its middle code less its trim times
    its own step."""
    trims = list(trims)
    if len(trims) != len(SAMPLERS) or len(figures) != len(SAMPLERS):
        raise LaneError(f"{len(figures)} samplers and {len(trims)} trims, expected {len(SAMPLERS)} of each")
    if not all(isinstance(code, (int, np.integer)) and CODE_LOW <= code <= CODE_HIGH for code in trims):
        raise LaneError(f"trims {trims} are not codes from {CODE_LOW} to {CODE_HIGH}")
    return [float((item.middle - code) * item.step) for item, code in zip(figures, trims)]


def residual_offsets(residuals, trims, step):
    """Return model offsets that leave exactly these residuals at these trims under one shared trim step."""
    if not step > 0:
        raise LaneError(f"the model's trim step {step} is not positive")
    if len(residuals) != len(trims):
        raise LaneError(f"{len(residuals)} residuals against {len(trims)} trims")
    return [float(residual + code * step) for residual, code in zip(residuals, trims)]


def sampler_hysteresis(figures):
    """Return each sampler's hysteresis (V) at its input, from its two turning points on the idle line."""
    if len(figures) != len(SAMPLERS):
        raise LaneError(f"{len(figures)} samplers, expected {len(SAMPLERS)}")
    values = [float(item.hysteresis) for item in figures]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise LaneError(f"hysteresis {values} must be finite and not negative")
    return values


def tracked_margin(widths, aperture, ui):
    """Return the narrowest tracked eye width (UI) less the sampler's aperture, in UI."""
    widths = _series("the tracked widths", widths)
    if np.any(widths < 0) or not (math.isfinite(aperture) and aperture >= 0):
        raise LaneError(f"widths {widths.tolist()} or aperture {aperture!r} cannot give a margin")
    return float(widths.min() - aperture / _unit(ui))
