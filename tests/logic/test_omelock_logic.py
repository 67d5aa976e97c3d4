import math
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from omelock import loopfilter as lf

PERIOD_NS = 8
SEED = 20261
OUTPUTS = ("arm", "pvt", "acq", "trk", "lock", "lol", "cal_fail", "rdata")
READABLE = (lf.ADDR_CTRL, lf.ADDR_STATUS, lf.ADDR_ALPHA_NARROW, lf.ADDR_RHO_NARROW, lf.ADDR_ALPHA_WIDE,
            lf.ADDR_RHO_WIDE, lf.ADDR_GAIN, lf.ADDR_INTEG, lf.ADDR_PVT, lf.ADDR_ACQ,
            lf.ADDR_WIDE_CYCLES, lf.ADDR_TRK)


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


def drive(dut, word, addr=0, wdata=0, we=False, pd=False):
    dut.tdc_q.value = word
    dut.addr.value = addr
    dut.wdata.value = wdata & ((1 << lf.DATA_WIDTH) - 1)
    dut.we.value = int(we)
    dut.pd.value = int(pd)


async def reset(dut):
    drive(dut, lf.MID_WORD)
    dut.rst_n.value = 0
    await Timer(3 * PERIOD_NS, unit="ns")
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    await ClockCycles(dut.clk, 2)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1


def compare(dut, expected, cycle):
    seen = {
        "trk": int(dut.trk.value), "arm": int(dut.arm.value), "pvt": int(dut.pvt.value),
        "acq": int(dut.acq.value), "lock": int(dut.lock.value), "lol": int(dut.lol.value),
        "cal_fail": int(dut.cal_fail.value), "rdata": int(dut.rdata.value),
    }
    wanted = {
        "trk": expected.trk, "arm": expected.arm, "pvt": expected.pvt, "acq": expected.acq,
        "lock": expected.lock, "lol": expected.lol, "cal_fail": expected.cal_fail, "rdata": expected.rdata,
    }
    wrong = {name: (seen[name], wanted[name]) for name in seen if seen[name] != wanted[name]}
    assert not wrong, f"cycle {cycle}: (rtl, model) differ in {wrong}"


def bubbled(rng, word):
    """Flip one bit next to the thermometer edge, the bubble a late stage makes."""
    ones = bin(word).count("1")
    if 1 < ones < lf.TDC_STAGES - 1:
        word ^= 1 << (ones + rng.choice((-2, 1)))
    return word


SEGMENT = 400
DRIFT_PER_UNIT = 1 / 14.25  # TDC steps a cycle for one tracking unit


def closed_loop(segment):
    return segment % 2 == 0


def open_loop_ones(rng, segment, ones):
    """Settled, slewing past both ends, and noisy, as counts of ones."""
    if segment % 4 == 1:
        return rng.choice((0, 32)) if rng.random() < 0.3 else rng.randint(0, 32)
    return min(max(ones + rng.choice((-3, -1, 1, 3)), 0), 32)


def phase_ones(phase):
    """More ones means FDIV earlier, and the zero of the phase is a code boundary."""
    return min(max(16 - math.floor(phase), 0), lf.TDC_STAGES)


def random_write(rng):
    choice = rng.random()
    if choice < 0.3:
        mode = rng.choice((lf.MODE_HOLD, lf.MODE_WIDE, lf.MODE_WIDE, lf.MODE_NARROW))
        return lf.ADDR_CTRL, lf.ctrl_word(mode, auto_gear=rng.random() < 0.7, arm_hold=rng.random() < 0.2,
                                          arm_pulse=rng.random() < 0.3, ones_early=rng.random() < 0.8)
    if choice < 0.45:
        return lf.ADDR_INTEG, rng.randint(-(1 << 20), 1 << 20)
    if choice < 0.6:
        return lf.ADDR_GAIN, rng.randint(lf.gain_word(4.0), lf.gain_word(64.0))
    if choice < 0.7:
        return lf.ADDR_WIDE_CYCLES, rng.randint(1, 60)
    if choice < 0.8:
        return rng.choice(((lf.ADDR_ALPHA_NARROW, 0.07), (lf.ADDR_ALPHA_WIDE, 0.14), (lf.ADDR_RHO_NARROW, 1e-3),
                           (lf.ADDR_RHO_WIDE, 4e-3)))[0], lf.coefficient(rng.uniform(0.0, 0.3))
    return rng.choice((lf.ADDR_PVT, lf.ADDR_ACQ)), rng.randint(0, 31)


@cocotb.test()
async def reset_leaves_no_unknown(dut):
    """Every output is 0 or 1 during reset and in the cycles after it."""
    drive(dut, lf.MID_WORD)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert not unknown_outputs(dut), f"unknown in reset: {unknown_outputs(dut)}"

    await reset(dut)
    rng = random.Random(SEED)
    for cycle in range(64):
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert not unknown_outputs(dut), f"unknown at cycle {cycle}: {unknown_outputs(dut)}"
        await Timer(1, unit="ns")
        drive(dut, lf.tdc_word(rng.randint(0, 32)), lf.ADDR_CTRL, lf.ctrl_word(lf.MODE_WIDE), we=cycle == 3)


@cocotb.test()
async def random_tdc_matches_model(dut):
    """TRK, lock, arm, codes and register reads follow the bit-true copy every cycle."""
    rng = random.Random(SEED)
    model = lf.LoopLogic()
    await reset(dut)
    await RisingEdge(dut.clk)
    compare(dut, model.outputs(), -1)

    presets = [(lf.ADDR_GAIN, lf.gain_word(14.25)), (lf.ADDR_INTEG, lf.integ_word(-0.3)),
               (lf.ADDR_CTRL, lf.ctrl_word(lf.MODE_WIDE, auto_gear=True, ones_early=True))]
    gear_shifts = 0
    seen = {"lock": 0, "lol": 0, "trk at 0": 0, "trk at 16": 0, "saturated": 0, "hold": 0}
    phase, ones, offset = 6.0, 16, 0.0
    for cycle in range(8 * SEGMENT):
        segment, start = divmod(cycle, SEGMENT)
        if start == 0:
            offset = rng.uniform(-0.3, 0.3)
        if closed_loop(segment):
            phase += offset - DRIFT_PER_UNIT * (model.trk_code - lf.TRK_MID) + rng.gauss(0.0, 0.3 * (segment % 4))
            ones = phase_ones(phase)
        else:
            ones = open_loop_ones(rng, segment, ones)
            phase = 16 - ones
        word = lf.tdc_word(ones)
        if rng.random() < 0.1:
            word = bubbled(rng, word)

        we = False
        addr, wdata = rng.choice(READABLE), 0
        if closed_loop(segment) and start < len(presets):
            (addr, wdata), we = presets[start], True
        elif not closed_loop(segment) and rng.random() < 0.02:
            (addr, wdata), we = random_write(rng), True
        pd = 1000 <= cycle < 1010

        await Timer(1, unit="ns")
        drive(dut, word, addr, wdata, we, pd)
        await RisingEdge(dut.clk)
        await ReadOnly()
        before = model.mode
        expected = model.cycle(word, addr, wdata, we, pd)
        gear_shifts += before == lf.MODE_WIDE and model.mode == lf.MODE_NARROW and not we
        compare(dut, expected, cycle)
        assert int(dut.trk.value) == lf.thermometer(expected.trk_code)
        seen["lock"] += expected.lock
        seen["lol"] += expected.lol
        seen["trk at 0"] += expected.trk_code == 0
        seen["trk at 16"] += expected.trk_code == lf.TRK_UNITS
        seen["saturated"] += lf.decode(word)[2]
        seen["hold"] += model.mode == lf.MODE_HOLD

    dut._log.info("automatic gear shifts %d, cycles with %s", gear_shifts, seen)
    assert gear_shifts > 0
    assert all(seen.values()), seen
