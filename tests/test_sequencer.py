import copy
import random

import pytest

from omelock import loopfilter as lf
from omelock import plant
from omelock import sequence
from omelock import sequencer as sq
from omelock.model import margin

NOMINAL = plant.CASES / "plant_nominal.json"
MID = lf.MID_WORD


def word(ones):
    return lf.tdc_word(ones)


def write(controller, addr, data):
    return controller.cycle(MID, addr, data, we=True)


def setting(controller, name, value):
    write(controller, sq.ADDR_SEQ_INDEX, sq.SETTING_INDEX[name])
    write(controller, sq.ADDR_SEQ_DATA, value)
    return controller.settings[name]


def in_state(state, **fields):
    controller = sq.Sequencer()
    controller.state = state
    for name, value in fields.items():
        setattr(controller, name, value)
    return controller


def nominal():
    return plant.Parameters.load(NOMINAL)


def stand_in(step_scale, unit_scale, tank_scale, centre_s=0.0):
    """The nominal parameters scaled by hand toward a slow or fast corner."""
    params = copy.deepcopy(nominal())
    params.tdc_thresholds_s = [value * step_scale for value in params.tdc_thresholds_s]
    params.c_trk_f = [value * unit_scale for value in params.c_trk_f]
    params.c_max_f *= tank_scale
    params.c_pvt_f = [value * tank_scale for value in params.c_pvt_f]
    params.c_acq_f = [value * tank_scale for value in params.c_acq_f]
    params.realign_centre_s = centre_s
    return params


STAND_INS = {
    "slow": (9.85 / 7.1, 0.8, 1.04),
    "fast": (5.33 / 7.1, 1.15, 0.96),
    "fast, residual to 193 ps": (5.33 / 7.1, 1.15, 0.96, 60e-12),
}


def true_gain(params, pvt, acq):
    dco = plant.Dco(params)
    unit = dco.frequency_hz(pvt, acq, 9) - dco.frequency_hz(pvt, acq, 8)
    drift_steps = unit / params.f_target_hz / params.f_ref_hz / params.tdc_step_s
    return 1 / drift_steps


# IDLE BEHAVIOUR

def test_idle_sequencer_matches_the_filter_bit_for_bit():
    rng = random.Random(7)
    filter_only, sequencer = lf.LoopLogic(), sq.Sequencer()
    addresses = [lf.ADDR_GAIN, lf.ADDR_INTEG, lf.ADDR_PVT, lf.ADDR_ACQ, lf.ADDR_ALPHA_WIDE, lf.ADDR_RHO_NARROW]
    for cycle in range(3000):
        ones = min(max(16 + round(rng.gauss(0, 6)), 0), 32)
        addr, data, we = rng.randrange(16), rng.randrange(1 << 24), False
        if cycle % 97 == 0:
            addr, data, we = lf.ADDR_CTRL, lf.ctrl_word(rng.choice([1, 1, 2, 0]), auto_gear=rng.random() < 0.5), True
        elif rng.random() < 0.05:
            addr, we = rng.choice(addresses), True
            if addr == lf.ADDR_GAIN:
                data = rng.randrange(1 << 13)
        pd = rng.random() < 0.02
        expected = filter_only.cycle(word(ones), addr, data, we, pd)
        got = sequencer.cycle(word(ones), addr, data, we, pd)
        if addr >= sq.ADDR_SEQ_STATE:
            expected.rdata = got.rdata
        assert got == expected, cycle
    assert sequencer.state == sq.IDLE


# START AND BAND SEARCH

def start(controller=None):
    controller = controller or sq.Sequencer()
    write(controller, lf.ADDR_CTRL, sq.CTRL_START)
    return controller


def test_start_waits_16_cycles_with_mid_codes():
    controller = start()
    assert (controller.state, controller.pvt, controller.acq, controller.trk_code) == (sq.START, 16, 16, 8)
    assert controller.gain == lf.gain_word(18.1875)
    for _ in range(15):
        controller.cycle(MID)
        assert controller.state == sq.START
    out = controller.cycle(MID)
    assert controller.state == sq.BAND and out.pvt == 16 and out.arm == 1


def band_decision(reference_ones, decision_ones):
    controller = start()
    for _ in range(16):
        controller.cycle(MID)
    assert controller.state == sq.BAND
    words = [MID, MID, word(reference_ones), MID, word(decision_ones)]
    for item in words:
        controller.cycle(item)
    return controller.pvt


@pytest.mark.parametrize("reference, decision, kept", [
    (10, 12, True), (12, 10, False), (30, 31, True), (31, 30, False),
    (32, 32, True), (0, 0, False), (17, 17, True), (16, 16, False), (0, 32, True), (32, 0, False)])
def test_band_decides_on_the_drift_after_realignment(reference, decision, kept):
    assert band_decision(reference, decision) == (16 | 8 if kept else 8)


def test_band_search_finds_the_code_below_the_target():
    controller = start()
    target = 21.4
    for _ in range(16):
        controller.cycle(MID)
    reference = None
    while controller.state == sq.BAND:
        count = controller.count
        slow = controller.pvt < target
        if count == controller.settings["band_window"]:
            reference = 14 + (controller.pvt % 3)
            controller.cycle(word(reference))
        elif count == 0:
            controller.cycle(word(reference + (3 if slow else -3)))
        else:
            controller.cycle(MID)
    assert controller.state == sq.ACQUIRE and controller.pvt == 21 and controller.acq == 16


# ACQUISITION

def acquiring(pvt=17, acq=16, **fields):
    return in_state(sq.ACQUIRE, pvt=pvt, acq=acq, count=0, **fields)


@pytest.mark.parametrize("ones, code", [(20, 20), (12, 12), (17, 17), (16, 16), (0, 0), (32, 31), (31, 31)])
def test_acquisition_is_type_one_with_one_code_a_step(ones, code):
    controller = acquiring()
    assert controller.cycle(word(ones)).acq == code


def test_acquisition_follows_the_polarity_bit():
    controller = acquiring(ones_early=True)
    assert controller.cycle(word(20)).acq == 13


def test_pvt_steps_on_eight_cycles_of_rail_evidence():
    for ones, step in ((32, 1), (0, -1)):
        controller = acquiring(acq=31 if step > 0 else 0)
        controller.last_error2 = 2 * ones - 33
        for _ in range(7):
            controller.cycle(word(ones))
            assert controller.pvt == 17
            controller.acq = 31 if step > 0 else 0
        out = controller.cycle(word(ones))
        assert (out.pvt, out.acq, out.arm, controller.count) == (17 + step, 16, 1, 2)


def test_no_pvt_step_while_the_error_returns_toward_zero():
    controller = acquiring(acq=31)
    controller.last_error2 = 31
    for ones in range(31, 21, -1):
        controller.acq = 31
        controller.cycle(word(ones))
    assert controller.pvt == 17 and controller.rail_count == 0


def test_pvt_past_its_rail_fails_with_codes_held():
    controller = acquiring(pvt=31, acq=31)
    controller.last_error2 = 31
    for _ in range(8):
        controller.acq = 31
        out = controller.cycle(word(32))
    assert controller.state == sq.FAIL and controller.cause == sq.CAUSE_PVT_RAIL
    assert out.cal_fail == 1 and (out.pvt, out.acq) == (31, 31)
    assert controller.read(lf.ADDR_STATUS) & 4
    for _ in range(5):
        out = controller.cycle(word(20))
    assert (out.pvt, out.acq, out.trk_code, out.cal_fail) == (31, 31, 8, 1)


@pytest.mark.parametrize("high_codes, code, direction", [(8, 20, 1), (7, 19, -1), (9, 20, 1), (0, 19, 1)])
def test_acquisition_rounds_the_average_and_picks_the_ramp_direction(high_codes, code, direction):
    controller = acquiring(acq=19)
    for _ in range(8):
        controller.cycle(word(19))
    assert controller.average_count == 16
    pattern = [20] * high_codes + [19] * (16 - high_codes)
    for ones in pattern:
        controller.cycle(word(ones))
    assert controller.state == sq.PARK and controller.acq == code and controller.direction == direction
    assert controller.mode == lf.MODE_WIDE and controller.integ == 0
    assert controller.offset == -direction * 12 * (1 << lf.OFFSET_FRAC)


# GAIN NORMALISATION

def ramping(state, **fields):
    fields = {"mode": lf.MODE_WIDE, "direction": 1, "rate_out": sq.rate_word(0.14), "count": 3,
              "average_count": 4, "average_log2": 2, **fields}
    return in_state(state, **fields)


def test_ramps_move_the_offset_by_their_rate_every_cycle():
    for state, direction, sign in ((sq.RAMP_OUT, 1, 1), (sq.RAMP_OUT, -1, -1), (sq.RAMP_BACK, 1, -1)):
        controller = ramping(state, direction=direction, rate_back=sq.rate_word(0.07))
        rate = controller.rate_out if state == sq.RAMP_OUT else controller.rate_back
        offsets = [controller.offset]
        for _ in range(6):
            controller.cycle(MID)
            offsets.append(controller.offset)
        assert [b - a for a, b in zip(offsets, offsets[1:])] == [sign * rate] * 6


def test_a_ramp_that_touches_a_rail_is_discarded_at_half_rate():
    controller = ramping(sq.RAMP_OUT, gain=lf.gain_word(200.0))
    for _ in range(7):
        controller.cycle(word(2))
    assert controller.state == sq.PARK and controller.rate_out == sq.rate_word(0.14) >> 1
    assert controller.retries_out == 1 and controller.offset == -12 * (1 << lf.OFFSET_FRAC)


def test_three_clipped_ramps_fail():
    controller = ramping(sq.RAMP_BACK, gain=lf.gain_word(200.0), rate_back=sq.rate_word(0.07), retries_back=2)
    for _ in range(7):
        controller.cycle(word(2))
    assert controller.state == sq.FAIL and controller.cause == sq.CAUSE_RAMP_RAIL


def test_rate_back_keeps_the_second_ramp_inside_the_bank():
    gain = lf.gain_word(8.0)
    for used_units, park_units, shift in ((2.0, 0.0, 1), (8.0, 0.0, 1), (13.0, 0.0, 2), (13.0, -3.0, 3),
                                          (40.0, 0.0, 3)):
        integ_park = lf.integ_word(park_units / 8.0)
        controller = ramping(sq.RAMP_OUT, gain=gain, integ_park=integ_park, count=0, average_count=1,
                             average_log2=0, rho_wide=0, alpha_wide=0,
                             integ=integ_park + lf.integ_word(used_units / 8.0))
        controller.cycle(MID)
        assert controller.state == sq.RAMP_BACK
        assert controller.rate_back == sq.rate_word(0.14) >> shift, (used_units, park_units)


def divide_to_end(controller, updates=2 * sq.DIVIDE_CYCLES):
    for _ in range(updates):
        controller.cycle(MID)


def test_gain_and_rescale_are_exact():
    old_gain = lf.gain_word(8.0)
    rate_out, rate_back = sq.rate_word(0.14), sq.rate_word(0.07)
    integ_out, integ_back = lf.integ_word(0.12), lf.integ_word(-0.05)
    controller = ramping(sq.RAMP_BACK, gain=old_gain, rate_out=rate_out, rate_back=rate_back, integ_out=integ_out,
                         integ=integ_back, count=0, average_count=1, average_log2=0, rho_wide=0, alpha_wide=0)
    controller.cycle(MID)
    assert controller.state == sq.UNWIND
    delta = integ_out - integ_back
    expected = old_gain * delta // (4 * (rate_out + rate_back))
    assert abs(expected / 256 - 8.0 * 0.17 / 0.21) < 0.01
    before = controller.gain * controller.integ
    divide_to_end(controller, sq.DIVIDE_CYCLES - 1)
    assert controller.gain == old_gain and controller.gain_new == 0
    divide_to_end(controller, 1)
    assert controller.gain == old_gain and controller.gain_new == expected
    divide_to_end(controller, sq.DIVIDE_CYCLES)
    assert controller.gain == expected
    after = controller.gain * controller.integ
    assert abs(after - before) <= 2 * expected
    divide_to_end(controller, sq.DIVIDE_CYCLES)
    assert controller.settings["acq_integ"] == (sq.ACQ_UNITS_RESET << 18) // expected


def test_direction_down_measures_the_same_gain():
    controller = ramping(sq.RAMP_BACK, direction=-1, gain=lf.gain_word(8.0), rate_back=sq.rate_word(0.07),
                         integ_out=lf.integ_word(-0.12), integ=lf.integ_word(0.05), count=0, average_count=1,
                         average_log2=0, rho_wide=0, alpha_wide=0)
    controller.cycle(MID)
    divide_to_end(controller, sq.DIVIDE_CYCLES)
    assert abs(controller.gain_new / 256 - 8.0 * 0.17 / 0.21) < 0.01


@pytest.mark.parametrize("integ_back, cause", [(0.2, sq.CAUSE_GAIN_RANGE), (-4.0, sq.CAUSE_GAIN_RANGE)])
def test_gain_out_of_range_fails(integ_back, cause):
    controller = ramping(sq.RAMP_BACK, gain=lf.gain_word(8.0), rate_back=sq.rate_word(0.07),
                         integ_out=lf.integ_word(0.12), integ=lf.integ_word(integ_back), count=0, average_count=1,
                         average_log2=0, rho_wide=0, alpha_wide=0)
    controller.cycle(MID)
    divide_to_end(controller)
    assert controller.state == sq.FAIL and controller.cause == cause and controller.cal_fail() == 1
    assert controller.gain == lf.gain_word(8.0)


def test_gain_failure_is_not_overridden_by_the_narrow_shift():
    controller = ramping(sq.RAMP_BACK, gain=lf.gain_word(8.0), rate_back=sq.rate_word(0.07),
                         integ_out=lf.integ_word(0.12), integ=lf.integ_word(0.119), count=0, average_count=1,
                         average_log2=0, rho_wide=0, alpha_wide=0)
    controller.settings["narrow_delay"] = 0
    controller.cycle(MID)
    controller.offset = 0
    divide_to_end(controller, sq.DIVIDE_CYCLES)
    assert controller.state == sq.FAIL and controller.cause == sq.CAUSE_GAIN_RANGE


def test_unwind_returns_the_offset_to_zero_at_its_rate():
    rate = sq.rate_word(0.18)
    start_offset = 5 * (1 << lf.OFFSET_FRAC) + 123
    controller = in_state(sq.UNWIND, mode=lf.MODE_WIDE, offset=start_offset, count=0)
    controller.settings["unwind_rate"] = rate
    offsets = []
    while controller.offset:
        controller.cycle(MID)
        offsets.append(controller.offset)
    assert offsets[0] == start_offset - rate and offsets[-2] == start_offset - (len(offsets) - 1) * rate
    assert len(offsets) == -(-start_offset // rate)
    controller.cycle(MID)
    assert controller.state == sq.TRACK and controller.mode == lf.MODE_NARROW


# TRACKING

def tracking(units, **fields):
    gain = lf.gain_word(8.0)
    integ = (units << lf.PRODUCT_FRAC) // gain
    return in_state(sq.TRACK, mode=lf.MODE_NARROW, gain=gain, integ=integ, acq=19, rho_narrow=0, **fields)


def test_acq_steps_when_integrator_nears_a_rail_and_i_gives_up_the_units_in_the_same_cycle():
    for units, step in ((6, 1), (-6, -1)):
        controller = tracking(units)
        integ = controller.integ
        acq_integ = controller.settings["acq_integ"]
        y = integ - step * acq_integ + lf.scaled(controller.alpha_narrow, lf.error_word(1))
        code, _ = lf.steer(controller.gain, y, 0)
        out = controller.cycle(word(17))
        assert out.acq == 19 + step and controller.integ == integ - step * acq_integ
        assert out.trk_code == code and controller.store_wait == sq.STORE_HOLD_CYCLES


def test_no_acq_step_below_the_threshold():
    out = tracking(5).cycle(word(17))
    assert (out.pvt, out.acq) == (16, 19)
    out = tracking(-5).cycle(word(17))
    assert (out.pvt, out.acq) == (16, 19)


def test_past_an_acq_rail_pvt_steps_and_acq_goes_to_mid_code():
    for units, acq, step, wanted in ((6, 31, 1, 16), (-6, 0, -1, 15)):
        controller = tracking(units, pvt=16)
        controller.acq = acq
        integ = controller.integ
        out = controller.cycle(word(17))
        assert (out.pvt, out.acq) == (16 + step, wanted)
        assert controller.integ == integ - step * controller.settings["acq_integ"]
        assert controller.pvt_shifts == 1


def test_nothing_moves_at_both_rails():
    for units, code in ((6, 31), (-6, 0)):
        controller = tracking(units, pvt=code)
        controller.acq = code
        integ = controller.integ
        out = controller.cycle(word(17))
        assert (out.pvt, out.acq) == (code, code) and controller.integ == integ


def stored(controller):
    return controller.settings["stored_pvt"], controller.settings["stored_acq"]


def test_trk_held_on_a_rail_asks_for_the_acq_step_of_its_side():
    for code, ones, acq, wanted in ((0, 10, 19, 18), (lf.TRK_UNITS, 22, 19, 20), (0, 10, 0, 0), (lf.TRK_UNITS, 22, 31, 31)):
        controller = tracking(1, pvt=16, trk_code=code, lock=1)
        controller.acq = acq
        # A pinned TRK keeps the code at its rail while the error pushes further.
        for cycle in range(sq.TRACK_RAIL_CYCLES):
            integ = controller.integ
            controller.trk_code = code
            out = controller.cycle(word(ones))
            if cycle < sq.TRACK_RAIL_CYCLES - 1:
                assert out.acq == acq, f"step after {cycle + 1} updates on the rail"
        step = wanted - acq
        if acq in (0, 31):
            step = 1 if code else -1
            assert (out.pvt, out.acq) == (16 + step, 16 if step > 0 else 15)
        else:
            assert out.acq == wanted
        assert controller.integ - integ == -step * controller.settings["acq_integ"]


def test_the_rail_count_needs_the_error_to_push_further_every_update():
    controller = tracking(1, trk_code=0, lock=1)
    for ones in (10, 10, 10, 22, 10, 10, 10):
        controller.trk_code = 0
        out = controller.cycle(word(ones))
        assert out.acq == 19
    controller.trk_code = 0
    assert controller.cycle(word(10)).acq == 18


def test_codes_of_a_step_in_lock_are_stored_after_the_hold():
    controller = tracking(6, pvt=16, lock=1)
    controller.acq = 31
    controller.settings.update(stored_pvt=16, stored_acq=31)
    out = controller.cycle(word(17))
    assert (out.pvt, out.acq) == (17, 16)
    for _ in range(sq.STORE_HOLD_CYCLES - 1):
        controller.cycle(word(17))
        assert stored(controller) == (16, 31)
    controller.cycle(word(17))
    assert stored(controller) == (17, 16)


def test_the_hold_waits_while_lock_is_low_and_loss_of_lock_keeps_the_old_codes():
    controller = tracking(6, pvt=16, lock=1)
    controller.acq = 31
    controller.settings.update(stored_pvt=16, stored_acq=31)
    controller.cycle(word(17))
    controller.lock = 0
    for _ in range(2 * sq.STORE_HOLD_CYCLES):
        controller.cycle(word(17))
        controller.lock = 0
    assert stored(controller) == (16, 31) and controller.store_wait == sq.STORE_HOLD_CYCLES
    controller.lol = 1
    controller.cycle(word(17))
    assert controller.state == sq.RESTART and (controller.pvt, controller.acq) == (16, 31)


def test_loss_of_lock_starts_a_relock_and_a_failed_relock_a_cold_start():
    controller = tracking(0, lol=1)
    controller.cycle(word(17))
    assert controller.state == sq.RESTART and controller.relock_pending == 1
    controller = tracking(0, lol=1, relock_pending=1)
    controller.cycle(word(17))
    assert controller.state == sq.START


def test_relock_pending_times_out_into_a_cold_start():
    controller = tracking(0, relock_pending=1, lock_wait=512)
    controller.cycle(word(17))
    assert controller.state == sq.START


# RELOCK

def test_relock_restores_the_stored_acq_code_exactly():
    controller = tracking(0)
    controller.settings.update(stored_pvt=17, stored_acq=19, restart_cycles=4)
    for _ in range(3):
        out = controller.cycle(word(32), pd=True)
        assert controller.state == sq.RESTART and out.arm == 0
    arms = []
    for _ in range(4):
        arms.append(controller.cycle(word(32)).arm)
    assert arms == [0, 0, 0, 1] and controller.state == sq.RECAPTURE
    controller.cycle(word(32))
    controller.cycle(word(32))
    out = controller.cycle(word(32))
    assert out.acq == 31
    out = controller.cycle(word(3))
    assert out.acq == 19 - 13
    out = controller.cycle(word(18))
    assert out.acq == 21 and controller.state == sq.RECAPTURE
    out = controller.cycle(word(17))
    assert out.acq == 20 and controller.state == sq.RECAPTURE
    out = controller.cycle(word(17))
    assert (out.acq, out.pvt, controller.mode, controller.state) == (19, 17, lf.MODE_WIDE, sq.RELOCK_WIDE)
    for _ in range(40):
        controller.cycle(word(17))
    assert controller.state == sq.TRACK and controller.mode == lf.MODE_NARROW


def test_relock_loads_trk_from_the_stored_integrator():
    controller = tracking(3, trk_code=16, lol=1)
    controller.cycle(word(17))
    assert controller.state == sq.RESTART and controller.trk_code == 8 + 3 and controller.residue == 0


def test_relock_that_cannot_recapture_starts_a_cold_start():
    controller = in_state(sq.RECAPTURE, count=0)
    for _ in range(33):
        controller.cycle(word(32))
    assert controller.state == sq.START


def test_power_down_holds_a_cold_start_at_its_entry():
    controller = in_state(sq.RAMP_OUT, mode=lf.MODE_WIDE, offset=99)
    controller.cycle(MID, pd=True)
    assert controller.state == sq.START and controller.count == 15 and controller.offset == 0


# REGISTERS

@pytest.mark.parametrize("name, value, kept", [
    ("start_cycles", 0, 1), ("start_cycles", 300, 44), ("ramp_rate", 0xFFFF, sq.rate_word(0.18)),
    ("ramp_rate", 0, sq.rate_word(0.02)), ("band_window", 4, 1), ("band_window", 3, 3),
    ("lock_timeout", 10, 64), ("stored_acq", 40, 8), ("park_offset", 15, 14), ("gain_min", 0x12345, 0x2345)])
def test_setting_writes_are_cut_to_width_then_clamped(name, value, kept):
    assert setting(sq.Sequencer(), name, value) == kept


def test_setting_reads_and_unknown_index():
    controller = sq.Sequencer()
    setting(controller, "relock_wide", 77)
    write(controller, sq.ADDR_SEQ_INDEX, sq.SETTING_INDEX["relock_wide"])
    assert controller.cycle(MID, sq.ADDR_SEQ_DATA).rdata == 77
    before = copy.deepcopy(controller.settings)
    write(controller, sq.ADDR_SEQ_INDEX, 31)
    write(controller, sq.ADDR_SEQ_DATA, 5)
    assert controller.settings == before and controller.cycle(MID, sq.ADDR_SEQ_DATA).rdata == 0


def test_code_writes_are_refused_while_the_sequencer_runs():
    controller = start()
    for addr in (lf.ADDR_GAIN, lf.ADDR_INTEG, lf.ADDR_PVT, lf.ADDR_ACQ):
        write(controller, addr, 3)
    assert (controller.gain, controller.integ, controller.pvt, controller.acq) == (lf.gain_word(18.1875), 0, 16, 16)
    write(controller, lf.ADDR_CTRL, lf.ctrl_word(lf.MODE_HOLD))
    assert controller.state == sq.IDLE
    write(controller, lf.ADDR_PVT, 3)
    assert controller.pvt == 3


def test_state_and_offset_read_back():
    controller = in_state(sq.FAIL, cause=sq.CAUSE_GAIN_RANGE, offset=-3)
    assert controller.read(sq.ADDR_SEQ_STATE) == sq.FAIL | sq.CAUSE_GAIN_RANGE << 5
    assert controller.read(sq.ADDR_OFFSET) == (1 << lf.OFFSET_WIDTH) - 3


def test_garbled_word_is_refused():
    with pytest.raises(ValueError):
        sq.Sequencer().cycle(1 << 32)


# CLOSED LOOP AROUND THE PLANT

@pytest.mark.parametrize("phase", [0.0, 67e-12, 133e-12, 200e-12])
def test_cold_start_within_budget_on_the_nominal_plant(phase):
    params = nominal()
    result = sequence.cold_start(params, phase, seed=3)
    assert not result.cal_fail
    assert result.settled_s is not None and result.settled_s < 4.8e-6
    assert result.lock[-1] == 1 and result.state[-1] == sq.TRACK
    gain = result.gain[-1] / true_gain(params, result.pvt[-1], result.acq[-1])
    assert 0.9 < gain < 1.1
    steps = result.steps()
    assert steps["start"] == 16 and steps["band"] == 25


@pytest.mark.parametrize("phase", [0.0, 67e-12, 133e-12, 200e-12])
def test_relock_within_budget_on_the_nominal_plant(phase):
    result = sequence.relock(nominal(), phase, seed=5)
    assert result.settled_s is not None and result.settled_s < 0.8e-6
    assert result.lock[-1] == 1 and result.state[-1] == sq.TRACK
    assert result.acq[-1] == result.controller.settings["stored_acq"]


@pytest.mark.parametrize("hit", [300e-12, -300e-12])
def test_phase_hit_in_lock_relocks(hit):
    params = nominal()
    controller = sq.Sequencer()
    loop = sequence.Loop(params, controller, 0.0, seed=3)
    loop.step(lf.ADDR_CTRL, sq.CTRL_START, we=True)
    while not (controller.lock and controller.state == sq.TRACK):
        loop.step()
        assert len(loop.result.error_s) < sequence.COLD_START_CYCLES
    loop.pll.error_s += hit
    loop.result.start_cycle = len(loop.result.error_s)
    for _ in range(300):
        loop.step()
    result = loop.result
    states = set(result.state[result.start_cycle:])
    assert sq.RESTART in states and sq.START not in states
    assert result.settled_s is not None and result.settled_s < 0.5e-6
    assert result.lock[-1] == 1


@pytest.mark.parametrize("name", sorted(STAND_INS))
def test_cold_start_and_relock_on_scaled_parameters(name):
    params = stand_in(*STAND_INS[name])
    for phase in (30e-12, 170e-12):
        result = sequence.cold_start(params, phase, seed=9)
        assert result.settled_s is not None and result.settled_s < 4.8e-6, (name, phase)
        gain = result.gain[-1] / true_gain(params, result.pvt[-1], result.acq[-1])
        assert 0.9 < gain < 1.1, (name, phase, gain)
        result = sequence.relock(params, phase, seed=9)
        assert result.settled_s is not None and result.settled_s < 0.8e-6, (name, phase)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cold_start_and_relock_with_the_model_parameters(corner):
    params = plant.Parameters.for_corner(corner)
    for phase in (0.0, 0.25 * params.realign_grid_s, 0.5 * params.realign_grid_s, 0.75 * params.realign_grid_s):
        result = sequence.cold_start(params, phase, seed=11)
        assert result.settled_s is not None and result.settled_s < 4.8e-6, phase
        gain = result.gain[-1] / true_gain(params, result.pvt[-1], result.acq[-1])
        assert 0.9 < gain < 1.1, (phase, gain)
        result = sequence.relock(params, phase, seed=11)
        assert result.settled_s is not None and result.settled_s < 0.8e-6, phase


def central_gain(params, pvt, acq):
    """1/s with the mean step of stages 8 to 24, the part of the line that the ramps cross."""
    dco = plant.Dco(params)
    unit = dco.frequency_hz(pvt, acq, 9) - dco.frequency_hz(pvt, acq, 8)
    step = (params.tdc_thresholds_s[24] - params.tdc_thresholds_s[8]) / 16
    return params.f_target_hz * params.f_ref_hz * step / unit


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_normalised_gain_against_the_central_tdc_step(corner):
    params = plant.Parameters.for_corner(corner)
    for phase in (0.0, 0.5 * params.realign_grid_s):
        result = sequence.cold_start(params, phase, seed=11)
        gain = result.gain[-1] / central_gain(params, result.pvt[-1], result.acq[-1])
        assert 0.9 < gain < 1.1, (phase, gain)


def test_dco_that_cannot_reach_the_target_sets_cal_fail():
    params = nominal()
    slow = copy.deepcopy(params)
    slow.c_max_f *= 1.25
    slow.c_pvt_f = [value * 1.25 for value in slow.c_pvt_f]
    slow.c_acq_f = [value * 1.25 for value in slow.c_acq_f]
    assert plant.Dco(slow).frequency_hz(31, 31, 16) < slow.f_target_hz
    result = sequence.cold_start(slow, 0.0, seed=1, cycles=300)
    assert result.cal_fail and result.controller.cause == sq.CAUSE_PVT_RAIL
    assert set(result.pvt[-50:]) == {31} and set(result.acq[-50:]) == {31}


def matched_controller(params):
    """A sequencer whose ACQ_UNITS is the plant's mean ACQ step, as a bench would write it."""
    controller = sq.Sequencer()
    units = margin.measured(params)["acq_units_mean"]
    setting(controller, "acq_units", round(units * (1 << sq.UNITS_FRAC)))
    return controller


@pytest.mark.parametrize("hz_per_cycle", [2e3, -2e3])
def test_drift_in_lock_steps_acq_and_keeps_lock(hz_per_cycle):
    result = sequence.drift(nominal(), hz_per_cycle, cycles=4000, controller=matched_controller(nominal()))
    start_cycle = result.start_cycle
    step = -1 if hz_per_cycle > 0 else 1
    assert result.controller.drift_steps >= 1
    assert (result.acq[-1] - result.acq[start_cycle]) * step >= 1
    assert min(result.lock[start_cycle:]) == 1
    assert set(result.state[start_cycle:]) == {sq.TRACK}
    assert max(abs(error) for error in result.error_s[start_cycle:]) < 5e-12


@pytest.mark.xfail(strict=False, reason=(
    "listed miss: the ACQ step of a single transition runs from 2.4 to 6.5 tracking units at the lock codes "
    "of the extracted DCO (model bench fits) against ACQ_UNITS of 5.02, so the I that replaces an ACQ step in "
    "lock is off by up to a few units at the code crossed, and the edge moves by 9 to 12 ps before the narrow "
    "integrator takes the rest"))
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("hz_per_cycle", [2e3, -2e3])
def test_drift_at_the_model_corners_keeps_the_edge_within_5_ps(corner, hz_per_cycle):
    result = sequence.drift(plant.Parameters.for_corner(corner), hz_per_cycle, cycles=4000)
    start_cycle = result.start_cycle
    assert result.controller.drift_steps >= 1
    assert min(result.lock[start_cycle:]) == 1
    assert max(abs(error) for error in result.error_s[start_cycle:]) < 5e-12


# SETTLED TIME

def settled(errors, start_cycle=0):
    result = sequence.Result(8e-9, start_cycle, error_s=errors)
    return result.settled_cycle


def test_settled_cycle_of_a_known_trace():
    errors = [20e-12] * 10 + [4e-12] * 70
    assert settled(errors) == 10
    assert settled(errors, start_cycle=2) == 8
    errors[40] = -6e-12
    assert settled(errors) is None
    errors += [1e-12] * 64
    assert settled(errors) == 41


def test_settled_cycle_is_none_for_a_run_that_never_settles():
    assert settled([float("inf")] * 100) is None
    assert settled([]) is None
