#!/usr/bin/env python3
"""Channel deck generator."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# trace per metre
Z0 = 50.0
DELAY_PER_M = 6.67e-9
R_DC_PER_M = 14.0
SKIN_PER_M = 340.0
SKIN_REFERENCE_HZ = 1e9
LOSS_TANGENT = 0.022

# ladder
PAD = 150e-15
SECTION_DELAY = 3.125e-12
LOSS_STRIDE = 4
SKIN_CORNERS_HZ = (0.3e9, 3e9, 30e9)
DIELECTRIC_CORNERS_HZ = (4e9, 40e9)
FIT_BAND_HZ = (0.1e9, 30e9)
FREQUENCY = 8e9

TARGETS = {"channel14": 14.25, "channel17": 17.25}


def skin_units(length):
    """Fit series R||L units to the skin impedance of a piece of trace, return (R, L) pairs."""
    frequency = np.geomspace(*FIT_BAND_HZ, 200)
    omega = 2 * np.pi * frequency
    target = SKIN_PER_M * length * np.sqrt(frequency / SKIN_REFERENCE_HZ) * (1 + 1j)
    corners = 2 * np.pi * np.array(SKIN_CORNERS_HZ)
    basis = np.array([(1j * omega / corner) / (1 + 1j * omega / corner) for corner in corners]).T
    weight = 1 / np.abs(target)
    stacked = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    resistance = np.linalg.lstsq(stacked, rhs, rcond=None)[0]
    if np.any(resistance <= 0):
        raise ValueError(f"skin fit gave a non-positive branch: {resistance}")
    return [(r, r / corner) for r, corner in zip(resistance, corners)]


def dielectric_branches(length):
    """Fit series R-C shunt branches to the dielectric conductance of a piece of trace, return (R, C) pairs."""
    frequency = np.geomspace(*FIT_BAND_HZ, 200)
    omega = 2 * np.pi * frequency
    capacitance = DELAY_PER_M / Z0 * length
    target = omega * capacitance * LOSS_TANGENT
    corners = 2 * np.pi * np.array(DIELECTRIC_CORNERS_HZ)
    basis = np.array([(omega / corner) ** 2 / (1 + (omega / corner) ** 2) for corner in corners]).T
    conductance = np.linalg.lstsq(basis / target[:, None], np.ones_like(target), rcond=None)[0]
    if np.any(conductance <= 0):
        raise ValueError(f"dielectric fit gave a non-positive branch: {conductance}")
    return [(1 / g, g / corner) for g, corner in zip(conductance, corners)]


def ladder(sections, section_length):
    """Return one trace as an ordered list of ("series" or "shunt", [(kind, value), ...])."""
    inductance = Z0 * DELAY_PER_M * section_length
    capacitance = DELAY_PER_M / Z0 * section_length
    lossy_length = LOSS_STRIDE * section_length
    skin = skin_units(lossy_length)
    dielectric = dielectric_branches(lossy_length)

    # hold total C at its nominal value at 8 GHz because the branches add their own
    omega = 2 * np.pi * FREQUENCY
    extra = sum((c / (1 + (omega * r * c) ** 2)) for r, c in dielectric)
    lossy_capacitance = capacitance - extra
    if lossy_capacitance <= 0:
        raise ValueError("dielectric branches exceed the line capacitance")

    elements = [("shunt", [("c", capacitance / 2)])]
    for index in range(sections):
        lossy = index % LOSS_STRIDE == 0
        series = [("l", inductance)]
        if lossy:
            series += [("r", R_DC_PER_M * lossy_length)] + [("rl", unit) for unit in skin]
        elements.append(("series", series))
        if index == sections - 1:
            elements.append(("shunt", [("c", capacitance / 2)]))
        elif lossy:
            elements.append(("shunt", [("c", lossy_capacitance)] + [("rc", branch) for branch in dielectric]))
        else:
            elements.append(("shunt", [("c", capacitance)]))
    return elements


def element_impedance(kind, value, omega):
    if kind == "l":
        return 1j * omega * value
    if kind == "r":
        return np.full_like(omega, value, dtype=complex)
    if kind == "rl":
        r, l = value
        return r * 1j * omega * l / (r + 1j * omega * l)
    raise ValueError(kind)


def element_admittance(kind, value, omega):
    if kind == "c":
        return 1j * omega * value
    if kind == "rc":
        r, c = value
        return 1j * omega * c / (1 + 1j * omega * r * c)
    raise ValueError(kind)


def s21(elements, frequency):
    """Return S21 of one trace with pads between 50 ohm ends, by ABCD cascade."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    a = np.ones_like(omega, dtype=complex)
    b = np.zeros_like(a)
    c = np.zeros_like(a)
    d = np.ones_like(a)
    pad = [("shunt", [("c", PAD)])]
    for role, parts in pad + elements + pad:
        if role == "series":
            z = sum(element_impedance(kind, value, omega) for kind, value in parts)
            a, b, c, d = a, a * z + b, c, c * z + d
        else:
            y = sum(element_admittance(kind, value, omega) for kind, value in parts)
            a, b, c, d = a + b * y, b, c + d * y, d
    return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(elements, frequency=FREQUENCY):
    return float(-20 * np.log10(np.abs(s21(elements, [frequency])[0])))


def design(target_db):
    """Find the trace length that meets the loss target, return (sections, section length, elements)."""
    section_max = SECTION_DELAY / DELAY_PER_M
    low, high = 0.01, 1.0
    for _ in range(60):
        length = (low + high) / 2
        sections = max(LOSS_STRIDE, int(np.ceil(length / section_max / LOSS_STRIDE)) * LOSS_STRIDE)
        elements = ladder(sections, length / sections)
        if loss_db(elements) < target_db:
            low = length
        else:
            high = length
    sections = int(np.ceil(high / section_max / LOSS_STRIDE)) * LOSS_STRIDE
    return sections, high / sections, ladder(sections, high / sections)


def number(value):
    return f"{value:.6g}"


def deck(name, sections, section_length, elements):
    """Return the SPICE text of one channel."""
    length = sections * section_length
    trace = f"{name}_trace"
    lines = [
        f"* {name}: two uncoupled 50 ohm board traces, generated by tools/channel_gen.py; do not edit",
        f"* {length * 1e3:.2f} mm, {sections} sections, delay {length * DELAY_PER_M * 1e12:.1f} ps, "
        f"loss {loss_db(elements):.2f} dB at 8 GHz with pads",
        f"* per metre: {Z0:g} ohm, {DELAY_PER_M * 1e9:g} ns, {R_DC_PER_M:g} ohm DC, skin {SKIN_PER_M:g} ohm "
        f"at {SKIN_REFERENCE_HZ / 1e9:g} GHz, loss tangent {LOSS_TANGENT:g}",
        "",
        f".subckt {trace} a b",
    ]
    counter = {"R": 0, "L": 0, "C": 0}

    def name_of(kind):
        counter[kind] += 1
        return f"{kind}{counter[kind]}"

    node = 0
    inner = 0
    port = "a"

    def fresh():
        nonlocal inner
        inner += 1
        return f"m{inner}"

    last_series = max(i for i, (role, _) in enumerate(elements) if role == "series")
    for position, (role, parts) in enumerate(elements):
        if role == "series":
            node += 1
            end = "b" if position == last_series else f"n{node}"
            start = port
            for index, (kind, value) in enumerate(parts):
                stop = end if index == len(parts) - 1 else fresh()
                if kind == "l":
                    lines.append(f"{name_of('L')} {start} {stop} {number(value)}")
                elif kind == "r":
                    lines.append(f"{name_of('R')} {start} {stop} {number(value)}")
                else:
                    r, l = value
                    lines.append(f"{name_of('R')} {start} {stop} {number(r)}")
                    lines.append(f"{name_of('L')} {start} {stop} {number(l)}")
                start = stop
            port = end
        else:
            for kind, value in parts:
                if kind == "c":
                    lines.append(f"{name_of('C')} {port} 0 {number(value)}")
                else:
                    r, c = value
                    middle = fresh()
                    lines.append(f"{name_of('R')} {port} {middle} {number(r)}")
                    lines.append(f"{name_of('C')} {middle} 0 {number(c)}")
    lines += [f".ends {trace}", ""]

    lines += [
        f".subckt {name} inp inn outp outn",
        f"Xp inp outp {trace}",
        f"Xn inn outn {trace}",
        f"Cpad_inp inp 0 {number(PAD)}",
        f"Cpad_inn inn 0 {number(PAD)}",
        f"Cpad_outp outp 0 {number(PAD)}",
        f"Cpad_outn outn 0 {number(PAD)}",
        f".ends {name}",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "spice"))
    args = parser.parse_args()
    for name, target in TARGETS.items():
        print(f"designing {name} for {target} dB", flush=True)
        sections, section_length, elements = design(target)
        path = Path(args.out) / f"{name}.sp"
        path.write_text(deck(name, sections, section_length, elements))
        print(f"{name}: {sections} sections of {section_length * 1e3:.3f} mm, "
              f"loss {loss_db(elements):.3f} dB, wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
