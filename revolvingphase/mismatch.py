"""Threshold mismatch on every FinFET of a deck."""
import hashlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

ONE_FIN_SIGMA = 0.020
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class MismatchError(ValueError):
    """A deck or netlist that cannot be seeded as written."""


@dataclass
class Subcircuit:
    name: str
    header: list
    body: list = field(default_factory=list)


def threshold_offset(seed, path, fins, sigma=ONE_FIN_SIGMA):
    """Return the threshold offset in volts of the device at path, sigma / sqrt(fins) times a unit normal.

    The normal comes from a hash of the seed and the lower-case instance path, so a device keeps its
    value in every deck that holds it, whatever else the deck contains."""
    if not fins > 0:
        raise MismatchError(f"{path}: fin count {fins} is not positive")
    digest = hashlib.sha256(f"{seed}:{path.lower()}".encode()).digest()
    first = (int.from_bytes(digest[:8], "big") + 0.5) / 2 ** 64
    second = int.from_bytes(digest[8:16], "big") / 2 ** 64
    normal = math.sqrt(-2 * math.log(first)) * math.cos(2 * math.pi * second)
    return sigma / math.sqrt(fins) * normal


def joined_lines(text):
    """Return the lines of a netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    """Split a netlist line at blanks outside braces and parentheses."""
    words, depth, current = [], 0, ""
    for character in line:
        if character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise MismatchError(f"unbalanced braces in: {line}")
    if current:
        words.append(current)
    return words


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MismatchError(f"{where}: '{text}' is not a number, so its mismatch cannot be scaled") from None


def parse(text, origin):
    """Return the top-level lines and the subcircuits {name: Subcircuit} of a netlist text."""
    top, subcircuits, current = [], {}, None
    for line in joined_lines(text):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if current is not None:
                raise MismatchError(f"{origin}: .subckt {line.split()[1]} opens inside {current.name}")
            words = line.split()
            if len(words) < 2:
                raise MismatchError(f"{origin}: .subckt without a name")
            current = Subcircuit(words[1].lower(), words)
        elif lowered.startswith(".ends"):
            if current is None:
                raise MismatchError(f"{origin}: .ends without .subckt")
            if current.name in subcircuits:
                raise MismatchError(f"{origin}: subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
        else:
            top.append(line)
    if current is not None:
        raise MismatchError(f"{origin}: subcircuit {current.name} has no .ends")
    return top, subcircuits


def _instance(words, where):
    """Return (subcircuit name, multiplier) of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MismatchError(f"{where}: instance names no subcircuit")
    multiplier = 1.0
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key.lower() == "m" and value:
            multiplier = _number(value, where)
    return plain[-1].lower(), multiplier


def _fins(words, where):
    for word in words[5:]:
        key, _, value = word.partition("=")
        if key.lower() == "delvtrand":
            raise MismatchError(f"{where}: already carries delvtrand")
    for word in words[5:]:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            return _number(value, where)
    raise MismatchError(f"{where}: FinFET without nfin")


class _Seeder:
    def __init__(self, subcircuits, seed, sigma, instance_seeds):
        self.subcircuits = subcircuits
        self.seed = seed
        self.sigma = sigma
        self.instance_seeds = {name.lower(): value for name, value in (instance_seeds or {}).items()}
        self.copies = []
        self.devices = []

    def line(self, line, prefix, multiplier, seed):
        """Return line with its FinFET seeded, or its instance pointed at a seeded copy."""
        words = tokens(line) if line.strip() else []
        if not words or words[0][0] in "*.":
            return line
        kind = words[0][0].upper()
        path = f"{prefix}{words[0]}".lower()
        if kind == "N":
            if len(words) < 6:
                raise MismatchError(f"{path}: FinFET line too short: {line}")
            fins = _fins(words, path) * multiplier
            for word in words[5:]:
                key, _, value = word.partition("=")
                if key.lower() == "m":
                    fins *= _number(value, path)
            volts = threshold_offset(seed, path, fins, self.sigma)
            self.devices.append((path, fins, volts))
            return f"{line} delvtrand={volts:.6e}"
        if kind == "X":
            name, count = _instance(words, path)
            if name not in self.subcircuits:
                return line
            if not prefix:
                seed = self.instance_seeds.get(words[0].lower(), seed)
            copy = self.copy(name, path + ".", multiplier * count, seed)
            plain = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
            words[plain[-1]] = copy
            return " ".join(words)
        return line

    def copy(self, name, prefix, multiplier, seed):
        """Write a copy of subcircuit name for the instance at prefix and return its name."""
        original = self.subcircuits[name]
        copy_name = f"{name}_seeded{len(self.copies)}"
        self.copies.append(None)
        index = len(self.copies) - 1
        header = [original.header[0], copy_name] + original.header[2:]
        body = [self.line(line, prefix, multiplier, seed) for line in original.body]
        self.copies[index] = "\n".join([" ".join(header)] + body + [f".ends {copy_name}"])
        return copy_name


def seeded_deck(deck, sources, seed, sigma=ONE_FIN_SIGMA, instance_seeds=None):
    """Return (deck text, devices) with a threshold offset on every FinFET of the deck.

    The .include lines of the deck that name a file of sources are replaced by copies of their
    subcircuits, one copy for every instance, so each device carries its own delvtrand, drawn from
    the seed and its hierarchical instance path (xlane.xd0.xmaster.ndata_p). instance_seeds maps a
    top-level instance name to a seed of its own. devices lists (path, fins, volts)."""
    resolved = set()
    subcircuits = {}
    for source in sources:
        path = Path(source).resolve()
        if not path.exists():
            raise MismatchError(f"no netlist {source}")
        resolved.add(path)
        _, found = parse(path.read_text(), path.name)
        for name in found:
            if name in subcircuits:
                raise MismatchError(f"subcircuit {name} is defined in more than one source")
        subcircuits.update(found)

    lines = deck.splitlines()
    if not lines:
        raise MismatchError("empty deck")
    title, body = lines[0], "\n".join(lines[1:])
    kept, marker, replaced = [], None, set()
    control = False
    for line in joined_lines(body):
        lowered = line.strip().lower()
        control = (control or lowered.startswith(".control")) and not lowered.startswith(".endc")
        match = INCLUDE.match(line)
        if match and not control and Path(match.group(1)).resolve() in resolved:
            replaced.add(Path(match.group(1)).resolve())
            if marker is None:
                marker = len(kept)
                kept.append(None)
            continue
        kept.append(line)
    if replaced != resolved:
        missing = ", ".join(sorted(str(path) for path in resolved - replaced))
        raise MismatchError(f"the deck does not include {missing}")

    # Split the deck's own subcircuits from its top level, leaving .control untouched
    control_lines, rest, inside = [], [], False
    for line in kept:
        lowered = (line or "").strip().lower()
        if lowered.startswith(".control"):
            inside = True
        (control_lines if inside else rest).append(line)
        if lowered.startswith(".endc"):
            inside = False
    top_text = "\n".join("__MARKER__" if line is None else line for line in rest)
    top, own = parse(top_text, "deck")
    for name in own:
        if name in subcircuits:
            raise MismatchError(f"subcircuit {name} is defined in the deck and in a source")
    subcircuits.update(own)

    seeder = _Seeder(subcircuits, seed, sigma, instance_seeds)
    seeded_top = [seeder.line(line, "", 1.0, seed) for line in top]
    if not seeder.devices:
        raise MismatchError("the deck holds no FinFET to seed")
    block = "* subcircuits with threshold mismatch, one copy an instance\n" + "\n".join(seeder.copies)
    seeded_top = [block if line == "__MARKER__" else line for line in seeded_top]
    end = [index for index, line in enumerate(seeded_top) if line.strip().lower() == ".end"]
    if end:
        seeded_top[end[-1]:end[-1]] = control_lines
    else:
        seeded_top += control_lines
    return "\n".join([title] + seeded_top) + "\n", seeder.devices


def summary(devices, seed, sigma=ONE_FIN_SIGMA):
    """Return one line that says what was drawn."""
    if not devices:
        raise MismatchError("no devices were seeded")
    largest = max(devices, key=lambda device: abs(device[2]))
    return (f"mismatch on: {len(devices)} FinFETs seeded from seed {seed}, {sigma * 1e3:.1f} mV for one fin "
            f"over sqrt(nfin), largest {largest[2] * 1e3:+.2f} mV at {largest[0]}")
