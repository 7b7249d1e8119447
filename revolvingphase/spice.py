"""Run ngspice decks for the benches."""
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|aborted|singular matrix|"
                     r"could not find|no such vector|unknown subckt|not converge|\bfailed\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or wrote nothing."""


def osdi_path():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.exists():
        raise SimulationError(f"no BSIM-CMG library at {path}")
    return path


def corner_includes():
    """Return the .include lines of the corner header and cell netlist that signoff wrote."""
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).exists():
            raise SimulationError(f"{key} is not set or names no file; run the bench through signoff")
        lines.append(f".include {value}")
    return "\n".join(lines)


def level(name):
    """Return the .include line of a SPICE level in spice/."""
    path = ROOT / "spice" / name
    if not path.exists():
        raise SimulationError(f"no SPICE level {path}")
    return f".include {path}"


def wire_load(name, net):
    """Return the wire load that a SPICE level in spice/ puts on one of its nets, as its value text."""
    path = ROOT / "spice" / name
    if not path.exists():
        raise SimulationError(f"no SPICE level {path}")
    found = re.findall(rf"^Cw_{re.escape(net)}\s+{re.escape(net)}\s+0\s+(\{{[^}}]+\}})\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise SimulationError(f"{path.name}: expected one wire load on {net}, found {len(found)}")
    return found[0]


def corner():
    """Return the corner's name, supply and parameters from the signoff environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "res_scale": float(os.environ.get("SIGNOFF_RES_SCALE", "1")),
            "cap_scale": float(os.environ.get("SIGNOFF_CAP_SCALE", "1")),
            "wire_scale": float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def homotopy_removed(text):
    """Return a log without the warnings of an operating-point homotopy that went on to complete.

    On large ASAP7 decks the first Newton attempt reaches singular matrices at BSIM-CMG's
    internal nodes, and ngspice then steps gmin, or failing that the sources, to a converged
    operating point. Only the warnings of a stepping sequence that ends in a completed step, and
    the warnings of the Newton attempt that started it, are dropped; a sequence that fails ends
    in an error line, which stays."""
    return re.sub(r"(Warning: singular matrix:[^\n]*\s*)*Note: Starting (dynamic |true )?gmin stepping.*?"
                  r"Note: (dynamic gmin|true gmin|gmin|source) stepping completed",
                  "", text, flags=re.DOTALL | re.IGNORECASE)


def run(deck, folder, name):
    """Run one deck in batch mode in folder, print its CPU time and return the text of its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(folder / f"{name}.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    print(f"{folder.name}/{name}: ngspice {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if process.returncode != 0:
        stderr = (folder / f"{name}.out").read_text(errors="replace")
        raise SimulationError(f"{name}: ngspice exit {process.returncode}\n{text[-2000:]}{stderr[-2000:]}")
    bad = failures(text)
    if bad:
        raise SimulationError(f"{name}: ngspice reported\n" + "\n".join(bad[:10]))
    return text


def write_spiceinit(folder):
    """Write the folder's .spiceinit (one thread, the BSIM-CMG library) by an atomic rename.

    A bench may run two decks at once in one folder. Rewriting the file in place let a second
    ngspice start on an empty .spiceinit, without the device library, and fail on the first
    transistor card (seen once, on the backend bench at ss_cold)."""
    path = folder / ".spiceinit"
    text = f"set num_threads=1\nosdi {osdi_path()}\n"
    if path.exists() and path.read_text() == text:
        return
    partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    partial.write_text(text)
    os.replace(partial, path)


def failures(text):
    """Return the lines of a log that report a failure, with the card and message after an error on a line.

    ngspice writes "Error on line N or its substitute:" and puts the card and the reason on the
    next two lines, which the failure pattern alone would drop."""
    lines = homotopy_removed(text).splitlines()
    kept = set()
    for index, line in enumerate(lines):
        if FAILURE.search(line):
            kept.add(index)
            if re.search(r"error on line \d+", line, re.IGNORECASE):
                kept.update(range(index + 1, min(index + 3, len(lines))))
    return [lines[index] for index in sorted(kept)]


def read_table(path, columns, stop=None):
    """Read a wrdata file of one scale and several vectors, and check that it reached stop."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path.name}: expected {len(columns)} vectors, read {data.shape}")
    scale = data[:, 0]
    if stop is not None and scale[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path.name} stops at {scale[-1]:.4g}, before {stop:.4g}")
    table = {"time": scale}
    for index, column in enumerate(columns):
        table[column] = data[:, 2 * index + 1]
    return table


def measures(text, names):
    """Return .meas results from a log, failing on any that is missing or failed."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"measure {name} failed or is missing")
        values[name] = float(found[-1])
    return values


def operating_point(text):
    """Return the node voltages that a "print all" after "op" wrote to a log."""
    nodes = {}
    for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)$", text, re.MULTILINE):
        if "#" not in name and "(" not in name:
            nodes[name] = float(value)
    if len(nodes) < 10:
        raise SimulationError(f"the operating point names {len(nodes)} nodes; its print is missing")
    return nodes


def nodeset(nodes):
    """Return a .nodeset card that holds every node at the given voltage."""
    items = [f"v({name})={value:.6g}" for name, value in nodes.items()]
    return ".nodeset\n" + "\n".join("+ " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6))
