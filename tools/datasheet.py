#!/usr/bin/env python3
"""Datasheet and README tables from one signoff run."""
import argparse
import csv
import fnmatch
import itertools
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = "tools/datasheet.py"
SECTIONS = ("characteristics", "open items", "bench cost", "results")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SOURCES = ("bench model", "schematic", "model", "layout", "RTL")
CPU_LINES = (re.compile(r"^cpu_s(?:econds)? = ([0-9.eE+-]+)\s*$"),
             re.compile(r"^cpu seconds: ([0-9.]+) in Python, ([0-9.]+) in ngspice\s*$"))
NOT_RUN = "not run in this run"


class DatasheetError(Exception):
    pass


def log(message):
    print(f"datasheet: {message}", flush=True)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    corners: tuple
    at: dict = field(default_factory=dict)
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    project: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def reported(self):
        return self.low is None and self.high is None

    def points(self):
        """Return the run's 'where' text of every point the row is held at, in corner order."""
        keys = sorted(self.at)
        choices = [self.at[key] if isinstance(self.at[key], list) else [self.at[key]] for key in keys]
        points = []
        for corner in self.corners:
            for combination in itertools.product(*choices):
                words = [corner] + [f"{key}={number(value)}" for key, value in zip(keys, combination)]
                points.append(" ".join(words))
        return points


@dataclass(frozen=True)
class Entry:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Pending:
    key: str
    reason: str
    group: str


@dataclass
class Line:
    """One row of the characteristics table."""
    row: Row
    where: str
    entry: Entry | None
    status: str
    source: str
    pending: str | None


def number(value):
    if isinstance(value, bool):
        raise DatasheetError(f"a condition reads {value!r}, not a number")
    if isinstance(value, int) or float(value).is_integer():
        return str(int(value))
    return f"{value:g}"


# inputs

def read_toml(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_corners(limits):
    corners = []
    for item in limits.get("corner", []):
        try:
            corners.append(Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]),
                                  dict(item.get("params", {}))))
        except KeyError as missing:
            raise DatasheetError(f"a corner has no {missing}") from None
    if not corners:
        raise DatasheetError("the limits name no corner")
    return corners


def read_rows(table, corners, project, path):
    """Return the [[spec]] rows of one configuration file."""
    names = [corner.name for corner in corners]
    rows = []
    for item in table.get("spec", []):
        for key in ("name", "figure", "unit", "about"):
            if key not in item:
                raise DatasheetError(f"{path}: a [[spec]] row has no {key}: {item}")
        if "." not in item["figure"]:
            raise DatasheetError(f"{path}: row {item['name']} has figure {item['figure']!r}, not BENCH.NAME")
        held = tuple(item.get("corners", names))
        unknown = [corner for corner in held if corner not in names]
        if unknown:
            raise DatasheetError(f"{path}: row {item['name']} is held at unknown corners {unknown}")
        rows.append(Row(item["name"], item["figure"], item["unit"], item["about"], held, dict(item.get("at", {})),
                        item.get("min"), item.get("max"), bool(item.get("stretch", False)), project))
    return rows


def read_values(path):
    """Return {(row, where): Entry} from signoff's values.csv, failing on any line it cannot read."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no file {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: the header is {lines[0] if lines else 'missing'}, not {','.join(COLUMNS)}")
    entries = {}
    for index, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS) or not all(text.strip() for text in fields[:4]):
            raise DatasheetError(f"{path}:{index}: garbled line {','.join(fields)!r}")
        row, where, value, unit, netlist = (text.strip() for text in fields)
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{index}: value {value!r} of {row} is not a number") from None
        if value != value:
            raise DatasheetError(f"{path}:{index}: value of {row} at {where} is not a number")
        if (row, where) in entries:
            raise DatasheetError(f"{path}:{index}: a second value of {row} at {where}")
        entries[(row, where)] = Entry(row, where, value, unit, netlist)
    return entries


def read_pending(path):
    """Return the pending list's rows with the comment line that heads their group."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no file {path}")
    items, group, previous_blank = [], "", True
    for index, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        if not stripped:
            previous_blank = True
            continue
        if stripped.startswith("#"):
            if previous_blank:
                group = stripped.lstrip("#").strip()
            previous_blank = False
            continue
        previous_blank = False
        parts = stripped.split(None, 1)
        if len(parts) != 2 or not re.fullmatch(r"[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*.-]+){0,2}", parts[0]):
            raise DatasheetError(f"{path}:{index}: garbled pending line {stripped!r}")
        items.append(Pending(parts[0], parts[1].strip(), group))
    return items


def read_cpu(path):
    """Return the CPU seconds that a bench point printed, or None where it printed none."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no bench log {path}")
    found = None
    for text in path.read_text(errors="replace").splitlines():
        for pattern in CPU_LINES:
            match = pattern.match(text)
            if match:
                found = sum(float(group) for group in match.groups())
    return found


def point_folder(where):
    return where.replace("=", "_").replace(" ", "_")


# judging each point

def source_of(row, entry):
    """Return where a row's figure comes from: the about's last parenthesis, else the run's netlist column."""
    match = re.search(r"\(([^()]*)\)\s*$", row.about)
    if match:
        first = match.group(1).split(",")[0].strip()
        if first in SOURCES:
            return first
    if entry is not None and entry.netlist:
        return entry.netlist
    return "not stated"


def measures(row):
    """Return the about without its source parenthesis, keeping any words after the source."""
    match = re.search(r"\s*\(([^()]*)\)\s*$", row.about)
    if not match:
        return row.about
    parts = [part.strip() for part in match.group(1).split(",")]
    if parts[0] not in SOURCES:
        return row.about
    rest = ", ".join(parts[1:])
    return row.about[:match.start()] + (f", {rest}" if rest else "")


def judge(row, value):
    """Return met, missed or reported for one figure."""
    if row.reported:
        return "reported"
    met = (row.low is None or value >= row.low) and (row.high is None or value <= row.high)
    verdict = "met" if met else "missed"
    return f"stretch, {verdict}" if row.stretch else verdict


def pending_reason(row, pending, config_name):
    """Return the pending item that covers a row: its own key, or the bench's part not built yet."""
    for item in pending:
        if fnmatch.fnmatchcase(f"{config_name}:spec:{row.name}", item.key) or item.key == row.bench:
            return item
    return None


def lines_of(rows, entries, pending, config_name):
    """Return one Line for every point of every row, and fail on a figure that no row names."""
    lines, missing = [], []
    named = set()
    for row in rows:
        for where in row.points():
            named.add((row.name, where))
            entry = entries.get((row.name, where))
            excuse = pending_reason(row, pending, config_name)
            if entry is None:
                if excuse is None:
                    missing.append(f"{row.name} at {where}")
                status = "pending" if excuse else NOT_RUN
            else:
                if entry.unit != row.unit:
                    raise DatasheetError(f"{row.name} at {where} is in {entry.unit}, the row in {row.unit}")
                status = judge(row, entry.value)
            lines.append(Line(row, where, entry, status, source_of(row, entry),
                              excuse.reason if excuse and entry is None else None))
    stray = sorted(f"{row} at {where}" for row, where in entries if (row, where) not in named)
    if stray:
        raise DatasheetError(f"the run holds figures that no row names: {', '.join(stray)}")
    if missing:
        raise DatasheetError("the run has no figure, and the pending list no entry, for "
                             + ", ".join(missing))
    return lines


# text

def figure_text(value):
    """Return a figure to four significant digits, or one decimal from 1000 up, without trailing zeros."""
    if float(value).is_integer():
        return str(int(value))
    size = abs(value)
    decimals = 0 if size >= 1000 else 1 if size >= 100 else 2 if size >= 10 else 3 if size >= 1 else None
    text = f"{value:.{decimals}f}" if decimals is not None else f"{value:.4g}"
    if "." in text and "e" not in text:
        text = text.rstrip("0").rstrip(".")
    return text


def limit_text(row, unit=True):
    suffix = f" {row.unit}" if unit else ""
    if row.low is not None and row.high is not None:
        return f"{figure_text(row.low)} to {figure_text(row.high)}{suffix}"
    if row.low is not None:
        return f"at least {figure_text(row.low)}{suffix}"
    if row.high is not None:
        return f"at most {figure_text(row.high)}{suffix}"
    return "none"


def conditions(where, corners):
    """Return a point's corner with its process, supply and temperature after its own changes."""
    name, *changes = where.split()
    corner = corners[name]
    values = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    others = []
    for change in changes:
        key, value = change.split("=", 1)
        if key in ("vdd", "temp"):
            values[key] = float(value)
        else:
            others.append(f"{key} {value}")
    temperature = f"{values['temp']:g}".replace("-", "−")
    text = f"{name}: {values['process']}, {values['vdd']:g} V, {temperature} °C"
    return ", ".join([text] + others)


def begin(section):
    return f"<!-- begin: generated by {TOOL} ({section}); do not edit -->"


def end(section):
    return f"<!-- end: generated by {TOOL} ({section}) -->"


def ordered(lines):
    """Put the specification's rows first, then the project's, then the reported figures."""
    def group(line):
        if line.row.reported:
            return 2
        return 1 if line.row.project else 0
    return sorted(lines, key=group)


def characteristics(lines, corners, label):
    table = ["| row | what it measures | corner and conditions | limit | figure | status | source | run |",
             "|---|---|---|---|---|---|---|---|"]
    for line in ordered(lines):
        row = line.row
        owner = " (project's)" if row.project else ""
        figure = f"{figure_text(line.entry.value)} {row.unit}" if line.entry else NOT_RUN
        table.append(f"| {row.name} | {measures(row)} | {conditions(line.where, corners)} | "
                     f"{limit_text(row)}{owner if not row.reported else ''} | {figure} | {line.status} | "
                     f"{line.source} | {label} |")
    counts = {}
    for line in lines:
        counts[line.status] = counts.get(line.status, 0) + 1
    summary = ", ".join(f"{count} {status.replace(', ', ' ')}" for status, count in sorted(counts.items()))
    return [f"Every figure below comes from one run ({label}). Points: {summary}.", ""] + table


def open_items(pending):
    if not pending:
        return ["The pending list is empty."]
    table = ["| item | group | reason |", "|---|---|---|"]
    for item in pending:
        table.append(f"| `{item.key}` | {item.group} | {item.reason} |")
    return table


def bench_cost(costs, label):
    table = ["| bench | points | CPU of a point | CPU in all |", "|---|---|---|---|"]
    total = 0.0
    for bench, values in costs.items():
        printed = [value for value in values.values() if value is not None]
        silent = [point for point, value in values.items() if value is None]
        span = "none printed" if not printed else (
            f"{min(printed):.0f} s" if len(printed) == 1 else f"{min(printed):.0f} to {max(printed):.0f} s")
        if silent and printed:
            span += f" ({len(silent)} printed none)"
        total += sum(printed)
        table.append(f"| {bench} | {len(values)} | {span} | {sum(printed):.0f} s |")
    return [f"CPU time that each bench point printed in one run ({label}), {total / 60:.0f} CPU minutes in all.",
            ""] + table


def short_cell(points):
    """Return the README's cell for one corner: the figures of the row's points there."""
    texts = []
    for line in points:
        texts.append(figure_text(line.entry.value) if line.entry else "not run")
    return ", ".join(texts)


def short_status(points):
    statuses = [line.status for line in points]
    missed = sorted({line.where for line in points if line.status.endswith("missed")})
    if missed:
        prefix = "stretch, " if points[0].row.stretch else ""
        return f"{prefix}missed at {', '.join(missed)}"
    if all(status in ("pending", NOT_RUN) for status in statuses):
        return "not run, pending" if "pending" in statuses else NOT_RUN
    judged = [status for status in statuses if status not in ("pending", NOT_RUN)]
    text = judged[0]
    if len(judged) < len(statuses):
        text += ", not run at " + ", ".join(line.where for line in points if line.entry is None)
    return text


def results(lines, corner_names, label):
    header = "| row | limit | " + " | ".join(corner_names) + " | status | source |"
    table = [header, "|" + "---|" * (len(corner_names) + 4)]
    by_row = {}
    for line in ordered(lines):
        by_row.setdefault(line.row.name, []).append(line)
    for name, points in by_row.items():
        row = points[0].row
        extra = sorted({" ".join(line.where.split()[1:]) for line in points} - {""})
        title = f"{name} ({'; '.join(extra)})" if extra else name
        limit = limit_text(row) if not row.reported else f"reported, {row.unit}"
        if row.project and not row.reported:
            limit += " (project's)"
        cells = [short_cell([line for line in points if line.where.split()[0] == corner]) for corner in corner_names]
        table.append(f"| {title} | {limit} | " + " | ".join(cells) + f" | {short_status(points)} | {points[0].source} |")
    return [f"Every figure below comes from one run ({label}). An empty cell is a corner at which the row is not held.",
            ""] + table


def block(section, body):
    return "\n".join([begin(section), ""] + body + ["", end(section)])


def insert(document, section, body, name):
    """Return the document with one generated section replaced between its markers."""
    start, stop = begin(section), end(section)
    if document.count(start) != 1 or document.count(stop) != 1 or document.index(start) > document.index(stop):
        raise DatasheetError(f"{name} needs exactly one pair of markers for the section {section}, in order")
    head, rest = document.split(start)
    _, tail = rest.split(stop)
    return head + block(section, body) + tail


# whole run

def build(run, label, limits_path, config_path, pending_path):
    """Return the generated sections, by name, from one run folder and the configuration."""
    log(f"reading the limits {limits_path} and the project's rows in {config_path}")
    limits = read_toml(limits_path)
    config = read_toml(config_path)
    corners = read_corners(limits)
    rows = read_rows(limits, corners, False, limits_path) + read_rows(config, corners, True, config_path)
    duplicates = sorted({row.name for row in rows if [other.name for other in rows].count(row.name) > 1})
    if duplicates:
        raise DatasheetError(f"rows named twice: {duplicates}")
    config_name = config.get("name", Path(config_path).stem)
    log(f"{len(rows)} rows, {sum(len(row.points()) for row in rows)} points, corners "
        f"{', '.join(corner.name for corner in corners)}")

    spec = Path(run) / "spec"
    entries = read_values(spec / "values.csv")
    log(f"{len(entries)} figures in {spec / 'values.csv'}")
    pending = read_pending(pending_path)
    log(f"{len(pending)} items in {pending_path}")
    lines = lines_of(rows, entries, pending, config_name)
    for line in lines:
        if line.entry is None:
            log(f"{line.row.name} at {line.where}: {NOT_RUN} ({line.status})")
        elif line.status.endswith("missed"):
            log(f"{line.row.name} at {line.where}: {figure_text(line.entry.value)} {line.row.unit}, {line.status}")

    # Read each point's CPU from its log
    # A point with no figure is counted only where its log is there, since a bench that stopped leaves one.
    costs = {}
    for line in lines:
        point = spec / line.row.bench / point_folder(line.where) / "command.log"
        if line.entry is None and not point.exists():
            continue
        costs.setdefault(line.row.bench, {})
        if point not in costs[line.row.bench]:
            costs[line.row.bench][point] = read_cpu(point)
            if costs[line.row.bench][point] is None:
                log(f"{point} prints no CPU time")
    corner_names = [corner.name for corner in corners]
    by_name = {corner.name: corner for corner in corners}
    return {
        "characteristics": characteristics(lines, by_name, label),
        "open items": open_items(pending),
        "bench cost": bench_cost(costs, label),
        "results": results(lines, corner_names, label),
    }, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "revolvingphase"),
                        help="a signoff run folder holding spec/values.csv and each point's command.log")
    parser.add_argument("--label", required=True, help="words naming the run, such as 'CI run of commit 51454db'")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "revolvingphase.limits.toml"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "revolvingphase.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)

    sections, lines = build(args.run, args.label, args.limits, args.config, args.pending)

    # Replace every section before writing either file
    sheet = Path(args.datasheet)
    readme = Path(args.readme)
    for path in (sheet, readme):
        if not path.exists():
            raise DatasheetError(f"no file {path}")
    sheet_text = sheet.read_text()
    for section in ("characteristics", "open items", "bench cost"):
        sheet_text = insert(sheet_text, section, sections[section], sheet.name)
    readme_text = insert(readme.read_text(), "results", sections["results"], readme.name)
    sheet.write_text(sheet_text)
    log(f"wrote {len(lines)} points, the open items and the bench cost into {sheet}")
    readme.write_text(readme_text)
    log(f"wrote the results table into {readme}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
