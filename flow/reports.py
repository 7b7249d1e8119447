"""Flow report reading"""
import re
from dataclasses import dataclass, field

CORNERS = ("slow", "fast")
BIT_CLOCK_PORT = "clk_1g"
SECTIONS = ["clocks", "clock sources", "setup", "hold", "worst setup path", "worst hold path", "end"]
CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}


class ReportError(Exception):
    pass


@dataclass
class Clock:
    name: str
    period_ps: float
    generated: bool
    sources: list = field(default_factory=list)


@dataclass
class Endpoint:
    corner: str
    check: str
    group: str
    name: str
    slack_ps: float


@dataclass
class CornerTiming:
    corner: str
    clocks: dict
    setup: list
    hold: list


def split_sections(text, corner):
    """Split one corner's timing report at its ### markers."""
    sections = {}
    current = None
    for line in text.splitlines():
        if re.match(r"^\s*(\[ERROR|Error\b)", line):
            raise ReportError(f"{corner}: tool error in the report: {line.strip()}")
        marker = re.match(r"^### (.+?)\s*$", line)
        if marker:
            current = marker.group(1)
            if current in sections:
                raise ReportError(f"{corner}: section {current!r} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
        elif line.strip():
            raise ReportError(f"{corner}: text before the first section: {line.strip()!r}")
    if f"corner {corner}" not in sections:
        raise ReportError(f"the report does not name the {corner} corner")
    for name in SECTIONS:
        if name not in sections:
            raise ReportError(f"{corner}: the report has no section {name!r}")
    return sections


def parse_clocks(lines, source_lines, corner):
    """Return each clock with its period, whether it is generated, and its source ports and pins."""
    clocks = {}
    for line in lines:
        if not line.strip() or line.startswith("Clock") or set(line.strip()) == {"-"}:
            continue
        match = re.fullmatch(r"(\S+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)(\s+\(generated\))?\s*", line)
        if not match:
            raise ReportError(f"{corner}: unparsed clock line: {line!r}")
        clocks[match.group(1)] = Clock(match.group(1), float(match.group(2)), bool(match.group(5)))
    if not clocks:
        raise ReportError(f"{corner}: no clock is defined")
    for line in source_lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"(\S+) (clock|generated) (port|pin) (\S+)\s*", line)
        if not match:
            raise ReportError(f"{corner}: unparsed clock source line: {line!r}")
        name, kind, type_, source = match.groups()
        if name not in clocks:
            raise ReportError(f"{corner}: clock source of an unknown clock {name}")
        if clocks[name].generated != (kind == "generated"):
            raise ReportError(f"{corner}: clock {name} is {kind} in one list and not in the other")
        clocks[name].sources.append((type_, source))
    for clock in clocks.values():
        if not clock.sources:
            raise ReportError(f"{corner}: clock {clock.name} has no source")
    return clocks


def parse_endpoints(lines, check, corner):
    """Return the worst endpoint of each path group in a report_checks -format end listing."""
    header = CHECKS[check]
    group = None
    endpoints = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith(("Endpoint", "---")) or re.fullmatch(r"Required\s+Actual", stripped):
            continue
        if stripped == "No paths found.":
            raise ReportError(f"{corner}: no {check} path")
        title = re.fullmatch(r"(\S+) group (.+?)\s*", line)
        if title:
            if title.group(1) != header:
                raise ReportError(f"{corner}: a {title.group(1)} group in the {check} section")
            group = title.group(2)
            continue
        match = re.fullmatch(r"(\S+) \(\S+\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)\s*", line)
        if not match or group is None:
            raise ReportError(f"{corner}: unparsed {check} line: {line!r}")
        required, actual, slack = (float(match.group(index)) for index in (2, 3, 4))
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > 0.02:
            raise ReportError(f"{corner}: {check} slack {slack} of {match.group(1)} does not follow from its times")
        if (slack < 0) != (match.group(5) == "VIOLATED"):
            raise ReportError(f"{corner}: {check} slack {slack} disagrees with {match.group(5)}")
        endpoints.append(Endpoint(corner, check, group, match.group(1), slack))
    if not endpoints:
        raise ReportError(f"{corner}: the {check} section lists no endpoint")
    return endpoints


def parse_timing(text, corner):
    """Read one corner's timing report."""
    sections = split_sections(text, corner)
    clocks = parse_clocks(sections["clocks"], sections["clock sources"], corner)
    setup = parse_endpoints(sections["setup"], "setup", corner)
    hold = parse_endpoints(sections["hold"], "hold", corner)
    return CornerTiming(corner, clocks, setup, hold)


def worst(endpoints):
    """Return the endpoint of least slack."""
    if not endpoints:
        raise ReportError("no endpoint to pick from")
    return min(endpoints, key=lambda endpoint: endpoint.slack_ps)


def bit_clock(clocks, port=BIT_CLOCK_PORT):
    """Return the clock created on the port, whatever its name."""
    found = [clock for clock in clocks.values() if not clock.generated and ("port", port) in clock.sources]
    if len(found) != 1:
        raise ReportError(f"{len(found)} clocks are created on port {port}, not one")
    return found[0]


def word_clock(clocks):
    """Return the one generated clock."""
    found = [clock for clock in clocks.values() if clock.generated]
    if len(found) != 1:
        raise ReportError(f"{len(found)} generated clocks, not one")
    return found[0]


def same_clocks(timings):
    """Check that every corner read the same clocks, and return them."""
    first = timings[0]
    for timing in timings[1:]:
        mine = {name: (clock.period_ps, clock.generated, sorted(clock.sources)) for name, clock in first.clocks.items()}
        theirs = {name: (clock.period_ps, clock.generated, sorted(clock.sources)) for name, clock in timing.clocks.items()}
        if mine != theirs:
            raise ReportError(f"the {first.corner} and {timing.corner} corners read different clocks")
    return first.clocks


def parse_derate(sdc):
    """Return the least on-chip derate in percent over cell and net delays, early and late, from an SDC."""
    factors = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        if not words or not re.fullmatch(r"\d+(\.\d+)?", words[-1]):
            raise ReportError(f"unparsed derate line: {line!r}")
        value = float(words[-1])
        flags = set(words[:-1])
        unknown = flags - {"-early", "-late", "-cell_delay", "-net_delay", "-data", "-clock", "-rise", "-fall"}
        timings = flags & {"-early", "-late"}
        if unknown or len(timings) != 1:
            raise ReportError(f"unparsed derate line: {line!r}")
        timing = timings.pop()
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in flags] or ["-cell_delay", "-net_delay"]
        paths = [path for path in ("-data", "-clock") if path in flags] or ["-data", "-clock"]
        edges = [edge for edge in ("-rise", "-fall") if edge in flags] or ["-rise", "-fall"]
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[(timing, kind, path, edge)] = value
    margins = []
    for timing in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            for path in ("-data", "-clock"):
                for edge in ("-rise", "-fall"):
                    factor = factors.get((timing, kind, path, edge), 1.0)
                    margins.append((1.0 - factor) if timing == "-early" else (factor - 1.0))
    return 100.0 * min(margins)


def route_violations(log):
    """Return the detailed router's violation count after its last iteration."""
    if not re.search(r"\bComplete detail routing\b", log):
        raise ReportError("the detailed route log does not reach the end of routing")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise ReportError("the detailed route log gives no violation count")
    return int(counts[-1])
