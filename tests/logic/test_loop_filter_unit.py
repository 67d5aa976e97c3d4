import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from omelock import loopfilter as lf
from omelock import sequencer as sq

PERIOD_NS = 8
SEED = 20262
CYCLES = 6000
COEF_MAX = (1 << lf.COEF_WIDTH) - 1
OFFSET_LIMIT = 72 << lf.OFFSET_FRAC      # the largest phase offset the sequencer can reach


def clamp(value, low, high):
    return min(max(value, low), high)


class Filter:
    """The filter step of omelock.sequencer.Sequencer.cycle, with its controls as inputs."""

    def __init__(self):
        self.integ, self.residue, self.trk_code = 0, 0, lf.TRK_MID

    def cycle(self, port):
        error2, offset = port["error2"], port["offset"]
        error_q = lf.error_word(error2, offset)
        integ = self.integ + port["integ_change"]
        trk_code, residue = self.trk_code, self.residue
        if port["active"]:
            narrow = port["narrow"]
            alpha = port["alpha_narrow"] if narrow else port["alpha_wide"]
            rho = port["rho_narrow"] if narrow else port["rho_wide"]
            trk_code, residue = lf.steer(port["gain"], lf.scaled(alpha, error_q) + integ, self.residue)
            on_rail = ((self.trk_code == lf.TRK_UNITS and error_q > 0)
                       or (self.trk_code == 0 and error_q < 0))
            if not port["saturated"] and not on_rail:
                integ += lf.scaled(rho, error_q)
            if port["shift"]:
                integ += lf.scaled(port["alpha_wide"] - port["alpha_narrow"], error_q)
            integ = clamp(integ, lf.INTEG_MIN, lf.INTEG_MAX)
        else:
            integ = self.integ
        if port["load"]:
            trk_code, residue, integ = port["load_code"], 0, port["load_integ"]
        if port["rescale"]:
            integ = clamp((integ * port["ratio"]) >> sq.RATIO_FRAC, lf.INTEG_MIN, lf.INTEG_MAX)
        if port["integ_we"]:
            integ, residue = lf.to_signed(port["integ_wdata"], lf.INTEG_WIDTH), 0
        if port["gain_we"]:
            residue = 0
        self.integ, self.residue, self.trk_code = integ, residue, trk_code


def random_port(rng):
    """One update's inputs, within the combinations that the sequencer produces."""
    error2 = rng.choice((-33, 31)) if rng.random() < 0.1 else 2 * rng.randint(-16, 15) + 1
    rescale = rng.random() < 0.2
    shift = not rescale and rng.random() < 0.1
    near_rail = rng.random() < 0.3
    port = {
        "error2": error2,
        "saturated": error2 in (-33, 31),
        "active": rng.random() < 0.9,
        "narrow": rng.random() < 0.5,
        "shift": shift,
        "offset": rng.choice((0, rng.randint(-OFFSET_LIMIT, OFFSET_LIMIT))),
        "integ_change": 0 if rescale or rng.random() < 0.8 else rng.choice((-1, 1)) * rng.randint(0, lf.INTEG_MAX),
        "alpha_narrow": rng.choice((lf.coefficient(0.07), rng.randint(0, COEF_MAX))),
        "rho_narrow": rng.choice((lf.coefficient(1e-3), rng.randint(0, COEF_MAX))),
        "alpha_wide": rng.choice((lf.coefficient(0.14), rng.randint(0, COEF_MAX))),
        "rho_wide": rng.choice((lf.coefficient(4e-3), rng.randint(0, COEF_MAX))),
        "gain": rng.randint(1, (1 << lf.GAIN_WIDTH) - 1),
        "load": rng.random() < 0.05,
        "load_code": rng.randint(0, lf.TRK_UNITS),
        "load_integ": rng.randint(lf.INTEG_MIN, lf.INTEG_MAX),
        "rescale": rescale,
        "ratio": rng.choice((1 << sq.RATIO_FRAC, rng.randint(0, sq.RATIO_MAX))),
        "integ_we": rng.random() < 0.05,
        "integ_wdata": rng.randint(0, (1 << lf.INTEG_WIDTH) - 1),
        "gain_we": rng.random() < 0.05,
    }
    if near_rail:
        port["integ_wdata"] = (lf.INTEG_MAX if rng.random() < 0.5 else lf.INTEG_MIN) & ((1 << lf.INTEG_WIDTH) - 1)
        port["integ_we"] = rng.random() < 0.3
    return port


def drive(dut, port):
    for name, value in port.items():
        width = len(getattr(dut, name))
        getattr(dut, name).value = value & ((1 << width) - 1)


@cocotb.test()
async def filter_matches_copy(dut):
    """TRK, I and r follow the copy's filter step under random controls, rescale and clamps included."""
    rng = random.Random(SEED)
    reference = Filter()
    drive(dut, random_port(rng) | {"active": 0, "load": 0, "rescale": 0, "integ_we": 0, "gain_we": 0})
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    await ClockCycles(dut.clk, 2)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1

    clamped = rescaled = 0
    for cycle in range(CYCLES):
        port = random_port(rng)
        await Timer(1, unit="ns")
        drive(dut, port)
        await RisingEdge(dut.clk)
        await ReadOnly()
        reference.cycle(port)
        seen = (int(dut.trk_code.value), dut.integ.value.to_signed(), dut.residue_q.value.to_signed())
        wanted = (reference.trk_code, reference.integ, reference.residue)
        assert seen == wanted, f"cycle {cycle}: (trk, I, r) {seen} against {wanted} for {port}"
        assert int(dut.trk.value) == lf.thermometer(reference.trk_code)
        rescaled += port["rescale"]
        clamped += port["rescale"] and reference.integ in (lf.INTEG_MIN, lf.INTEG_MAX)
    dut._log.info("%d rescales, %d of them at a clamp", rescaled, clamped)
    assert rescaled and clamped
