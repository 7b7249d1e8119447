"""Model eyes at the sampler inputs"""
from dataclasses import dataclass

import numpy as np

from model.lane import LaneModel
from model.parameters import BANDS, SAMPLERS
from model.waveform import PERIODS, FrontEnd, PulseTable, steady_waveform
from revolvingphase import eye, prbs, transmitter

Q_1E12 = 7.03
RANDOM_JITTER = 0.5e-12
HISTORY_BITS = 64
TRACKED_BITS = 100_000
PREAMBLE_UI = 160
SETTLE_BITS = 4000
OFFSET_STEP = 0.25e-12


class NoLockingCodes(ValueError):
    """No band of the ring reaches the data rate."""


# noiseless eye for the agreement rows

def waveform(parameters, bits, starts, step=eye.FINEST_STEP):
    """Return time and the noiseless waveform at the sampler inputs for bits sent at starts.

    The line holds the first bit's level before it, as the transmitter does from time zero."""
    times, pulse = parameters.pulse()
    starts = np.asarray(starts, dtype=float)
    ui = float(np.mean(np.diff(starts)))
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if parameters.compressed:
        return FrontEnd(parameters).sequence(levels, starts, step)
    history = starts[0] - ui * np.arange(HISTORY_BITS, 0, -1)
    starts = np.concatenate([history, starts])
    levels = np.concatenate([np.full(HISTORY_BITS, levels[0]), levels])
    grid = np.arange(starts[HISTORY_BITS], starts[-1] + times[-1], step)
    value = np.zeros(grid.size)
    for start, level in zip(starts, levels):
        value += level * np.interp(grid - start, times, pulse, left=0.0, right=0.0)
    return grid, value


def untracked_eye(parameters, codes=None, ppm=300.0, preamble_ui=PREAMBLE_UI, flush_bits=32):
    """Return the noiseless, untracked eye over one PRBS7 period after the 1010 preamble.

    It is made as the transistor lane makes its own: the same bits, the waveform at the sampler
    inputs folded at the transmitter's UI by revolvingphase.eye. The model's input waveform does not
    depend on band, DAC or trims, so codes, where given, are only checked against the parameter set."""
    if codes is not None:
        check_codes(parameters, codes)
    sent = transmitter.transmit(0.0, ppm=ppm, preamble_ui=preamble_ui, flush_bits=flush_bits)
    time, value = waveform(parameters, sent.bits, sent.starts)
    first = sent.prbs_first
    window = slice(first, first + sent.prbs_count)
    return eye.measure(time, value, sent.bits[window], sent.starts[window], sent.ui)


def check_codes(parameters, codes):
    band, dac, trims = codes["band"], codes["dac"], list(codes["trims"])
    if not 0 <= band < BANDS or not 0 <= dac <= parameters.top_code or len(trims) != len(SAMPLERS):
        raise ValueError(f"codes {codes} do not fit the parameter set")


# tracked eye for the timing margin

@dataclass(frozen=True)
class TrackedEye:
    width_ui: float
    height: float
    left_ui: float
    right_ui: float
    dither_pp: float
    bits: int
    codes: dict
    phase_rms: float = 0.0


def locking_codes(parameters, ppm):
    """Return the band and DAC code nearest the data rate, where the integral path would settle, and the
    trims that cancel the offsets, as the trim search would find them."""
    target = 4e9 * (1 + ppm * 1e-6)
    middle = parameters.mid_code
    best = None
    for band in range(BANDS):
        row = [parameters.frequency(band, code) for code in (0, parameters.top_code)]
        if not row[0] <= target <= row[1]:
            continue
        codes = np.arange(parameters.top_code + 1)
        frequency = np.interp(codes, parameters.band_codes, parameters.band_table[band])
        dac = int(np.argmin(np.abs(frequency - target)))
        key = (abs(dac - middle), band)
        if best is None or key < best[0]:
            best = (key, band, dac)
    if best is None:
        raise NoLockingCodes(f"no band reaches {target / 1e9:.5f} GHz")
    trims = [int(np.clip(round(offset / parameters.trim_step), -64, 63)) for offset in parameters.offsets]
    return {"band": best[1], "dac": best[2], "trims": trims}


def tracked_positions(parameters, ppm, codes, bits=TRACKED_BITS, seed=1):
    """Run the lane locked at codes with its proportional path, and return the data samplers'
    positions on the line (UI) for at least bits decisions after the preamble and settling.

    The loop runs with the random jitter and noise, and the positions are those of the clean
    sampling phases, because the eye adds both as Gaussian tails."""
    lane = LaneModel(parameters, seed)
    lane.set_controls(codes["band"], codes["dac"], codes["trims"], True)
    lane.set_line("1010", ppm)
    for _ in range(int(np.ceil(PREAMBLE_UI / 16))):
        lane.next_cycle()
    lane.set_line("prbs7", ppm)
    for _ in range(SETTLE_BITS // 16):
        lane.next_cycle()
    lane.previous_at_trace = list(lane.previous)
    lane.trace = []
    for _ in range(int(np.ceil(bits / 16))):
        lane.next_cycle()
    positions = np.array(lane.trace)[:, :4]
    first = lane.line.segments[-1][0]
    return positions, first, lane


class TrackedDecisions:
    """The tracked data samplers' decisions of one run, each at its clean position and bit."""

    def __init__(self, parameters, ppm, codes, bits=TRACKED_BITS, seed=1):
        self.positions, self.first, lane = tracked_positions(parameters, ppm, codes, bits, seed)
        self.ui = lane.ui
        self.noise_rms = parameters.noise_rms
        self.table = PulseTable(*parameters.pulse(), self.ui)
        self.steady = steady_waveform(parameters, self.table, "prbs7")
        self.period = PERIODS["prbs7"]
        nearest = np.round(self.positions)
        self.expected = prbs_levels((nearest - self.first).astype(np.int64) % self.period)

        # Move each threshold towards the same sampler's previous decision, taken as right
        before = 2.0 * np.asarray(lane.previous_at_trace[:4], dtype=float)[None, :] - 1.0
        previous = np.vstack([before, self.expected[:-1]])
        half = np.asarray(lane.hysteresis[:4])[None, :]
        self.threshold = np.asarray(lane.thresholds[:4])[None, :] + half * previous

    def at(self, offset, jitter):
        """Return each decision's level against its threshold and its sigma, sampled offset seconds late."""
        bit, phase = self.table.split(self.positions + offset / self.ui)
        both = self.steady[(bit - self.first) % self.period, phase]
        sigma = np.sqrt(self.noise_rms ** 2 + (both[..., 1] * jitter) ** 2)
        return both[..., 0] + self.threshold, sigma


def tracked_eye(parameters, ppm, codes=None, bits=TRACKED_BITS, seed=1, jitter=RANDOM_JITTER, q=Q_1E12):
    """Return the eye of the tracked data samplers at an estimated 1e-12.

    Every decision n is taken at its own clean position u_n; the eye at offset tau holds where, for
    every n, a_n (v(u_n + tau) + threshold) >= q sqrt(noise^2 + (v'(u_n + tau) jitter)^2), a_n being
    the sign of the bit the decision belongs to (the nearest cursor) and q = 7.03 at 1e-12. Width is
    the run of such offsets that holds the sampling phase itself (the offset nearest zero), and height
    the inner opening at the best offset of that run with the same tails. A loop that holds its data
    samplers on the crossings has no open run there, and its eye has no width, however wide the
    opening half a UI away. A sampler's threshold moves by half its hysteresis towards its own previous
    decision, which is taken as right."""
    codes = codes or locking_codes(parameters, ppm)
    decisions = TrackedDecisions(parameters, ppm, codes, bits, seed)
    positions, expected, ui = decisions.positions, decisions.expected, decisions.ui

    # Scan the offsets
    offsets = np.arange(-ui, ui + OFFSET_STEP / 2, OFFSET_STEP)
    margins, openings = [], []
    for offset in offsets:
        value, sigma = decisions.at(offset, jitter)
        margins.append(np.min(expected * value - q * sigma))
        ones = expected > 0
        openings.append(np.min((value - q * sigma)[ones]) - np.max((value + q * sigma)[~ones]))
    margins = np.array(margins)
    openings = np.array(openings)

    # Take the open run around the sampling phase
    zero = int(np.argmin(np.abs(offsets)))
    low = high = zero
    if margins[zero] > 0:
        while low > 0 and margins[low - 1] > 0:
            low -= 1
        while high < offsets.size and margins[high] > 0:
            high += 1
    width = (high - low) * OFFSET_STEP
    left = -offsets[low] if high > low else 0.0
    right = offsets[high - 1] if high > low else 0.0
    height = float(np.max(openings[low:high])) if high > low else float(openings[zero])
    phase = (positions[:, 0] - np.round(positions[:, 0])) * ui
    return TrackedEye(width_ui=width / ui, height=height, left_ui=left / ui,
                      right_ui=right / ui, dither_pp=float(np.ptp(phase)), bits=int(positions.size),
                      codes=codes, phase_rms=float(np.std(phase)))


def worst(eyes):
    """Return the narrowest width, the lowest height and the largest dither of several tracked eyes."""
    if not eyes:
        raise ValueError("no tracked eye to take the worst of")
    return {"width_ui": min(item.width_ui for item in eyes), "height": min(item.height for item in eyes),
            "dither_pp": max(item.dither_pp for item in eyes)}


def prbs_levels(index):
    return 2.0 * np.asarray(prbs.prbs7(prbs.PERIOD))[index] - 1.0
