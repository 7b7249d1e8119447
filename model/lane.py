"""Bit-by-bit lane"""
import math

import numpy as np

from model.parameters import BANDS, NOMINAL_UI, PHASES, SAMPLERS
from model.waveform import PATTERNS, PERIODS, Line, PulseTable, steady_waveform

CYCLES_PER_WORD = 4
RANDOM_JITTER = 0.5e-12
TRIM_RANGE = (-64, 63)
BLOCK = 1 << 14
# ring phase of each sampler, in the order d0..d3 e0..e3
PHASE_OF = (0, 2, 4, 6, 1, 3, 5, 7)
TRANSITION_DENSITY = {"idle": 0.0, "1010": 1.0, "prbs7": 64 / 127}


class LaneModel:
    """The lane's data path and ring, one 4 GHz cycle at a time.

    The ring's frequency is f = F(band, dac) (1 + d + a + p v) (1 + s_up U - s_dn D), where F
    interpolates the band table, d is the drift accumulated at set_drift's rate, a is the activity
    shift times the line's transition density, p v is the supply's pushing times its step and ripple,
    and U and D count the up and dn units that the Alexander detector switches on, as they reach the
    ring after the proportional latency. Each cycle's period also takes a Gaussian step of ring_walk.
    Sampler i decides at phase p(i) of its cycle, t = t_cycle + p T / 8 + e_p + jitter, and decides one
    when v(t) + noise + offset - trim step x code + h (previous decision - 1/2) is above zero. Where
    that sum crosses zero within half the aperture of t, the decision is a coin toss.
    """

    def __init__(self, parameters, seed=1):
        parameters.validate()
        self.parameters = parameters
        self.random = np.random.default_rng(seed)
        self.random_jitter = RANDOM_JITTER
        self.noise = parameters.noise_rms
        self.trace = None
        self.block = []
        self.drawn = 0

        # Line: idle at the nominal rate, from a random bit phase
        self.line = Line()
        self.pattern = "idle"
        self.ppm = 0.0
        self.ui = NOMINAL_UI
        self.anchor_time = 0.0
        self.anchor_position = float(self.random.uniform(0.0, 1.0))
        self.tables = {}
        self.steady = {}

        # Ring, detector and controls
        latency = parameters.prop_latency_cycles
        if latency < 1:
            raise ValueError(f"a proportional latency of {latency} cycles leaves no time to vote")
        self.delay_whole = int(math.floor(latency))
        self.delay_fraction = latency - self.delay_whole
        self.votes = [(0, 0)] * (self.delay_whole + 2)
        self.previous_d3 = 0
        self.previous_e3 = 0
        self.time = 0.0
        self.drift = 0.0
        self.drift_rate = 0.0
        self.walk = parameters.ring_walk
        self.supply_step = 0.0
        self.ripple = (0.0, 0.0)
        self.pushing_step = parameters.pushing(0.0)
        self.pushing_ripple = 0.0
        self.hysteresis = [value / 2 for value in parameters.sampler_hysteresis()]
        self.previous = [0] * len(SAMPLERS)
        self.offsets = [float(value) for value in parameters.offsets]
        self.errors = [float(parameters.phase_errors[phase]) for phase in PHASE_OF]
        self.set_controls(0, 0, [0] * len(SAMPLERS), False)

    # controls

    def set_line(self, pattern, ppm):
        """Send pattern ("idle", "1010" or "prbs7") from the next bit, at a data rate offset of ppm."""
        if pattern not in PATTERNS:
            raise ValueError(f"unknown line pattern {pattern!r}; use one of {PATTERNS}")
        if not (isinstance(ppm, (int, float)) and math.isfinite(ppm) and abs(ppm) < 1e4):
            raise ValueError(f"rate offset {ppm!r} ppm is not a number within 10000 ppm")
        position = self.position(self.time)
        self.anchor_time = self.time
        self.anchor_position = position
        self.ppm = float(ppm)
        self.ui = NOMINAL_UI / (1 + self.ppm * 1e-6)
        self.pattern = pattern
        self.line.switch(math.floor(position) + 1, pattern)

    def set_controls(self, band, dac, trims, prop_en):
        """Set band, DAC code, the eight trims (d0..d3 e0..e3) and the proportional path."""
        if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
            raise ValueError(f"band {band!r} is not a code from 0 to {BANDS - 1}")
        top = self.parameters.top_code
        if not (isinstance(dac, (int, np.integer)) and 0 <= dac <= top):
            raise ValueError(f"DAC code {dac!r} is not a code from 0 to {top}")
        trims = list(trims)
        if len(trims) != len(SAMPLERS) or not all(isinstance(code, (int, np.integer))
                                                  and TRIM_RANGE[0] <= code <= TRIM_RANGE[1] for code in trims):
            raise ValueError(f"trims {trims!r} must be eight codes from {TRIM_RANGE[0]} to {TRIM_RANGE[1]}")
        self.band = int(band)
        self.dac = int(dac)
        self.trims = [int(code) for code in trims]
        self.prop_en = bool(prop_en)
        self.base = self.parameters.frequency(self.band, self.dac)
        step = self.parameters.trim_step
        self.thresholds = [offset - step * code for offset, code in zip(self.offsets, self.trims)]

    def set_drift(self, rate_per_second):
        """Let the ring's frequency drift at fixed codes by this fraction per second from now."""
        if not (isinstance(rate_per_second, (int, float)) and math.isfinite(rate_per_second)):
            raise ValueError(f"drift rate {rate_per_second!r} is not a number")
        self.drift_rate = float(rate_per_second)

    def set_supply_ripple(self, amplitude_vpp, frequency_hz):
        """Put a sine of amplitude_vpp volts peak to peak at frequency_hz on vdd from now; 0 V removes it."""
        if isinstance(amplitude_vpp, bool) or not isinstance(amplitude_vpp, (int, float)) \
                or not math.isfinite(amplitude_vpp) or amplitude_vpp < 0:
            raise ValueError(f"ripple amplitude {amplitude_vpp!r} is not a finite figure of zero or more")
        if isinstance(frequency_hz, bool) or not isinstance(frequency_hz, (int, float)) \
                or not math.isfinite(frequency_hz) or frequency_hz <= 0:
            raise ValueError(f"ripple frequency {frequency_hz!r} is not a positive number")
        self.ripple = (amplitude_vpp / 2, 2 * math.pi * frequency_hz)
        self.pushing_ripple = self.parameters.pushing(float(frequency_hz))

    def set_supply_step(self, volts):
        """Move vdd by volts from now, which the ring follows at its DC pushing."""
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts) \
                or abs(volts) > 0.1:
            raise ValueError(f"supply step {volts!r} is not a number within 0.1 V")
        self.supply_step = float(volts)

    def supply_shift(self, moment):
        """Return the ring's fractional frequency change from the supply's step and ripple at a time."""
        amplitude, angular = self.ripple
        ripple = amplitude * math.sin(angular * moment) if amplitude else 0.0
        return self.pushing_step * self.supply_step + self.pushing_ripple * ripple

    # ring and line

    def ring_frequency(self):
        """Return the ring's frequency at the present codes, drift, supply and line, without proportional votes."""
        shift = self.parameters.activity_shift * TRANSITION_DENSITY[self.pattern]
        return self.base * (1 + self.drift + shift + self.supply_shift(self.time))

    def position(self, moment):
        """Return the line position in UI at a time, bit k's cursor lying at k."""
        return self.anchor_position + (moment - self.anchor_time) / self.ui

    def table(self):
        if self.ui not in self.tables:
            times, pulse = self.parameters.pulse()
            self.tables = {self.ui: PulseTable(times, pulse, self.ui)}
            self.steady = {}
        return self.tables[self.ui]

    def steady_table(self, pattern):
        """Return the waveform and slope of a pattern sent for ever, as lists [bit in period][phase bin]."""
        table = self.table()
        if pattern not in self.steady:
            both = steady_waveform(self.parameters, table, pattern)
            self.steady[pattern] = (both[..., 0].tolist(), both[..., 1].tolist())
        return self.steady[pattern]

    def samples(self, positions):
        """Return (value, slope) at each position: from the periodic table once the pattern fills the taps."""
        table = self.table()
        first, pattern = self.line.segments[-1]
        if first is not None and math.floor(min(positions)) - table.taps[-1] < first:
            value, slope = table.evaluate(np.array(positions), self.line.levels)
            return list(zip(value.tolist(), slope.tolist()))
        values, slopes = self.steady_table(pattern)
        period = PERIODS[pattern]
        origin = first or 0
        bins = table.bins
        found = []
        for position in positions:
            bit, phase = divmod(math.floor(position * bins + 0.5), bins)
            row = (bit - origin) % period
            found.append((values[row][phase], slopes[row][phase]))
        return found

    def normal(self):
        """Return one standard normal draw from a block drawn ahead."""
        if self.drawn == len(self.block):
            self.block = self.random.standard_normal(BLOCK).tolist()
            self.drawn = 0
        self.drawn += 1
        return self.block[self.drawn - 1]

    # decisions

    def next_cycle(self):
        """Advance one clk1g cycle of four ring cycles and return (period_s, data16, edge16).

        Bit 4j + k of data16 is data sampler Dk of ring cycle j, and of edge16 edge sampler Ek,
        j = 0 being the oldest."""
        start = self.time
        data = edge = 0
        for cycle in range(CYCLES_PER_WORD):
            decided = self.cycle()
            for k in range(4):
                data |= decided[k] << (4 * cycle + k)
                edge |= decided[4 + k] << (4 * cycle + k)
        return self.time - start, data, edge

    def cycle(self):
        """Decide one ring cycle, cast its votes and return the eight decisions, d0..d3 e0..e3."""

        # Set the period from codes, drift, supply and the units that reach this cycle
        step = 0.0
        if self.prop_en:
            whole, fraction = self.delay_whole, self.delay_fraction
            (up_now, down_now), (up_then, down_then) = self.votes[-whole], self.votes[-whole - 1]
            up = (1 - fraction) * up_now + fraction * up_then
            down = (1 - fraction) * down_now + fraction * down_then
            step = self.parameters.step_up * up - self.parameters.step_down * down
        period = 1.0 / (self.ring_frequency() * (1 + step))
        if self.walk:
            period += self.walk * self.normal()

        # Sample the line at every phase
        clean = [self.time + phase * period / PHASES + error for phase, error in zip(PHASE_OF, self.errors)]
        if self.trace is not None:
            self.trace.append([self.position(moment) for moment in clean])
        decided = self.decide([moment + self.random_jitter * self.normal() for moment in clean])

        # Cast the Alexander votes
        up, down = alexander_votes(decided, self.previous_d3, self.previous_e3)
        self.previous_d3, self.previous_e3 = decided[3], decided[7]
        self.votes.append((up, down))
        del self.votes[0]

        # Advance time and drift
        self.drift += self.drift_rate * period
        self.time += period
        return decided

    def decide(self, instants):
        """Return the decisions of the eight samplers at their instants."""
        positions = [self.position(moment) for moment in instants]
        samples = self.samples(positions)
        half = self.parameters.aperture / 2
        decided = []
        for (value, slope), threshold, hysteresis, previous in zip(samples, self.thresholds, self.hysteresis,
                                                                   self.previous):
            margin = value + threshold + (hysteresis if previous else -hysteresis)
            if abs(margin) < abs(slope) * half:
                decided.append(int(self.normal() > 0))
            else:
                decided.append(int(margin + self.noise * self.normal() > 0))
        self.previous = decided
        return decided


def alexander_votes(decided, previous_d3, previous_e3):
    """Return the up and dn units that one cycle's decisions (d0..d3 e0..e3) switch on.

    UPk = Dk ^ Ek and DNk = Ek ^ Dk+1, the fourth pair taking the previous cycle's D3 and E3 as the
    phase detector does."""
    d0, d1, d2, d3, e0, e1, e2, e3 = decided
    up = (d0 ^ e0) + (d1 ^ e1) + (d2 ^ e2) + (previous_d3 ^ previous_e3)
    down = (e0 ^ d1) + (e1 ^ d2) + (e2 ^ d3) + (previous_e3 ^ d0)
    return up, down
