import copy
from dataclasses import dataclass, field

from omelock import loopfilter as lf
from omelock.loopfilter import (
    ADDR_ACQ, ADDR_CTRL, ADDR_GAIN, ADDR_INTEG, ADDR_PVT, BAND_MID, INTEG_FRAC, INTEG_MAX, INTEG_MIN,
    MODE_HOLD, MODE_NARROW, MODE_WIDE, OFFSET_FRAC, PRODUCT_FRAC, TRK_MID, TRK_UNITS)

# CONTROL AND ADDRESSES
CTRL_START = 1 << 6
CTRL_RELOCK = 1 << 7
ADDR_SEQ_STATE = 0xC
ADDR_SEQ_INDEX = 0xD
ADDR_SEQ_DATA = 0xE
ADDR_OFFSET = 0xF
SEQ_INDEX_WIDTH = 5

# STATES
IDLE = 0
START = 1
BAND = 2
ACQUIRE = 3
PARK = 4
RAMP_OUT = 5
RAMP_BACK = 6
UNWIND = 7
TRACK = 8
RESTART = 9
RECAPTURE = 10
RELOCK_WIDE = 11
FAIL = 12
STATE_NAMES = {IDLE: "idle", START: "start", BAND: "band", ACQUIRE: "acquire", PARK: "park",
               RAMP_OUT: "ramp_out", RAMP_BACK: "ramp_back", UNWIND: "unwind", TRACK: "track",
               RESTART: "restart", RECAPTURE: "recapture", RELOCK_WIDE: "relock_wide", FAIL: "fail"}
COLD_STATES = (START, BAND, ACQUIRE, PARK, RAMP_OUT, RAMP_BACK, UNWIND)
STORED_STATES = (TRACK, RESTART, RECAPTURE, RELOCK_WIDE)
DETECTOR_STATES = (IDLE, TRACK, RELOCK_WIDE)

# CAL_FAIL CAUSES
CAUSE_NONE = 0
CAUSE_PVT_RAIL = 1
CAUSE_GAIN_RANGE = 2
CAUSE_RAMP_RAIL = 3

# ARITHMETIC
PVT_TOP = 31
ACQ_TOP = 31
PVT_BITS = 5
ACQ_MID = BAND_MID
REALIGN_WAIT = 2          # cycles after the arm edge before the realigned word is sampled
DIVIDE_CYCLES = 24        # one quotient of the sequential divider
RATIO_FRAC = 14           # G_old / G_new in Q6.14
RATIO_MAX = (1 << 20) - 1
RAMP_RETRIES = 2
RATE_FRAC = 16
UNITS_FRAC = 8            # ACQ_UNITS in Q4.8
CENTRE_UNITS = 3          # TRK offset after the park that starts a trial of other codes
TRACK_RAIL_CYCLES = 4     # updates of TRK held on a rail that ask for an ACQ step
STORE_HOLD_CYCLES = 64    # updates of lock after a step in lock before its codes are stored
CENTRE_FIRST = 0
CENTRE_TRIAL = 1
CENTRE_DONE = 2


@dataclass(frozen=True)
class Setting:
    name: str
    width: int
    reset: int
    low: int
    high: int


def rate_word(steps_a_cycle):
    return round(steps_a_cycle * (1 << RATE_FRAC))


RATE_MAX = rate_word(0.18)
ACQ_UNITS_RESET = round(5.02344 * (1 << UNITS_FRAC))

# SEQUENCE SETTINGS, read and written through SEQ_INDEX and SEQ_DATA
SETTINGS = (
    Setting("start_cycles", 8, 16, 1, 255),
    Setting("restart_cycles", 8, 20, 1, 255),
    Setting("band_window", 2, 2, 1, 3),
    Setting("acq_settle", 6, 8, 1, 63),
    Setting("acq_average_log2", 3, 4, 0, 6),
    Setting("acq_rail_cycles", 6, 8, 2, 63),
    Setting("ramp_rate", 16, rate_word(0.14), rate_word(0.02), RATE_MAX),
    Setting("unwind_rate", 16, rate_word(0.14), rate_word(0.02), RATE_MAX),
    Setting("park_offset", 4, 12, 1, 14),
    Setting("park_cycles", 8, 32, 1, 255),
    Setting("ramp_settle", 8, 112, 1, 255),
    Setting("average_log2", 3, 5, 0, 6),
    Setting("rail_margin", 4, 2, 0, 7),
    Setting("gain_min", 16, lf.gain_word(2.0), 1, 0xFFFF),
    Setting("gain_max", 16, lf.gain_word(64.0), 1, 0xFFFF),
    Setting("acq_units", 12, ACQ_UNITS_RESET, 1, 0xFFF),
    Setting("drift_units", 3, 6, 1, 7),
    Setting("relock_wide", 8, 40, 1, 255),
    Setting("relock_capture", 5, 2, 1, 16),
    Setting("relock_acq_limit", 8, 32, 1, 255),
    Setting("lock_timeout", 10, 512, 64, 1023),
    Setting("stored_pvt", 5, BAND_MID, 0, PVT_TOP),
    Setting("stored_acq", 5, ACQ_MID, 0, ACQ_TOP),
    Setting("acq_integ", 24, (ACQ_UNITS_RESET << (INTEG_FRAC + lf.GAIN_FRAC - UNITS_FRAC)) // lf.GAIN_RESET, 0,
            INTEG_MAX),
    Setting("narrow_delay", 8, 16, 0, 255),
    Setting("start_gain", 16, lf.gain_word(18.1875), 1, 0xFFFF),
)
SETTING_INDEX = {setting.name: index for index, setting in enumerate(SETTINGS)}


def clamp(value, low, high):
    return min(max(value, low), high)


def default_settings():
    return {setting.name: setting.reset for setting in SETTINGS}


@dataclass
class Sequencer(lf.LoopLogic):
    """Bit-true copy of the loop logic with its sequencer, stepped once a reference cycle."""

    settings: dict = field(default_factory=default_settings)
    state: int = IDLE
    cause: int = CAUSE_NONE
    seq_index: int = 0
    count: int = 0
    bit: int = 0
    offset: int = 0
    direction: int = 1
    last_error2: int = 0
    band_reference: int = 0
    rail_count: int = 0
    steady: int = 0
    average_count: int = 0
    total: int = 0
    rail_seen: int = 0
    integ_park: int = 0
    integ_out: int = 0
    rate_out: int = 0
    rate_back: int = 0
    retries_out: int = 0
    retries_back: int = 0
    dividend: int = 0
    divisor: int = 0
    divide_count: int = 0
    divide_stage: int = 0
    gain_new: int = 0
    average_log2: int = 0
    recapture_count: int = 0
    relock_pending: int = 0
    lock_wait: int = 0
    drift_steps: int = 0
    pvt_shifts: int = 0
    trk_total: int = 0
    centre_step: int = CENTRE_FIRST
    centre_pvt: int = 0
    centre_acq: int = 0
    centre_offset: int = 0
    track_rail: int = 0
    store_wait: int = 0

    def __post_init__(self):
        self.rate_out = self.settings["ramp_rate"]

    # SEQUENCE ENTRIES
    def enter_start(self, n):
        n.state, n.count, n.cause = START, self.settings["start_cycles"] - 1, CAUSE_NONE
        n.mode, n.pvt, n.acq, n.offset = MODE_HOLD, BAND_MID, ACQ_MID, 0
        n.gain = self.settings["start_gain"]
        self.load_filter(n, TRK_MID, 0)
        n.divide_stage, n.centre_step = 0, CENTRE_FIRST
        n.relock_pending, n.lock_wait = 0, 0
        n.rate_out, n.retries_out = self.settings["ramp_rate"], 0

    def enter_bit(self, n, bit, pvt):
        n.state, n.bit, n.pvt = BAND, bit, pvt | (1 << bit)
        n.arm_count = lf.ARM_PULSE_CYCLES
        n.count = REALIGN_WAIT + self.settings["band_window"]

    def enter_acquire(self, n, pvt):
        n.state, n.pvt, n.acq = ACQUIRE, pvt, ACQ_MID
        n.arm_count = lf.ARM_PULSE_CYCLES
        n.count = REALIGN_WAIT
        n.rail_count, n.steady, n.average_count, n.total = 0, 0, 0, 0

    def enter_window(self, n, state, settle, log2):
        n.state, n.count = state, settle
        n.average_log2, n.average_count, n.total, n.rail_seen = log2, 1 << log2, 0, 0
        n.trk_total = 0

    def enter_park(self, n):
        n.mode = MODE_WIDE
        n.offset = -n.direction * (self.settings["park_offset"] << OFFSET_FRAC)
        self.enter_window(n, PARK, self.settings["park_cycles"], self.settings["average_log2"])

    def enter_restart(self, n):
        n.state, n.count = RESTART, self.settings["restart_cycles"] - 1
        n.mode, n.offset = MODE_HOLD, 0
        n.pvt, n.acq = self.settings["stored_pvt"], self.settings["stored_acq"]
        n.relock_pending, n.lock_wait = 1, 0
        self.load_filter(n, lf.steer(self.gain, self.integ, 0)[0], self.integ)

    def enter_track(self, n):
        n.state, n.mode = TRACK, MODE_NARROW
        n.track_rail, n.store_wait = 0, 0
        n.settings = dict(n.settings, stored_pvt=n.pvt, stored_acq=n.acq)

    def enter_fail(self, n, cause):
        n.state, n.cause, n.mode = FAIL, cause, MODE_HOLD

    @staticmethod
    def load_filter(n, trk_code, integ):
        n.filter_load = True
        n.trk_code, n.integ, n.residue = trk_code, integ, 0

    # SEQUENCE STEP
    def window_step(self, n):
        """Settle, then sum I over the average; returns the rounded mean when the window closes."""
        if self.count:
            n.count = self.count - 1
            return None
        n.total = self.total + self.integ
        n.trk_total = self.trk_total + self.trk_code
        n.rail_seen = self.rail_seen | int(self.trk_code in (0, TRK_UNITS))
        n.average_count = self.average_count - 1
        if n.average_count:
            return None
        return (n.total + ((1 << self.average_log2) >> 1)) >> self.average_log2

    def sequence(self, n, error2, saturated):
        """Next sequencer state; returns the change of I that goes with an ACQ step in lock."""
        settings = self.settings
        state = self.state

        if state == START:
            if self.count:
                n.count = self.count - 1
            else:
                self.enter_bit(n, PVT_BITS - 1, 0)

        elif state == BAND:
            if self.count:
                if self.count == settings["band_window"]:
                    n.band_reference = error2
                n.count = self.count - 1
                return 0
            slow = error2 > self.band_reference or (error2 == self.band_reference and error2 > 0)
            pvt = self.pvt if slow else self.pvt & ~(1 << self.bit)
            if self.bit == 0:
                self.enter_acquire(n, pvt)
            else:
                self.enter_bit(n, self.bit - 1, pvt)

        elif state == ACQUIRE:
            self.acquire_step(n, error2)

        elif state == PARK:
            mean = self.window_step(n)
            if mean is not None:
                self.end_park(n, mean)

        elif state == RAMP_OUT:
            n.offset = self.offset + self.direction * self.rate_out
            mean = self.window_step(n)
            if mean is not None:
                self.end_ramp_out(n, mean)

        elif state == RAMP_BACK:
            n.offset = self.offset - self.direction * self.rate_back
            mean = self.window_step(n)
            if mean is not None:
                self.end_ramp_back(n, mean)

        elif state == UNWIND:
            n.offset = self.unwound_offset()
            self.divide_step(n)
            if n.state == UNWIND and n.divide_stage in (0, 3) and n.offset == 0:
                if self.count:
                    n.count = self.count - 1
                else:
                    self.enter_track(n)

        elif state == TRACK:
            self.divide_step(n)
            return self.track_step(n, error2)

        elif state == RESTART:
            if self.count:
                n.count = self.count - 1
            else:
                n.state, n.count, n.recapture_count = RECAPTURE, REALIGN_WAIT, 0
                n.arm_count = lf.ARM_PULSE_CYCLES

        elif state == RECAPTURE:
            if self.count:
                n.count = self.count - 1
            elif (not saturated and abs(error2) <= 2 * settings["relock_capture"]
                  and abs(self.acq - settings["stored_acq"]) <= 1):
                n.acq = settings["stored_acq"]
                n.state, n.mode, n.count = RELOCK_WIDE, MODE_WIDE, settings["relock_wide"] - 1
            elif self.recapture_count >= settings["relock_acq_limit"]:
                self.enter_start(n)
            else:
                n.acq = clamp(settings["stored_acq"] + ((error2 + 1) >> 1), 0, ACQ_TOP)
                n.recapture_count = self.recapture_count + 1

        elif state == RELOCK_WIDE:
            if self.lol:
                self.enter_start(n)
            elif self.count:
                n.count = self.count - 1
            else:
                self.enter_track(n)
        return 0

    def acquire_step(self, n, error2):
        settings = self.settings
        if self.count:
            n.count = self.count - 1
            return
        top = self.acq == ACQ_TOP and error2 > 0 and error2 >= self.last_error2
        bottom = self.acq == 0 and error2 < 0 and error2 <= self.last_error2
        rail = self.rail_count + 1 if top or bottom else 0
        if rail >= settings["acq_rail_cycles"]:
            pvt = self.pvt + (1 if top else -1)
            if 0 <= pvt <= PVT_TOP:
                self.enter_acquire(n, pvt)
            else:
                self.enter_fail(n, CAUSE_PVT_RAIL)
            return
        n.rail_count = rail

        target = clamp(ACQ_MID + ((error2 + 1) >> 1), 0, ACQ_TOP)
        n.acq = target
        if self.average_count:
            n.total = self.total + target
            n.average_count = self.average_count - 1
            if n.average_count == 0:
                log2 = settings["acq_average_log2"]
                code = (n.total + ((1 << log2) >> 1)) >> log2
                n.acq = code
                n.direction = -1 if n.total > (code << log2) else 1
                self.load_filter(n, self.trk_code, 0)
                self.enter_park(n)
            return
        steady = self.steady + 1 if abs(target - self.acq) <= 1 else 0
        if steady >= settings["acq_settle"]:
            n.steady, n.average_count, n.total = 0, 1 << settings["acq_average_log2"], 0
        else:
            n.steady = steady

    def centre_move(self, offset):
        """Codes a little below (TRK low) or above (TRK high) the present ones in frequency, or None."""
        if offset < 0:
            if self.acq >= ACQ_MID and self.pvt < PVT_TOP:
                return self.pvt + 1, self.acq - ACQ_MID
            return (self.pvt, self.acq - 1) if self.acq > 0 else None
        if self.acq < ACQ_MID and self.pvt > 0:
            return self.pvt - 1, self.acq + ACQ_MID
        return (self.pvt, self.acq + 1) if self.acq < ACQ_TOP else None

    def end_park(self, n, mean):
        """Close the park. TRK far from mid-code after the first park starts one trial of other codes.

        The trial is kept when it leaves TRK nearer mid-code, and either within CENTRE_UNITS of it or
        on the side from which the first ramp, already set by the park, moves it toward mid-code."""
        offset = n.trk_total - (TRK_MID << self.average_log2)
        far = abs(offset) > CENTRE_UNITS << self.average_log2
        move = self.centre_move(offset)
        if self.centre_step == CENTRE_FIRST and far and move:
            n.centre_step, n.centre_pvt, n.centre_acq = CENTRE_TRIAL, self.pvt, self.acq
            n.centre_offset, n.integ_park = offset, mean
            n.pvt, n.acq = move
            self.enter_park(n)
            return
        n.integ_park = mean
        if self.centre_step == CENTRE_TRIAL:
            toward = (offset > 0) == (self.direction < 0)
            if abs(offset) >= abs(self.centre_offset) or (far and not toward):
                n.pvt, n.acq, n.integ_park = self.centre_pvt, self.centre_acq, self.integ_park
        n.centre_step = CENTRE_DONE
        n.rate_out = self.rate_out
        self.enter_window(n, RAMP_OUT, self.settings["ramp_settle"], self.settings["average_log2"])

    def end_ramp_out(self, n, mean):
        settings = self.settings
        if n.rail_seen:
            n.retries_out = self.retries_out + 1
            n.rate_out = self.rate_out >> 1
            if n.retries_out > RAMP_RETRIES:
                self.enter_fail(n, CAUSE_RAMP_RAIL)
            else:
                self.enter_park(n)
            return
        n.integ_out = mean
        used = self.direction * self.gain * (mean - self.integ_park)
        room = ((TRK_MID - settings["rail_margin"]) << PRODUCT_FRAC) + self.direction * self.gain * self.integ_park
        shift = 1
        while shift < 3 and (used >> shift) > room:
            shift += 1
        n.rate_back, n.retries_back = self.rate_out >> shift, 0
        self.enter_window(n, RAMP_BACK, settings["ramp_settle"], settings["average_log2"])

    def end_ramp_back(self, n, mean):
        settings = self.settings
        if n.rail_seen:
            n.retries_back = self.retries_back + 1
            n.rate_back = self.rate_back >> 1
            if n.retries_back > RAMP_RETRIES:
                self.enter_fail(n, CAUSE_RAMP_RAIL)
            else:
                self.enter_window(n, RAMP_BACK, settings["ramp_settle"], settings["average_log2"])
            return
        delta = self.direction * (self.integ_out - mean)
        if delta <= 0:
            self.enter_fail(n, CAUSE_GAIN_RANGE)
            return
        n.state, n.count = UNWIND, settings["narrow_delay"]
        n.dividend, n.divisor = self.gain * delta, 4 * (self.rate_out + self.rate_back)
        n.divide_stage, n.divide_count = 1, DIVIDE_CYCLES

    def unwound_offset(self):
        rate = self.settings["unwind_rate"]
        if self.offset > 0:
            return max(self.offset - rate, 0)
        return min(self.offset + rate, 0)

    def divide_step(self, n):
        """Sequential divider: the quotient of the latched operands is taken DIVIDE_CYCLES later."""
        if not self.divide_stage:
            return
        n.divide_count = self.divide_count - 1
        if n.divide_count:
            return
        quotient = self.dividend // self.divisor
        settings = self.settings
        if self.divide_stage == 1:
            if not settings["gain_min"] <= quotient <= settings["gain_max"]:
                self.enter_fail(n, CAUSE_GAIN_RANGE)
                n.divide_stage = 0
                return
            n.gain_new = quotient
            n.dividend, n.divisor = self.gain << RATIO_FRAC, quotient
            n.divide_stage, n.divide_count = 2, DIVIDE_CYCLES
        elif self.divide_stage == 2:
            n.ratio = min(quotient, RATIO_MAX)
            n.dividend, n.divisor = settings["acq_units"] << (INTEG_FRAC + lf.GAIN_FRAC - UNITS_FRAC), self.gain_new
            n.divide_stage, n.divide_count = 3, DIVIDE_CYCLES
        else:
            n.settings = dict(n.settings, acq_integ=min(quotient, INTEG_MAX))
            n.divide_stage = 0

    def track_step(self, n, error2):
        settings = self.settings
        if self.lock:
            n.relock_pending, n.lock_wait = 0, 0
        elif self.relock_pending:
            n.lock_wait = self.lock_wait + 1
        if self.lol or (self.relock_pending and self.lock_wait >= settings["lock_timeout"]):
            if self.relock_pending:
                self.enter_start(n)
            else:
                self.enter_restart(n)
            return 0

        # TRK held on a rail
        # The integrator is frozen there, so G I alone may never reach the drift limit after a
        # step that moved the DCO further than ACQ_UNITS. The rail then asks for the step itself.
        top = self.trk_code == TRK_UNITS and error2 > 0
        bottom = self.trk_code == 0 and error2 < 0
        n.track_rail = min(self.track_rail + 1, TRACK_RAIL_CYCLES) if top or bottom else 0
        if self.divide_stage:
            return 0
        railed = n.track_rail == TRACK_RAIL_CYCLES
        level = self.gain * self.integ
        limit = settings["drift_units"] << PRODUCT_FRAC
        up = level >= limit or (railed and top)
        down = level <= -limit or (railed and bottom)

        # Codes held since the last step
        wait = self.store_wait - 1 if self.store_wait and self.lock else self.store_wait
        n.store_wait = wait
        if self.store_wait == 1 and wait == 0:
            n.settings = dict(n.settings, stored_pvt=self.pvt, stored_acq=self.acq)

        # ACQ and PVT steps
        if up and self.acq < ACQ_TOP:
            n.acq = self.acq + 1
            change = -settings["acq_integ"]
        elif down and self.acq > 0:
            n.acq = self.acq - 1
            change = settings["acq_integ"]
        elif up and self.pvt < PVT_TOP:
            # Past the top of ACQ the next code up is PVT + 1 with ACQ at mid-code, about one ACQ
            # step away on the extracted DCO, so drift in lock goes on into the next PVT band.
            n.pvt, n.acq = self.pvt + 1, ACQ_MID
            change = -settings["acq_integ"]
        elif down and self.pvt > 0:
            n.pvt, n.acq = self.pvt - 1, ACQ_MID - 1
            change = settings["acq_integ"]
        else:
            return 0
        if n.pvt != self.pvt:
            n.pvt_shifts = self.pvt_shifts + 1
        n.track_rail, n.store_wait = 0, STORE_HOLD_CYCLES
        n.drift_steps = self.drift_steps + 1
        return change

    # CYCLE
    def cycle(self, word, addr=0, wdata=0, we=False, pd=False):
        """Falling edge samples word, then the rising edge takes the register port and updates."""
        self.sample = word
        ones, error2, saturated = lf.decode(word, self.ones_early)
        rdata = self.read(addr)
        data = wdata & ((1 << lf.DATA_WIDTH) - 1)
        if not we:
            addr = None
        n = copy.copy(self)
        n.ratio, n.filter_load = None, False
        n.last_error2 = error2
        n.arm_count = max(self.arm_count - 1, 0)

        # SEQUENCER
        change = 0
        if pd:
            if self.state in STORED_STATES:
                self.enter_restart(n)
            elif self.state in COLD_STATES:
                self.enter_start(n)
        elif self.state not in (IDLE, FAIL):
            change = self.sequence(n, error2, saturated)

        # GEAR
        active = self.tracking(pd)
        legacy = self.state == IDLE
        if addr == ADDR_CTRL:
            n.mode = data & 3
        elif (legacy and active and self.mode == MODE_WIDE and self.auto_gear
              and self.wide_count + 1 >= self.wide_cycles):
            n.mode = MODE_NARROW
        shift = legacy and active and self.mode == MODE_WIDE and n.mode == MODE_NARROW
        if addr == ADDR_CTRL or self.mode != MODE_WIDE or not legacy:
            n.wide_count = 0
        elif active:
            n.wide_count = min(self.wide_count + 1, (1 << lf.WIDE_COUNT_WIDTH) - 1)

        # FILTER
        error_q = lf.error_word(error2, self.offset)
        integ = self.integ + change
        if active:
            alpha = self.alpha_narrow if self.mode == MODE_NARROW else self.alpha_wide
            rho = self.rho_narrow if self.mode == MODE_NARROW else self.rho_wide
            trk_code, residue = lf.steer(self.gain, lf.scaled(alpha, error_q) + integ, self.residue)
            on_rail = ((self.trk_code == TRK_UNITS and error_q > 0)
                       or (self.trk_code == 0 and error_q < 0))
            if not saturated and not on_rail:
                integ += lf.scaled(rho, error_q)
            if shift:
                integ += lf.scaled(self.alpha_wide - self.alpha_narrow, error_q)
            integ = clamp(integ, INTEG_MIN, INTEG_MAX)
            if not n.filter_load:
                n.trk_code, n.residue, n.integ = trk_code, residue, integ
        if n.ratio is not None:
            n.gain = n.gain_new
            n.integ = clamp((n.integ * n.ratio) >> RATIO_FRAC, INTEG_MIN, INTEG_MAX)

        # LOCK DETECTOR
        detect = active and self.state in DETECTOR_STATES
        magnitude2 = abs(error2)
        if detect:
            n.window = self.window[1:] + [int(magnitude2 > lf.LOL_ERROR_MAX2)]
            n.sat_run = min(self.sat_run + 1, lf.LOL_SATURATED_RUN) if saturated else 0
            n.lol = int(sum(n.window) >= lf.LOL_WINDOW_HITS or n.sat_run == lf.LOL_SATURATED_RUN)
        else:
            n.window, n.sat_run, n.lol = [0] * lf.LOL_WINDOW, 0, 0
        n.good_count = min(self.good_count + 1, lf.LOCK_CYCLES) if magnitude2 <= lf.LOCK_ERROR_MAX2 else 0
        n.lock = int(self.lock or n.good_count == lf.LOCK_CYCLES)
        if not detect or n.lol:
            n.good_count, n.lock = 0, 0

        # REGISTERS
        self.write(n, addr, data)
        n.arm = int(n.arm_hold or n.arm_count != 0)
        del n.ratio, n.filter_load
        self.__dict__.update(n.__dict__)
        return self.outputs(rdata)

    # REGISTERS
    def owns_codes(self):
        return self.state not in (IDLE, FAIL)

    def write(self, n, addr, data):
        if addr is None:
            return
        if addr == ADDR_CTRL:
            n.arm_hold = bool(data & lf.CTRL_ARM_HOLD)
            if data & lf.CTRL_ARM_PULSE:
                n.arm_count = lf.ARM_PULSE_CYCLES
            n.auto_gear = bool(data & lf.CTRL_AUTO_GEAR)
            n.ones_early = bool(data & lf.CTRL_ONES_EARLY)
            if data & CTRL_START:
                self.enter_start(n)
            elif data & CTRL_RELOCK:
                self.enter_restart(n)
            else:
                n.state, n.cause, n.divide_stage = IDLE, CAUSE_NONE, 0
                n.offset = 0
            return
        if addr == ADDR_SEQ_INDEX:
            n.seq_index = data & ((1 << SEQ_INDEX_WIDTH) - 1)
            return
        if addr == ADDR_SEQ_DATA:
            if self.seq_index < len(SETTINGS):
                setting = SETTINGS[self.seq_index]
                value = clamp(data & ((1 << setting.width) - 1), setting.low, setting.high)
                n.settings = dict(n.settings, **{setting.name: value})
            return
        fields = {lf.ADDR_ALPHA_NARROW: ("alpha_narrow", lf.COEF_WIDTH),
                  lf.ADDR_RHO_NARROW: ("rho_narrow", lf.COEF_WIDTH),
                  lf.ADDR_ALPHA_WIDE: ("alpha_wide", lf.COEF_WIDTH),
                  lf.ADDR_RHO_WIDE: ("rho_wide", lf.COEF_WIDTH),
                  lf.ADDR_WIDE_CYCLES: ("wide_cycles", lf.WIDE_COUNT_WIDTH),
                  ADDR_GAIN: ("gain", lf.GAIN_WIDTH), ADDR_PVT: ("pvt", 5), ADDR_ACQ: ("acq", 5)}
        owned = (ADDR_GAIN, ADDR_INTEG, ADDR_PVT, ADDR_ACQ)
        if addr in owned and self.owns_codes():
            return
        if addr == ADDR_INTEG:
            n.integ, n.residue = lf.to_signed(data, lf.INTEG_WIDTH), 0
        elif addr in fields:
            name, width = fields[addr]
            setattr(n, name, data & ((1 << width) - 1))
            if addr == ADDR_GAIN:
                n.residue = 0

    def read(self, addr):
        if addr == ADDR_SEQ_STATE:
            return self.state | self.cause << 5
        if addr == ADDR_SEQ_INDEX:
            return self.seq_index
        if addr == ADDR_SEQ_DATA:
            if self.seq_index < len(SETTINGS):
                return self.settings[SETTINGS[self.seq_index].name]
            return 0
        if addr == ADDR_OFFSET:
            return self.offset & ((1 << lf.OFFSET_WIDTH) - 1)
        value = super().read(addr)
        if addr == lf.ADDR_STATUS:
            value |= self.cal_fail() << 2
        return value

    def cal_fail(self):
        return int(self.state == FAIL)

    def outputs(self, rdata=0):
        out = super().outputs(rdata)
        out.cal_fail = self.cal_fail()
        return out
