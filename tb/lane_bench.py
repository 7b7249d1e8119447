"""Closed-loop cases of the receiver logic around the lane model."""
import json
import os
import random
import sys
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.lane import CYCLES_PER_WORD, LaneModel  # noqa: E402
from model.parameters import load as load_parameters  # noqa: E402
from tb.registers import (  # noqa: E402
    ACQUISITION, BAND, BITS_HIGH, BITS_LOW, CAUSE_LINE_DATA, CAUSE_LOCK_TIMEOUT, CAUSE_NO_BAND, CAUSES,
    CONTROL, DAC, ERRORS_HIGH, ERRORS_LOW, PERIOD_HIGH, PERIOD_LOW, RESTART, RETRIM, SCAN_CONFIG,
    SCAN_ERRORS, SCAN_TRIM_HIGH, SCAN_TRIM_LOW, SETUP_HOLD, START_BAND, STATES, STATUS, TRAIN, TRIM_FIRST,
    WINDOW_HIGH, WINDOW_LOW, dac_bits, signed, status_fields)
from tb import ripple  # noqa: E402
from tb.run import RETRAIN_CORNERS, RIPPLE_CORNERS, RIPPLE_FREQUENCIES_MHZ  # noqa: E402

BATCH = 8
FILLER_SEED = 5
REFERENCE_PERIOD_NS = 8
TARGET_HZ = 4e9
ACQUISITION_LIMIT_US = 40.0
TRIM_SEED = 2024
MODEL_SEED = 11
SCAN_SHIFT = 0.0012
SCAN_BEATS = 256
DRIFT_CODES_PER_US = 20
END_WAIT_US = 60.0
BALANCE_OFFSET = 0.0005
RETRAIN_SEED = 31
RETRAIN_OFFSET = 0.012
RETRY_SPAN = 0.01
RETRY_START_BAND = 7


class Bench:
    """The logic, the model and the line policy of one case."""

    def __init__(self, dut, parameters, ppm, reference_phase_ns=0.0, seed=MODEL_SEED):
        self.dut = dut
        self.parameters = parameters
        self.model = LaneModel(parameters, seed=seed)
        self.ppm = ppm
        self.reference_phase_ns = reference_phase_ns
        self.bits = dac_bits()
        self.state = 0
        self.prop_en = False
        self.filler = random.Random(FILLER_SEED)
        self.controls = None
        self.pattern = "idle"
        self.scan_pattern = "1010"
        self.transitions = []
        self.dac_history = []
        self.record_dac = False
        self.player = None
        self.clock = None
        self.release_ns = 0.0
        self.tag = None
        self.ending = {}
        self.trim_line = "idle"
        self.data_line = "prbs7"
        self.trace = [] if os.environ.get("LOGIC_TRACE") else None

    # clocks, reset and the model's cycles

    async def start(self, during_reset=None):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(self.reference_phase_ns + 0.125, unit="ns")
        self.clock = Clock(dut.clk_ref, REFERENCE_PERIOD_NS, unit="ns")
        self.clock.start(start_high=False)
        self.player = cocotb.start_soon(self.play())
        if during_reset is not None:
            await during_reset()
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
        self.release_ns = get_sim_time("ns")

        # Let the reset leave the register block's synchroniser before the first write
        for _ in range(3):
            await RisingEdge(dut.clk_ref)

    def stop(self):
        if self.player is not None:
            self.player.cancel()
            self.player = None
        if self.clock is not None:
            self.clock.stop()
            self.clock = None

    async def play(self):
        dut = self.dut
        while True:
            await ValueChange(dut.taken)
            self.step()

    def step(self):
        """Follow the controls, pick the line and hand the harness its next batch."""
        dut = self.dut
        packed = dut.controls.value
        if packed.is_resolvable:
            packed = packed.to_unsigned()
            if packed != self.controls:
                self.controls = packed
                self.apply(packed)

        data = edge = half = 0
        if self.searching():
            # Take the period from the ring alone while the logic reads no data bits
            period = CYCLES_PER_WORD / self.model.ring_frequency()
            data = self.filler.getrandbits(16 * BATCH)
            edge = self.filler.getrandbits(16 * BATCH)
            for index in range(BATCH):
                half |= int(round(period * 0.5e15)) << (32 * index)
        else:
            for index in range(BATCH):
                period, data16, edge16 = self.model.next_cycle()
                data |= data16 << (16 * index)
                edge |= edge16 << (16 * index)
                half |= int(round(period * 0.5e15)) << (32 * index)
        dut.next_data.value = data
        dut.next_edge.value = edge
        dut.next_half_fs.value = half
        if self.record_dac:
            self.dac_history.append(self.dac)

    def searching(self):
        """Tell whether the sequencer counts the ring with the proportional path off and no drift.

        The band and DAC searches read only the frequency of clk_1g, so their cycles need the
        ring's frequency from the model and no decisions, which halves the CPU time of a case.
        """
        return (STATES[self.state] in ("BAND", "DAC") and not self.prop_en
                and self.model.drift_rate == 0)

    def apply(self, packed):
        trims = [signed((packed >> (7 * index)) & 0x7F) for index in range(8)]
        packed >>= 56
        self.dac = packed & ((1 << self.bits) - 1)
        packed >>= self.bits
        self.band = packed & 7
        self.prop_en = bool((packed >> 3) & 1)
        state = (packed >> 5) & 7
        self.model.set_controls(self.band, self.dac, trims, self.prop_en)
        if self.trace is not None:
            self.trace.append([get_sim_time("ns"), STATES[state], self.band, self.dac, self.prop_en,
                               self.model.ring_frequency()])
        if state != self.state:
            self.state = state
            self.transitions.append((get_sim_time("ns"), STATES[state]))
        pattern = self.line_for(state)
        if pattern != self.pattern:
            self.pattern = pattern
            self.model.set_line(pattern, self.ppm)

    def line_for(self, state):
        """Keep the line idle until trim is done, then send PRBS7, or the clock pattern during a scan."""
        name = STATES[state]
        if name in ("RESET", "TRIM"):
            return self.trim_line
        if name == "SCAN":
            return self.scan_pattern
        return self.data_line

    # registers

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_ref)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            raise AssertionError(f"register {address:#04x} reads {value}")
        return value.to_unsigned()

    async def read_wide(self, low, high):
        return await self.read(low) | (await self.read(high) << 16)

    # waiting

    async def wait_for(self, names, limit_us, poll_ns=64):
        """Run until the sequencer reaches one of the states, or the limit; return the state's name."""
        deadline = self.release_ns + limit_us * 1000
        while get_sim_time("ns") < deadline:
            if STATES[self.state] in names:
                return STATES[self.state]
            await Timer(poll_ns, unit="ns")
        return STATES[self.state]

    def entered(self, name):
        """Return the time in ns after reset release at which the sequencer first entered a state."""
        return self.entered_after(name, self.release_ns)

    def entered_after(self, name, since_ns):
        """Return the time in ns after since_ns at which the sequencer first entered a state after it."""
        for moment, state in self.transitions:
            if state == name and moment >= since_ns:
                return moment - since_ns
        return None

    async def trims(self):
        return [signed(await self.read(TRIM_FIRST + index)) for index in range(8)]

    async def train(self, start_band):
        await self.write(START_BAND, start_band)
        if await self.read(START_BAND) != start_band:
            raise AssertionError(f"START_BAND did not take {start_band}")
        await self.write(CONTROL, 1)


class Session:
    """Cases run one after another on the same simulator, each from its own reset."""

    def __init__(self, dut, parameters, results_path):
        self.dut = dut
        self.parameters = parameters
        self.results_path = results_path
        self.results = []
        self.last = None

    def reuse(self, tag):
        """Return the previous case's bench if it was left locked under this tag."""
        bench = self.last
        if bench is not None and bench.tag == tag and STATES[bench.state] == "TRACK":
            return bench
        return None

    async def fresh(self, parameters=None, ppm=300, reference_phase_ns=0.0, during_reset=None):
        if self.last is not None:
            self.last.stop()
            self.last = None
        bench = Bench(self.dut, parameters or self.parameters, ppm, reference_phase_ns)
        await bench.start(during_reset)
        self.last = bench
        return bench

    def record(self, name, passed, detail, figures, started):
        # Give a case that continues an earlier lock the end of that training
        if self.last is not None and not any(key in figures for key in ("acquisition_us", "fail_us")):
            figures.update(self.last.ending)
        result = {"name": name, "passed": bool(passed), "detail": detail, "figures": figures,
                  "cpu_s": round(time.process_time() - started, 2)}
        self.results.append(result)
        Path(self.results_path).write_text(json.dumps(self.results, indent=1) + "\n")
        verdict = "pass" if passed else "MISS"

        # Keep the controls' trace of the case where LOGIC_TRACE names a file
        if self.last is not None and self.last.trace is not None:
            path = Path(os.environ["LOGIC_TRACE"])
            traces = json.loads(path.read_text()) if path.exists() else {}
            traces[name] = {"release_ns": self.last.release_ns, "ppm": self.last.ppm,
                            "columns": ["time_ns", "state", "band", "dac", "prop_en", "ring_hz"],
                            "trace": self.last.trace}
            path.write_text(json.dumps(traces) + "\n")
        print(f"case {name}: {verdict}, {detail} ({result['cpu_s']} CPU s)", flush=True)
        return result


# acquisition


async def ending(bench, since_ns, expect="TRACK", limit_us=END_WAIT_US):
    """Wait for TRACK or FAIL after since_ns; return (figures, failures) with the time it took.

    Every training must end, in lock or in FAIL, within the acquisition limit of its start."""
    deadline = since_ns + limit_us * 1000
    found = None
    while found is None and get_sim_time("ns") < deadline:
        moments = [(bench.entered_after(name, since_ns), name) for name in ("TRACK", "FAIL")]
        moments = [(moment, name) for moment, name in moments if moment is not None]
        if moments:
            found = min(moments)
        else:
            await Timer(64, unit="ns")
    figures = {}
    if found is None:
        return figures, [f"still in {STATES[bench.state]} {limit_us} us after the start"]
    moment, state = found
    end_us = moment / 1000
    failures = []
    if state == "TRACK":
        figures["acquisition_us"] = round(end_us, 3)
        cycles = await bench.read(ACQUISITION)
        figures["acquisition_register_us"] = cycles * REFERENCE_PERIOD_NS / 1000
        if abs(figures["acquisition_register_us"] - end_us) > 0.2:
            failures.append(f"acquisition register reads {figures['acquisition_register_us']} us against "
                            f"{end_us:.3f} us")
    else:
        status = status_fields(await bench.read(STATUS))
        figures.update(fail_us=round(end_us, 3), cause=CAUSES[status["cause"]])
    if end_us > ACQUISITION_LIMIT_US:
        failures.append(f"{state} at {end_us:.2f} us, beyond {ACQUISITION_LIMIT_US} us")
    if state != expect:
        cause = f" ({figures['cause']})" if state == "FAIL" else ""
        failures.append(f"ended in {state}{cause} at {end_us:.2f} us")
    bench.ending = {key: figures[key] for key in ("acquisition_us", "fail_us", "cause") if key in figures}
    return figures, failures


async def acquire(session, start_band, ppm, parameters=None, tag=None, limit_us=END_WAIT_US):
    """Train from a start band and return (bench, figures, failures)."""
    bench = await session.fresh(parameters, ppm)
    await bench.train(start_band)
    figures = {"start_band": start_band, "ppm": ppm}
    found, failures = await ending(bench, bench.release_ns, limit_us=limit_us)
    figures.update(found)
    if failures:
        return bench, figures, failures
    figures["band"] = await bench.read(BAND)
    figures["dac"] = await bench.read(DAC)
    figures["trims"] = await bench.trims()
    bench.tag = tag
    return bench, figures, failures


async def hold_lock(bench, microseconds):
    """Track for a while and return the PRBS errors and bits counted since lock."""
    await Timer(microseconds * 1000, unit="ns")
    errors = await bench.read_wide(ERRORS_LOW, ERRORS_HIGH)
    bits = await bench.read_wide(BITS_LOW, BITS_HIGH)
    return errors, bits


async def case_acquire(session, name, start_band, ppm):
    started = time.process_time()
    bench, figures, failures = await acquire(session, start_band, ppm, tag=f"band{start_band}{ppm:+d}")
    if not failures:
        errors, bits = await hold_lock(bench, 1.0)
        figures.update(errors=errors, bits=bits)
        if errors or bits == 0:
            failures.append(f"{errors} PRBS errors in {bits} bits after lock")
    detail = "; ".join(failures) or (f"lock at {figures['acquisition_us']:.2f} us, band {figures['band']}, "
                                     f"DAC {figures['dac']}, {figures['errors']} errors in {figures['bits']} bits")
    return session.record(name, not failures, detail, figures, started)


async def case_no_lock(session, name, direction):
    """Scale the ring so that no band reaches the target and expect FAIL with its cause."""
    started = time.process_time()
    table = np.asarray(session.parameters.band_table)
    factor = 0.95 * TARGET_HZ / table.max() if direction == "slow" else 1.05 * TARGET_HZ / table.min()
    parameters = session.parameters.with_ring_scale(factor)
    bench = await session.fresh(parameters, 300)
    await bench.train(3)
    found, failures = await ending(bench, bench.release_ns, expect="FAIL")
    figures = {"ring_scale": round(factor, 4), **found}
    if not failures and figures["cause"] != CAUSES[CAUSE_NO_BAND]:
        failures.append(f"failed with cause {figures['cause']}")
    detail = "; ".join(failures) or f"FAIL ({figures['cause']}) at {figures['fail_us']} us"
    return session.record(name, not failures, detail, figures, started)


async def case_nearer_band(session, name, parameters):
    """Put the target 0.8 of a band step from band 3's middle and expect band 4."""
    started = time.process_time()
    centres = parameters.band_centres()
    factor = TARGET_HZ / (centres[3] - 0.8 * (centres[3] - centres[4]))
    bench, figures, failures = await acquire(session, 0, 300, parameters.with_ring_scale(factor))
    figures["ring_scale"] = round(factor, 4)
    if not failures and figures["band"] != 4:
        failures.append(f"kept band {figures['band']}, not the nearer band 4")
    detail = "; ".join(failures) or f"band {figures['band']}, lock at {figures['acquisition_us']:.2f} us"
    return session.record(name, not failures, detail, figures, started)


def boundary_parameters(parameters):
    """Scale the ring so that band 3 meets the target half a code above its mid code."""
    mid = parameters.mid_code
    frequency = parameters.frequency(3, mid - 1) + 0.75 * (parameters.frequency(3, mid) - parameters.frequency(3, mid - 1))
    return parameters.with_ring_scale(TARGET_HZ / frequency)


async def case_dac_boundary(session, name, reference_phase_ns):
    """Search a DAC target beside the top-bit boundary and check the final frequency error."""
    started = time.process_time()
    parameters = boundary_parameters(session.parameters)
    bench = await session.fresh(parameters, 300, reference_phase_ns)
    await bench.train(3)
    final = await bench.wait_for(("LOCK", "TRACK", "FAIL"), 40.0, poll_ns=16)
    figures = {"reference_phase_ns": reference_phase_ns}
    failures = []
    if final not in ("LOCK", "TRACK"):
        failures.append(f"DAC search ended in {final}")
    else:
        error = bench.model.ring_frequency() / TARGET_HZ - 1
        figures.update(band=bench.band, dac=bench.dac, error_pct=round(100 * error, 4))
        if abs(error) > 0.0015:
            failures.append(f"final error {100 * error:.3f} %")
        found, missed = await ending(bench, bench.release_ns)
        figures.update(found)
        failures += missed
    bench.tag = "boundary"
    detail = "; ".join(failures) or f"band {figures['band']}, DAC {figures['dac']}, error {figures['error_pct']} %"
    return session.record(name, not failures, detail, figures, started)


# trim


async def case_trim(session, name):
    """Draw offsets within 60 mV, train on the idle line and check each residual."""
    started = time.process_time()
    random = np.random.default_rng(TRIM_SEED)
    offsets = random.uniform(-0.060, 0.060, 8)
    parameters = _replace(session.parameters, offsets=offsets.tolist())
    bench = await session.fresh(parameters, 300)
    await bench.train(2)
    final = await bench.wait_for(("BAND", "DAC", "LOCK", "TRACK", "FAIL"), 20.0)
    failures = []
    figures = {"offsets_mv": np.round(offsets * 1000, 2).tolist()}
    if final == "FAIL" or bench.entered("BAND") is None:
        failures.append(f"trim ended in {final}")
    else:
        codes = [signed(await bench.read(TRIM_FIRST + index)) for index in range(8)]
        step = parameters.trim_step
        residual = offsets - np.asarray(codes) * step
        figures.update(codes=codes, residual_mv=np.round(residual * 1000, 3).tolist(),
                       trim_step_mv=round(step * 1000, 3), trim_us=round(bench.entered("BAND") / 1000, 3))
        worst = float(np.max(np.abs(residual)))
        figures["worst_residual_mv"] = round(worst * 1000, 3)
        if worst > step:
            failures.append(f"residual {worst * 1000:.2f} mV beyond one step of {step * 1000:.2f} mV")
        found, missed = await ending(bench, bench.release_ns)
        figures.update(found)
        failures += missed
    detail = "; ".join(failures) or (f"worst residual {figures['worst_residual_mv']} mV, "
                                     f"step {figures['trim_step_mv']} mV, done at {figures['trim_us']} us")
    return session.record(name, not failures, detail, figures, started)


# retraining


def retrain_parameters(parameters):
    """Draw offsets within the untrimmed spread and put sampler d1 at 0.5 mV, near its balance."""
    offsets = np.random.default_rng(RETRAIN_SEED).uniform(-RETRAIN_OFFSET, RETRAIN_OFFSET, 8)
    offsets[1] = BALANCE_OFFSET
    return _replace(parameters, offsets=offsets.tolist())


async def retrain_bench(session, name, corner, parameters):
    """Return the lock that the case before left on this corner, or train a new one."""
    bench = session.reuse(f"retrain_{corner}")
    if bench is not None:
        return bench, []
    bench, figures, failures = await acquire(session, 2, 300, retrain_parameters(parameters),
                                             tag=f"retrain_{corner}")
    return bench, failures


def trims_moved(before, after):
    return max(abs(a - b) for a, b in zip(before, after))


async def case_trim_near_balance(session, name, corner, parameters):
    """Train on an idle line, with the model's noise, where sampler d1 sits 0.5 mV from balance."""
    started = time.process_time()
    parameters = retrain_parameters(parameters)
    bench, figures, failures = await acquire(session, 2, 300, parameters, tag=f"retrain_{corner}")
    if not failures:
        step = parameters.trim_step
        residual = np.asarray(parameters.offsets) - np.asarray(figures["trims"]) * step
        figures["worst_residual_mv"] = round(float(np.max(np.abs(residual))) * 1000, 3)
        if figures["worst_residual_mv"] > step * 1000:
            failures.append(f"residual {figures['worst_residual_mv']} mV beyond one step")
    detail = "; ".join(failures) or (f"lock at {figures['acquisition_us']:.2f} us, trims {figures['trims']}, "
                                     f"worst residual {figures['worst_residual_mv']} mV")
    return session.record(name, not failures, detail, figures, started)


async def case_retrim(session, name, corner, parameters):
    """Ask for a new trim over kept trims on the idle line; no trim may move by more than one code."""
    started = time.process_time()
    bench, failures = await retrain_bench(session, name, corner, parameters)
    figures = {}
    if not failures:
        before = await bench.trims()
        since = get_sim_time("ns")
        await bench.write(CONTROL, TRAIN | RETRIM)
        found, failures = await ending(bench, since)
        figures.update(found, before=before)
        if bench.entered_after("TRIM", since) is None:
            failures.append("no trim after the request")
        if not failures:
            figures["after"] = await bench.trims()
            figures["largest_move"] = trims_moved(before, figures["after"])
            if figures["largest_move"] > 1:
                failures.append(f"trims moved from {before} to {figures['after']}")
    bench.tag = f"retrain_{corner}"
    detail = "; ".join(failures) or (f"lock at {figures['acquisition_us']:.2f} us after the request, trims "
                                     f"{figures['before']} to {figures['after']}")
    return session.record(name, not failures, detail, figures, started)


async def case_restart_on_prbs(session, name, corner, parameters):
    """Restart from TRACK with PRBS7 on the line: training skips TRIM and keeps every trim."""
    started = time.process_time()
    bench, failures = await retrain_bench(session, name, corner, parameters)
    figures = {}
    if not failures:
        before = await bench.trims()
        bench.trim_line = "prbs7"
        since = get_sim_time("ns")
        await bench.write(CONTROL, TRAIN | RESTART)
        found, failures = await ending(bench, since)
        figures.update(found, trims=before)
        if bench.entered_after("RESET", since) is None or bench.entered_after("BAND", since) is None:
            failures.append("the restart did not pass through RESET and BAND")
        if bench.entered_after("TRIM", since) is not None:
            failures.append("the restart ran TRIM")
        after = await bench.trims()
        if after != before or bench.model.trims != before:
            failures.append(f"trims {before} became {after}, lane {bench.model.trims}")
        if not failures:
            errors, bits = await hold_lock(bench, 1.0)
            figures.update(errors=errors, bits=bits)
            if errors or bits == 0:
                failures.append(f"{errors} PRBS errors in {bits} bits after lock")
    bench.tag = f"retrain_{corner}"
    detail = "; ".join(failures) or (f"lock at {figures['acquisition_us']:.2f} us after the restart, trims "
                                     f"kept at {figures['trims']}, {figures['errors']} errors in {figures['bits']} bits")
    return session.record(name, not failures, detail, figures, started)


async def case_trim_on_prbs(session, name, corner, parameters):
    """Ask for a new trim with PRBS7 on the line: FAIL with its own cause and the trims kept."""
    started = time.process_time()
    bench, failures = await retrain_bench(session, name, corner, parameters)
    figures = {}
    if not failures:
        before = await bench.trims()
        bench.trim_line = "prbs7"
        since = get_sim_time("ns")
        await bench.write(CONTROL, TRAIN | RETRIM)
        found, failures = await ending(bench, since, expect="FAIL")
        figures.update(found, trims=before)
        if not failures and found["cause"] != CAUSES[CAUSE_LINE_DATA]:
            failures.append(f"failed with cause {found['cause']}")
        if not failures:
            await Timer(200, unit="ns")
            after = await bench.trims()
            if after != before or bench.model.trims != before:
                failures.append(f"trims {before} became {after}, lane {bench.model.trims}")
    bench.tag = None
    detail = "; ".join(failures) or (f"FAIL ({figures['cause']}) at {figures['fail_us']:.2f} us after the request, "
                                     f"trims kept at {figures['trims']}")
    return session.record(name, not failures, detail, figures, started)


# band retries


def retry_parameters(parameters, next_reaches=True):
    """Put the target 0.3 of a band step below band 3's middle and narrow band 3's DAC span to 1 %.

    The band search keeps band 3, whose DAC cannot reach the target, so the DAC search ends at
    code 0 and steps to band 4. Unless next_reaches, band 4 is narrowed as well, and its search
    ends at the top code."""
    centres = parameters.band_centres()
    scaled = parameters.with_ring_scale(TARGET_HZ / (centres[3] - 0.3 * (centres[3] - centres[4])))
    table = [list(row) for row in scaled.band_table]
    top, mid = scaled.top_code, scaled.mid_code
    for band in (3,) if next_reaches else (3, 4):
        middle = scaled.frequency(band, mid)
        table[band] = [middle * (1 + RETRY_SPAN * (code - mid) / top) for code in scaled.band_codes]
    return _replace(scaled, band_table=table)


async def case_band_retry(session, name, parameters):
    """Lock after one band step within the acquisition limit, from the slowest start band's trim."""
    started = time.process_time()
    bench, figures, failures = await acquire(session, RETRY_START_BAND, 300, retry_parameters(parameters))
    if not failures and figures["band"] != 4:
        failures.append(f"locked in band {figures['band']}, not band 4 after one step")
    detail = "; ".join(failures) or (f"lock at {figures['acquisition_us']:.2f} us in band {figures['band']}, "
                                     f"DAC {figures['dac']}")
    return session.record(name, not failures, detail, figures, started)


async def case_band_retry_fail(session, name):
    """Neither the kept band nor the next reaches the target: FAIL with cause 4 within the limit."""
    started = time.process_time()
    bench = await session.fresh(retry_parameters(session.parameters, next_reaches=False), 300)
    await bench.train(RETRY_START_BAND)
    figures, failures = await ending(bench, bench.release_ns, expect="FAIL")
    if not failures and figures["cause"] != CAUSES[CAUSE_NO_BAND]:
        failures.append(f"failed with cause {figures['cause']}")
    detail = "; ".join(failures) or f"FAIL ({figures['cause']}) at {figures['fail_us']:.2f} us"
    return session.record(name, not failures, detail, figures, started)


async def case_band_retry_no_lock(session, name):
    """After one band step the line stays idle, so no lock comes: FAIL within the limit."""
    started = time.process_time()
    bench = await session.fresh(retry_parameters(session.parameters), 300)
    bench.data_line = "idle"
    await bench.train(RETRY_START_BAND)
    figures, failures = await ending(bench, bench.release_ns, expect="FAIL")
    if not failures and figures["cause"] != CAUSES[CAUSE_LOCK_TIMEOUT]:
        failures.append(f"failed with cause {figures['cause']}")
    lock_start = bench.entered("LOCK")
    figures["lock_entered_us"] = None if lock_start is None else round(lock_start / 1000, 3)
    if not failures and (lock_start is None or lock_start < 30000):
        failures.append(f"LOCK entered at {figures['lock_entered_us']} us, not after a band step")
    detail = "; ".join(failures) or (f"FAIL ({figures['cause']}) at {figures['fail_us']:.2f} us, "
                                     f"LOCK entered at {figures['lock_entered_us']} us")
    return session.record(name, not failures, detail, figures, started)


# supply ripple


async def case_supply_ripple(session, name, parameters, frequency):
    """Train, then track PRBS7 with 10 mVpp of supply ripple on the ring, and judge the tracked margin."""
    started = time.process_time()
    figures = {"ripple_mhz": frequency / 1e6, "ripple_mvpp": ripple.RIPPLE_VPP * 1e3}
    try:
        pushing = ripple.pushing_of(parameters, frequency)
    except ripple.RippleError as failure:
        # Drop the lock of the case before, so that this one takes no training end of another
        if session.last is not None:
            session.last.stop()
            session.last = None
        return session.record(name, False, str(failure), figures, started)
    figures["pushing_pct_per_mv"] = round(pushing * 0.1, 5)
    bench, found, failures = await acquire(session, ripple.START_BAND, ripple.PPM, parameters)
    figures.update(found)
    if not failures:
        # Ripple from lock on, then settle before the tracked record
        bench.model.set_supply_ripple(ripple.RIPPLE_VPP, frequency)
        await Timer(ripple.SETTLE_NS, unit="ns")
        first = bench.model.line.segments[-1][0]
        length = ripple.tracked_seconds(frequency, bench.model.ui)
        ripple.start_record(bench.model)
        bench.dac_history = []
        bench.record_dac = True
        await Timer(round(length * 1e9), unit="ns")
        while 4 * len(bench.model.trace) < ripple.RIPPLE_BITS:
            await Timer(16, unit="ns")
        positions = np.array(bench.model.trace)[:, :4]
        bench.model.trace = None
        bench.record_dac = False
        figures.update(dac_low=min(bench.dac_history), dac_high=max(bench.dac_history))
        errors, bits = await bench.read_wide(ERRORS_LOW, ERRORS_HIGH), await bench.read_wide(BITS_LOW, BITS_HIGH)
        state = STATES[bench.state]
        tracked = ripple.tracked_eye(parameters, bench.model, positions, first)
        margin = tracked.width_ui - parameters.aperture / bench.model.ui
        figures.update(state=state, errors=errors, bits=bits, tracked_bits=tracked.bits,
                       tracked_us=round(length * 1e6, 3), width_ui=round(tracked.width_ui, 4),
                       height_mv=round(tracked.height * 1e3, 2), dither_pp_ps=round(tracked.dither_pp * 1e12, 2),
                       margin_ui=round(margin, 4))
        if state != "TRACK":
            failures.append(f"left TRACK for {state}")
        if errors or bits == 0:
            failures.append(f"{errors} PRBS errors in {bits} bits")
        if tracked.bits < ripple.RIPPLE_BITS:
            failures.append(f"{tracked.bits} tracked bits, fewer than {ripple.RIPPLE_BITS}")
        if margin < ripple.MARGIN_UI:
            failures.append(f"tracked margin {margin:.3f} UI under {ripple.MARGIN_UI} UI")
    summary = (f"margin {figures['margin_ui']:.3f} UI (width {figures['width_ui']:.3f} UI, dither "
               f"{figures['dither_pp_ps']:.1f} ps), DAC {figures['dac_low']} to {figures['dac_high']}, "
               f"{figures['errors']} errors in {figures['bits']} bits"
               if "margin_ui" in figures else "no tracked record")
    detail = f"pushing {figures['pushing_pct_per_mv']:.4f} %/mV, {figures['ripple_mhz']:g} MHz: {summary}"
    if failures:
        detail += "; " + "; ".join(failures)
    return session.record(name, not failures, detail, figures, started)


def _replace(parameters, **changes):
    import dataclasses
    return dataclasses.replace(parameters, **changes)


# eye scan


def scan_offset(parameters, band, dac):
    """Return the DAC offset that moves the ring by about 0.12 %, and never less than four codes."""
    step = parameters.dac_slope(band) / parameters.frequency(band, dac)
    return min(127, max(4, round(SCAN_SHIFT / step)))


async def case_eye_scan(session, name, ppm):
    """Scan data sampler d1 by the beat method and compare with the model's aperture."""
    started = time.process_time()
    bench = session.reuse(f"band4{ppm:+d}")
    failures = []
    if bench is None:
        bench, figures, failures = await acquire(session, 4, ppm, tag=f"band4{ppm:+d}")
    figures = {"ppm": ppm}
    if not failures:
        # Scan without random jitter and noise, as the sampler bench does
        bench.model.random_jitter = 0.0
        bench.model.noise = 0.0
        sampler = 1
        offset = scan_offset(bench.parameters, bench.band, bench.dac)
        figures["dac_offset"] = offset
        await bench.write(SCAN_CONFIG, (offset << 8) | sampler)
        await bench.write(CONTROL, 1 | 4)
        scan_start = get_sim_time("ns")
        await Timer(200, unit="ns")
        final = await bench.wait_for(("TRACK", "FAIL"), (get_sim_time("ns") - bench.release_ns) / 1000 + 70.0)
        status = status_fields(await bench.read(STATUS))
        if final != "TRACK" or not status["scan_valid"] or status["scan_failed"]:
            failures.append(f"scan ended in {final} with status {status}")
        else:
            for _ in range(16):
                if not status_fields(await bench.read(STATUS))["dividing"]:
                    break
            window = await bench.read_wide(WINDOW_LOW, WINDOW_HIGH)
            period = await bench.read_wide(PERIOD_LOW, PERIOD_HIGH)
            setup_hold = await bench.read(SETUP_HOLD) / 256
            aperture = bench.parameters.aperture * 1e12
            figures.update(window_cycles=window, period_cycles=period, setup_hold_ps=setup_hold,
                           beat_cycles=round(period / SCAN_BEATS, 2),
                           aperture_ps=round(aperture, 3), scan_errors=await bench.read(SCAN_ERRORS),
                           trim_low=signed(await bench.read(SCAN_TRIM_LOW)),
                           trim_high=signed(await bench.read(SCAN_TRIM_HIGH)),
                           scan_us=round((get_sim_time("ns") - scan_start) / 1000, 2))
            if period == 0 or abs(setup_hold - aperture) > 0.15 * aperture:
                failures.append(f"setup plus hold {setup_hold:.2f} ps against an aperture of {aperture:.2f} ps")
    detail = "; ".join(failures) or (f"setup plus hold {figures['setup_hold_ps']:.2f} ps, aperture "
                                     f"{figures['aperture_ps']} ps, beat {figures['beat_cycles']} cycles, "
                                     f"trim span {figures['trim_low']} to {figures['trim_high']}")
    return session.record(name, not failures, detail, figures, started)


# integral path


async def ramp_until_flag(bench, rate, limit_us):
    """Drift the ring until the drift flag rises; return (flag seen, DAC codes seen)."""
    bench.dac_history = []
    bench.record_dac = True
    bench.model.set_drift(rate)
    deadline = get_sim_time("ns") + limit_us * 1000
    flag = False
    while get_sim_time("ns") < deadline:
        await Timer(250, unit="ns")
        if bench.dac in (0, (1 << bench.bits) - 1):
            flag = status_fields(await bench.read(STATUS))["drift"]
            if flag:
                break
    return flag


def largest_jump(history):
    return max((abs(b - a) for a, b in zip(history, history[1:])), default=0)


def drift_rate(bench):
    """Return a slowing drift that the DAC must follow at DRIFT_CODES_PER_US."""
    step = bench.parameters.dac_slope(bench.band) / bench.parameters.frequency(bench.band, bench.dac)
    return -DRIFT_CODES_PER_US * step * 1e6


async def case_drift_ramp(session, name):
    """Let the ring slow down at fixed codes and follow it with the DAC up to the end flag."""
    started = time.process_time()
    bench = session.reuse("band7-300")
    failures = []
    if bench is None:
        bench, figures, failures = await acquire(session, 7, -300, tag="band7-300")
    figures = {}
    if not failures:
        rate = drift_rate(bench)
        figures["rate_pct_per_us"] = round(rate * 1e-4, 4)
        limit_us = 1.5 * ((1 << bench.bits) - bench.dac) / DRIFT_CODES_PER_US
        await bench.write(CONTROL, 1 | 8)
        start_dac = bench.dac
        flag = await ramp_until_flag(bench, rate, limit_us)
        errors = await bench.read_wide(ERRORS_LOW, ERRORS_HIGH)
        history = bench.dac_history
        figures.update(start_dac=start_dac, end_dac=bench.dac, largest_step=largest_jump(history),
                       errors=errors, bits=await bench.read_wide(BITS_LOW, BITS_HIGH))
        if not flag:
            failures.append(f"no drift flag, DAC at {bench.dac}")
        if figures["largest_step"] > 1:
            failures.append(f"DAC jumped by {figures['largest_step']} codes")
        if errors:
            failures.append(f"{errors} PRBS errors while following")
    bench.tag = "ramp"
    detail = "; ".join(failures) or (f"DAC {figures['start_dac']} to {figures['end_dac']} with flag, "
                                     f"no errors in {figures['bits']} bits")
    return session.record(name, not failures, detail, figures, started)


async def case_saturation(session, name):
    """Keep drifting past the top code: the code holds at 2^N - 1 with the flag up."""
    started = time.process_time()
    bench = session.last if session.last is not None and session.last.tag == "ramp" else None
    failures = []
    top = (1 << dac_bits()) - 1
    if bench is None or bench.dac != top:
        bench, figures, failures = await acquire(session, 7, -300)
        if not failures:
            await ramp_until_flag(bench, drift_rate(bench), 1.5 * ((1 << bench.bits) - bench.dac) / DRIFT_CODES_PER_US)
    figures = {}
    if not failures:
        bench.dac_history = []
        await Timer(1000, unit="ns")
        status = status_fields(await bench.read(STATUS))
        codes = sorted(set(bench.dac_history))
        figures.update(codes=codes, flag=status["drift"], register_dac=await bench.read(DAC))
        if codes != [top] or figures["register_dac"] != top:
            failures.append(f"codes {codes[:4]} seen past the top, register {figures['register_dac']}")
        if not status["drift"]:
            failures.append("drift flag low at the top code")
    detail = "; ".join(failures) or f"held at {top} with the drift flag for 1 us"
    return session.record(name, not failures, detail, figures, started)


async def case_carry(session, name):
    """Lock beside the top-bit boundary and drift across it, through 2^(N-1) - 1."""
    started = time.process_time()
    mid = 1 << (dac_bits() - 1)
    bench = session.last
    failures = []
    if bench is None or bench.tag != "boundary" or STATES[bench.state] not in ("LOCK", "TRACK"):
        bench = await session.fresh(boundary_parameters(session.parameters), 300)
        await bench.train(3)
    final = await bench.wait_for(("TRACK", "FAIL"), 60.0)
    figures = {}
    if final != "TRACK":
        failures.append(f"ended in {final}")
    else:
        await bench.write(CONTROL, 1 | 8)
        start = bench.dac
        bench.dac_history = []
        bench.record_dac = True
        slope = bench.parameters.dac_slope(bench.band) / bench.parameters.frequency(bench.band, start)
        rate = (-1 if start < mid else 1) * 6 * slope / 4e-6
        bench.model.set_drift(rate)
        await Timer(4000, unit="ns")
        bench.model.set_drift(0.0)
        await Timer(1000, unit="ns")
        history = bench.dac_history
        errors = await bench.read_wide(ERRORS_LOW, ERRORS_HIGH)
        crossed = (mid - 1) in history and mid in history
        figures.update(start_dac=start, end_dac=bench.dac, crossed=crossed, largest_step=largest_jump(history),
                       errors=errors)
        if not crossed:
            failures.append(f"DAC went from {start} to {bench.dac} without crossing {mid - 1} to {mid}")
        if figures["largest_step"] > 1:
            failures.append(f"DAC jumped by {figures['largest_step']} codes")
        if errors:
            failures.append(f"{errors} PRBS errors across the carry")
    detail = "; ".join(failures) or f"DAC {figures['start_dac']} to {figures['end_dac']} across the carry, no errors"
    return session.record(name, not failures, detail, figures, started)


# reset


async def case_reset(session, name):
    """Find the output bits that are x or z during and after reset."""
    started = time.process_time()
    dut = session.dut
    unknown = set()
    checks = [0]

    def note(kind, value):
        unknown.update((kind, index) for index, bit in enumerate(str(value)) if bit not in "01")

    # Skip the sequencer state, which the harness adds in front of the outputs
    def check_outputs():
        note("outputs", str(dut.controls.value)[3:])
        note("reg_rdata", dut.reg_rdata.value)
        checks[0] += 1

    async def during_reset():
        for _ in range(6):
            await Timer(15, unit="ns")
            check_outputs()

    bench = await session.fresh(None, 0, during_reset=during_reset)
    for _ in range(8):
        await Timer(97, unit="ns")
        check_outputs()

    # Read every address, then start training
    for address in range(64):
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        note(f"register {address:#04x}", dut.reg_rdata.value)
        checks[0] += 1
    await bench.train(0)
    for _ in range(16):
        await Timer(250, unit="ns")
        check_outputs()
    figures = {"reset_unknown_bits": len(unknown), "checks": checks[0]}
    found, failures = await ending(bench, bench.release_ns)
    figures.update(found)
    detail = f"{len(unknown)} output bits unknown in {checks[0]} checks"
    if unknown:
        detail += f", first {sorted(unknown)[:4]}"
    if failures:
        detail += "; " + "; ".join(failures)
    return session.record(name, not unknown and not failures, detail, figures, started)


# case table


def case_table(parameters_by_corner):
    table = {"reset": lambda session: case_reset(session, "reset")}
    for ppm in (300, -300):
        sign = "plus" if ppm > 0 else "minus"
        for band in range(8):
            name = f"acquire_band{band}_{sign}300"
            table[name] = (lambda session, name=name, band=band, ppm=ppm: case_acquire(session, name, band, ppm))
        table[f"eye_scan_{sign}300"] = (lambda session, name=f"eye_scan_{sign}300", ppm=ppm:
                                        case_eye_scan(session, name, ppm))
    table["no_lock_slow"] = lambda session: case_no_lock(session, "no_lock_slow", "slow")
    table["no_lock_fast"] = lambda session: case_no_lock(session, "no_lock_fast", "fast")
    for corner, parameters in parameters_by_corner.items():
        name = f"nearer_band_{corner}"
        table[name] = (lambda session, name=name, parameters=parameters: case_nearer_band(session, name, parameters))
    for index, phase in enumerate((0.0, 2.7, 5.3)):
        name = f"dac_boundary_phase{index}"
        table[name] = (lambda session, name=name, phase=phase: case_dac_boundary(session, name, phase))
    for corner in RETRAIN_CORNERS:
        parameters = parameters_by_corner.get(corner)
        for prefix, case in (("trim_near_balance", case_trim_near_balance), ("retrim", case_retrim),
                             ("restart_on_prbs", case_restart_on_prbs), ("trim_on_prbs", case_trim_on_prbs)):
            name = f"{prefix}_{corner}"
            table[name] = (lambda session, name=name, corner=corner, parameters=parameters, case=case:
                           case(session, name, corner, parameters))
        table[f"band_retry_{corner}"] = (lambda session, name=f"band_retry_{corner}", parameters=parameters:
                                         case_band_retry(session, name, parameters))
    for corner in RIPPLE_CORNERS:
        for frequency in RIPPLE_FREQUENCIES_MHZ:
            name = f"supply_ripple_{frequency}mhz_{corner}"
            table[name] = (lambda session, name=name, parameters=parameters_by_corner.get(corner),
                           frequency=frequency * 1e6: case_supply_ripple(session, name, parameters, frequency))
    table["band_retry_fail"] = lambda session: case_band_retry_fail(session, "band_retry_fail")
    table["band_retry_no_lock"] = lambda session: case_band_retry_no_lock(session, "band_retry_no_lock")
    table["dac_carry"] = lambda session: case_carry(session, "dac_carry")
    table["trim"] = lambda session: case_trim(session, "trim")
    table["drift_ramp"] = lambda session: case_drift_ramp(session, "drift_ramp")
    table["dac_saturation"] = lambda session: case_saturation(session, "dac_saturation")
    return table


@cocotb.test()
async def cases(dut):
    """Run the cases named in LOGIC_CASES, in order, each from its own reset."""
    parameters = load_parameters(os.environ["LOGIC_PARAMETERS"])
    if parameters.dac_bits != dac_bits():
        raise AssertionError(f"parameters hold {parameters.dac_bits} DAC bits, the logic {dac_bits()}")
    corners = json.loads(os.environ.get("LOGIC_CORNERS", "{}"))
    by_corner = {corner: load_parameters(path) for corner, path in corners.items()}
    table = case_table(by_corner)
    names = [name for name in os.environ["LOGIC_CASES"].split(",") if name]
    unknown = [name for name in names if name not in table]
    if unknown:
        raise AssertionError(f"unknown cases {unknown}")
    session = Session(dut, parameters, os.environ["LOGIC_RESULTS"])
    for name in names:
        await table[name](session)
    if session.last is not None:
        session.last.stop()
