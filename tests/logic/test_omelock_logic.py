import math
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from omelock import loopfilter as lf
from omelock import sequencer as sq

PERIOD_NS = 8
SEED = 20261
OUTPUTS = ("arm", "pvt", "acq", "trk", "lock", "lol", "cal_fail", "rdata")
READABLE = tuple(range(1 << lf.ADDR_WIDTH))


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
SEGMENTS = 8 + 3            # the last three run the sequencer
DRIFT_PER_UNIT = 1 / 14.25  # TDC steps a cycle for one tracking unit
ACQ_UNITS = 3.5
PVT_UNITS = 45.0
HALF_PERIOD_STEPS = 560     # half a reference period in TDC steps


def closed_loop(segment):
    return segment % 2 == 0 or sequenced(segment)


def sequenced(segment):
    return segment >= SEGMENTS - 3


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
        sequence = rng.choice((0, 0, 0, sq.CTRL_START, sq.CTRL_RELOCK))
        return lf.ADDR_CTRL, sequence | lf.ctrl_word(mode, auto_gear=rng.random() < 0.7,
                                                     arm_hold=rng.random() < 0.2, arm_pulse=rng.random() < 0.3,
                                                     ones_early=rng.random() < 0.8)
    if choice < 0.45:
        return lf.ADDR_INTEG, rng.randint(-(1 << 20), 1 << 20)
    if choice < 0.6:
        return lf.ADDR_GAIN, rng.randint(lf.gain_word(4.0), lf.gain_word(64.0))
    if choice < 0.7:
        return lf.ADDR_WIDE_CYCLES, rng.randint(1, 60)
    if choice < 0.8:
        return rng.choice(((lf.ADDR_ALPHA_NARROW, 0.07), (lf.ADDR_ALPHA_WIDE, 0.14), (lf.ADDR_RHO_NARROW, 1e-3),
                           (lf.ADDR_RHO_WIDE, 4e-3)))[0], lf.coefficient(rng.uniform(0.0, 0.3))
    if choice < 0.9:
        return rng.choice((lf.ADDR_PVT, lf.ADDR_ACQ)), rng.randint(0, 31)
    if choice < 0.95:
        return sq.ADDR_SEQ_INDEX, rng.randint(0, 31)
    return sq.ADDR_SEQ_DATA, rng.choice((0, rng.randint(0, 255), rng.randint(0, (1 << lf.DATA_WIDTH) - 1)))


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
    model = sq.Sequencer()
    await reset(dut)
    await RisingEdge(dut.clk)
    compare(dut, model.outputs(), -1)

    presets = [(lf.ADDR_GAIN, lf.gain_word(14.25)), (lf.ADDR_INTEG, lf.integ_word(-0.3)),
               (lf.ADDR_CTRL, lf.ctrl_word(lf.MODE_WIDE, auto_gear=True, ones_early=True))]
    gear_shifts = 0
    seen = {"lock": 0, "lol": 0, "trk at 0": 0, "trk at 16": 0, "saturated": 0, "hold": 0, "sequencer": 0}
    states = set()
    phase, ones, offset = 6.0, 16, 0.0
    true_pvt, true_acq = 19, 12.6
    arms, realign_at = [0, 0], None
    for cycle in range(SEGMENTS * SEGMENT):
        segment, start = divmod(cycle, SEGMENT)
        if start == 0:
            offset = rng.uniform(-0.3, 0.3)
        if sequenced(segment):
            # A toy DCO with both banks, and a realignment two updates after arm rises.
            units = (model.trk_code - lf.TRK_MID + ACQ_UNITS * (model.acq - true_acq)
                     + PVT_UNITS * (model.pvt - true_pvt))
            phase += 0.2 * offset - DRIFT_PER_UNIT * units + rng.gauss(0.0, 0.2)
            phase = (phase + HALF_PERIOD_STEPS) % (2 * HALF_PERIOD_STEPS) - HALF_PERIOD_STEPS
            if realign_at == cycle:
                phase = rng.uniform(-10.0, 10.0)
            ones = phase_ones(phase)
        elif closed_loop(segment):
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
        if sequenced(segment) and cycle == (SEGMENTS - 3) * SEGMENT:
            addr, wdata, we = lf.ADDR_CTRL, sq.CTRL_START | lf.ctrl_word(lf.MODE_HOLD, True, ones_early=True), True
        elif sequenced(segment):
            pass
        elif closed_loop(segment) and start < len(presets):
            (addr, wdata), we = presets[start], True
        elif not closed_loop(segment) and rng.random() < 0.02:
            (addr, wdata), we = random_write(rng), True
        pd = 1000 <= cycle < 1010 or (SEGMENTS - 1) * SEGMENT + 100 <= cycle < (SEGMENTS - 1) * SEGMENT + 120

        await Timer(1, unit="ns")
        drive(dut, word, addr, wdata, we, pd)
        await RisingEdge(dut.clk)
        await ReadOnly()
        before = model.mode
        expected = model.cycle(word, addr, wdata, we, pd)
        gear_shifts += before == lf.MODE_WIDE and model.mode == lf.MODE_NARROW and not we
        compare(dut, expected, cycle)
        if expected.arm and not arms[1]:
            realign_at = cycle + 2
        arms = [arms[1], expected.arm]
        assert int(dut.trk.value) == lf.thermometer(expected.trk_code)
        seen["lock"] += expected.lock
        seen["lol"] += expected.lol
        seen["trk at 0"] += expected.trk_code == 0
        seen["trk at 16"] += expected.trk_code == lf.TRK_UNITS
        seen["saturated"] += lf.decode(word)[2]
        seen["hold"] += model.mode == lf.MODE_HOLD
        seen["sequencer"] += model.state != sq.IDLE
        states.add(sq.STATE_NAMES[model.state])

    dut._log.info("automatic gear shifts %d, cycles with %s, sequencer states %s", gear_shifts, seen,
                  sorted(states))
    assert gear_shifts > 0
    assert all(seen.values()), seen
