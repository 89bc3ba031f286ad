# ============================================================================
# test_flattop.py  Flat-top averaging against known waveforms
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from heiboost import flattop  # noqa: E402

VDD = 3.3
EDGE = 10e-9
TRANSFER = 1e-6
FLAT_TOP = 3e-6
SINK_DELAY = 20e-9


# ============================================================================
# Synthetic channel traces
# ============================================================================
def grid(stop, seed=1):
    """Non-uniform rising grid with steps of 1 to 20 ns."""
    steps = np.random.default_rng(seed).uniform(1e-9, 20e-9, int(stop / 5e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def logic(time, pulses, high=VDD):
    knots, levels = [time[0]], [0.0]
    for rise, fall in pulses:
        knots += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, high, high, 0.0]
    knots.append(time[-1])
    levels.append(0.0)
    return np.interp(time, knots, levels)


def channel(events, stop=None, time=None, high=VDD):
    """TAC_OUT, FT_VALID and SAT for events given as (SAT rise, SAT length, reset level, flat top).

    TAC_OUT holds the reset level until 20 ns after SAT rises, overshoots the flat top
    by 0.2 V at the end of SAT, settles onto the flat top through the transfer and
    returns to the next reset level 0.2 us after FT_VALID falls.
    """
    if time is None:
        time = grid(stop)
    knots, levels, sat_pulses, ft_pulses = [time[0]], [events[0][2]], [], []
    for index, (sat_rise, sat_length, level, top) in enumerate(events):
        ft_rise = sat_rise + sat_length + TRANSFER
        ft_fall = ft_rise + FLAT_TOP
        following = events[index + 1][2] if index + 1 < len(events) else level
        knots += [sat_rise + SINK_DELAY, sat_rise + sat_length, ft_rise, ft_fall, ft_fall + 0.2e-6]
        levels += [level, top + 0.2, top, top, following]
        sat_pulses.append((sat_rise, sat_rise + sat_length))
        ft_pulses.append((ft_rise, ft_fall))
    knots.append(time[-1])
    levels.append(levels[-1])
    return time, np.interp(time, knots, levels), logic(time, ft_pulses, high), logic(time, sat_pulses, high)


def one_event(level=0.3, top=1.3):
    return channel([(2e-6, 4e-6, level, top)], stop=12e-6)


def fine_event():
    return channel([(2e-6, 4e-6, 0.3, 1.3)], time=np.linspace(0, 12e-6, 12001))


# ============================================================================
# Known answers
# ============================================================================
def test_one_event():
    time, tac, ft_valid, sat = one_event()
    [event] = flattop.events(time, tac, ft_valid, sat)
    assert event.amplitude == pytest.approx(1.0, abs=1e-9)
    assert event.flat_top == pytest.approx(1.3, abs=1e-9)
    assert event.reset_level == pytest.approx(0.3, abs=1e-9)
    assert event.sat_rise == pytest.approx(2e-6, abs=10e-9)
    assert event.window_start == pytest.approx(7e-6, abs=10e-9)
    assert event.window_stop == pytest.approx(10e-6, abs=10e-9)
    assert flattop.amplitudes(time, tac, ft_valid, sat) == pytest.approx([1.0], abs=1e-9)


def test_amplitude_keeps_its_sign():
    time, tac, ft_valid, sat = one_event(level=1.3, top=0.3)
    assert flattop.amplitudes(time, tac, ft_valid, sat) == pytest.approx([-1.0], abs=1e-9)


def test_reset_level_comes_before_the_sat_rise():
    # TAC_OUT is 0.3 V before SAT rises and ramps while SAT is high, so a level taken
    # at the falling edge of SAT would be near 1.5 V
    time, tac, ft_valid, sat = one_event()
    reset_level = flattop.events(time, tac, ft_valid, sat)[0].reset_level
    assert reset_level == pytest.approx(0.3, abs=1e-9)


def test_flat_top_comes_from_inside_the_ft_valid_pulse():
    # outside the pulse TAC_OUT is at the reset level or on the transfer, never 1.3 V
    time, tac, ft_valid, sat = one_event()
    flat_top = flattop.events(time, tac, ft_valid, sat)[0].flat_top
    assert flat_top == pytest.approx(1.3, abs=1e-9)


def test_guard_band_is_a_fraction_at_each_end():
    # 1.2 V over the first 30 % of the window, 1.4 V after
    time, tac, ft_valid, sat = fine_event()
    step = 7e-6 + 0.3 * FLAT_TOP
    tac = np.where((time > 7e-6) & (time < step), 1.2, np.where((time >= step) & (time < 10e-6), 1.4, tac))
    middle_half = flattop.events(time, tac, ft_valid, sat, guard=0.25)[0].flat_top
    middle_eighty = flattop.events(time, tac, ft_valid, sat, guard=0.1)[0].flat_top
    assert middle_half == pytest.approx((0.05 * 1.2 + 0.45 * 1.4) / 0.5, abs=2e-4)
    assert middle_eighty == pytest.approx((0.2 * 1.2 + 0.6 * 1.4) / 0.8, abs=2e-4)


def test_reset_span_is_a_time_before_sat():
    # 0.1 V up to 0.2 us before SAT, 0.3 V in the last 0.2 us
    time, tac, ft_valid, sat = fine_event()
    tac = np.where(time < 1.8e-6, 0.1, tac)
    short = flattop.events(time, tac, ft_valid, sat, reset_span=0.2e-6)[0].reset_level
    long = flattop.events(time, tac, ft_valid, sat, reset_span=0.8e-6)[0].reset_level
    assert short == pytest.approx(0.3, abs=1e-3)
    assert long == pytest.approx((0.6 * 0.1 + 0.2 * 0.3) / 0.8, abs=1e-3)


def test_logic_is_judged_at_half_the_logic_high():
    # 2 V pulses lie above half of 3.9 V and below half of 4.1 V
    time, tac, ft_valid, sat = channel([(2e-6, 4e-6, 0.3, 1.3)], stop=12e-6, high=2.0)
    assert flattop.amplitudes(time, tac, ft_valid, sat, logic_high=3.9) == pytest.approx([1.0], abs=1e-9)
    with pytest.raises(ValueError, match="no FT_VALID pulse"):
        flattop.amplitudes(time, tac, ft_valid, sat, logic_high=4.1)


def test_edges_are_interpolated_between_samples():
    # 100 ns grid, edges at 50 ns offsets
    time = np.arange(0, 12e-6 + 1e-12, 100e-9)
    time, tac, ft_valid, sat = channel([(2.05e-6, 4e-6, 0.3, 1.3)], time=time)
    event = flattop.events(time, tac, ft_valid, sat)[0]
    assert event.sat_rise == pytest.approx(2.05e-6, abs=1e-9)
    assert event.window_start == pytest.approx(7.05e-6, abs=1e-9)
    assert event.window_stop == pytest.approx(10.05e-6, abs=1e-9)


def test_transistor_trace_against_the_decks_own_measurement():
    time, tac, ft_valid, sat = np.loadtxt(ROOT / "tests" / "cases" / "demo_tt.txt").T
    [event] = flattop.events(time, tac, ft_valid, sat)
    assert event.window_start == pytest.approx(7.118091e-06, abs=1e-12)
    assert event.window_stop == pytest.approx(1.015302e-05, abs=1e-11)
    assert event.flat_top == pytest.approx(1.302201, abs=1e-6)
    assert event.reset_level == pytest.approx(0.29962, abs=1e-5)
    assert 2.05e-6 < event.sat_rise < 2.06e-6


# ============================================================================
# Several events and the choice of edges
# ============================================================================
@pytest.mark.parametrize("first, second", [((0.30, 1.30), (0.32, 0.82)), ((0.32, 0.82), (0.30, 1.30))])
def test_one_amplitude_for_each_event_in_order(first, second):
    events = [(2e-6, 4e-6, *first), (14e-6, 2e-6, *second)]
    time, tac, ft_valid, sat = channel(events, stop=23e-6)
    found = flattop.events(time, tac, ft_valid, sat)
    assert [event.reset_level for event in found] == pytest.approx([first[0], second[0]], abs=1e-9)
    assert [event.amplitude for event in found] == pytest.approx(
        [first[1] - first[0], second[1] - second[0]], abs=1e-9)


@pytest.mark.parametrize("level, other", [(0.3, 0.7), (0.7, 0.3)])
def test_first_sat_rise_after_the_previous_flat_top_sets_the_level(level, other):
    # a pile-up: SAT rises again during the transfer, with TAC_OUT at another level
    time, tac, ft_valid, sat = one_event(level=level)
    pile_up = (6.5e-6, 6.6e-6)
    sat = np.maximum(sat, logic(time, [pile_up]))
    tac = np.where((time > pile_up[0] - 0.5e-6) & (time <= pile_up[0]), other, tac)
    event = flattop.events(time, tac, ft_valid, sat)[0]
    assert event.sat_rise == pytest.approx(2e-6, abs=10e-9)
    assert event.amplitude == pytest.approx(1.3 - level, abs=1e-9)


def test_sat_rise_of_an_earlier_event_is_not_reused():
    # the second window has no SAT rise of its own
    time, tac, ft_valid, sat = channel([(2e-6, 4e-6, 0.3, 1.3), (14e-6, 2e-6, 0.3, 0.8)], stop=23e-6)
    sat = np.where(time > 12e-6, 0.0, sat)
    with pytest.raises(ValueError, match="no SAT rise"):
        flattop.events(time, tac, ft_valid, sat)


# ============================================================================
# Guard bands and the time grid
# ============================================================================
def spiked(time, tac, at, height=1.0):
    index = int(np.searchsorted(time, at))
    tac = tac.copy()
    tac[index] += height
    return tac, 0.5 * height * (time[index + 1] - time[index - 1])


@pytest.mark.parametrize("at", [7.3e-6, 9.7e-6])
def test_spike_in_a_guard_band_is_ignored(at):
    time, tac, ft_valid, sat = one_event()
    tac, _ = spiked(time, tac, at)
    assert flattop.amplitudes(time, tac, ft_valid, sat) == pytest.approx([1.0], abs=1e-12)


@pytest.mark.parametrize("at", [7.8e-6, 9.2e-6])
def test_spike_in_the_window_moves_the_mean_by_its_area(at):
    time, tac, ft_valid, sat = one_event()
    tac, area = spiked(time, tac, at)
    [event] = flattop.events(time, tac, ft_valid, sat)
    window = 0.5 * (event.window_stop - event.window_start)
    assert event.amplitude == pytest.approx(1.0 + area / window, rel=1e-9)
    assert area / window > 1e-3


def test_spike_in_the_reset_span_counts_and_one_before_it_does_not():
    time, tac, ft_valid, sat = one_event()
    inside, area = spiked(time, tac, 1.9e-6)
    outside, _ = spiked(time, tac, 1.6e-6)
    assert flattop.amplitudes(time, inside, ft_valid, sat) == pytest.approx([1.0 - area / 0.25e-6], rel=1e-9)
    assert flattop.amplitudes(time, outside, ft_valid, sat) == pytest.approx([1.0], abs=1e-12)


def test_non_uniform_grid_is_weighted_by_time():
    # 1 ns steps in the first half of the flat top and 50 ns elsewhere, with a flat top
    # that falls linearly by 1 V, on which a plain mean of the samples is 0.1 V high
    time = np.unique(np.concatenate((np.arange(0, 7e-6, 50e-9), np.arange(7e-6, 8.5e-6, 1e-9),
                                     np.arange(8.5e-6, 12e-6, 50e-9))))
    time, tac, ft_valid, sat = channel([(2e-6, 4e-6, 0.3, 1.3)], time=time)
    window = (time >= 7e-6) & (time <= 10e-6)
    tac[window] = 1.8 - (time[window] - 7e-6) / FLAT_TOP
    averaged = (time >= 7.75e-6) & (time <= 9.25e-6)
    assert np.mean(tac[averaged]) - 1.3 > 0.1
    assert flattop.amplitudes(time, tac, ft_valid, sat) == pytest.approx([1.0], abs=1e-6)


# ============================================================================
# Missing or garbled input
# ============================================================================
def test_no_ft_valid_pulse_fails():
    time, tac, _, sat = one_event()
    with pytest.raises(ValueError, match="no FT_VALID pulse"):
        flattop.amplitudes(time, tac, np.zeros_like(time), sat)


def test_pulse_that_never_ends_fails():
    time, tac, ft_valid, sat = one_event()
    ft_valid = np.where(time > 7e-6, VDD, ft_valid)
    with pytest.raises(ValueError, match="never ends"):
        flattop.amplitudes(time, tac, ft_valid, sat)


def test_pulse_already_high_at_the_start_fails():
    time, tac, ft_valid, sat = one_event()
    ft_valid = np.where(time < 1e-6, VDD, ft_valid)
    with pytest.raises(ValueError, match="high at the start"):
        flattop.amplitudes(time, tac, ft_valid, sat)


@pytest.mark.parametrize("sat_pulse", [None, (10.5e-6, 11e-6)])
def test_no_sat_rise_before_the_window_fails(sat_pulse):
    time, tac, ft_valid, _ = one_event()
    sat = logic(time, [sat_pulse] if sat_pulse else [])
    with pytest.raises(ValueError, match="no SAT rise"):
        flattop.amplitudes(time, tac, ft_valid, sat)


def test_reset_span_outside_the_trace_fails():
    time, tac, ft_valid, sat = one_event()
    with pytest.raises(ValueError, match="start of the trace"):
        flattop.amplitudes(time, tac, ft_valid, sat, reset_span=3e-6)


def test_reset_span_into_the_previous_flat_top_fails():
    time, tac, ft_valid, sat = channel([(2e-6, 4e-6, 0.3, 1.3), (10.8e-6, 2e-6, 0.3, 0.8)], stop=20e-6)
    assert flattop.amplitudes(time, tac, ft_valid, sat, reset_span=0.5e-6) == pytest.approx(
        [1.0, 0.5], abs=1e-9)
    with pytest.raises(ValueError, match="previous flat top"):
        flattop.amplitudes(time, tac, ft_valid, sat, reset_span=0.9e-6)


@pytest.mark.parametrize("guard", [-0.1, 0.5, np.nan])
def test_guard_outside_its_range_fails(guard):
    time, tac, ft_valid, sat = one_event()
    with pytest.raises(ValueError, match="guard band"):
        flattop.amplitudes(time, tac, ft_valid, sat, guard=guard)


@pytest.mark.parametrize("which", range(4))
def test_unequal_lengths_fail(which):
    arrays = list(one_event())
    arrays[which] = arrays[which][:-1]
    with pytest.raises(ValueError, match="length"):
        flattop.amplitudes(*arrays)


@pytest.mark.parametrize("which", range(4))
@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_undefined_points_fail(which, value):
    arrays = [array.copy() for array in one_event()]
    arrays[which][len(arrays[which]) // 2] = value
    with pytest.raises(ValueError, match="NaN"):
        flattop.amplitudes(*arrays)


@pytest.mark.parametrize("garble", ["reversed", "repeated", "swapped"])
def test_time_grid_that_does_not_rise_fails(garble):
    time, tac, ft_valid, sat = one_event()
    time = time.copy()
    if garble == "reversed":
        time = time[::-1].copy()
    elif garble == "repeated":
        time[100] = time[99]
    else:
        time[[100, 101]] = time[[101, 100]]
    with pytest.raises(ValueError, match="not strictly rising"):
        flattop.amplitudes(time, tac, ft_valid, sat)


@pytest.mark.parametrize("which", range(4))
def test_empty_array_fails(which):
    arrays = list(one_event())
    arrays[which] = np.array([])
    with pytest.raises(ValueError):
        flattop.amplitudes(*arrays)


def test_all_empty_fails():
    with pytest.raises(ValueError, match="at least two points"):
        flattop.amplitudes([], [], [], [])


def test_two_dimensional_input_fails():
    time, tac, ft_valid, sat = one_event()
    with pytest.raises(ValueError, match="one-dimensional"):
        flattop.amplitudes(time, np.stack((tac, tac)), ft_valid, sat)
