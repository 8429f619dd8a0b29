import numpy as np
import pytest

from sawtail import measure
from sawtail.waveform import Table

VDD = 1.8
PERIOD = 5e-9
FIRST = 3e-9
STEP = 1e-12
TIME = np.arange(0, 19e-9, STEP)


def ramp(start, level_from, level_to, edge=50e-12):
    """A signal moving linearly from one level to another, starting at the given time."""
    share = np.clip((TIME - start) / edge, 0, 1)
    return level_from + (level_to - level_from) * share


def clock(duty=0.45):
    signal = np.zeros_like(TIME)
    for cycle in range(4):
        rise = FIRST + cycle * PERIOD
        signal += ramp(rise, 0, VDD) - ramp(rise + duty * PERIOD, 0, VDD)
    return signal


def step(changes, start_level):
    """An output that switches rail at each given time (centred on the 50% point)."""
    signal, level = np.full_like(TIME, start_level), start_level
    for moment in changes:
        signal += ramp(moment - 25e-12, 0, VDD - 2 * level)
        level = VDD - level
    return signal


def table(**signals):
    names = ["time", *signals]
    return Table(names, np.column_stack([TIME, *signals.values()]))


def test_crossings_rising_and_falling():
    signal = clock()
    rising = measure.crossings(TIME, signal, VDD / 2, 1)
    falling = measure.crossings(TIME, signal, VDD / 2, -1)
    assert rising[0] == pytest.approx(FIRST + 25e-12, abs=1e-13)
    assert falling[0] == pytest.approx(FIRST + 0.45 * PERIOD + 25e-12, abs=1e-13)


def test_access_from_rising_clock_edge():
    # the outputs switch 1.5 and 1.2 ns after the rising edge of cycle 0; the falling edge is 2.25 ns after it
    edge = FIRST + 25e-12
    waves = table(clk=clock(), q0=step([edge + 1.5e-9], 0), q1=step([edge + 1.2e-9], VDD))
    errors, access = measure.read_results(waves, "clk", VDD, [(0, [1, 0])], ["q0", "q1"])
    assert errors == 0
    assert access == pytest.approx(1.5e-9, abs=2e-12)


@pytest.mark.parametrize("first,second", [(1.2e-9, 2.4e-9), (2.4e-9, 1.2e-9)])
def test_access_takes_the_worst_in_either_order(first, second):
    edge = FIRST + 25e-12
    waves = table(clk=clock(), q0=step([edge + first], 0), q1=step([edge + second], 0))
    errors, access = measure.read_results(waves, "clk", VDD, [(0, [1, 1])], ["q0", "q1"])
    assert errors == 0
    assert access == pytest.approx(2.4e-9, abs=2e-12)


def test_access_over_several_reads_in_either_order():
    edge = FIRST + 25e-12
    waves = table(clk=clock(), q0=step([edge + 1.0e-9, edge + PERIOD + 2.0e-9, edge + 2 * PERIOD + 1.1e-9], 0))
    reads = [(0, [1]), (1, [0]), (2, [1])]
    assert measure.read_results(waves, "clk", VDD, reads, ["q0"]) == (0, pytest.approx(2.0e-9, abs=2e-12))
    assert measure.read_results(waves, "clk", VDD, reads[::-1], ["q0"]) == (0, pytest.approx(2.0e-9, abs=2e-12))


def test_wrong_value_counts_as_error():
    edge = FIRST + 25e-12
    waves = table(clk=clock(), q0=step([edge + 1.5e-9], 0), q1=step([], 0))
    errors, access = measure.read_results(waves, "clk", VDD, [(0, [1, 1])], ["q0", "q1"])
    assert errors == 1
    assert access == pytest.approx(1.5e-9, abs=2e-12)


def test_output_that_switches_twice_is_an_error():
    edge = FIRST + 25e-12
    waves = table(clk=clock(), q0=step([edge + 0.5e-9, edge + 1.0e-9, edge + 1.5e-9], 0))
    errors, _ = measure.read_results(waves, "clk", VDD, [(0, [1])], ["q0"])
    assert errors == 1


def test_nothing_read_reports_every_bit():
    waves = table(clk=clock(), q0=step([], 0), q1=step([], VDD))
    errors, access = measure.read_results(waves, "clk", VDD, [(0, [1, 0]), (1, [0, 1])], ["q0", "q1"])
    assert errors == 4
    assert access is None


def test_read_past_the_run_fails():
    waves = table(clk=clock(), q0=step([], 0))
    with pytest.raises(ValueError):
        measure.read_results(waves, "clk", VDD, [(3, [1])], ["q0"])


def test_clock_that_never_rises_fails():
    waves = table(clk=np.zeros_like(TIME), q0=step([], 0))
    with pytest.raises(ValueError):
        measure.read_results(waves, "clk", VDD, [(0, [1])], ["q0"])


def test_stray_wordline_outside_selected_cycles():
    edge = FIRST + 25e-12
    selected = ramp(edge + 0.2e-9, 0, VDD) - ramp(edge + 2.5e-9, 0, VDD)
    glitch = ramp(edge + PERIOD + 1e-9, 0, 0.2) - ramp(edge + PERIOD + 1.1e-9, 0, 0.2)
    wordline = selected + glitch
    other = ramp(edge + 2 * PERIOD + 1e-9, 0, 0.1) - ramp(edge + 2 * PERIOD + 1.1e-9, 0, 0.1)
    waves = table(clk=clock(), wl0=wordline, wl1=other)
    assert measure.stray_wordline(waves, "clk", VDD, ["wl0", "wl1"], {"wl0": [0]}) == pytest.approx(0.2)
    assert measure.stray_wordline(waves, "clk", VDD, ["wl1", "wl0"], {"wl0": [0]}) == pytest.approx(0.2)
    assert measure.stray_wordline(waves, "clk", VDD, ["wl0"], {"wl0": [1]}) == pytest.approx(VDD)


def test_stray_wordline_from_start():
    edge = FIRST + 25e-12
    power_up = ramp(0.01e-9, 0, 0.3) - ramp(0.2e-9, 0, 0.3)
    glitch = ramp(edge + PERIOD + 1e-9, 0, 0.2) - ramp(edge + PERIOD + 1.1e-9, 0, 0.2)
    waves = table(clk=clock(), wl0=power_up + glitch)
    assert measure.stray_wordline(waves, "clk", VDD, ["wl0"], {}) == pytest.approx(0.3)
    assert measure.stray_wordline(waves, "clk", VDD, ["wl0"], {}, start=1e-9) == pytest.approx(0.2)


def test_leakage_ratio_of_settled_currents():
    time = np.linspace(0, 4e-6, 4001)
    standby = -10e-9 * (1 + np.exp(-time / 0.2e-6))
    held_on = np.full_like(time, -100e-9)
    assert measure.leakage_ratio(time, held_on, standby) == pytest.approx(10, rel=1e-3)
    assert measure.leakage_ratio(time, standby, held_on) == pytest.approx(0.1, rel=1e-3)


def test_leakage_not_settled_fails():
    time = np.linspace(0, 4e-6, 4001)
    standby = -10e-9 * (1 + np.exp(-time / 2e-6))
    with pytest.raises(ValueError):
        measure.leakage_ratio(time, np.full_like(time, -100e-9), standby)


def test_leakage_of_zero_fails():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(ValueError):
        measure.leakage_ratio(time, np.full_like(time, -100e-9), np.zeros_like(time))


def test_average_uses_uneven_steps():
    time = np.array([0, 1e-9, 1.1e-9, 4e-9])
    values = np.array([0, 0, 3, 3])
    expected = (0.5 * 0.1e-9 * 3 + 2.9e-9 * 3) / 4e-9
    assert measure.average(time, values, 0, 4e-9) == pytest.approx(expected)


def test_split_at_sense_enable():
    # the bitline falls 1 mV/ps from 1 ns and sense enable rises at 1.1 ns and again at 6.1 ns
    bitline = VDD - np.clip(TIME - 1e-9, 0, None) * 1e9
    enable = ramp(1.1e-9 - 25e-12, 0, VDD) - ramp(3e-9, 0, VDD) + ramp(6.1e-9 - 25e-12, 0, VDD)
    waves = table(se=enable, rbl=bitline, vref=np.full_like(TIME, VDD - 0.2))
    assert measure.split_at_sense(waves, "se", "rbl", "vref", VDD) == pytest.approx(0.1, abs=1e-3)
    assert measure.split_at_sense(waves, "se", "rbl", "vref", VDD, after=5e-9) == pytest.approx(-4.9, abs=1e-3)


def test_offset_between_decisions_in_either_order():
    trials = [(0.0, True), (-0.02, False), (-0.01, True), (-0.015, False), (-0.0125, False)]
    assert measure.offset(trials) == pytest.approx(-0.01125)
    assert measure.offset(trials[::-1]) == pytest.approx(-0.01125)


def test_offset_without_both_decisions_fails():
    with pytest.raises(ValueError):
        measure.offset([(0.0, True), (-0.02, True)])


def test_offset_with_mixed_decisions_fails():
    with pytest.raises(ValueError):
        measure.offset([(0.0, False), (-0.02, True)])


def test_latch_decision_from_its_final_state():
    rising, falling = np.linspace(0, VDD, 5), np.linspace(VDD, 0, 5)
    assert measure.latch_decision(rising, falling, VDD) is True
    # outputs swapped: the other decision
    assert measure.latch_decision(falling, rising, VDD) is False


def test_undecided_latch_has_no_decision():
    # reset before it decided: both outputs high
    assert measure.latch_decision(np.array([0.9, 1.8]), np.array([0.9, 1.79]), VDD) is None


def test_offset_at_an_undecided_trial():
    trials = [(0.02, True), (-0.05, False), (-0.02, False), (-0.0005, True), (-0.01, None), (-0.005, True)]
    assert measure.offset(trials) == pytest.approx(-0.01)


def test_undecided_trial_alone_on_one_side_gives_the_offset():
    assert measure.offset([(0.02, True), (0.01, None)]) == pytest.approx(0.01)


def test_undecided_trial_outside_the_gap_fails():
    with pytest.raises(ValueError):
        measure.offset([(0.02, True), (-0.05, False), (0.03, None)])


def test_offset_without_any_decided_trial_fails():
    with pytest.raises(ValueError):
        measure.offset([(0.01, None), (0.02, None)])


def test_margins_take_the_offset_with_its_sign():
    # bitline 300 mV below the reference for a 0, 190 mV above it for a 1, offset +10 mV
    margin0, margin1 = measure.margins(-0.3, 0.19, 0.01)
    assert margin0 == pytest.approx(0.31)
    assert margin1 == pytest.approx(0.18)


def test_split_where_sense_enable_starts_to_rise():
    # sense enable rises from 1.0 to 1.1 ns, so it passes 10% of the supply at 1.01 ns
    bitline = VDD - np.clip(TIME - 1e-9, 0, None) * 1e9
    enable = ramp(1.0e-9, 0, VDD, edge=100e-12)
    waves = table(se=enable, rbl=bitline, vref=np.full_like(TIME, VDD - 0.2))
    assert measure.split_at_sense(waves, "se", "rbl", "vref", VDD, share=0.1) == pytest.approx(0.19, abs=1e-3)
    assert measure.split_at_sense(waves, "se", "rbl", "vref", VDD) == pytest.approx(0.15, abs=1e-3)


def test_first_crossing_after_a_given_time():
    signal = clock()
    assert measure.first_crossing(TIME, signal, VDD / 2, 1) == pytest.approx(FIRST + 25e-12, abs=1e-13)
    later = measure.first_crossing(TIME, signal, VDD / 2, 1, after=FIRST + 1e-9)
    assert later == pytest.approx(FIRST + PERIOD + 25e-12, abs=1e-13)
    falling = measure.first_crossing(TIME, signal, VDD / 2, -1, after=FIRST)
    assert falling == pytest.approx(FIRST + 0.45 * PERIOD + 25e-12, abs=1e-13)


def test_first_crossing_interpolates_between_samples():
    # a quarter of the way up a 1 ns step between samples
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    values = np.array([0, 0, VDD, VDD])
    assert measure.first_crossing(time, values, VDD / 4, 1) == pytest.approx(1.25e-9)
    assert measure.first_crossing(time[::-1] * -1, values[::-1], VDD / 4, -1) == pytest.approx(-1.25e-9)


@pytest.mark.parametrize("after,before", [(FIRST + 1e-9, FIRST + PERIOD), (FIRST + 4 * PERIOD, np.inf)])
def test_no_crossing_in_the_window_fails(after, before):
    with pytest.raises(ValueError):
        measure.first_crossing(TIME, clock(), VDD / 2, 1, after, before)


def test_flat_signal_has_no_first_crossing():
    with pytest.raises(ValueError):
        measure.first_crossing(TIME, np.full_like(TIME, VDD), VDD / 2, -1)


def test_integral_of_a_current_pulse():
    # 1 mA for 1 ns with equal ramps carries 1 pC
    current = ramp(1e-9, 0, 1e-3) - ramp(2e-9, 0, 1e-3)
    assert measure.integral(TIME, current, 0.5e-9, 3e-9) == pytest.approx(1e-12, rel=1e-6)
    assert measure.integral(TIME, -current, 0.5e-9, 3e-9) == pytest.approx(-1e-12, rel=1e-6)
    assert measure.integral(TIME, current, 1.5e-9, 3e-9) == pytest.approx(0.525e-12, rel=1e-6)


def test_integral_interpolates_at_the_window_edges():
    time = np.array([0, 1e-9, 1.1e-9, 4e-9])
    values = np.array([0, 0, 3, 3])
    expected = 0.05e-9 * (1.5 + 3) / 2 + 2.9e-9 * 3
    assert measure.integral(time, values, 1.05e-9, 4e-9) == pytest.approx(expected)


@pytest.mark.parametrize("start,end", [(-1e-9, 2e-9), (1e-9, 20e-9), (2e-9, 1e-9)])
def test_integral_outside_the_run_fails(start, end):
    with pytest.raises(ValueError):
        measure.integral(TIME, np.ones_like(TIME), start, end)


def bumps():
    """0.2 V up at 1 ns, 0.3 V down at 2 ns and 0.5 V up at 3 ns, each 0.1 ns wide."""
    signal = np.zeros_like(TIME)
    for start, height in ((1e-9, 0.2), (2e-9, -0.3), (3e-9, 0.5)):
        signal += ramp(start, 0, height) - ramp(start + 0.1e-9, 0, height)
    return signal


def test_peak_and_trough_inside_the_window():
    signal = bumps()
    assert measure.peak(TIME, signal, 0, 2.5e-9) == pytest.approx(0.2)
    assert measure.trough(TIME, signal, 0, 2.5e-9) == pytest.approx(-0.3)
    assert measure.peak(TIME, signal, 2.5e-9, TIME[-1]) == pytest.approx(0.5)
    assert measure.trough(TIME, signal, 2.5e-9, TIME[-1]) == pytest.approx(0.0)


@pytest.mark.parametrize("start,end", [(1.0001e-9, 1.0009e-9), (20e-9, 21e-9), (2e-9, 1e-9)])
def test_window_without_samples_fails(start, end):
    with pytest.raises(ValueError):
        measure.peak(TIME, bumps(), start, end)
    with pytest.raises(ValueError):
        measure.trough(TIME, bumps(), start, end)


def settling():
    """A rise to VDD from 1 ns with a 100 ps time constant, and a 0.3 V dip 0.1 ns wide at 3 ns."""
    rise = VDD * (1 - np.exp(-np.clip(TIME - 1e-9, 0, None) / 100e-12))
    return rise - ramp(3e-9, 0, 0.3) + ramp(3.05e-9, 0, 0.3)


def test_settle_time_of_an_exponential_rise():
    # within 10% of VDD after tau ln 10, to the last 1 ps sample before
    settled = measure.settle_time(TIME, settling(), VDD, 0.1 * VDD, 1e-9, 2.9e-9)
    assert settled == pytest.approx(1e-9 + 100e-12 * np.log(10), abs=1.5e-12)


def test_settle_time_is_the_last_excursion():
    # the dip is back within 0.18 V of VDD 0.4 of the way up its 50 ps return from 3.05 ns
    settled = measure.settle_time(TIME, settling(), VDD, 0.1 * VDD, 1e-9, 4e-9)
    assert settled == pytest.approx(3.07e-9, abs=1.5e-12)


def test_settled_signal_gives_the_window_start():
    assert measure.settle_time(TIME, settling(), VDD, 0.1 * VDD, 2e-9, 2.9e-9) == 2e-9


def test_window_may_run_past_the_end():
    assert measure.settle_time(TIME, settling(), VDD, 0.1 * VDD, 17e-9, 21e-9) == 17e-9


@pytest.mark.parametrize("target,start,end", [(0.0, 1e-9, 4e-9), (VDD, 0.5e-9, 1.1e-9), (VDD, 20e-9, 23e-9)])
def test_unsettled_signal_or_empty_window_fails(target, start, end):
    with pytest.raises(ValueError):
        measure.settle_time(TIME, settling(), target, 0.1 * VDD, start, end)


def test_final_level_counts_an_output_that_repeats_its_value():
    # q0 stays high through cycle 0 and is right; q1 should end low but stays high
    waves = table(clk=clock(), q0=np.full_like(TIME, VDD), q1=np.full_like(TIME, VDD))
    assert measure.final_errors(waves, "clk", VDD, [(0, [1, 0])], ["q0", "q1"]) == 1


def test_final_level_judges_the_end_of_the_cycle_not_its_start():
    # q0 switches low late in cycle 1, so it is right for 0 at the end of cycle 1 and wrong for 1 there
    edge = FIRST + PERIOD + 25e-12
    waves = table(clk=clock(), q0=step([edge + 3.0e-9], VDD))
    assert measure.final_errors(waves, "clk", VDD, [(0, [1]), (1, [0])], ["q0"]) == 0
    assert measure.final_errors(waves, "clk", VDD, [(0, [0]), (1, [1])], ["q0"]) == 2


def test_final_level_past_the_run_or_with_too_few_bits_fails():
    waves = table(clk=clock(), q0=np.zeros_like(TIME))
    with pytest.raises(ValueError):
        measure.final_errors(waves, "clk", VDD, [(3, [0])], ["q0"])
    with pytest.raises(ValueError):
        measure.final_errors(waves, "clk", VDD, [(0, [0, 1])], ["q0"])


def dip(start, depth, width=200e-12):
    return np.full_like(TIME, VDD) - ramp(start, 0, depth) + ramp(start + width, 0, depth)


@pytest.mark.parametrize("first,second", [(0.06, 0.03), (0.03, 0.06)])
def test_rail_sag_takes_the_deepest_rail_in_either_order(first, second):
    edge = FIRST + 25e-12
    waves = table(clk=clock(), vdd=np.full_like(TIME, VDD), a=dip(edge + 1e-9, first), b=dip(edge + 1e-9, second))
    assert measure.rail_sag(waves, "clk", VDD, "vdd", ["a", "b"], [0]) == pytest.approx(0.06, abs=1e-6)


def test_rail_sag_is_taken_against_the_supply_node():
    # the supply itself droops by 50 mV with the rail, so the rail sags only 10 mV below it
    edge = FIRST + 25e-12
    waves = table(clk=clock(), vdd=dip(edge + 1e-9, 0.05), a=dip(edge + 1e-9, 0.06))
    assert measure.rail_sag(waves, "clk", VDD, "vdd", ["a"], [0]) == pytest.approx(0.01, abs=1e-6)


def test_rail_sag_outside_the_judged_cycles_is_left_out():
    # a deep dip in cycle 2 (asleep) does not count against cycles 0 and 1
    waves = table(clk=clock(), vdd=np.full_like(TIME, VDD), a=dip(FIRST + 2 * PERIOD + 1e-9, 1.0))
    assert measure.rail_sag(waves, "clk", VDD, "vdd", ["a"], [0, 1]) == pytest.approx(0.0, abs=1e-9)
    assert measure.rail_sag(waves, "clk", VDD, "vdd", ["a"], [0, 2]) == pytest.approx(1.0, abs=1e-6)


def test_rail_sag_without_cycles_or_past_the_run_fails():
    waves = table(clk=clock(), vdd=np.full_like(TIME, VDD), a=np.full_like(TIME, VDD))
    with pytest.raises(ValueError):
        measure.rail_sag(waves, "clk", VDD, "vdd", ["a"], [])
    with pytest.raises(ValueError):
        measure.rail_sag(waves, "clk", VDD, "vdd", ["a"], [3])


# read address settled ahead of the decoder's enable
def enable_pulses(*edges):
    """REN rising and falling at the given (rise, fall) pairs, 50% points at the given times."""
    signal = np.zeros_like(TIME)
    for rise, fall in edges:
        signal += ramp(rise - 25e-12, 0, VDD) - ramp(fall - 25e-12, 0, VDD)
    return signal


def test_address_lead_of_the_last_line_to_move():
    enable = enable_pulses((4e-9, 6e-9), (9e-9, 11e-9))
    lines = [ramp(7.1e-9 - 25e-12, VDD, 0), ramp(7.4e-9 - 25e-12, 0, VDD)]
    assert measure.address_lead(TIME, enable, lines, VDD / 2, 5e-9, 5e-9) == pytest.approx(1.6e-9, abs=2e-12)
    assert measure.address_lead(TIME, enable, lines[::-1], VDD / 2, 5e-9, 5e-9) == pytest.approx(1.6e-9, abs=2e-12)


def test_address_lead_takes_the_rise_not_the_fall():
    enable = enable_pulses((4e-9, 8e-9), (9e-9, 11e-9))
    lines = [ramp(7.4e-9 - 25e-12, 0, VDD)]
    assert measure.address_lead(TIME, enable, lines, VDD / 2, 5e-9, 5e-9) == pytest.approx(1.6e-9, abs=2e-12)


def test_address_lead_is_negative_for_a_line_moving_after_the_enable():
    enable = enable_pulses((4e-9, 6e-9), (9e-9, 11e-9))
    lines = [ramp(7.1e-9 - 25e-12, VDD, 0), ramp(9.3e-9 - 25e-12, 0, VDD)]
    assert measure.address_lead(TIME, enable, lines, VDD / 2, 5e-9, 5e-9) == pytest.approx(-0.3e-9, abs=2e-12)


def test_address_lead_needs_a_line_that_moved_and_an_enable_that_rose():
    enable = enable_pulses((4e-9, 6e-9), (9e-9, 11e-9))
    with pytest.raises(ValueError):
        measure.address_lead(TIME, enable, [np.zeros_like(TIME)], VDD / 2, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.address_lead(TIME, np.zeros_like(TIME), [ramp(7e-9, 0, VDD)], VDD / 2, 5e-9, 5e-9)


def test_address_lead_takes_the_enable_after_the_edge():
    enable = enable_pulses((4e-9, 6e-9), (9e-9, 11e-9))
    lines = [ramp(7.4e-9 - 25e-12, 0, VDD)]
    assert measure.address_lead(TIME, enable, lines, VDD / 2, 3e-9, 7e-9) == pytest.approx(1.6e-9, abs=2e-12)
    assert measure.address_lead(TIME, enable, lines, VDD / 2, 3e-9, 3e-9) == pytest.approx(-3.4e-9, abs=2e-12)
