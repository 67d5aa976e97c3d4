import argparse
from dataclasses import dataclass, field
from pathlib import Path

# TDC
TDC_STAGES = 32
MID_WORD = (1 << 16) - 1
ONES_MEAN_EARLY = False  # OnesMeanEarly in omelock_pkg

# FIXED POINT
COEF_WIDTH = 18
COEF_FRAC = 17
INTEG_WIDTH = 24
INTEG_FRAC = COEF_FRAC + 1
GAIN_WIDTH = 16
GAIN_FRAC = 8
PRODUCT_FRAC = INTEG_FRAC + GAIN_FRAC
RESIDUE_WIDTH = PRODUCT_FRAC  # r in [-1/2, 1/2) units, ProductFrac fractional bits
OFFSET_WIDTH = 22
OFFSET_FRAC = 16
ERROR_SHIFT = OFFSET_FRAC - 1  # e2 in half steps to Q.16 steps
INTEG_MAX = (1 << (INTEG_WIDTH - 1)) - 1
INTEG_MIN = -(1 << (INTEG_WIDTH - 1))

# TDC REFERENCE DITHER
DITHER_BITS = 3
DITHER_CODES = 1 << DITHER_BITS
DITHER_IDLE = 4

# TRACKING BANK
TRK_UNITS = 16
TRK_MID = 8
BAND_MID = 16
WIDE_COUNT_WIDTH = 12

# LOCK DETECTOR
LOCK_CYCLES = 64
LOCK_ERROR_MAX2 = 4
LOL_ERROR_MAX2 = 16
LOL_WINDOW = 32
LOL_WINDOW_HITS = 16
LOL_SATURATED_RUN = 4

# REGISTERS
ADDR_WIDTH = 4
DATA_WIDTH = 24
ADDR_CTRL = 0x0
ADDR_STATUS = 0x1
ADDR_ALPHA_NARROW = 0x2
ADDR_RHO_NARROW = 0x3
ADDR_ALPHA_WIDE = 0x4
ADDR_RHO_WIDE = 0x5
ADDR_GAIN = 0x6
ADDR_INTEG = 0x7
ADDR_PVT = 0x8
ADDR_ACQ = 0x9
ADDR_WIDE_CYCLES = 0xA
ADDR_TRK = 0xB

CTRL_AUTO_GEAR = 1 << 2
CTRL_ARM_HOLD = 1 << 3
CTRL_ARM_PULSE = 1 << 4
CTRL_ONES_EARLY = 1 << 5
ARM_PULSE_CYCLES = 2

MODE_HOLD = 0
MODE_WIDE = 1
MODE_NARROW = 2


def coefficient(value):
    return round(value * (1 << COEF_FRAC))


def gain_word(value):
    return round(value * (1 << GAIN_FRAC))


def integ_word(value):
    return round(value * (1 << INTEG_FRAC))


GAIN_RESET = gain_word(15.3711)  # GainReset in omelock_pkg


def to_signed(word, width):
    word &= (1 << width) - 1
    return word - (1 << width) if word >> (width - 1) else word


def error_word(error2, offset=0):
    """Phase error in Q.16 TDC steps, the measured half steps plus the phase offset."""
    return (error2 << ERROR_SHIFT) + offset


def scaled(coefficient_word, error_q):
    """Q1.17 coefficient times a Q.16 error, floored into the Q6.18 format of I."""
    return (coefficient_word * error_q) >> ERROR_SHIFT


def steer(gain, y, residue):
    """TRK code for y in Q6.18 and the residue carried to the next update."""
    value = gain * y + residue
    code = (value + (1 << (PRODUCT_FRAC - 1))) >> PRODUCT_FRAC
    return min(max(code + TRK_MID, 0), TRK_UNITS), value - (code << PRODUCT_FRAC)


def thermometer(code):
    return (1 << code) - 1


def ctrl_word(mode, auto_gear=False, arm_hold=False, arm_pulse=False, ones_early=ONES_MEAN_EARLY):
    return (mode | (CTRL_AUTO_GEAR if auto_gear else 0) | (CTRL_ARM_HOLD if arm_hold else 0)
            | (CTRL_ARM_PULSE if arm_pulse else 0) | (CTRL_ONES_EARLY if ones_early else 0))


def tdc_word(ones, fill_from_low=True):
    word = thermometer(ones)
    return word if fill_from_low else word << (TDC_STAGES - ones)


def corrected_word(word):
    bits = [(word >> i) & 1 for i in range(TDC_STAGES)]
    out = bits[:]
    for i in range(1, TDC_STAGES - 1):
        a, b, c = bits[i - 1], bits[i], bits[i + 1]
        out[i] = (a & b) | (b & c) | (a & c)
    return sum(bit << i for i, bit in enumerate(out))


def decode(word, ones_early=ONES_MEAN_EARLY):
    """Ones after bubble correction, error in half steps (positive = FDIV late), saturation."""
    if not 0 <= word < (1 << TDC_STAGES):
        raise ValueError(f"TDC word out of range: {word!r}")
    ones = bin(corrected_word(word)).count("1")
    raw2 = 2 * ones - (TDC_STAGES + 1)
    error2 = -raw2 if ones_early else raw2
    return ones, error2, ones in (0, TDC_STAGES)


def bit_reversed(value, width=DITHER_BITS):
    return sum(((value >> index) & 1) << (width - 1 - index) for index in range(width))


@dataclass
class Dither:
    """Bit-true copy of omelock_dither: the code for the next FREF edge, stepped on the falling edge."""

    count: int = 0
    code: int = DITHER_IDLE

    def step(self, enable):
        if enable:
            self.count, self.code = (self.count + 1) % DITHER_CODES, bit_reversed(self.count)
        else:
            self.count, self.code = 0, DITHER_IDLE
        return self.code


@dataclass
class Outputs:
    trk_code: int
    trk: int
    arm: int
    pvt: int
    acq: int
    lock: int
    lol: int
    cal_fail: int
    rdata: int


@dataclass
class LoopLogic:
    """Bit-true copy of omelock_logic, stepped once a reference cycle."""

    alpha_narrow: int = coefficient(0.075)
    rho_narrow: int = coefficient(1.0e-3)
    alpha_wide: int = 2 * coefficient(0.07)
    rho_wide: int = 4 * coefficient(1.0e-3)
    gain: int = GAIN_RESET
    wide_cycles: int = 40
    auto_gear: bool = True
    arm_hold: bool = False
    ones_early: bool = ONES_MEAN_EARLY
    pvt: int = BAND_MID
    acq: int = BAND_MID
    mode: int = MODE_HOLD
    integ: int = 0
    residue: int = 0
    trk_code: int = TRK_MID
    sample: int = MID_WORD
    wide_count: int = 0
    arm_count: int = 0
    arm: int = 0
    good_count: int = 0
    window: list = field(default_factory=lambda: [0] * LOL_WINDOW)
    sat_run: int = 0
    lock: int = 0
    lol: int = 0

    def tracking(self, pd):
        return self.mode in (MODE_WIDE, MODE_NARROW) and not pd

    def trk_target(self, error2):
        """TRK code and the residue carried to the next update."""
        alpha = self.alpha_narrow if self.mode == MODE_NARROW else self.alpha_wide
        return steer(self.gain, scaled(alpha, error_word(error2)) + self.integ, self.residue)

    def cycle(self, word, addr=0, wdata=0, we=False, pd=False):
        """Falling edge samples word, then the rising edge takes the register port and updates."""
        self.sample = word
        ones, error2, saturated = decode(word, self.ones_early)
        active = self.tracking(pd)
        rdata = self.read(addr)
        data = wdata & ((1 << DATA_WIDTH) - 1)
        if not we:
            addr = None

        # GEAR
        mode_next = self.mode
        if addr == ADDR_CTRL:
            mode_next = data & 3
        elif (active and self.mode == MODE_WIDE and self.auto_gear
              and self.wide_count + 1 >= self.wide_cycles):
            mode_next = MODE_NARROW
        shift = active and self.mode == MODE_WIDE and mode_next == MODE_NARROW

        if addr == ADDR_CTRL or self.mode != MODE_WIDE:
            wide_count_next = 0
        elif active:
            wide_count_next = min(self.wide_count + 1, (1 << WIDE_COUNT_WIDTH) - 1)
        else:
            wide_count_next = self.wide_count

        # TRACKING CODE
        if active:
            trk_next, residue_next = self.trk_target(error2)
        else:
            trk_next, residue_next = self.trk_code, self.residue
        if addr in (ADDR_INTEG, ADDR_GAIN):
            residue_next = 0

        # INTEGRATOR
        rho = self.rho_narrow if self.mode == MODE_NARROW else self.rho_wide
        on_rail = ((self.trk_code == TRK_UNITS and error2 > 0)
                   or (self.trk_code == 0 and error2 < 0))
        total = self.integ
        if not saturated and not on_rail:
            total += rho * error2
        if shift:
            total += (self.alpha_wide - self.alpha_narrow) * error2
        integ_next = min(max(total, INTEG_MIN), INTEG_MAX) if active else self.integ
        if addr == ADDR_INTEG:
            integ_next = to_signed(data, INTEG_WIDTH)

        # LOCK DETECTOR
        magnitude2 = abs(error2)
        far = int(magnitude2 > LOL_ERROR_MAX2)
        if active:
            window = self.window[1:] + [far]
            sat_run = min(self.sat_run + 1, LOL_SATURATED_RUN) if saturated else 0
            lol = int(sum(window) >= LOL_WINDOW_HITS or sat_run == LOL_SATURATED_RUN)
        else:
            window, sat_run, lol = [0] * LOL_WINDOW, 0, 0
        good_count = min(self.good_count + 1, LOCK_CYCLES) if magnitude2 <= LOCK_ERROR_MAX2 else 0
        lock = int(self.lock or good_count == LOCK_CYCLES)
        if not active or lol:
            good_count, lock = 0, 0

        # ARM AND REGISTERS
        arm_hold = bool(data & CTRL_ARM_HOLD) if addr == ADDR_CTRL else self.arm_hold
        arm_count = max(self.arm_count - 1, 0)
        if addr == ADDR_CTRL and data & CTRL_ARM_PULSE:
            arm_count = ARM_PULSE_CYCLES
        self.arm = int(arm_hold or arm_count != 0)
        self.arm_hold, self.arm_count = arm_hold, arm_count
        if addr == ADDR_CTRL:
            self.auto_gear = bool(data & CTRL_AUTO_GEAR)
            self.ones_early = bool(data & CTRL_ONES_EARLY)
        fields = {ADDR_ALPHA_NARROW: ("alpha_narrow", COEF_WIDTH), ADDR_RHO_NARROW: ("rho_narrow", COEF_WIDTH),
                  ADDR_ALPHA_WIDE: ("alpha_wide", COEF_WIDTH), ADDR_RHO_WIDE: ("rho_wide", COEF_WIDTH),
                  ADDR_GAIN: ("gain", GAIN_WIDTH), ADDR_WIDE_CYCLES: ("wide_cycles", WIDE_COUNT_WIDTH),
                  ADDR_PVT: ("pvt", 5), ADDR_ACQ: ("acq", 5)}
        if addr in fields:
            name, width = fields[addr]
            setattr(self, name, data & ((1 << width) - 1))

        self.mode, self.wide_count = mode_next, wide_count_next
        self.trk_code, self.integ, self.residue = trk_next, integ_next, residue_next
        self.window, self.sat_run, self.lol = window, sat_run, lol
        self.good_count, self.lock = good_count, lock
        return self.outputs(rdata)

    def outputs(self, rdata=0):
        return Outputs(self.trk_code, thermometer(self.trk_code), self.arm, self.pvt, self.acq,
                       self.lock, self.lol, 0, rdata)

    def read(self, addr):
        """Register value behind addr before the coming rising edge, with the current sample."""
        ones, _, saturated = decode(self.sample, self.ones_early)
        values = {
            ADDR_CTRL: ctrl_word(self.mode, self.auto_gear, self.arm_hold, False, self.ones_early),
            ADDR_STATUS: self.lock | self.lol << 1 | int(saturated) << 3 | ones << 4,
            ADDR_ALPHA_NARROW: self.alpha_narrow, ADDR_RHO_NARROW: self.rho_narrow,
            ADDR_ALPHA_WIDE: self.alpha_wide, ADDR_RHO_WIDE: self.rho_wide,
            ADDR_GAIN: self.gain, ADDR_INTEG: self.integ & ((1 << INTEG_WIDTH) - 1),
            ADDR_PVT: self.pvt, ADDR_ACQ: self.acq, ADDR_WIDE_CYCLES: self.wide_cycles,
            ADDR_TRK: self.trk_code,
        }
        return values.get(addr, 0)


# CO-SIMULATION VECTORS
# The d_source rows drive rst_n, pd, we, addr[3:0] and wdata[23:0] in that order. Every row
# changes 2 ns after a FREF rising edge, clear of both clock edges.

def _bits(value, width):
    return [f"{(value >> i) & 1}s" for i in reversed(range(width))]


def register_vectors(writes, first_rise, period=8e-9, reset_cycles=2, pd=False, offset=2e-9):
    """d_source rows: reset, then one write a cycle, then idle. Write n is taken at rising edge reset_cycles + n + 1."""
    pd_state = "1s" if pd else "0s"
    rows = []

    def row(cycle, rst_n, we, addr, data):
        time = first_rise + cycle * period + offset
        states = [f"{rst_n}s", pd_state, f"{we}s", *_bits(addr, ADDR_WIDTH), *_bits(data, DATA_WIDTH)]
        rows.append(f"{time:.6e} " + " ".join(states))

    rows.append("0.000000e+00 " + " ".join(["0s", pd_state, "0s"] + ["0s"] * (ADDR_WIDTH + DATA_WIDTH)))
    for n, (addr, data) in enumerate(writes):
        if not 0 <= addr < (1 << ADDR_WIDTH) or not -(1 << (DATA_WIDTH - 1)) <= data < (1 << DATA_WIDTH):
            raise ValueError(f"register write out of range: {addr!r}, {data!r}")
        row(reset_cycles + n, 1, 1, addr, data & ((1 << DATA_WIDTH) - 1))
    row(reset_cycles + len(writes), 1, 0, 0, 0)
    return rows


def tdc_vectors(words, first_rise, period=8e-9, offset=2e-9):
    """d_source rows for q31..q0, word n held from just after rising edge n."""
    rows = []
    for n, word in enumerate(words):
        time = 0.0 if n == 0 else first_rise + n * period + offset
        rows.append(f"{time:.6e} " + " ".join(_bits(word, TDC_STAGES)))
    return rows


# SMOKE CASE
SMOKE_FIRST_RISE = 4e-9
SMOKE_INTEG = 0.25
SMOKE_WRITES = [
    (ADDR_GAIN, gain_word(16.0)),
    (ADDR_INTEG, integ_word(SMOKE_INTEG)),
    (ADDR_CTRL, ctrl_word(MODE_WIDE)),
]
SMOKE_CYCLES = 16
SMOKE_STEP_CYCLE = 10


def smoke_words():
    return [MID_WORD] * SMOKE_STEP_CYCLE + [tdc_word(21)] * (SMOKE_CYCLES - SMOKE_STEP_CYCLE)


def smoke_trace():
    """TRK after rising edge n for the smoke case, from this copy."""
    logic = LoopLogic()
    writes = {2 + n: write for n, write in enumerate(SMOKE_WRITES)}
    words = smoke_words()
    codes = [TRK_MID]
    for n in range(1, SMOKE_CYCLES):
        addr, data = writes.get(n - 1, (0, 0))
        codes.append(logic.cycle(words[n - 1], addr, data, we=(n - 1) in writes).trk_code)
    return codes


def write_smoke_cases(folder):
    generator = "* generated by python3 -m omelock.loopfilter, do not edit"
    regs = register_vectors(SMOKE_WRITES, SMOKE_FIRST_RISE)
    tdc = tdc_vectors(smoke_words(), SMOKE_FIRST_RISE)
    (folder / "cosim_smoke_regs.vec").write_text("\n".join([generator, *regs]) + "\n")
    (folder / "cosim_smoke_tdc.vec").write_text("\n".join([generator, *tdc]) + "\n")


def main():
    parser = argparse.ArgumentParser(description="write the co-simulation smoke vectors")
    parser.add_argument("folder", type=Path, nargs="?", default=Path("tests/cases"))
    args = parser.parse_args()
    write_smoke_cases(args.folder)


if __name__ == "__main__":
    main()
