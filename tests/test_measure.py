# =============================================================================
# test_measure.py  known answers for the waveform measurements
# =============================================================================
import cmath
import math

import pytest

from kamora import measure
from kamora.measure import MeasureError


def ramp(slope, offset=0.0, points=101, stop=1e-6):
    times = [stop * index / (points - 1) for index in range(points)]
    return times, [offset + slope * time for time in times]


def sine(amplitude, offset, frequency, cycles, points=40):
    count = cycles * points + 1
    times = [index / (frequency * points) for index in range(count)]
    return times, [offset + amplitude * math.sin(2 * math.pi * frequency * time) for time in times]


# -----------------------------------------------------------------------------
# Averages and slopes
# -----------------------------------------------------------------------------

def test_average_of_ripple_is_its_offset():
    times, values = sine(0.05, 0.8, 915e6, 300)
    stop = times[-1]
    assert measure.average(times, values, stop - 100 / 915e6, stop) == pytest.approx(0.8, abs=1e-6)


def test_average_of_ramp_window():
    times, values = ramp(2e5)
    # mean of 0.2 .. 0.1 V over the window 0.5 .. 1.0 us is 0.15 V
    assert measure.average(times, values, 0.5e-6, 1.0e-6) == pytest.approx(0.15, rel=1e-9)


def test_slope_sign_and_size():
    times, rising = ramp(2e3, 0.8)
    times, falling = ramp(-2e3, 0.8)
    assert measure.slope(times, rising, 0, 1e-6) == pytest.approx(2e3, rel=1e-6)
    assert measure.slope(times, falling, 0, 1e-6) == pytest.approx(-2e3, rel=1e-6)


def test_slope_ignores_ripple():
    times, values = sine(0.01, 0.8, 915e6, 100)
    drift = [value + 1e4 * time for time, value in zip(times, values)]
    assert measure.cycle_slope(times, drift, 0, times[-1], 1 / 915e6) == pytest.approx(1e4, rel=1e-3)
    assert measure.cycle_slope(times, values, 0, times[-1], 1 / 915e6) == pytest.approx(0, abs=1.0)


def test_cycle_slope_needs_whole_cycles():
    times, values = sine(0.01, 0.8, 915e6, 10)
    with pytest.raises(MeasureError):
        measure.cycle_slope(times, values, 0, times[-1] * 0.95, 1 / 915e6)


def test_window_outside_fails():
    times, values = ramp(1.0)
    with pytest.raises(MeasureError):
        measure.average(times, values, 0.5e-6, 2e-6)


# -----------------------------------------------------------------------------
# Crossings and settling
# -----------------------------------------------------------------------------

def test_crossing_edges():
    xs = [0.0, 1.0, 2.0, 3.0, 4.0]
    ys = [0.0, 1.0, 2.0, 1.0, 0.0]
    assert measure.crossing(xs, ys, 1.5, rising=True) == pytest.approx(1.5)
    assert measure.crossing(xs, ys, 1.5, rising=False) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.crossing(xs, ys, 3.0)


def test_settle_time_of_exponential():
    times = [index * 1e-8 for index in range(1001)]
    values = [0.8 * (1 - math.exp(-time / 1e-6)) for time in times]
    # within 5% of 0.8 V after 3 time constants
    assert measure.settle_time(times, values, 0.8, 0.04) == pytest.approx(3e-6, rel=0.01)


def test_settle_time_counts_the_last_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 1.0, 2.0, 1.0, 1.0]
    assert measure.settle_time(times, values, 1.0, 0.1) == pytest.approx(3.9)


def test_settle_time_ending_outside_fails():
    with pytest.raises(MeasureError):
        measure.settle_time([0.0, 1.0], [0.0, 0.5], 1.0, 0.1)


def test_ripple_is_peak_to_peak_per_cycle():
    times, values = sine(0.01, 0.4, 915e6, 30)
    stop = times[-1]
    assert measure.ripple(times, values, stop - 10 / 915e6, stop, 1 / 915e6) == pytest.approx(0.02, rel=0.01)


def test_ripple_ignores_a_slow_ramp_across_cycles():
    # 2 mV a cycle of drift, no ripple: each cycle swings only its own 2 mV
    times, values = ramp(0.002 * 915e6, stop=10 / 915e6, points=401)
    assert measure.ripple(times, values, 0.0, times[-1], 1 / 915e6) == pytest.approx(0.002, rel=0.01)


def test_ripple_needs_whole_cycles():
    times, values = sine(0.01, 0.4, 915e6, 30)
    with pytest.raises(MeasureError):
        measure.ripple(times, values, 0.0, 2.5 / 915e6, 1 / 915e6)


def test_peak():
    times, values = sine(0.1, 1.2, 1e6, 2)
    assert measure.peak(times, values) == pytest.approx(1.3, abs=1e-3)


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert measure.worst([0.79, 0.77], low=0.76, high=0.84) == pytest.approx((0.77, 0.01))
    assert measure.worst([0.77, 0.79], low=0.76, high=0.84) == pytest.approx((0.77, 0.01))
    assert measure.worst([0.80, 0.835], low=0.76, high=0.84)[0] == pytest.approx(0.835)
    assert measure.worst([0.835, 0.80], low=0.76, high=0.84)[0] == pytest.approx(0.835)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
    ([1.0, 0.0], [0.0, 1.0]),
    ([0.0, 1.0], ["0.5", 1.0]),
])
def test_garbled_series_fails(times, values):
    with pytest.raises(MeasureError):
        measure.average(times, values, 0.0, 1.0)


# -----------------------------------------------------------------------------
# Cycle means, ring extremes and the second-order margin
# -----------------------------------------------------------------------------

CARRIER = 1 / 915e6


def test_cycle_means_drop_the_ripple_and_keep_a_ramp():
    times = [index * CARRIER / 8 for index in range(8 * 200 + 1)]
    values = [0.8 + 1e5 * time + 0.02 * math.sin(4 * math.pi * time / CARRIER) for time in times]
    centres, means = measure.cycle_means(times, values, CARRIER, 10 * CARRIER)
    assert len(centres) == 190
    for centre, mean in zip(centres, means):
        assert mean == pytest.approx(0.8 + 1e5 * centre, abs=1e-9)


def test_cycle_means_start_between_points():
    # 0 V, then 1 V from 1.5 cycles on: the second cycle from 0.5 is half on
    times = [index * CARRIER / 8 for index in range(8 * 10 + 1)]
    values = [1.0 if time >= 1.5 * CARRIER else 0.0 for time in times]
    _, means = measure.cycle_means(times, values, CARRIER, 0.5 * CARRIER, 3.5 * CARRIER)
    assert means == pytest.approx([1 / 16, 1.0, 1.0], abs=1e-9)


def test_cycle_means_garbled_fail():
    times = [index * CARRIER / 8 for index in range(81)]
    with pytest.raises(MeasureError):
        measure.cycle_means(times, [0.8] * 80, CARRIER, 0.0)
    with pytest.raises(MeasureError):
        measure.cycle_means(times, [0.8] * 80 + [math.nan], CARRIER, 0.0)
    with pytest.raises(MeasureError):
        measure.cycle_means(times, [0.8] * 81, CARRIER, 9.5 * CARRIER)
    with pytest.raises(MeasureError):
        measure.cycle_means(times, [0.8] * 81, CARRIER, -CARRIER)


def test_ring_extremes_leave_out_the_approach():
    series = [-1.0, -0.5, 0.3, 0.5, 0.2, -0.2, -0.1, 0.0]
    assert measure.ring_extremes(series, 0.0, 0.05) == pytest.approx([0.5, -0.2])
    assert measure.ring_extremes([-value for value in series], 0.0, 0.05) == pytest.approx([-0.5, 0.2])


def test_ring_extremes_from_rest_count_the_first_swing():
    series = [0.8, 0.5, 0.7, 1.0, 0.9]
    assert measure.ring_extremes(series, 0.8, 0.05) == pytest.approx([-0.3, 0.2])


def test_ring_extremes_leave_out_a_swing_still_rising():
    assert measure.ring_extremes([0.0, -0.3, 0.0, 0.1, 0.2], 0.0, 0.05) == pytest.approx([-0.3])


def test_ring_extremes_ignore_swings_below_the_floor():
    series = [-1.0, -0.2, 0.04, -0.03, 0.04, 0.0]
    assert measure.ring_extremes(series, 0.0, 0.05) == []


def test_ring_extremes_garbled_fail():
    with pytest.raises(MeasureError):
        measure.ring_extremes([0.0, math.nan, 1.0], 0.0, 0.05)
    with pytest.raises(MeasureError):
        measure.ring_extremes([], 0.0, 0.05)
    with pytest.raises(MeasureError):
        measure.ring_extremes([0.0, 1.0], 0.0, 0.0)


def loop_margin(damping):
    """Phase margin of T(s) = wn^2 / (s (s + 2 zeta wn)), from its crossover."""
    low, high = 1e-6, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(1 / (1j * middle * (1j * middle + 2 * damping))) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(1 / (1j * low * (1j * low + 2 * damping))))


@pytest.mark.parametrize("damping", [0.2, 0.5, 0.7])
def test_second_order_margin(damping):
    ratio = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert measure.second_order_margin(ratio) == pytest.approx(loop_margin(damping), abs=0.05)


def test_second_order_margin_known_value():
    # zeta 0.5 rings with 16.3% between successive extremes, 51.8 degrees
    assert measure.second_order_margin(0.16303) == pytest.approx(51.83, abs=0.02)


@pytest.mark.parametrize("ratio", [0.0, 1.0, 1.3, -0.2])
def test_second_order_margin_needs_a_decaying_ring(ratio):
    with pytest.raises(MeasureError):
        measure.second_order_margin(ratio)
