import argparse
import math
from dataclasses import dataclass, field

from omelock import loopfilter as lf
from omelock import plant
from omelock import sequencer as sq

SETTLED_ERROR_S = 5e-12
STAY_CYCLES = 64
ARM_TO_REALIGN = 2     # iterations from the one that raises arm to the one whose plant step ends on the realigned edge
COLD_START_CYCLES = 1000
RELOCK_CYCLES = 400
PD_CYCLES = 16


@dataclass
class Result:
    """One run of the controller around the plant, with t = 0 at the edge that starts the sequence."""

    period_s: float
    start_cycle: int
    error_s: list = field(default_factory=list)   # FDIV - FREF at the TDC pins less the TDC offset, at edge n
    state: list = field(default_factory=list)
    pvt: list = field(default_factory=list)
    acq: list = field(default_factory=list)
    trk: list = field(default_factory=list)
    integ: list = field(default_factory=list)
    offset: list = field(default_factory=list)
    gain: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    controller: sq.Sequencer = None

    @property
    def settled_cycle(self):
        """First edge after the start from which the error stays under 5 ps for STAY_CYCLES edges."""
        candidates = [index for index in range(self.start_cycle, len(self.error_s) - STAY_CYCLES + 1)
                      if all(abs(value) < SETTLED_ERROR_S for value in self.error_s[index:index + STAY_CYCLES])]
        return (candidates[0] - self.start_cycle) if candidates else None

    @property
    def settled_s(self):
        cycle = self.settled_cycle
        return None if cycle is None else cycle * self.period_s

    @property
    def cal_fail(self):
        return self.controller.cal_fail() == 1

    def steps(self):
        """Cycles spent in each sequencer state from the start to the settled edge (or the end)."""
        stop = len(self.state) if self.settled_cycle is None else self.start_cycle + self.settled_cycle
        counts = {}
        for state in self.state[self.start_cycle:stop]:
            name = sq.STATE_NAMES[state]
            counts[name] = counts.get(name, 0) + 1
        return counts


class Loop:
    """The controller stepped around plant.Pll, with one reference cycle of latency."""

    def __init__(self, params, controller, start_phase_s, seed):
        self.params = params
        self.controller = controller
        self.start_phase_s = start_phase_s
        self.pll = plant.Pll(params, seed=seed)
        self.tdc = plant.Tdc(params, seed=seed + 1)
        self.dither = lf.Dither()
        self.codes = (controller.pvt, controller.acq, controller.trk_code)
        self.observed_s = self.pll.error_s
        self.realign_at = None
        self.pd = False
        self.result = Result(1 / params.f_ref_hz, 0, controller=controller)

    def step(self, addr=0, wdata=0, we=False, pd=False):
        pll = self.pll
        if pd and not self.pd:
            pll.power_down()
        elif self.pd and not pd:
            pll.power_up()
        self.pd = pd
        iteration = len(self.result.error_s)
        self.record()

        # The word of this edge was taken at the code set on the last falling edge, and the code
        # steps on this falling edge with the mode that the coming rising edge replaces.
        word = self.tdc.word(self.observed_s, self.dither.code)
        self.dither.step(self.controller.tracking(pd) and self.controller.mode == lf.MODE_NARROW)
        arm_before = self.controller.arm
        out = self.controller.cycle(word, addr, wdata, we, pd)
        if out.arm and not arm_before:
            self.realign_at = iteration + ARM_TO_REALIGN

        self.observed_s = pll.cycle(*self.codes)
        if self.realign_at == iteration:
            phase = self.start_phase_s - pll.error_s
            pll.realign(phase)
            self.observed_s = pll.error_s
            self.realign_at = None
        self.codes = (out.pvt, out.acq, out.trk_code)
        return out

    def record(self):
        result, control = self.result, self.controller
        error = self.pll.error_s
        result.error_s.append(error - self.params.tdc_offset_s if math.isfinite(error) else math.inf)
        result.state.append(control.state)
        result.pvt.append(self.codes[0])
        result.acq.append(self.codes[1])
        result.trk.append(self.codes[2])
        result.integ.append(control.integ / (1 << lf.INTEG_FRAC))
        result.offset.append(control.offset / (1 << lf.OFFSET_FRAC))
        result.gain.append(control.gain / (1 << lf.GAIN_FRAC))
        result.lock.append(control.lock)


def cold_start(params, start_phase_s=0.0, seed=1, cycles=COLD_START_CYCLES, controller=None):
    """Power-up and a cold start; t = 0 at the edge that takes the start command."""
    controller = controller or sq.Sequencer()
    loop = Loop(params, controller, start_phase_s, seed)
    loop.pll.power_down()
    loop.pll.power_up()
    loop.step(lf.ADDR_CTRL, sq.CTRL_START, we=True)
    loop.result.start_cycle = 1
    for _ in range(cycles - 1):
        loop.step()
    return loop.result


def locked_loop(params, start_phase_s, seed, controller=None):
    """A loop after power-up, a start command and a cold start up to lock in the narrow gear."""
    controller = controller or sq.Sequencer()
    loop = Loop(params, controller, start_phase_s, seed)
    loop.pll.power_down()
    loop.pll.power_up()
    loop.step(lf.ADDR_CTRL, sq.CTRL_START, we=True)
    for _ in range(COLD_START_CYCLES - 1):
        loop.step()
        if controller.lock and controller.state == sq.TRACK:
            break
    return loop, controller


def relock(params, start_phase_s=0.0, seed=1, cycles=RELOCK_CYCLES, pd_cycles=PD_CYCLES, controller=None):
    """A cold start to lock, then pd high for pd_cycles and low again; t = 0 at the edge where pd falls."""
    loop, controller = locked_loop(params, start_phase_s, seed, controller)
    for _ in range(pd_cycles):
        loop.step(pd=True)
    loop.result.start_cycle = len(loop.result.error_s)
    for _ in range(cycles):
        loop.step()
    return loop.result


def drift(params, hz_per_cycle, cycles=2000, start_phase_s=0.0, seed=1, controller=None):
    """A cold start to lock, then a DCO frequency drift of hz_per_cycle; t = 0 where the drift begins."""
    loop, controller = locked_loop(params, start_phase_s, seed, controller)
    loop.result.start_cycle = len(loop.result.error_s)
    for _ in range(cycles):
        loop.pll.frequency_offset_hz += hz_per_cycle
        loop.step()
    return loop.result


def main():
    parser = argparse.ArgumentParser(description="cold start and relock around the plant")
    parser.add_argument("parameters", nargs="?", default=str(plant.CASES / "plant_nominal.json"))
    parser.add_argument("--phases", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    params = plant.Parameters.load(args.parameters)
    grid = params.realign_grid_s
    for kind, run in (("cold_start", cold_start), ("relock", relock)):
        for index in range(args.phases):
            phase = index * grid / args.phases
            result = run(params, phase, args.seed + index)
            settled = result.settled_s
            figure = "none" if settled is None else f"{settled * 1e6:.3f}"
            steps = " ".join(f"{name}={count}" for name, count in result.steps().items())
            print(f"{kind} phase {phase * 1e12:6.1f} ps: settled_us = {figure}  G = {result.gain[-1]:.2f}  {steps}")


if __name__ == "__main__":
    main()
