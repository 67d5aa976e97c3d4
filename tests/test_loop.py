import numpy as np
import pytest

from omelock import loop, spice


def linear_dco(pvt, acq, trk):
    return 6.9e9 + pvt * 42e6 + acq * 3e6 + trk * 0.5e6


def test_search_lands_within_half_an_acquisition_step():
    pvt, acq, table, rounds = loop.search_codes(linear_dco)
    assert abs(linear_dco(pvt, acq, 8) - 7.5e9) <= 1.5e6
    assert len(table) <= 14
    assert rounds <= 5


def test_search_with_a_target_beyond_the_bank():
    pvt, acq, _, _ = loop.search_codes(linear_dco, target=9e9)
    assert (pvt, acq) == (31, 31)
    pvt, acq, _, _ = loop.search_codes(linear_dco, target=6e9)
    assert (pvt, acq) == (0, 0)


# REFERENCE SEARCH
def binary_search_codes(measure, target):
    """The DCO search as a sequential binary search of each bank followed by nearest."""
    def frequency(pvt, acq):
        return measure(pvt, acq, loop.TRK_MID)

    def bank(value_at, bits_count):
        code = 0
        for bit in reversed(range(bits_count)):
            if value_at(code | (1 << bit)) <= target:
                code |= 1 << bit
        return loop.nearest(value_at, code, (1 << bits_count) - 1, target)

    pvt = bank(lambda code: frequency(code, 16), loop.PVT_BITS)
    return pvt, bank(lambda code: frequency(pvt, code), loop.ACQ_BITS)


def lc_bank(fixed, steps):
    """f = 1/sqrt(C) with C falling by the given capacitance steps, so f rises with the code."""
    capacitance = fixed + np.concatenate([[0.0], np.cumsum(steps)])[::-1]
    return capacitance ** -0.5


def synthetic_dcos(seed=7):
    generator = np.random.default_rng(seed)
    shapes = []
    for _ in range(120):
        kind = generator.integers(4)
        if kind == 0:
            pvt = lc_bank(1.0, np.full(31, generator.uniform(0.005, 0.03)))
        elif kind == 1:
            pvt = lc_bank(1.0, generator.uniform(0.001, 0.04, 31))
        elif kind == 2:
            pvt = np.cumsum(generator.exponential(1.0, 32) ** 3) + generator.uniform(0, 1)
        else:
            pvt = np.sort(generator.uniform(0, 1, 32))
            pvt[generator.integers(32)] = pvt[max(0, generator.integers(32) - 1)]
            pvt = np.sort(pvt)
        acq_scale = generator.uniform(0.02, 0.2)
        acq = lc_bank(1.0, generator.uniform(0.0, 0.02, 31)) * acq_scale
        span = pvt[-1] - pvt[0]
        shapes.append((pvt / span, acq * np.ptp(pvt) / span / max(np.ptp(acq), 1e-12) / 4))
    return shapes


def test_parallel_search_matches_the_binary_search_on_rising_tables():
    generator = np.random.default_rng(11)
    rounds_seen = []
    for pvt_table, acq_table in synthetic_dcos():
        def measure(pvt, acq, trk):
            return pvt_table[pvt] + acq_table[acq] + 1e-4 * trk

        low = pvt_table[0] + acq_table[0] + 8e-4
        high = pvt_table[-1] + acq_table[-1] + 8e-4
        targets = list(generator.uniform(low, high, 6)) + [low - 0.1, high + 0.1, low, high,
                                                            measure(13, 16, 8), measure(5, 0, 8)]
        for target in targets:
            calls = []

            def counted(pvt, acq, trk):
                calls.append((pvt, acq, trk))
                return measure(pvt, acq, trk)

            pvt, acq, table, rounds = loop.search_codes(counted, target=target, tracking_counts=(0, 8, 16))
            assert (pvt, acq) == binary_search_codes(measure, target)
            assert len(calls) == len(set(calls)) == len(table)
            assert {(pvt, acq, count) for count in (0, 8, 16)} <= set(table)
            rounds_seen.append(rounds)
    assert max(rounds_seen) <= 12
    assert np.mean(rounds_seen) <= 6


def test_search_takes_five_rounds_on_an_lc_bank():
    pvt_table = lc_bank(1.0, np.full(31, 0.02))
    acq_table = lc_bank(1.0, np.full(31, 0.002)) * 0.25
    for target in np.linspace(pvt_table[0] + acq_table[16] + 0.01, pvt_table[-1] + acq_table[16] - 0.01, 25):
        def measure(pvt, acq, trk):
            return pvt_table[pvt] + acq_table[acq] + 1e-4 * trk

        pvt, acq, _, rounds = loop.search_codes(measure, target=target, tracking_counts=(0, 8, 16))
        assert (pvt, acq) == binary_search_codes(measure, target)
        assert rounds <= 5


def test_seeded_search_matches_the_binary_search_from_any_seed():
    generator = np.random.default_rng(5)
    for pvt_table, acq_table in synthetic_dcos(seed=3)[:20]:
        def measure(pvt, acq, trk):
            return pvt_table[pvt] + acq_table[acq] + 1e-4 * trk

        low = pvt_table[0] + acq_table[0] + 8e-4
        high = pvt_table[-1] + acq_table[-1] + 8e-4
        for target in list(generator.uniform(low, high, 3)) + [low - 0.1, high + 0.1]:
            expected = binary_search_codes(measure, target)
            for seed in [expected, (0, 0), (31, 31), tuple(generator.integers(0, 32, 2))]:
                pvt, acq, table, _ = loop.search_codes(measure, target=target, tracking_counts=(0, 8, 16),
                                                       seed=seed)
                assert (pvt, acq) == expected


def test_search_from_the_right_seed_takes_three_rounds_of_at_most_eight_runs():
    pvt, acq, _, _ = loop.search_codes(linear_dco, tracking_counts=(0, 8, 16))
    _, _, table, rounds = loop.search_codes(linear_dco, tracking_counts=(0, 8, 16), seed=(pvt, acq))
    assert rounds == 3 and len(table) <= 8
    _, _, table, rounds = loop.search_codes(linear_dco, tracking_counts=(0, 8, 16), seed=(pvt + 3, acq))
    assert rounds > 3


class FakeProcess:
    def __init__(self):
        self.kills = 0

    def kill(self):
        self.kills += 1


def test_early_run_is_killed_whether_it_starts_before_or_after_the_stop():
    from concurrent.futures import Future

    def early_run():
        run = loop.EarlyRun.__new__(loop.EarlyRun)
        run.process, run.stopped, run.future = None, False, Future()
        run.future.set_result(("", 0.0))
        return run

    started_first = early_run()
    process = FakeProcess()
    started_first.keep(process)
    started_first.stop()
    assert process.kills == 1
    stopped_first = early_run()
    stopped_first.stop()
    process = FakeProcess()
    stopped_first.keep(process)
    assert process.kills == 1


def test_search_runs_at_most_three_at_a_time():
    import threading
    import time
    running = []
    peak = []
    guard = threading.Lock()

    def slow(pvt, acq, trk):
        with guard:
            running.append(1)
            peak.append(len(running))
        time.sleep(0.005)
        with guard:
            running.pop()
        return linear_dco(pvt, acq, trk)

    loop.search_codes(slow, tracking_counts=(0, 8, 16))
    assert max(peak) == 3


def test_search_refuses_a_falling_bank():
    with pytest.raises(loop.LoopError):
        loop.search_codes(lambda pvt, acq, trk: 8e9 - pvt * 42e6 + acq * 3e6)
    with pytest.raises(loop.LoopError):
        loop.bracket({3: 2.0, 5: 1.0}, 31, 1.5)
    assert loop.bracket({3: 1.0, 5: 2.0}, 31, 1.5) == (3, 5)
    assert loop.bracket({3: 2.0}, 31, 1.5) == (-1, 3)
    assert loop.bracket({3: 1.0}, 31, 1.5) == (3, 32)


def test_tracking_fit_recovers_gain():
    counts = [0, 8, 16]
    zero, first, second = loop.fit_tracking(counts, [7.4e9 + 0.5e6 * c + 1e3 * c * c for c in counts])
    assert first == pytest.approx(0.5e6, rel=1e-6)
    assert second == pytest.approx(1e3, rel=1e-6)
    with pytest.raises(loop.LoopError):
        loop.fit_tracking([0, 8, 16], [7.4e9, 7.39e9, 7.38e9])
    with pytest.raises(loop.LoopError):
        loop.fit_tracking([8, 8, 8], [7.4e9] * 3)


def test_tracking_unit_is_the_slope_at_mid_code():
    tracking = loop.fit_tracking([0, 8, 16], [7.4e9 + 0.5e6 * c - 1e4 * c * c for c in (0, 8, 16)])
    assert loop.tracking_unit(tracking) == pytest.approx(0.5e6 - 16 * 1e4, rel=1e-6)
    assert loop.tracking_unit(tracking, 0) == pytest.approx(0.5e6, rel=1e-6)
    with pytest.raises(loop.LoopError):
        loop.tracking_unit(tracking, 30)


def test_lock_code_is_where_the_fit_meets_the_target():
    fast = (7.5e9 + 2e6 - 8 * 0.5e6, 0.5e6, 0.0)
    assert loop.lock_units(fast) == pytest.approx(4.0, abs=1e-9)
    slow = (7.5e9 - 1e6 - 8 * 0.5e6, 0.5e6, 0.0)
    assert loop.lock_units(slow) == pytest.approx(10.0, abs=1e-9)
    bent = (7.5e9 - 4e6, 0.6e6, -2e4)
    assert np.polyval(bent[::-1], loop.lock_units(bent)) == pytest.approx(7.5e9, abs=1.0)
    assert loop.lock_units(bent) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(loop.LoopError):
        loop.lock_units((7.5e9 + 1e6, 0.5e6, 0.0))
    with pytest.raises(loop.LoopError):
        loop.lock_units((7.5e9 - 9e6, 0.5e6, 0.0))


def test_central_step_takes_stages_8_to_24():
    thresholds = [-16e-12 + 1e-12 * stage for stage in range(32)]
    thresholds[31] += 20e-12
    thresholds[0] -= 20e-12
    assert loop.central_step_s(thresholds) == pytest.approx(1e-12, rel=1e-9)
    wide = [value * 2 for value in thresholds]
    assert loop.central_step_s(wide) == pytest.approx(2e-12, rel=1e-9)
    with pytest.raises(loop.LoopError):
        loop.central_step_s(thresholds[:31])
    with pytest.raises(loop.LoopError):
        loop.central_step_s(thresholds[:31] + [float("nan")])
    with pytest.raises(loop.LoopError):
        loop.central_step_s(list(reversed(thresholds)))


def test_loop_gain_is_the_step_over_the_drift_of_one_unit():
    unit, step = 1.0e6, 7e-12
    drift = unit / loop.F_TARGET / loop.F_REF
    assert loop.loop_gain(unit, step) == pytest.approx(step / drift, rel=1e-12)
    assert loop.loop_gain(unit / 2, step) == pytest.approx(2 * step / drift, rel=1e-12)
    assert 6 < loop.loop_gain(unit, step) < 7


def test_pairing_gives_late_as_positive():
    reference = np.arange(5) * 8e-9
    assert loop.pair_edges(reference, reference + 20e-12) == pytest.approx([20e-12] * 5)
    assert loop.pair_edges(reference, reference - 30e-12) == pytest.approx([-30e-12] * 5)
    with pytest.raises(loop.LoopError):
        loop.pair_edges([], reference)


def test_counts_per_period():
    clock = np.arange(200) * 266.7e-12 + 1e-12
    divided = clock[::30]
    assert list(loop.counts_per_period(divided, clock)) == [30] * (len(divided) - 1)
    assert list(loop.counts_per_period(clock[::29], clock))[0] == 29


def test_correction_sign():
    errors = [20.0, 15.0, 10.0, 6.0, 3.0]
    assert loop.correction_ok(errors, [8, 11, 10, 9, 9], 8, 4.0)
    assert not loop.correction_ok(errors, [8, 5, 6, 7, 7], 8, 4.0)
    assert not loop.correction_ok(errors, [8, 8, 8, 8, 8], 8, 4.0)
    assert loop.correction_ok([-20.0, -12.0, -7.0, -5.0], [8, 5, 6, 7], 8, 4.0)
    assert not loop.correction_ok([20.0, 22.0, 24.0, 26.0, 28.0], [8, 11, 13, 14, 15], 8, 4.0)
    with pytest.raises(loop.LoopError):
        loop.correction_ok(errors, [8, 9], 8, 4.0)
    with pytest.raises(loop.LoopError):
        loop.correction_ok([1.0, 1.0, 1.0, 1.0], [8, 8, 8, 8], 8, 4.0)


def test_lock_held():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert loop.lock_held(times, [0, 1, 0, 1, 1], 4.0) == 3.0
    assert loop.lock_held(times, [0, 1, 1, 1, 0], 4.0) is None
    assert loop.lock_held(times, [0, 0, 1, 1, 1], 5.0) is None


def test_register_rows_follow_their_change_times():
    rows = loop.register_rows([(-1, 0, 1, None), (0, 1, 0, (0x6, 0x0850)), (1, 1, 0, None)], [4.25e-9, 7.25e-9])
    times = [float(row.split()[0]) for row in rows]
    assert times == pytest.approx([0.0, 4.25e-9, 7.25e-9])
    states = rows[1].split()[1:]
    assert len(states) == 31
    assert states[:3] == ["1s", "0s", "1s"]
    assert "".join(state[0] for state in states[3:7]) == "0110"
    assert int("".join(state[0] for state in states[7:]), 2) == 0x0850
    assert rows[0].split()[2] == "1s"
    with pytest.raises(IndexError):
        loop.register_rows([(2, 1, 0, None)], [4.25e-9])


# OSCILLATOR DECK
def test_oscillator_cell_drops_the_reference_path(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt omelock fref pd pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 fdiv lane0_i vdd vss\n"
                   "xbias itail pd vdd vss bias\n"
                   "xdco outp outn pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3\n+ acq4 itail vdd vss dco\n"
                   "xci0 outp outn lane0_i ck_i vdd vss c2c\n"
                   "cwcki ck_i vss 10f  ; c2c to div30\n"
                   "cwfref fref vss 20f\n"
                   "xret fref ck_i fref_r vdd vss retime\n"
                   "xdiv30 ck_i fref_r fdiv vdd vss div30\n"
                   ".ends omelock\n")
    ports, text = loop.oscillator_cell(top)
    assert "fref" not in ports and "fdiv" not in ports and "lane0_i" in ports
    assert "cwcki" in text and "cwfref" not in text and "xret" not in text and "xdiv30" not in text
    assert "acq3 acq4 itail" in text
    top.write_text(top.read_text().replace("xbias itail pd", "xbias itail"))
    with pytest.raises(loop.LoopError):
        loop.oscillator_cell(top)


# TDC WORD AND OFFSET
def staircase(errors_ps, offset_ps, step_ps):
    thresholds = offset_ps + (np.arange(32) - 16) * step_ps
    return np.array([int(np.sum(error > thresholds)) for error in errors_ps])


def test_offset_from_pairs_recovers_a_known_offset():
    errors = np.linspace(-30.0, 12.0, 40)
    assert loop.tdc_offset(errors, staircase(errors, 4.0, 7.0), 7.0) == pytest.approx(4.0, abs=0.5)
    assert loop.tdc_offset(errors, staircase(errors, -9.0, 7.0), 7.0) == pytest.approx(-9.0, abs=0.5)


def test_offset_needs_unsaturated_words():
    with pytest.raises(loop.LoopError):
        loop.tdc_offset([300.0, 400.0], [32, 32], 7.0)
    with pytest.raises(loop.LoopError):
        loop.tdc_offset([1.0, 2.0], [16], 7.0)


def test_words_are_read_before_each_falling_edge():
    time = np.linspace(0, 20e-9, 2001)
    ones = np.where(time < 6e-9, 16.0, 19.0)
    data = {"time": time, "v(ones)": ones}
    assert list(loop.words_at(data, [4e-9, 12e-9], [0.0, 8e-9])) == [16, 19]
    with pytest.raises(loop.LoopError):
        loop.words_at(data, [4e-9], [0.0, 8e-9])


# MODEL REPLAY
def tracking_shape():
    return (7.5e9 - 8 * 0.85e6, 0.85e6, 0.0)


def test_replay_pulls_a_step_in():
    step = 7e-12
    gain = loop.loop_gain(0.85e6, step)
    errors = loop.replay_errors(-3 * step, 10, gain, loop.dco_model(tracking_shape(), 7.5e9), step, 0.0)
    assert errors[0] == pytest.approx(-3 * step)
    assert errors[1] == pytest.approx(-3 * step, abs=1e-15)
    assert abs(errors[-1]) < abs(errors[0]) / 2
    assert errors[2] > errors[1]


def test_replay_started_in_lock_holds_a_preset_off_target():
    step = 7e-12
    unit = 0.85e6
    gain = loop.loop_gain(unit, step)
    shape = (7.5e9 + 3 * unit - 8 * unit, unit, 0.0)
    lock = loop.lock_units(shape)
    assert lock == pytest.approx(5.0)
    dco = loop.dco_model(shape, np.polyval(shape[::-1], loop.TRK_MID))
    errors = np.array(loop.replay_errors(0.0, 10, gain, dco, step, 0.5 * step, lock))
    # TRK stays at mid code for the first cycle only, so the preset's offset drifts the phase once.
    assert errors[1] == pytest.approx(loop.DIVIDE / (7.5e9 + 3 * unit) - 1 / loop.F_REF, rel=1e-6)
    assert np.all(np.abs(errors[2:] - errors[1]) < step)
    unpreset = np.array(loop.replay_errors(0.0, 10, gain, dco, step, 0.5 * step))
    assert unpreset[-1] < errors[-1] - step


def test_replay_follows_a_known_frequency_offset():
    step = 7e-12
    offset = 2e6
    frozen = loop.replay_errors(0.0, 2, 1.0, loop.dco_model(tracking_shape(), 7.5e9 + offset), step, 0.0)
    assert frozen[1] == pytest.approx(loop.DIVIDE / (7.5e9 + offset) - 1 / loop.F_REF, rel=1e-9)
    assert frozen[1] < 0
    slow = loop.replay_errors(0.0, 2, 1.0, loop.dco_model(tracking_shape(), 7.5e9 - offset), step, 0.0)
    assert slow[1] == pytest.approx(-frozen[1], rel=1e-3)


def test_half_the_loop_gain_misses_the_comparison():
    step = 7e-12
    gain = loop.loop_gain(0.85e6, step)
    dco = loop.dco_model(tracking_shape(), 7.5e9)
    measured = np.array(loop.replay_errors(-3 * step, 10, gain, dco, step, 0.0)) * 1e12
    same = np.array(loop.replay_errors(-3 * step, 10, gain, dco, step, 0.0)) * 1e12
    half = np.array(loop.replay_errors(-3 * step, 10, gain / 2, dco, step, 0.0)) * 1e12
    assert loop.model_error_pct(measured, same, -21.0) == pytest.approx(0.0)
    assert loop.model_error_pct(measured, half, -21.0) > 20
    assert loop.model_error_pct(half, measured, -21.0) > 20


def test_model_error_scales_with_the_step():
    measured = np.array([-21.0, -21.0, -15.0, -9.0, -5.0])
    modelled = measured + 2.1
    assert loop.model_error_pct(measured, modelled, -21.0) == pytest.approx(10.0)
    assert loop.model_error_pct(measured, modelled, 42.0) == pytest.approx(5.0)
    with pytest.raises(loop.LoopError):
        loop.model_error_pct(measured, modelled[:3], -21.0)
    with pytest.raises(loop.LoopError):
        loop.model_error_pct(measured, modelled, 0.0)


# TRANSISTOR RUN SCHEDULE
def test_fref_source_schedule_places_the_window_on_the_last_fixed_edge():
    lines = loop.fref_source_schedule(21e-12).splitlines()
    rises, widths = loop.fixed_edges()
    assert int(lines[0]) == rises.size
    assert [int(line.split()[0]) for line in lines[1:-1]] == [round(rise * 1e15) for rise in rises]
    opening, closing, period, shift, count = (int(field) for field in lines[-1].split())
    assert opening < rises[-2] * 1e15 < closing
    assert period == 8_000_000 and shift == 21_000 and count == loop.TRANSISTOR_CYCLES
    assert np.all(np.diff(rises) > widths[:-1])


def test_transistor_schedule_writes_before_arming_and_tracks_on_the_first_tracked_edge():
    from omelock import loopfilter as logic
    preset = loop.Preset(19, 5, 9.5, False, 5.5)
    rows = loop.transistor_schedule(preset)
    rises, _ = loop.fixed_edges()
    writes = [(when, write) for when, _, _, write in rows if write]
    addresses = [write[0] for _, write in writes]
    assert addresses == [logic.ADDR_GAIN, logic.ADDR_PVT, logic.ADDR_ACQ, logic.ADDR_CTRL, logic.ADDR_ALPHA_WIDE,
                         logic.ADDR_INTEG, logic.ADDR_CTRL]
    assert writes[1][1][1] == 19 and writes[2][1][1] == 5
    assert writes[3][1][1] & logic.CTRL_ARM_PULSE
    assert writes[4][1][1] == loop.wide_alpha(9.5, 5.5)
    assert logic.to_signed(writes[5][1][1], logic.INTEG_WIDTH) == loop.lock_integrator(9.5, 5.5) < 0
    assert rises[4] < writes[5][0] < rises[5]
    assert writes[6][1][1] & 3 == logic.MODE_WIDE
    assert rises[-1] < writes[6][0] < rises[-1] + 1 / loop.F_REF
    assert writes[2][0] < loop.HOLD_RELEASE < rises[3]
    assert all(pd == 0 for _, _, pd, _ in rows)


def test_bank_levels_follow_the_port_order():
    levels = dict(zip(loop.BANK, loop.bank_levels(19, 5)))
    assert [levels[f"pvt{k}"] for k in range(5)] == [1, 1, 0, 0, 1]
    assert [levels[f"acq{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert sum(levels[f"trk{k}"] for k in range(16)) == 8


def test_reset_gives_a_falling_edge_before_the_first_write():
    rows = loop.transistor_schedule(loop.Preset(19, 5, 9.5, False))
    levels = [reset_n for _, reset_n, _, _ in rows]
    times = [when for when, _, _, _ in rows]
    assert times == sorted(times)
    first_write = next(index for index, row in enumerate(rows) if row[3])
    assert 1 in levels[:first_write] and levels[first_write - 1] == 0 and levels[first_write] == 1


def test_phase_step_is_three_steps_with_the_wide_gear_kept_off_the_rails():
    from omelock import loopfilter as logic
    default = logic.LoopLogic().alpha_wide
    rho = logic.LoopLogic().rho_wide / (1 << logic.COEF_FRAC)
    assert loop.phase_step_steps(6.5) == 3
    assert loop.wide_alpha(6.5) == default
    for gain in (14.4, 21.0, 30.0, 45.0):
        word = loop.wide_alpha(gain)
        assert word < default
        kick = (loop.STEP_STEPS + 1) * (word / (1 << logic.COEF_FRAC) + rho) * gain
        assert loop.TRK_MID - loop.RAIL_CLEARANCE_UNITS - 0.01 < kick <= loop.TRK_MID - loop.RAIL_CLEARANCE_UNITS
    with pytest.raises(loop.LoopError):
        loop.wide_alpha(90.0)
    with pytest.raises(loop.LoopError):
        loop.wide_alpha(0.0)


def test_step_heads_for_the_rail_further_from_the_lock_code():
    assert loop.step_direction(8.0) == 1
    assert loop.step_direction(10.3) == 1 and loop.step_direction(5.7) == -1
    assert loop.kick_room(10.3) == pytest.approx(8.3) and loop.kick_room(5.7) == pytest.approx(8.3)
    assert loop.kick_room(8.0) == pytest.approx(6.0)
    preset = loop.Preset(10, 24, 12.0, False, 5.7)
    assert loop.phase_step_s(preset, 5e-12) == pytest.approx(-15e-12)
    preset = loop.Preset(10, 24, 12.0, False, 10.3)
    assert loop.phase_step_s(preset, 5e-12) == pytest.approx(15e-12)
    with pytest.raises(loop.LoopError):
        loop.step_direction(16.5)
    with pytest.raises(loop.LoopError):
        loop.step_direction(-0.5)


def test_wide_gear_budget_falls_as_the_room_from_the_lock_code_shrinks():
    from omelock import loopfilter as logic
    rho = logic.LoopLogic().rho_wide / (1 << logic.COEF_FRAC)
    gain = 30.0
    words = [loop.wide_alpha(gain, lock) for lock in (3.0, 5.0, 7.0, 8.0)]
    assert words == sorted(words, reverse=True) and len(set(words)) == 4
    assert words[1] / (1 << logic.COEF_FRAC) == pytest.approx(9 / (4 * gain) - rho, abs=1e-5)
    assert loop.wide_alpha(gain, 5.0) == loop.wide_alpha(gain, 11.0)
    assert loop.wide_alpha(gain / 2, 8.0) > loop.wide_alpha(gain, 8.0)


def test_integrator_preset_holds_trk_at_the_lock_code():
    from omelock import loopfilter as logic
    for gain, lock in ((12.3, 5.7), (12.3, 10.3), (20.0, 8.0)):
        word = loop.lock_integrator(gain, lock)
        code, _ = logic.steer(logic.gain_word(gain), word, 0)
        assert code == round(lock)
    assert loop.lock_integrator(12.3, 5.7) == -loop.lock_integrator(12.3, 10.3)
    with pytest.raises(loop.LoopError):
        loop.lock_integrator(0.0, 5.7)


def test_replay_takes_the_benchs_wide_gear_coefficient():
    step = 9e-12
    gain = 30.0
    unit = step / gain * loop.F_TARGET * loop.F_REF
    shape = (7.5e9 - 8 * unit, unit, 0.0)
    errors = loop.replay_errors(-3 * step, 4, gain, loop.dco_model(shape, 7.5e9), step, 0.0)
    alpha = loop.wide_alpha(gain) / (1 << 17)
    # The word of edge 0 sets TRK for edge 1 to 2, so edge 2 comes alpha times the error earlier.
    assert errors[2] - errors[1] == pytest.approx(-alpha * -3 * step * 1.0, rel=0.2)


def test_logic_brings_out_the_dither_bits_in_the_cosim_port_order(tmp_path):
    lines = loop.logic_lines(tmp_path / "logic.so", tmp_path / "regs.vec", 1.2)
    cosim = next(line for line in lines if line.startswith("alogic "))
    outputs = cosim.split("] [")[1].split("]")[0].split()
    assert len(outputs) == 32
    assert outputs[:2] == ["arm_d", "pvt4_d"] and outputs[-5:] == ["lock_d", "lol_d", "dth2_d", "dth1_d", "dth0_d"]
    bridge = next(line for line in lines if line.startswith("aout "))
    assert "dth0_d" in bridge and bridge.split("] [")[1].split("]")[0].split()[-3:] == ["dth2", "dth1", "dth0"]


def test_raise_priority_lowers_nice_of_a_child():
    import subprocess
    import sys
    code = ("import os; from omelock import spice; before = os.getpriority(os.PRIO_PROCESS, 0); "
            "raised = spice.raise_priority(3); after = os.getpriority(os.PRIO_PROCESS, 0); "
            "print(int(raised), before - after)")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    raised, drop = map(int, out.stdout.split())
    assert drop == (3 if raised else 0)


def test_raise_priority_reaches_another_process():
    import os
    import subprocess
    import sys
    own = os.getpriority(os.PRIO_PROCESS, 0)
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(5)"])
    try:
        before = os.getpriority(os.PRIO_PROCESS, child.pid)
        raised = spice.raise_priority(2, pid=child.pid)
        assert before - os.getpriority(os.PRIO_PROCESS, child.pid) == (2 if raised else 0)
        assert os.getpriority(os.PRIO_PROCESS, 0) == own
    finally:
        child.kill()
        child.wait()


# BENCH ORDER WITH AND WITHOUT A STORED START
def run_bench(monkeypatch, tmp_path, stored):
    from omelock import loop_start
    calls = []
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                       "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                       "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(loop.spice, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(loop_start, "stored", lambda corner: stored)

    def measure(corner, pvt, acq, trk):
        calls.append(("search", pvt, acq, trk))
        return linear_dco(pvt, acq, trk)

    def transfer(corner):
        return {"tdc_step_ps": 8.0, "tdc_transfer_offset_ps": 0.0, "tdc_central_step_ps": 8.0, "tdc_cpu_s": 1.0}

    def transistor(corner, preset, step_s, started=None):
        calls.append(("transistor", preset.pvt, preset.acq, round(preset.gain, 6), step_s))
        return "No. of Data Rows : 10", 2.0

    monkeypatch.setattr(loop, "dco_frequency", measure)
    monkeypatch.setattr(loop, "tdc_transfer", transfer)
    monkeypatch.setattr(loop, "transistor_sim", transistor)
    monkeypatch.setattr(loop, "settle_run", lambda *args: {"settle_locked": 1})
    monkeypatch.setattr(loop, "transistor_figures", lambda *args: {"transistor_locked": 1})
    loop.main()
    return calls


def searched_start():
    from omelock import loop_start
    pvt, acq, table, _ = loop.search_codes(linear_dco, tracking_counts=(0, 8, 16))
    tracking = loop.fit_tracking([0, 8, 16], [table[(pvt, acq, count)] for count in (0, 8, 16)])
    gain = loop.loop_gain(loop.tracking_unit(tracking), 8e-12)
    return loop_start.Start(pvt, acq, float(gain), loop.lock_units(tracking), 8.0)


def test_stored_start_runs_the_transistor_run_once_from_the_stored_codes(monkeypatch, tmp_path, capsys):
    start = searched_start()
    calls = run_bench(monkeypatch, tmp_path, start)
    runs = [call for call in calls if call[0] == "transistor"]
    assert len(runs) == 1 and runs[0][1:3] == (start.pvt, start.acq)
    assert "start_stored = 1" in capsys.readouterr().out
    assert sorted(call[1:] for call in calls if call[0] == "search") == [(start.pvt, start.acq, count)
                                                                          for count in (0, 8, 16)]


def test_stale_start_runs_again_from_the_search(monkeypatch, tmp_path, capsys):
    from omelock import loop_start
    start = searched_start()
    stale = loop_start.Start(start.pvt, start.acq, start.gain * 1.5, start.lock_units, start.tdc_step_ps)
    calls = run_bench(monkeypatch, tmp_path, stale)
    runs = [call for call in calls if call[0] == "transistor"]
    assert len(runs) == 2
    assert runs[0][3] == round(stale.gain, 6) and runs[1][3] == round(start.gain, 6)
    assert calls.index(runs[1]) > max(index for index, call in enumerate(calls) if call[0] == "search")
    captured = capsys.readouterr()
    assert "start_stored = 0" in captured.out and "G " in captured.err
    assert loop_start.read_folder(tmp_path) == start


def test_start_with_other_codes_searches_the_banks(monkeypatch, tmp_path, capsys):
    from omelock import loop_start
    start = searched_start()
    moved = loop_start.Start(start.pvt + 1, start.acq, start.gain, start.lock_units, start.tdc_step_ps)
    calls = run_bench(monkeypatch, tmp_path, moved)
    runs = [call for call in calls if call[0] == "transistor"]
    assert [run[1:3] for run in runs] == [(moved.pvt, moved.acq), (start.pvt, start.acq)]
    assert "start_stored = 0" in capsys.readouterr().out


def test_no_stored_start_runs_after_the_search(monkeypatch, tmp_path, capsys):
    calls = run_bench(monkeypatch, tmp_path, None)
    runs = [index for index, call in enumerate(calls) if call[0] == "transistor"]
    assert len(runs) == 1
    assert runs[0] > max(index for index, call in enumerate(calls) if call[0] == "search")
    assert "start_stored = 0" in capsys.readouterr().out
