#!/usr/bin/env python3
"""Logic timing estimate"""
import argparse
import gzip
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from revolvingphase import arithmetic  # noqa: E402

RTL = ROOT / "rtl"
SDC = RTL / "rx_logic.sdc"
TOP = "rx_logic"
OUTPUT = ROOT / "build" / "logic_timing"

LIBRARIES = ["asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
             "asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz",
             "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"]
DONT_USE = ["*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*"]
DRIVER = "BUFx2_ASAP7_75t_R"
LOAD_FF = 3.898
TIE_HIGH = ("TIEHIx1_ASAP7_75t_R", "H")
TIE_LOW = ("TIELOx1_ASAP7_75t_R", "L")

DOMAINS = ["clk_1g", "clk_word", "clk_ref"]
CROSSINGS = "path delay"
ASYNCHRONOUS = "asynchronous"
ESTIMATE = ("estimate: Yosys and ABC on the ASAP7 RVT slow Liberty, OpenSTA with ideal clocks; "
            "no placement, wires, clock tree, reset buffering or derate")

# Sections of the timing script: name, path group, path type
PATH_SECTIONS = ([(f"setup {domain}", domain, "max") for domain in DOMAINS]
                 + [(f"hold {domain}", domain, "min") for domain in DOMAINS]
                 + [("setup crossings", CROSSINGS, "max"), ("recovery", ASYNCHRONOUS, "max"),
                    ("removal", ASYNCHRONOUS, "min")])

# Instances of rx_logic whose endpoints are listed on their own
BLOCKS = {"words": "word_stage", "counter": "frequency_counter", "registers": "register_block",
          "control": "sequencer", "trim": "trim_search", "integral": "integral_path", "prbs": "prbs_checker",
          "scan": "eye_scan", "status_crossing": "snapshot_sync"}

SECTIONS = (["clocks", "checks"] + [name for name, _, _ in PATH_SECTIONS]
            + [f"block {instance}" for instance in BLOCKS] + ["end"])


# Liberty's timing groups on output pins, which the flow suppresses as well
SUPPRESSED = [1212]


class ReportError(Exception):
    pass


@dataclass
class TimingPath:
    group: str
    kind: str
    startpoint: str
    endpoint: str
    slack: float


def log(message):
    print(message, flush=True)


def sdc_period(text, name="clk_1g_period"):
    """Evaluate the plain `set` lines of an SDC and return one variable."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^set\s+(\w+)\s+(.+?)\s*$", line)
        if not match:
            continue
        variable, value = match.groups()
        expression = re.fullmatch(r"\[expr\s*\{(.+)\}\]", value)
        if expression:
            values[variable] = evaluate(expression.group(1), values)
        elif re.fullmatch(r"[-+]?\d+(\.\d*)?", value):
            values[variable] = float(value)
    if name not in values:
        raise ReportError(f"the SDC sets no {name}")
    return values[name]


def evaluate(expression, values):
    """Evaluate a Tcl arithmetic expression of numbers and $variables."""
    def name(match):
        if match.group(1) not in values:
            raise ReportError(f"the SDC uses ${match.group(1)} before it is set")
        return repr(values[match.group(1)])

    try:
        return arithmetic.evaluate(re.sub(r"\$(\w+)", name, expression), {})
    except arithmetic.ExpressionError as error:
        raise ReportError(f"the SDC: {error}") from None


def split_sections(text):
    """Split the timing script's output at its ### markers; tool errors anywhere fail."""
    sections = {}
    current = None
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line) or "Error:" in line:
            raise ReportError(f"timing error: {line.strip()}")
        marker = re.match(r"^### (.+?)\s*$", line)
        if marker:
            current = marker.group(1)
            if current in sections:
                raise ReportError(f"section {current!r} appears twice")
            sections[current] = []
            continue
        if current is not None:
            sections[current].append(line)
        elif line.startswith("Warning"):
            raise ReportError(f"warning while loading: {line.strip()}")
    for name in SECTIONS:
        if name not in sections:
            raise ReportError(f"the report has no section {name!r}")
    for name, lines in sections.items():
        if name != "checks":
            for line in lines:
                if line.startswith("Warning"):
                    raise ReportError(f"warning in section {name!r}: {line.strip()}")
    return sections


def parse_clocks(lines):
    """Return the period of each clock in report_clock_properties."""
    periods = {}
    for line in lines:
        if not line.strip() or line.startswith("Clock") or set(line.strip()) == {"-"}:
            continue
        match = re.fullmatch(r"(\S+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)(\s+\(generated\))?\s*", line)
        if not match:
            raise ReportError(f"unparsed clock line: {line!r}")
        periods[match.group(1)] = float(match.group(2))
    for clock in DOMAINS:
        if clock not in periods:
            raise ReportError(f"clock {clock} is not defined")
    ratio = periods["clk_word"] / periods["clk_1g"]
    if abs(ratio - 2.0) > 1e-3:
        raise ReportError(f"clk_word is clk_1g divided by {ratio:.3f}, not by two")
    return periods


def parse_unconstrained(lines):
    """Return check_setup's count of unconstrained endpoints, which is zero when it prints nothing."""
    count = 0
    listed = 0
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"Warning: There (?:are|is) (\d+) unconstrained endpoints?\.\s*", line)
        if match:
            count = int(match.group(1))
        elif line.startswith("  ") and count:
            listed += 1
        else:
            raise ReportError(f"unparsed check line: {line!r}")
    if listed != count:
        raise ReportError(f"check_setup counts {count} unconstrained endpoints but lists {listed}")
    return count


def parse_path(lines, group, kind):
    """Return the one path of a report_checks section, checking its group and type."""
    fields = {}
    slacks = []
    for line in lines:
        for key in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
            if line.startswith(f"{key}:"):
                if key in fields:
                    raise ReportError(f"more than one path in the {group} {kind} section")
                fields[key] = line.split(":", 1)[1].strip()
        if "slack" in line:
            match = re.fullmatch(r"\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*", line)
            if not match:
                raise ReportError(f"unparsed slack line: {line!r}")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack {slack} disagrees with {match.group(2)}")
            slacks.append(slack)
        if line.strip() == "No paths found.":
            raise ReportError(f"no {kind} path in group {group}")
    missing = [key for key in ("Startpoint", "Endpoint", "Path Group", "Path Type") if key not in fields]
    if missing or len(slacks) != 1:
        raise ReportError(f"the {group} {kind} section lacks {', '.join(missing) or 'one slack line'}")
    if fields["Path Group"] != group or fields["Path Type"] != kind:
        raise ReportError(f"asked for a {kind} path of {group}, got {fields['Path Type']} of {fields['Path Group']}")
    return TimingPath(group, kind, fields["Startpoint"].split()[0], fields["Endpoint"].split()[0], slacks[0])


def parse_endpoints(lines, name):
    """Return the worst setup endpoint of a block as (group, endpoint, slack), leaving out recovery."""
    group = None
    rows = []
    for line in lines:
        if not line.strip() or line.startswith(("Endpoint", "---")) or re.fullmatch(r"\s+Required\s+Actual\s*", line):
            continue
        header = re.fullmatch(r"max_delay/setup group (.+?)\s*", line)
        if header:
            group = header.group(1)
            continue
        match = re.fullmatch(r"(\S+) \(\S+\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)\s*", line)
        if not match or group is None:
            raise ReportError(f"unparsed endpoint line of {name}: {line!r}")
        required, arrival, slack = (float(match.group(index)) for index in (2, 3, 4))
        if abs(required - arrival - slack) > 0.02:
            raise ReportError(f"slack {slack} of {match.group(1)} is not its required less its arrival time")
        if group != ASYNCHRONOUS:
            rows.append((group, match.group(1), slack))
    if not rows:
        raise ReportError(f"no setup path ends in {name}")
    return min(rows, key=lambda row: row[2])


def summarise(text):
    """Return the clock periods, the unconstrained count, the path of each section and each block's worst."""
    sections = split_sections(text)
    periods = parse_clocks(sections["clocks"])
    unconstrained = parse_unconstrained(sections["checks"])
    paths = {name: parse_path(sections[name], group, kind) for name, group, kind in PATH_SECTIONS}
    blocks = {instance: parse_endpoints(sections[f"block {instance}"], instance) for instance in BLOCKS}
    return periods, unconstrained, paths, blocks


def worst(paths, names):
    """Return the path of least slack among the named sections."""
    return min((paths[name] for name in names), key=lambda path: path.slack)


def figures(periods, unconstrained, paths):
    """Return the printed figures, in ps, and the worst setup path."""
    values = {f"period_{clock}_ps": periods[clock] for clock in DOMAINS}
    values["unconstrained_endpoints"] = unconstrained
    for domain in DOMAINS:
        values[f"setup_slack_{domain}_ps"] = paths[f"setup {domain}"].slack
    values["setup_slack_crossings_ps"] = paths["setup crossings"].slack
    for domain in DOMAINS:
        values[f"hold_slack_{domain}_ps"] = paths[f"hold {domain}"].slack
    setup = worst(paths, [f"setup {domain}" for domain in DOMAINS] + ["setup crossings"])
    hold = worst(paths, [f"hold {domain}" for domain in DOMAINS])
    values["setup_slack_ps"] = setup.slack
    values["hold_slack_ps"] = hold.slack
    values["recovery_slack_ps"] = paths["recovery"].slack
    values["removal_slack_ps"] = paths["removal"].slack
    return values, setup, hold


def flow_home():
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    return Path(os.environ["FLOW_HOME"])


def libraries(folder):
    """Unzip the slow corner's Liberty into the build folder and return the paths."""
    source = flow_home() / "platforms" / "asap7" / "lib" / "NLDM"
    paths = []
    for name in LIBRARIES:
        path = source / name
        if not path.exists():
            raise ReportError(f"no Liberty {path}")
        if name.endswith(".gz"):
            target = folder / name[:-3]
            with gzip.open(path, "rb") as packed, open(target, "wb") as unpacked:
                shutil.copyfileobj(packed, unpacked)
            paths.append(target)
        else:
            paths.append(path)
    return paths


def sources(folder=RTL):
    package = folder / "revolvingphase_pkg.sv"
    if not package.exists():
        raise ReportError(f"no {package}")
    return [package] + sorted(path for path in folder.glob("*.sv") if path != package)


def run(command, folder, name):
    """Run one tool, log its output, and return the output and its CPU seconds."""
    tool = shutil.which(command[0])
    if tool is None:
        raise ReportError(f"{command[0]} is not on the path")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run([tool] + command[1:], cwd=folder, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        raise ReportError(f"{command[0]} did not finish within an hour") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise ReportError(f"{command[0]} exited with {result.returncode}; see {folder / name}.log\n"
                          + output[-3000:])
    return output, cpu


def synthesise(folder, liberty, period, rtl):
    """Map rx_logic onto the cells with ABC aiming at the clk_1g period, and return the netlist."""
    netlist = folder / f"{TOP}.v"
    flow = flow_home()
    constraints = folder / "abc.constr"
    constraints.write_text(f"set_driving_cell {DRIVER}\nset_load {LOAD_FF}\n")
    sequential = [path for path in liberty if "_SEQ_" in path.name][0]
    every = " ".join(f"-liberty {path}" for path in liberty)
    avoid = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = "\n".join([
        f"read_liberty -lib -ignore_miss_dir {' '.join(str(path) for path in liberty)}",
        f"read_slang {' '.join(str(path) for path in sources(rtl))}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten -extra-map {flow / 'platforms' / 'common' / 'lcu_kogge_stone.v'}",
        "rename -wire",
        "opt -purge",
        f"dfflibmap -liberty {sequential} {avoid}",
        "opt",
        "setundef -zero",
        f"abc -script {flow / 'scripts' / 'abc_speed.script'} -D {period:.0f} -constr {constraints} {every} {avoid}",
        "splitnets",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {' '.join(TIE_HIGH)} -locell {' '.join(TIE_LOW)}",
        "check -assert -mapped",
        f"tee -o {folder / 'cells.txt'} stat {every}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ]) + "\n"
    (folder / "synth.ys").write_text(script)
    output, cpu = run(["yosys", "-q", "-l", str(folder / "yosys_full.log"), "-s", "synth.ys"], folder, "yosys")
    full = (folder / "yosys_full.log").read_text()
    if "ERROR" in full or not netlist.exists():
        raise ReportError(f"Yosys failed; see {folder / 'yosys_full.log'}")
    cells = re.findall(r"^\s+(\d+)\s+\S+\s+cells\s*$", (folder / "cells.txt").read_text(), re.M)
    if not cells:
        raise ReportError(f"no cell count in {folder / 'cells.txt'}")
    return netlist, int(cells[-1]), cpu


def timing_script(liberty, netlist):
    lines = [f"suppress_msg {' '.join(str(number) for number in SUPPRESSED)}"]
    lines += [f"read_liberty {path}" for path in liberty]
    lines += [f"read_verilog {netlist}", f"link_design {TOP}", f"read_sdc {SDC}",
              'puts "### clocks"', "report_clock_properties",
              'puts "### checks"',
              "check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops -multiple_clock"]
    for name, group, kind in PATH_SECTIONS:
        lines += [f'puts "### {name}"',
                  f"report_checks -path_delay {kind} -path_group [list {{{group}}}] -group_path_count 1 -digits 2"
                  " -no_line_splits"]
    for instance in BLOCKS:
        lines += [f'puts "### block {instance}"',
                  f"report_checks -path_delay max -to [get_cells {{{instance}.*}}] -group_path_count 1 -digits 2"
                  " -format end -no_line_splits"]
    lines += ['puts "### end"']
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT, help="build folder (default build/logic_timing)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="RTL folder (default rtl)")
    arguments = parser.parse_args()
    rtl = arguments.rtl.resolve()
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log(ESTIMATE)

    # Read the clock period and the cells
    period = sdc_period(SDC.read_text())
    log(f"clk_1g period {period:.2f} ps from {SDC.relative_to(ROOT)}")
    liberty = libraries(folder)
    log(f"{len(liberty)} Liberty files of the slow corner in {folder}")

    # Synthesise
    log(f"synthesising {TOP} from {len(sources(rtl))} files in {rtl} with ABC aiming at {period:.0f} ps")
    netlist, cells, synthesis_cpu = synthesise(folder, liberty, period, rtl)
    log(f"synthesis done: {cells} cells, {synthesis_cpu:.1f} CPU s")

    # Time
    (folder / "timing.tcl").write_text(timing_script(liberty, netlist))
    log("timing with OpenSTA against the SDC")
    output, timing_cpu = run(["sta", "-no_init", "-no_splash", "-exit", "timing.tcl"], folder, "sta")
    log(f"timing done: {timing_cpu:.1f} CPU s")
    periods, unconstrained, paths, blocks = summarise(output)
    values, setup, hold = figures(periods, unconstrained, paths)

    # Report
    values["cells"] = cells
    values["synthesis_cpu_s"] = synthesis_cpu
    values["timing_cpu_s"] = timing_cpu
    values["cpu_s"] = synthesis_cpu + timing_cpu
    for name, value in values.items():
        log(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    log("worst setup endpoint of each block, recovery left out:")
    for instance, (group, endpoint, slack) in blocks.items():
        log(f"  {BLOCKS[instance]:18} {group:10} {slack:9.2f} ps  {endpoint}")
    log(f"worst setup path ({setup.group}): {setup.startpoint} -> {setup.endpoint}, {setup.slack:.2f} ps")
    log(f"worst hold path ({hold.group}): {hold.startpoint} -> {hold.endpoint}, {hold.slack:.2f} ps")
    recovery = paths["recovery"]
    log(f"worst recovery path: {recovery.startpoint} -> {recovery.endpoint}, {recovery.slack:.2f} ps "
        "(the reset nets are not buffered before the flow)")
    log(ESTIMATE)
    if unconstrained:
        raise ReportError(f"{unconstrained} endpoints are unconstrained; see {folder / 'sta.log'}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"logic timing failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
