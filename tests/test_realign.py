import itertools

import numpy as np
import pytest

from omelock import realign, spice, waves

VDD = 1.2
TV = realign.TV
STEP = 2e-12
EDGE = 20e-12


# DIVIDER LOGIC

BITS = 11
RELEASE_TO_EDGE = 22
FLUSH = 10


def every_state():
    return itertools.product((0, 1), repeat=BITS)


def test_divides_by_thirty_with_fifteen_high():
    values = realign.fdiv_sequence((0,) * BITS, 200, flush_cycles=FLUSH)
    edges = realign.rising_edges(values)[1:]
    assert len(edges) > 4 and np.all(np.diff(edges) == 30)
    period = values[edges[1]:edges[2]]
    assert sum(period) == 15


def legal_cycle():
    state = (0,) * BITS
    for cycle in range(FLUSH + 6):
        state = realign.divider_step(state, 1 if cycle < FLUSH else 0)
    states = []
    for _ in range(30):
        state = realign.divider_step(state)
        states.append(state)
    return states


def test_the_legal_cycle_closes_after_thirty_states():
    states = legal_cycle()
    assert len(set(states)) == 30
    assert realign.divider_step(states[-1]) == states[0]


def test_every_state_joins_the_count_within_one_period():
    legal = set(legal_cycle())
    slowest = 0
    for state in every_state():
        for cycle in range(31):
            if state in legal:
                break
            state = realign.divider_step(state)
        assert state in legal
        slowest = max(slowest, cycle)
    assert slowest <= 18


def release_step(state, flush_cycles):
    """First step at or after the request falls that starts on a rising edge of the counter clock."""
    for step in range(flush_cycles + 2):
        if step >= flush_cycles and not state[2]:
            return step
        state = realign.divider_step(state, 1 if step < flush_cycles else 0)
    raise AssertionError("no rising edge")


@pytest.mark.parametrize("flush_cycles", [9, 10, 13])
def test_flush_gives_the_same_first_edge_from_every_state(flush_cycles):
    for state in every_state():
        values = realign.fdiv_sequence(state, 80, flush_cycles=flush_cycles)
        after = [edge for edge in realign.rising_edges(values) if edge > flush_cycles + 2]
        assert after[0] == release_step(state, flush_cycles) + RELEASE_TO_EDGE


def test_the_forced_state_is_the_worst_with_t_low():
    legal = set(legal_cycle())
    assert realign.ILLEGAL_STATE not in legal
    free = [state for state in every_state() if not any(state[:2])]
    assert realign.recovery_edge(realign.ILLEGAL_STATE) == 45
    assert max(realign.recovery_edge(state) for state in free if not state[2]) == 45
    assert max(realign.recovery_edge(state) for state in free) == 46


def test_a_legal_state_recovers_at_its_next_rising_edge():
    state = legal_cycle()[0]
    values = realign.fdiv_sequence(state, 60)
    assert realign.recovery_edge(state) == realign.rising_edges(values)[0] + 1


def test_a_longer_flush_moves_the_edge_with_it():
    short = realign.rising_edges(realign.fdiv_sequence((0,) * BITS, 80, flush_cycles=FLUSH))
    longer = realign.rising_edges(realign.fdiv_sequence((0,) * BITS, 80, flush_cycles=FLUSH + 4))
    assert longer[-1] - short[-1] == 4


# SCHEDULE

def test_schedule_places_the_realignments():
    text, times, stop = realign.schedule([0.0, 50e-12], tail=1e-9)
    assert times == pytest.approx([realign.FIRST_REALIGN, realign.FIRST_REALIGN + realign.SPACING + 50e-12])
    assert stop == pytest.approx(times[-1] + 9.5e-9)
    assert text.startswith("vfref frefsrc 0 pwl(") and "varm armsrc 0 pwl(" in text


def test_schedule_refuses_an_empty_or_outlying_list():
    with pytest.raises(ValueError):
        realign.schedule([], 0.0)
    with pytest.raises(ValueError):
        realign.schedule([realign.SPACING], 0.0)


# MEASUREMENT

def square(time, rises, falls):
    points = [(0.0, 0.0)]
    for when, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        before, after = (0.0, VDD) if high else (VDD, 0.0)
        points += [(when - EDGE / 2, before), (when + EDGE / 2, after)]
    points.append((time[-1] + 1e-9, points[-1][1]))
    edges, values = zip(*points)
    return np.interp(time, edges, values)


def waveforms(realigns, offsets, high_cycles=16, period_cycles=30, periods=3):
    """fdiv held high by the flush, realigned, then free for a few periods after the last realignment."""
    end = realigns[-1] + (periods + 1) * 8e-9 + 1e-9
    time = np.arange(0.0, end, STEP)
    clock = np.arange(0.1e-9, end, TV)
    rises, falls = [], []
    for realign, offset in zip(realigns, offsets):
        first = realign + 30 * TV + offset
        rises += [realign - 2e-9]
        falls += [first - (30 - high_cycles) * TV]
        rises += [first]
        falls += [first + high_cycles * TV]
    last = rises[-1]
    for _ in range(periods):
        last += period_cycles * TV
        rises.append(last)
        falls.append(last + high_cycles * TV)
    fref = np.array(realigns)
    return {"time": time, "v(fdiv)": square(time, rises, [t for t in falls if t < end]),
            "v(ck_i)": square(time, clock, clock + TV / 2),
            "v(fref)": square(time, fref, fref + 2e-9),
            "i(vmdiv)": np.full(time.shape, 500e-6), "i(vmret)": np.full(time.shape, 100e-6)}


def test_residual_of_a_known_offset_either_sign():
    data = waveforms([10e-9, 30e-9], [40e-12, -90e-12])
    values = realign.residuals(data, VDD / 2, [10e-9, 30e-9])
    assert values == pytest.approx([40e-12, -90e-12], abs=0.3e-12)


def test_counts_and_duty_after_the_last_realignment():
    data = waveforms([10e-9], [0.0])
    counts, duty = realign.periods(data, VDD / 2, 14e-9)
    assert counts == [30, 30, 30]
    assert duty == pytest.approx([16 / 30] * 3, abs=1e-3)


def test_a_short_period_is_counted_short():
    data = waveforms([10e-9], [0.0], high_cycles=14, period_cycles=29)
    counts, _ = realign.periods(data, VDD / 2, 14e-9)
    assert counts == [29, 29, 29]


def test_residual_is_taken_from_the_fref_pin():
    data = waveforms([10.05e-9], [20e-12])
    values = realign.residuals(data, VDD / 2, [10e-9])
    assert values == pytest.approx([20e-12], abs=0.3e-12)


def test_missing_edge_or_vector_fails():
    data = waveforms([10e-9], [0.0])
    with pytest.raises(waves.WaveError):
        realign.residuals(data, VDD / 2, [10e-9, 60e-9])
    del data["v(ck_i)"]
    with pytest.raises(waves.WaveError):
        realign.residuals(data, VDD / 2, [10e-9])


def test_too_few_periods_fail():
    data = waveforms([10e-9], [0.0], periods=1)
    with pytest.raises(waves.WaveError):
        realign.periods(data, VDD / 2, 14e-9)


def free_run(legal_from, periods=((20, 10), (30, 20)), flushed=False):
    """fdiv from an illegal start: the given (cycles, high) periods, then legal ones from clock edge legal_from."""
    clock = 0.2e-9 + np.arange(150) * TV
    rises, falls = [], []
    edge = 3
    for cycles, high in periods:
        rises.append(clock[edge] + 60e-12)
        falls.append(clock[edge + high] + 60e-12)
        edge += cycles
    assert edge < legal_from - 1
    edge = legal_from - 1
    while edge + 30 < clock.size:
        rises.append(clock[edge] + 60e-12)
        falls.append(clock[edge + 15] + 60e-12)
        edge += 30
    time = np.arange(0.0, clock[-1] + TV, STEP)
    flush = square(time, [1e-9], [1.2e-9]) if flushed else np.zeros(time.shape)
    # Two edges while the clocks start, which the counter clock does not follow.
    start = [0.05e-9, 0.12e-9]
    toggle = clock[::2] + 50e-12
    return {"time": time, "v(fdiv)": square(time, rises, falls),
            realign.CLOCK: square(time, start + list(clock), [x + 20e-12 for x in start] + list(clock + TV / 2)),
            realign.COUNTER_CLOCK: square(time, toggle, toggle + TV), realign.FLUSH: flush}


@pytest.mark.parametrize("legal_from", [56, 61])
def test_recovery_counts_the_clock_edges_before_the_first_legal_period(legal_from):
    assert realign.recovery(free_run(legal_from), VDD / 2) == legal_from


def test_recovery_counts_a_first_step_made_before_the_clock_crosses_mid_rail():
    data = free_run(56)
    time = data["time"]
    # No clock crossing before 0.15 ns, and one early step of the counter clock at 0.02 ns, which
    # counts as one edge on top of the 56 from the first full clock edge.
    data[realign.CLOCK] = np.where(time > 0.15e-9, data[realign.CLOCK], 0.0)
    data[realign.COUNTER_CLOCK] = np.where((time > 0.02e-9) & (time < 0.1e-9), VDD, data[realign.COUNTER_CLOCK])
    assert realign.recovery(data, VDD / 2) == 57


def test_recovery_skips_a_thirty_cycle_period_of_the_wrong_duty():
    data = free_run(60, periods=((30, 20), (20, 10)))
    assert realign.recovery(data, VDD / 2) == 60


def test_recovery_fails_on_a_flush_a_missing_vector_or_no_legal_period():
    with pytest.raises(waves.WaveError):
        realign.recovery(free_run(56, flushed=True), VDD / 2)
    for name in (realign.CLOCK, realign.COUNTER_CLOCK):
        data = free_run(56)
        del data[name]
        with pytest.raises(waves.WaveError):
            realign.recovery(data, VDD / 2)
    data = free_run(56)
    data["v(fdiv)"] = np.zeros(data["time"].shape)
    with pytest.raises(waves.WaveError):
        realign.recovery(data, VDD / 2)


# CONTINUOUS PHASE

def sawtooth(phase, centre=10e-12, jump=30e-12):
    """Residual over the phase: falling with unit slope, a jump up of TV/2 at jump and at jump + TV/2."""
    position = (phase - jump) % (TV / 2)
    return centre + TV / 4 - position


PERIOD = realign.SWEEP_PERIOD


def test_jumps_are_found_between_the_right_phases():
    phases = [index * PERIOD / 8 for index in range(8)]
    values = [sawtooth(phase) for phase in phases]
    found = realign.jumps(phases, values)
    assert len(found) == 4
    for index, (low, _, high, _) in enumerate(found):
        assert low < 30e-12 + index * TV / 2 < high


def test_jumps_of_a_falling_residual_and_not_of_a_rising_one():
    phases = [index * TV / 3 for index in range(6)]
    falling = [52.9e-12, -36.0e-12, 9.4e-12] * 2
    found = realign.jumps(phases, falling)
    edges = [TV / 3, 2 * TV / 3, 2 * TV / 3, TV, 4 * TV / 3, 5 * TV / 3, 5 * TV / 3, 2 * TV]
    assert [edge for low, _, high, _ in found for edge in (low, high)] == pytest.approx(edges)
    rising = [-52.9e-12, 36.0e-12, -9.4e-12] * 2
    assert len(realign.jumps(phases, rising)) == 6


def test_jumps_do_not_depend_on_the_order_given():
    phases = [index * PERIOD / 8 for index in range(8)]
    values = [sawtooth(phase) for phase in phases]
    assert realign.jumps(phases[::-1], values[::-1]) == realign.jumps(phases, values)


def test_a_jump_across_the_period_end_is_found():
    phases = [index * PERIOD / 8 + 20e-12 for index in range(8)]
    values = [sawtooth(phase, jump=5e-12) for phase in phases]
    found = realign.jumps(phases, values)
    assert any(high > PERIOD for _, _, high, _ in found)


@pytest.mark.parametrize("centre", [25e-12, -25e-12])
def test_bisection_brackets_the_worst_of_a_known_sawtooth(centre):
    class Fake:
        vdd = VDD
        runs = 0
        cpu = 0.0

        def __init__(self):
            self.offsets = []

        def run(self, offsets, tail=0.0):
            self.runs += 1
            self.offsets.append(list(offsets))
            realigns = [realign.FIRST_REALIGN + index * realign.SPACING + offset
                        for index, offset in enumerate(offsets)]
            values = [sawtooth(offset, centre=centre) for offset in offsets]
            return waveforms(realigns, values), realigns

    bench = Fake()
    figures = realign.sweep(bench)
    exact = TV / 4 + abs(centre)
    assert figures["first_edge_ps"] == pytest.approx(exact * 1e12, abs=figures["jump_bracket_ps"] + 0.5)
    assert figures["first_edge_ps"] >= exact * 1e12 - 0.5
    assert figures["jump_bracket_ps"] < PERIOD / realign.START_PHASES / 2 ** realign.BISECTIONS * 1e12 + 1
    assert (figures["first_edge_max_ps"] > 0) and (figures["first_edge_min_ps"] < 0)
    assert figures["count_ok"] == 1
    assert bench.runs == 1 + realign.BISECTIONS


def test_worst_takes_the_larger_in_either_order():
    samples = [100e-12, -120e-12]
    assert realign.worst(samples, []) == pytest.approx(120e-12)
    assert realign.worst(samples[::-1], []) == pytest.approx(120e-12)
    assert realign.worst([0.0], [(0.0, -60e-12, 10e-12, 70e-12)]) == pytest.approx(80e-12)
    assert realign.worst([0.0], [(0.0, -75e-12, 10e-12, 55e-12)]) == pytest.approx(85e-12)


def test_worst_of_nothing_fails():
    with pytest.raises(waves.WaveError):
        realign.worst([], [])


# RUN CONTROL

def test_runs_keep_only_their_written_vectors_and_the_sweep_skips_gmin_stepping(tmp_path, monkeypatch):
    controls, named, favoured = {}, {}, {}

    def run(deck, folder, outputs=(), started=None):
        controls[deck.stem] = (folder / "realign_control.spice").read_text().splitlines()
        named[deck.stem] = list(outputs)
        favoured[deck.stem] = started is not None
        return "", 1.5

    monkeypatch.setattr(realign.spice, "run", run)
    monkeypatch.setattr(realign.spice, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(realign.waves, "read_wrdata", lambda path: {"time": np.zeros(1)})
    bench = realign.Bench(tmp_path, "header.spice", "cells.spice", VDD)
    bench.run([0.0, TV / 2])
    bench.run_illegal()
    assert sorted(controls) == ["illegal", "realign_1"]
    for lines in controls.values():
        saved = next(line for line in lines if line.startswith(".save")).split()[1:]
        written = next(line for line in lines if line.startswith("wrdata")).split()[2:]
        assert saved == written and len(saved) >= 4
        assert lines.index(next(line for line in lines if line.startswith(".save"))) < lines.index(".control")
    assert ".options gminsteps=0" in controls["realign_1"]
    assert not any("gminsteps" in line for line in controls["illegal"])
    assert bench.runs == 2 and bench.cpu == pytest.approx(3.0)
    # Every run names the file it writes, so it can be shared; only the sweep runs are favoured.
    assert named == {"realign_1": ["realign_1.txt"], "illegal": ["illegal.txt"]}
    assert favoured == {"realign_1": True, "illegal": False}


def test_main_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert realign.main() == 1


# FORCED NODES

def kit_cells():
    return (spice.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()


def test_every_forced_node_is_in_the_cell():
    cell = (spice.ROOT / "cells" / "div30.spice").read_text()
    assert realign.missing_nodes(realign.ILLEGAL_LEVELS, cell, kit_cells()) == []


CELL = """.subckt div30 ck ckb arm fref_r sel fdiv vdd vss
xm1 tq ckc vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p
cw tq vss 3f  ; wire
xen en en_n trign arm vdd vdd vss sg13g2_dfrbp_1
.ends div30
.subckt other gone vdd vss
.ends other
"""


def test_a_node_of_another_cell_or_flop_is_missing():
    levels = {"tq": 0, "ckc": 1, "xen.net5": 0, "gone": 1, "xen.net99": 0, "xother.net5": 1}
    assert realign.missing_nodes(levels, CELL, kit_cells()) == ["gone", "xen.net99", "xother.net5"]


def test_a_missing_cell_or_unparsed_line_fails():
    with pytest.raises(ValueError):
        realign.missing_nodes({"tq": 0}, CELL.replace("div30", "div31"), kit_cells())
    with pytest.raises(ValueError):
        realign.missing_nodes({"tq": 0}, CELL.replace("cw tq", "qbad tq"), kit_cells())


def clashes(levels, cell):
    pairs = [(output, source) for output, source in realign.inverters(cell).items() if output in levels and source in levels]
    return pairs, [(output, source) for output, source in pairs if levels[output] == levels[source]]


def test_forced_levels_agree_with_every_inverter():
    cell = (spice.ROOT / "cells" / "div30.spice").read_text()
    pairs, wrong = clashes(realign.ILLEGAL_LEVELS, cell)
    assert len(pairs) >= 10 and wrong == []
    wrong_slave = dict(realign.ILLEGAL_LEVELS, fcslv=0)
    assert clashes(wrong_slave, cell)[1] == [("flush", "fcslv")]


GATES = """.subckt div30 a b y yn vdd vss
xi1p yn a vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n yn a vss vss sg13_lv_nmos w=0.5u l=0.13u
xn1p y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2p y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1n y a mid vss sg13_lv_nmos w=1u l=0.13u
xn2n mid b vss vss sg13_lv_nmos w=1u l=0.13u
.ends div30
"""


def test_an_inverter_is_found_and_a_nand_is_not():
    assert realign.inverters(GATES) == {"yn": "a"}


