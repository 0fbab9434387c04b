from pathlib import Path

import numpy as np
import pytest

from elvrc import measure
from elvrc.measure import MeasureError
from elvrc.waves import read_wrdata

CASES = Path(__file__).parent / "cases"

PERIOD = 1 / 32768
HIGH = 0.4 * PERIOD
RAMP = 1e-6
START = 3.1e-6
VDD = 1.8


def trapezoid_clock(periods=8, seed=1):
    # corners of each period, then unevenly spaced samples between them
    corners = []
    for index in range(periods):
        begin = START + index * PERIOD
        corners += [(begin, 0.0), (begin + RAMP, VDD),
                    (begin + HIGH, VDD), (begin + HIGH + RAMP, 0.0)]
    corner_t, corner_v = np.array(corners).T
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.05e-6, 0.15e-6, size=int(START / 0.1e-6 + periods * PERIOD / 0.1e-6)))
    return t, np.interp(t, corner_t, corner_v)


def expected_rises(count):
    return START + RAMP / 2 + PERIOD * np.arange(count)


def expected_falls(count):
    return START + HIGH + RAMP / 2 + PERIOD * np.arange(count)


# crossings and periods

def test_rising_crossings_of_known_clock():
    t, v = trapezoid_clock()
    rises = measure.crossings(t, v, VDD / 2, "rise")

    assert len(rises) == 8
    np.testing.assert_allclose(rises, expected_rises(8), rtol=0, atol=1e-12)


def test_falling_crossings_are_not_the_rising_ones():
    t, v = trapezoid_clock()
    falls = measure.crossings(t, v, VDD / 2, "fall")

    np.testing.assert_allclose(falls, expected_falls(len(falls)), rtol=0, atol=1e-12)
    assert falls[0] - measure.crossings(t, v, VDD / 2, "rise")[0] == pytest.approx(HIGH, rel=1e-9)


def test_both_edges_merge_in_time_order():
    t, v = trapezoid_clock(periods=3)
    both = measure.crossings(t, v, VDD / 2, "both")

    expected = np.sort(np.concatenate([expected_rises(3), expected_falls(3)]))
    np.testing.assert_allclose(both, expected, rtol=0, atol=1e-12)


def test_swapped_edges_of_inverted_clock():
    t, v = trapezoid_clock()

    np.testing.assert_allclose(measure.crossings(t, VDD - v, VDD / 2, "rise"),
                               measure.crossings(t, v, VDD / 2, "fall"), rtol=0, atol=1e-15)
    assert measure.duty_cycle_pct(t, VDD - v, VDD / 2) == pytest.approx(60.0, abs=1e-6)


def test_periods_of_known_clock():
    t, v = trapezoid_clock()
    periods = measure.periods(t, v, VDD / 2)

    assert len(periods) == 7
    np.testing.assert_allclose(periods, PERIOD, rtol=1e-9)


def test_duty_cycle_of_known_clock():
    t, v = trapezoid_clock()

    assert measure.duty_cycle_pct(t, v, VDD / 2) == pytest.approx(40.0, abs=1e-6)


def test_duty_cycle_needs_two_rising_edges():
    t, v = trapezoid_clock(periods=1)
    with pytest.raises(MeasureError, match="two rising edges"):
        measure.duty_cycle_pct(t, v, VDD / 2)


def test_sample_at_level_counts_as_above():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.9, 0.9, 0.0, 1.8])

    np.testing.assert_allclose(measure.crossings(t, v, 0.9, "rise"), [1.0, 3.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.9, "fall"), [2.0])


@pytest.mark.parametrize("edge", ["rising", "up", ""])
def test_unknown_edge_raises(edge):
    with pytest.raises(MeasureError, match="rise, fall or both"):
        measure.crossings([0, 1], [0, 1], 0.5, edge)


def test_time_that_does_not_increase_raises():
    with pytest.raises(MeasureError, match="does not increase"):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


# half-periods

def test_half_periods_alternate():
    t, v = trapezoid_clock(periods=4)
    intervals = measure.half_periods(t, v, VDD / 2)

    assert [kind for _, _, kind in intervals] == ["high", "low"] * 3 + ["high"]
    for start, end, kind in intervals:
        assert end - start == pytest.approx(HIGH if kind == "high" else PERIOD - HIGH, rel=1e-9)
    assert intervals[0][0] == pytest.approx(expected_rises(1)[0], abs=1e-12)


def test_half_periods_start_low_when_clock_starts_high():
    t, v = trapezoid_clock(periods=3)
    late = t > START + 0.2 * PERIOD
    intervals = measure.half_periods(t[late], v[late], VDD / 2)

    assert intervals[0][2] == "low"
    assert intervals[0][0] == pytest.approx(expected_falls(1)[0], abs=1e-12)


@pytest.mark.parametrize("rises, falls", [
    ([1.0, 2.0], [3.0]),
    ([1.0], [2.0, 2.5]),
    ([1.0, 3.0], [0.5, 0.7, 2.0]),
])
def test_inconsistent_edges_raise(rises, falls):
    with pytest.raises(MeasureError, match="in a row"):
        measure.half_periods_from_edges(rises, falls)


def test_last_interval_runs_to_end_of_record():
    t, v = trapezoid_clock(periods=3)

    assert measure.last_interval(t, v, VDD / 2) == pytest.approx(t[-1] - expected_falls(3)[-1], abs=1e-12)


# average

def test_average_of_load_current_over_whole_periods():
    waves = read_wrdata(CASES / "wrdata_clock.txt", ["v(clk)", "i(vdd)"])
    rises = measure.crossings(waves["time"], waves["v(clk)"], VDD / 2, "rise")

    assert rises == pytest.approx([0.5e-6, 25.5e-6, 50.5e-6], abs=1e-12)
    # full current while clk is low, 15 us of each 25 us counting the ramps as half
    assert measure.average(waves["time"], waves["i(vdd)"], rises[0], rises[-1]) == pytest.approx(
        -1.8e-3 * 15 / 25, rel=1e-9)


def test_average_interpolates_at_the_ends():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, 0.0])

    assert measure.average(t, y, 0.5, 3.0) == pytest.approx((0.5 * 1.5 + 4.0) / 2.5)


@pytest.mark.parametrize("start, end", [(2.0, 1.0), (1.0, 1.0), (-1.0, 2.0), (1.0, 5.0)])
def test_average_outside_record_raises(start, end):
    with pytest.raises(MeasureError):
        measure.average([0.0, 1.0, 4.0], [1.0, 1.0, 1.0], start, end)


# settling and drift

def edges_from(periods, first=10e-6):
    return first + np.concatenate([[0.0], np.cumsum(periods)])


@pytest.mark.parametrize("factors, last_bad", [
    ([1.3, 0.8, 1.05, 1.02, 1.005, 1, 1, 1, 1, 1], 3),
    ([0.7, 0.95, 0.98, 0.995, 1, 1, 1, 1, 1, 1], 2),
    ([1.0, 1.0, 1.0, 1.02, 1.0, 1.0, 1, 1, 1, 1], 3),
    ([1.02, 1.0, 1.0, 1.0, 1.0, 1.0, 1, 1, 1, 1], 0),
])
def test_settle_time_ends_after_last_period_out_of_tolerance(factors, last_bad):
    edges = edges_from(PERIOD * np.array(factors))

    assert measure.settle_time(edges, 0.0) == pytest.approx(edges[last_bad + 1], rel=1e-12)


def test_settle_time_of_clock_settled_from_first_edge():
    edges = edges_from(np.full(10, PERIOD), first=40e-6)

    assert measure.settle_time(edges, 15e-6) == pytest.approx(25e-6, rel=1e-9)


def test_settle_time_ignores_edges_before_start():
    edges = edges_from(PERIOD * np.array([3.0, 1.0, 1, 1, 1, 1, 1, 1]))

    assert measure.settle_time(edges, edges[1]) == pytest.approx(0.0, abs=1e-15)


def test_settle_time_uses_tolerance():
    edges = edges_from(PERIOD * np.array([1.03, 1.015, 1, 1, 1, 1, 1]))

    assert measure.settle_time(edges, 0.0, tolerance=0.02) == pytest.approx(edges[1], rel=1e-12)
    assert measure.settle_time(edges, 0.0, tolerance=0.01) == pytest.approx(edges[2], rel=1e-12)


def test_final_period_is_mean_of_last_five():
    edges = edges_from(PERIOD * np.array([1.05, 1.009, 1, 1, 1.008, 0.992, 1.008, 1.0, 0.992]))

    assert measure.settle_time(edges, 0.0) == pytest.approx(edges[1], rel=1e-12)


def test_unsettled_record_raises():
    edges = edges_from(PERIOD * np.array([1.3, 1, 1, 1, 1, 1, 1.03, 1, 1]))
    with pytest.raises(MeasureError, match="still out of tolerance"):
        measure.settle_time(edges, 0.0)


def test_settle_time_needs_enough_periods():
    with pytest.raises(MeasureError, match="more than 5 periods"):
        measure.settle_time(edges_from(np.full(5, PERIOD)), 0.0)


@pytest.mark.parametrize("values", [[1.01, 0.97, 1.0], [0.97, 1.01, 1.0], [1.0, 1.01, 0.97]])
def test_drift_takes_worst_below(values):
    assert measure.drift_pct(np.array(values) * 32768, 32768) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("values", [[1.025, 0.99], [0.99, 1.025]])
def test_drift_takes_worst_above(values):
    assert measure.drift_pct(values, 1.0) == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("values, reference", [([], 1.0), ([1.0], 0.0)])
def test_drift_without_values_or_reference_raises(values, reference):
    with pytest.raises(MeasureError):
        measure.drift_pct(values, reference)


# glitches

@pytest.mark.parametrize("before, after", [
    ([12.0, 18.0, 12.1, 18.2], [13.0, 19.5]),
    ([13.0, 19.5], [12.0, 18.0, 12.1, 18.2]),
])
def test_steady_bounds_cover_both_modes(before, after):
    assert measure.steady_bounds(before, after) == (12.0, 19.5)


def test_glitches_outside_bounds():
    shortest, longest = 10.0, 20.0
    durations = [10.0, 20.0, 9.1, 21.9, 8.9, 22.1, 0.5, 15.0]

    assert measure.count_glitches(durations, shortest, longest) == 3


def test_glitch_bounds_in_wrong_order_raise():
    with pytest.raises(MeasureError, match="out of order"):
        measure.count_glitches([15.0], 20.0, 10.0)


@pytest.mark.parametrize("unfinished, expected", [(None, 0), (21.9, 0), (22.1, 1)])
def test_unfinished_interval_counts_when_too_long(unfinished, expected):
    assert measure.count_glitches([10.0, 20.0], 10.0, 20.0, unfinished=unfinished) == expected


def test_missed_reference_edges_count():
    phi = [1.0, 2.0, 3.0, 4.0]
    clk = [1.004, 2.02, 2.996, 4.009]

    assert measure.missed_edges(phi, clk, 0.01) == 1
    assert measure.count_glitches([10.0], 10.0, 20.0, reference_edges=phi,
                                  output_edges=clk, tolerance=0.01) == 1
    assert measure.count_glitches([10.0], 10.0, 20.0, reference_edges=phi,
                                  output_edges=clk, tolerance=0.03) == 0


def test_one_output_edge_answers_one_reference_edge():
    assert measure.missed_edges([1.0, 1.002], [1.001], 0.01) == 1
    assert measure.missed_edges([1.0, 1.002], [1.001, 1.003], 0.01) == 0


# test counter frames

def frame_bits(count):
    return [1] + [(count >> bit) & 1 for bit in range(11, -1, -1)]


def sampled(bits, high=VDD):
    times = 0.5e-6 + 1e-6 * np.arange(len(bits))
    return times, high * np.array(bits, dtype=float)


def test_frame_bits_are_msb_first():
    assert frame_bits(488) == [1, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 0]


def test_decodes_known_counts():
    bits = [0] * 5 + frame_bits(488) + [0] * 40 + frame_bits(4095) + [0] * 3 + frame_bits(1) + [0] * 2
    times, values = sampled(bits)

    assert measure.decode_frames(times, values, VDD / 2) == [488, 4095, 1]


def test_decodes_count_with_high_msb():
    bits = [0] + frame_bits(2048) + [0] + frame_bits(0) + [0]
    times, values = sampled(bits)

    assert measure.decode_frames(times, values, VDD / 2) == [2048, 0]


def test_high_at_record_start_is_not_a_start_bit():
    bits = [1, 1, 0] + frame_bits(489) + [0]
    times, values = sampled(bits)

    assert measure.decode_frames(times, values, VDD / 2) == [489]


@pytest.mark.parametrize("kept", [1, 9, 12])
def test_frame_cut_short_raises(kept):
    bits = [0] * 3 + frame_bits(488) + [0] * 2 + frame_bits(488)[:kept]
    times, values = sampled(bits)
    with pytest.raises(MeasureError, match="cut short"):
        measure.decode_frames(times, values, VDD / 2)


def test_frame_ending_on_last_sample_decodes():
    bits = [0] + frame_bits(4095)
    times, values = sampled(bits)

    assert measure.decode_frames(times, values, VDD / 2) == [4095]


def test_decode_needs_one_value_per_sample():
    with pytest.raises(MeasureError, match="sample times"):
        measure.decode_frames([0.5e-6, 1.5e-6], [0.0], VDD / 2)


# trim

@pytest.mark.parametrize("a, b", [((0, 25e-6), (63, 43.5e-6)), ((63, 43.5e-6), (0, 25e-6))])
def test_landing_code_either_order(a, b):
    # 63 * (30.5176 - 25) / 18.5 = 18.79
    assert measure.landing_code(*a, *b, PERIOD) == 19


@pytest.mark.parametrize("target, code", [(21.0, 10), (21.2, 10), (21.25, 11), (21.3, 11)])
def test_landing_code_rounds_half_up(target, code):
    assert measure.landing_code(0, 16.0, 32, 32.0, target) == code


@pytest.mark.parametrize("target, code", [(20e-6, 0), (50e-6, 63)])
def test_landing_code_clips(target, code):
    assert measure.landing_code(0, 25e-6, 63, 43.5e-6, target) == code


def test_landing_code_needs_two_periods():
    with pytest.raises(MeasureError):
        measure.landing_code(10, 30e-6, 10, 31e-6, 30.5e-6)


def test_error_pct_sign():
    assert measure.error_pct(33000.0, 32768.0) == pytest.approx(0.708, abs=1e-3)
    assert measure.error_pct(32500.0, 32768.0) == pytest.approx(-0.818, abs=1e-3)


# solver flips

def phase_record(edges, trip_rises, t_end=100e-6, step=1e-9):
    """phi toggling at edges and trip pulsing 20 ns high from each of trip_rises."""
    t = np.arange(0, t_end, step)
    phi = (np.searchsorted(edges, t, side="right") % 2) * VDD
    trip = np.zeros_like(t)
    for rise in trip_rises:
        trip[(t >= rise) & (t < rise + 20e-9)] = VDD
    return t, phi, trip


def test_every_edge_after_its_own_trip_is_armed():
    edges = np.array([10e-6, 25e-6, 40e-6, 55e-6])
    t, phi, trip = phase_record(edges, edges - 3e-9)

    assert measure.unarmed_edges(t, phi, trip, VDD / 2, 200e-9) == []


def test_edge_without_trip_is_unarmed():
    edges = np.array([10e-6, 25e-6, 40e-6, 55e-6])
    t, phi, trip = phase_record(edges, np.delete(edges, 2) - 3e-9)

    unarmed = measure.unarmed_edges(t, phi, trip, VDD / 2, 200e-9)
    assert unarmed == pytest.approx([40e-6], abs=2e-9)


def test_two_edges_on_one_trip_leave_the_second_unarmed():
    edges = np.array([10e-6, 10.05e-6, 25e-6])
    t, phi, trip = phase_record(edges, np.array([10e-6, 25e-6]) - 3e-9)

    unarmed = measure.unarmed_edges(t, phi, trip, VDD / 2, 200e-9)
    assert unarmed == pytest.approx([10.05e-6], abs=2e-9)


def test_trip_long_before_the_edge_does_not_arm_it():
    edges = np.array([10e-6, 25e-6])
    t, phi, trip = phase_record(edges, np.array([10e-6 - 3e-9, 24e-6]))

    unarmed = measure.unarmed_edges(t, phi, trip, VDD / 2, 200e-9)
    assert unarmed == pytest.approx([25e-6], abs=2e-9)


def code_record(edges, change_at=None, side="a", bit=2):
    t, phi, _ = phase_record(edges, edges)
    codes = {name: [np.zeros_like(t) for _ in range(6)] for name in "ab"}
    if change_at is not None:
        codes[side][bit][t >= change_at] = VDD
    return t, phi, codes["a"], codes["b"]


def test_steady_codes_do_not_change():
    t, phi, codes_a, codes_b = code_record(np.array([10e-6, 25e-6, 40e-6]))

    assert measure.code_changes(t, phi, codes_a, codes_b, VDD / 2, 100e-9) == []


def test_running_ramp_code_change_is_found():
    # ramp A runs while phi is low, from 25 us to 40 us
    t, phi, codes_a, codes_b = code_record(np.array([10e-6, 25e-6, 40e-6]), change_at=30e-6, side="a")

    assert measure.code_changes(t, phi, codes_a, codes_b, VDD / 2, 100e-9) == pytest.approx([25e-6], abs=2e-9)


def test_resetting_ramp_may_load_a_new_code():
    # ramp B is in reset while phi is low, so its code may change then
    t, phi, codes_a, codes_b = code_record(np.array([10e-6, 25e-6, 40e-6]), change_at=30e-6, side="b")

    assert measure.code_changes(t, phi, codes_a, codes_b, VDD / 2, 100e-9) == []


def test_code_change_inside_the_guard_is_allowed():
    t, phi, codes_a, codes_b = code_record(np.array([10e-6, 25e-6, 40e-6]), change_at=25.05e-6, side="a")

    assert measure.code_changes(t, phi, codes_a, codes_b, VDD / 2, 100e-9) == []


def test_code_check_needs_both_ramps():
    t, phi, codes_a, _ = code_record(np.array([10e-6, 25e-6]))

    with pytest.raises(MeasureError):
        measure.code_changes(t, phi, codes_a, [], VDD / 2, 100e-9)
# ramp slope

def test_ramp_slope_of_known_ramp():
    t = np.linspace(0, 20e-6, 401)
    v = np.clip(28e3 * (t - 2e-6), 0, None)
    assert measure.ramp_slope(t, v, 0, 20e-6, 0.3, 0.45) == pytest.approx(28e3, rel=1e-9)


def test_ramp_slope_keeps_to_its_window():
    t = np.linspace(0, 40e-6, 801)
    v = np.where(t < 20e-6, 28e3 * t, 14e3 * (t - 20e-6))
    assert measure.ramp_slope(t, v, 20e-6, 40e-6, 0.1, 0.25) == pytest.approx(14e3, rel=1e-9)
    assert measure.ramp_slope(t, v, 0, 20e-6, 0.1, 0.25) == pytest.approx(28e3, rel=1e-9)


def test_ramp_slope_without_samples_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.ramp_slope(t, 1e3 * t, 0, 10e-6, 0.3, 0.45)


def test_short_phases_finds_a_burst():
    t = np.linspace(0, 40e-6, 40001)
    phi = np.where((t > 10e-6) & (t < 30e-6), VDD, 0.0)
    phi[(t > 30.02e-6) & (t < 30.05e-6)] = VDD
    assert measure.short_phases(t, phi, VDD / 2, 2e-6) == pytest.approx([30e-6, 30.02e-6], abs=2e-9)


def test_short_phases_passes_a_clock():
    t = np.linspace(0, 80e-6, 8001)
    phi = np.where((t % 32e-6) < 16e-6, VDD, 0.0)
    assert measure.short_phases(t, phi, VDD / 2, 2e-6) == []
