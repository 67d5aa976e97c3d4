import copy
import math
import random
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from omelock import loopfilter as lf
from omelock import plant
from omelock import sequencer as sq

PERIOD_NS = 8
DRIVE_DELAY_NS = 1
OUTPUTS = ("arm", "pvt", "acq", "trk", "lock", "lol", "cal_fail", "rdata")
READABLE = tuple(range(1 << lf.ADDR_WIDTH))
NOMINAL = plant.CASES / "plant_nominal.json"
CTRL_START = sq.CTRL_START
CTRL_RELOCK = sq.CTRL_RELOCK


def corner_parameters(corner):
    """The model's parameters at a corner; a missing file fails the case."""
    return plant.Parameters.for_corner(corner)


def nominal_parameters():
    return plant.Parameters.load(NOMINAL)


# Nominal parameters scaled by hand toward the slow and fast corners: TDC step 9.85 and
# 5.33 ps, tracking unit 0.8 and 1.15 times, tank 1.04 and 0.96 times. Stand-ins for
# tests, not corners of the model.
STAND_INS = {
    "scaled_ss": (9.85 / 7.1, 0.8, 1.04),
    "scaled_ff": (5.33 / 7.1, 1.15, 0.96),
}


def stand_in_parameters(name):
    step_scale, unit_scale, tank_scale = STAND_INS[name]
    params = copy.deepcopy(nominal_parameters())
    params.tdc_thresholds_s = [value * step_scale for value in params.tdc_thresholds_s]
    params.c_trk_f = [value * unit_scale for value in params.c_trk_f]
    params.c_max_f *= tank_scale
    params.c_pvt_f = [value * tank_scale for value in params.c_pvt_f]
    params.c_acq_f = [value * tank_scale for value in params.c_acq_f]
    params.check(name)
    return params


def parameters(corner):
    """nominal, a stand-in, or a corner of the model (a missing file fails the case)."""
    if corner == "nominal":
        return nominal_parameters()
    if corner in STAND_INS:
        return stand_in_parameters(corner)
    return corner_parameters(corner)


# PLANT ARITHMETIC

def unit_hz(params, pvt, acq):
    dco = plant.Dco(params)
    return (dco.frequency_hz(pvt, acq, lf.TRK_UNITS) - dco.frequency_hz(pvt, acq, 0)) / lf.TRK_UNITS


def central_step_s(params):
    """Mean TDC step over the central half of the range, where the ramps and the locked loop act."""
    thresholds = params.tdc_thresholds_s
    quarter = len(thresholds) // 4
    return (thresholds[3 * quarter] - thresholds[quarter]) / (2 * quarter)


def drift_steps(params, frequency_hz):
    """FDIV edge drift a reference cycle, in central TDC steps, for a DCO frequency offset."""
    return frequency_hz / params.f_target_hz / params.f_ref_hz / central_step_s(params)


def true_gain(params, pvt, acq):
    """G = 1/s, tracking units per TDC step of drift a cycle."""
    return 1 / drift_steps(params, unit_hz(params, pvt, acq))


def stored_codes(params):
    """PVT and ACQ nearest the target at mid tracking code, and the integrator that holds it."""
    dco = plant.Dco(params)
    pvt, acq = min(((p, a) for p in range(32) for a in range(32)),
                   key=lambda codes: abs(dco.frequency_hz(*codes, lf.TRK_MID) - params.f_target_hz))
    units = (params.f_target_hz - dco.frequency_hz(pvt, acq, lf.TRK_MID)) / unit_hz(params, pvt, acq)
    return pvt, acq, units / true_gain(params, pvt, acq)


# DUT PORT

def drive(dut, word, addr=0, wdata=0, we=False, pd=False):
    dut.tdc_q.value = word
    dut.addr.value = addr
    dut.wdata.value = wdata & ((1 << lf.DATA_WIDTH) - 1)
    dut.we.value = int(we)
    dut.pd.value = int(pd)


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


def seen_outputs(dut):
    return {name: int(getattr(dut, name).value) for name in OUTPUTS}


def wanted_outputs(expected):
    return {"arm": expected.arm, "pvt": expected.pvt, "acq": expected.acq, "trk": expected.trk,
            "lock": expected.lock, "lol": expected.lol, "cal_fail": expected.cal_fail, "rdata": expected.rdata}


# One clock for every bench of a test; cocotb ends it with the test.
_clock = {"task": None}


class Mismatch(AssertionError):
    pass


@dataclass
class Sample:
    cycle: int
    error_s: float       # FDIV - FREF at the edge whose word was driven
    word: int
    trk_code: int
    pvt: int
    acq: int
    arm: int
    lock: int
    lol: int
    cal_fail: int
    mode: int
    integ: int
    state: int


class LoopBench:
    """The RTL closed around the plant, with the bit-true copy stepped alongside."""

    def __init__(self, dut, params, seed=1, model=None):
        self.dut = dut
        self.params = params
        self.pll = plant.Pll(params, seed=seed)
        self.tdc = plant.Tdc(params, seed=seed + 1)
        self.model = model if model is not None else sq.Sequencer()
        self.random = random.Random(seed)
        self.cycle = 0
        self.edge_error_s = self.pll.error_s
        self.codes = (lf.BAND_MID, lf.BAND_MID, lf.TRK_MID)
        self.arm_seen = [0, 0]       # arm after the last two edges, older first
        self.arm_before = 0
        self.powered_down = False
        self.realign_phase_s = None  # fixed phase of FREF to the clock, or random per realignment
        self.realign_target_s = None # a residual set outright, even one the model's divider cannot leave
        self.extra_error_s = 0.0     # phase hit added at the next edge
        self.trace = []
        self.realigned_at = []       # samples whose error is a fresh realignment residual

    async def reset(self):
        await Timer(DRIVE_DELAY_NS, unit="ns")
        drive(self.dut, lf.MID_WORD)
        self.dut.rst_n.value = 0
        if _clock["task"] is None or _clock["task"].done():
            await Timer(3 * PERIOD_NS, unit="ns")
            _clock["task"] = cocotb.start_soon(Clock(self.dut.clk, PERIOD_NS, unit="ns").start())
        await ClockCycles(self.dut.clk, 2)
        await Timer(DRIVE_DELAY_NS, unit="ns")
        self.dut.rst_n.value = 1
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        if unknown_outputs(self.dut):
            raise Mismatch(f"unknown outputs after reset: {unknown_outputs(self.dut)}")
        self.compare(self.model.outputs(), rdata=False)

    def compare(self, expected, rdata=True):
        seen, wanted = seen_outputs(self.dut), wanted_outputs(expected)
        if not rdata:
            del seen["rdata"], wanted["rdata"]
        wrong = {name: (seen[name], wanted[name]) for name in seen if seen[name] != wanted[name]}
        if wrong:
            state = sq.STATE_NAMES.get(getattr(self.model, "state", sq.IDLE), "?")
            raise Mismatch(f"cycle {self.cycle} in {state}: (rtl, model) differ in {wrong}")

    def realign_residual(self):
        """FREF's phase to the DCO clock moves with the edge error, as in omelock.sequence."""
        if self.realign_target_s is not None:
            self.pll.error_s = self.realign_target_s
            return self.pll.error_s
        start = self.realign_phase_s
        if start is None:
            start = self.random.uniform(0.0, self.params.realign_grid_s)
        return self.pll.realign(start - self.pll.error_s)

    async def step(self, addr=None, wdata=0, we=False, pd=False):
        """One reference cycle: word of this edge in, outputs of the next edge compared."""
        word = self.tdc.word(self.edge_error_s)
        if addr is None:
            addr = READABLE[self.cycle % len(READABLE)]
        await Timer(DRIVE_DELAY_NS, unit="ns")
        drive(self.dut, word, addr, wdata, we, pd)
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        expected = self.model.cycle(word, addr, wdata, we, pd)
        self.compare(expected)

        self.trace.append(Sample(self.cycle, self.edge_error_s, word, expected.trk_code, expected.pvt,
                                 expected.acq, expected.arm, expected.lock, expected.lol, expected.cal_fail,
                                 self.model.mode, self.model.integ, self.model.state))

        # PLANT
        # The codes read at the last edge acted over the period that ends at this one.
        if pd and not self.powered_down:
            self.pll.power_down()
        elif not pd and self.powered_down:
            self.pll.power_up()
        self.powered_down = pd
        self.edge_error_s = self.pll.cycle(*self.codes) + self.extra_error_s
        self.pll.error_s += self.extra_error_s
        self.extra_error_s = 0.0

        # Armed after edge n-1, the retime catches FREF at edge n and div30 presets, so the
        # first realigned FDIV edge meets FREF at edge n+1. Later presets of the same arm
        # pulse find the divider already aligned.
        if self.arm_seen[0] and not self.arm_before and not self.powered_down:
            self.edge_error_s = self.realign_residual()
            self.realigned_at.append(self.cycle + 1)
        self.arm_before = self.arm_seen[0]
        self.arm_seen = [self.arm_seen[1], expected.arm]
        self.codes = (expected.pvt, expected.acq, expected.trk_code)
        self.cycle += 1
        return expected

    def power_up_dco(self):
        """A DCO just started, with div30 in an arbitrary state, as before a cold start."""
        self.pll.power_down()
        self.pll.power_up()
        self.edge_error_s = self.pll.error_s

    async def write(self, addr, wdata):
        return await self.step(addr, wdata, we=True)

    async def run(self, cycles, pd=False):
        for _ in range(cycles):
            await self.step(pd=pd)

    async def run_until(self, condition, limit, pd=False):
        """Steps until condition(sample) holds; the cycles taken, or None at the limit."""
        for taken in range(1, limit + 1):
            await self.step(pd=pd)
            if condition(self.trace[-1]):
                return taken
        return None

    # PRESETS
    async def preset(self, pvt, acq, integ_steps, gain):
        await self.write(lf.ADDR_GAIN, lf.gain_word(gain))
        await self.write(lf.ADDR_PVT, pvt)
        await self.write(lf.ADDR_ACQ, acq)
        await self.write(lf.ADDR_INTEG, lf.integ_word(integ_steps) & ((1 << lf.INTEG_WIDTH) - 1))

    async def track(self, mode=lf.MODE_WIDE, auto_gear=True, wide_cycles=None, arm=False):
        if wide_cycles is not None:
            await self.write(lf.ADDR_WIDE_CYCLES, wide_cycles)
        await self.write(lf.ADDR_CTRL, lf.ctrl_word(mode, auto_gear=auto_gear, arm_pulse=arm))

    # FIGURES
    def state_counts(self, last):
        """Cycles in each sequencer state over the last cycles, for failure messages."""
        counts = {}
        for sample in self.trace[-last:]:
            name = sq.STATE_NAMES.get(sample.state, str(sample.state))
            counts[name] = counts.get(name, 0) + 1
        return ", ".join(f"{name} {count}" for name, count in counts.items())

    def errors_s(self, last):
        return [sample.error_s for sample in self.trace[-last:]]

    def settled_error_s(self, last):
        """Mean and rms of the pin error less the TDC offset over the last cycles."""
        errors = [error - self.params.tdc_offset_s for error in self.errors_s(last)]
        mean = sum(errors) / len(errors)
        return mean, math.sqrt(sum(error * error for error in errors) / len(errors))
