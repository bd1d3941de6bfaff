# =============================================================================
# test_transient.py  clamp events and settling in start-up runs
# =============================================================================
import math

import pytest

from kamora import transient
from kamora.measure import MeasureError


def rising_rail(stop=2e-6, points=2001, slope=0.5e6):
    times = [stop * index / (points - 1) for index in range(points)]
    return times, [min(slope * time, 0.8) for time in times]


def gate_on_between(times, rail, start, stop):
    return [value if start <= time < stop else 0.0 for time, value in zip(times, rail)]


# -----------------------------------------------------------------------------
# Early trip
# -----------------------------------------------------------------------------

def test_early_trip_reports_the_rail():
    # rail at 0.5 V/us, gate on from 1.2 us: 0.60 V, below a 0.95 V trip
    times, rail = rising_rail()
    gate = gate_on_between(times, rail, 1.2e-6, 2e-6)
    assert transient.early_trip(times, rail, gate, 0.95) == pytest.approx(0.60, abs=1e-3)


def test_trip_after_the_level_is_not_early():
    times = [index * 1e-9 for index in range(2001)]
    rail = [min(1e6 * time, 1.1) for time in times]
    gate = gate_on_between(times, rail, 1.0e-6, 2e-6)
    assert transient.early_trip(times, rail, gate, 0.95) is None


def test_gate_half_rail_threshold():
    # a gate at 0.4 of the rail is off, at 0.6 of it on
    times, rail = rising_rail()
    assert transient.early_trip(times, rail, [0.4 * value for value in rail], 0.95) is None
    assert transient.early_trip(times, rail, [0.6 * value for value in rail], 0.95) is not None


def test_gate_near_zero_on_an_empty_rail_is_off():
    times = [index * 1e-9 for index in range(11)]
    rail = [-1e-6] * 11
    assert transient.early_trip(times, rail, [-1e-7] * 11, 0.95) is None
    assert transient.early_trip(times, [0.05] * 11, [0.09] * 11, 0.95) is None


# -----------------------------------------------------------------------------
# Hang below the release level
# -----------------------------------------------------------------------------

def test_longest_hang_below_release():
    # rail falls 1.0 to 0.8 V in 2 us; release at 0.9 V is passed at 1 us
    times = [index * 1e-9 for index in range(2001)]
    rail = [1.0 - 1e5 * time for time in times]
    gate = gate_on_between(times, rail, 0.0, 1.3e-6)
    assert transient.longest_on_below(times, rail, gate, 0.9) == pytest.approx(300e-9, abs=2e-9)


def test_hang_picks_the_longest_of_two():
    times = [index * 1e-9 for index in range(2001)]
    rail = [0.7] * len(times)
    first = gate_on_between(times, rail, 0.1e-6, 0.2e-6)
    second = gate_on_between(times, rail, 0.5e-6, 0.8e-6)
    both = [max(a, b) for a, b in zip(first, second)]
    reverse = [max(a, b) for a, b in zip(gate_on_between(times, rail, 0.1e-6, 0.4e-6),
                                           gate_on_between(times, rail, 0.5e-6, 0.6e-6))]
    assert transient.longest_on_below(times, rail, both, 0.9) == pytest.approx(300e-9, abs=2e-9)
    assert transient.longest_on_below(times, rail, reverse, 0.9) == pytest.approx(300e-9, abs=2e-9)


def test_gate_on_above_release_is_no_hang():
    times = [index * 1e-9 for index in range(101)]
    rail = [1.0] * len(times)
    assert transient.longest_on_below(times, rail, rail, 0.9) == 0.0


# -----------------------------------------------------------------------------
# Re-arm and settling
# -----------------------------------------------------------------------------

def test_rearm_only_after_the_start():
    times = [index * 1e-9 for index in range(1001)]
    rail = [0.8] * len(times)
    hold = gate_on_between(times, rail, 0.0, 0.2e-6)
    assert transient.rearmed_after(times, rail, hold, 0.5e-6) == 0
    assert transient.rearmed_after(times, rail, hold, 0.1e-6) == 1


def test_settle_after_a_step():
    # 0.80 V stepping to a 0.70 V dip at 1 us that decays with 0.5 us
    times = [index * 2e-9 for index in range(3001)]
    rail = [0.8 - (0.1 * math.exp(-(time - 1e-6) / 0.5e-6) if time >= 1e-6 else 0.0) for time in times]
    final, settle = transient.settle_after(times, rail, 1e-6)
    assert final == pytest.approx(0.8, abs=1e-4)
    # 0.1 exp(-t/0.5us) = 0.04 at t = 0.5 us ln 2.5
    assert settle == pytest.approx(0.5e-6 * math.log(2.5), rel=0.01)


@pytest.mark.parametrize("function", [transient.early_trip, transient.longest_on_below])
def test_garbled_inputs_fail(function):
    times, rail = rising_rail(points=11)
    with pytest.raises(MeasureError):
        function(times, rail, rail[:-1], 0.9)
    with pytest.raises(MeasureError):
        function(times, rail[:5] + [math.nan] + rail[6:], rail, 0.9)


def test_no_settle_time_for_a_swinging_rail():
    # 0.90 V +- 0.08 V at 0.7 MHz never stays within 5% of its mean
    times = [index * 2e-9 for index in range(3001)]
    rail = [0.9 + 0.08 * math.sin(2 * math.pi * 0.7e6 * time) for time in times]
    final, settle = transient.settle_after(times, rail, 0.0)
    assert settle is None
    assert final == pytest.approx(0.9, abs=0.03)


# -----------------------------------------------------------------------------
# Final window
# -----------------------------------------------------------------------------

def carrier_rail(mean, swing, swing_hz, ripple=0.01, stop=3e-6):
    period = transient.PERIOD
    times = [index * period / 8 for index in range(int(stop / period * 8) + 1)]
    return times, [mean + swing * math.sin(2 * math.pi * swing_hz * time)
                   + ripple * math.sin(2 * math.pi * 2 * time / period) for time in times]


def test_final_extremes_drop_the_carrier_ripple():
    # 10 mV of ripple at twice the carrier, nothing slower
    times, rail = carrier_rail(0.78, 0.0, 1.0)
    low, high = transient.final_extremes(times, rail)
    assert low == pytest.approx(0.78, abs=1e-3)
    assert high == pytest.approx(0.78, abs=1e-3)


def test_final_extremes_keep_a_slow_swing():
    # 0.90 V +- 0.10 V at 2 MHz: one whole swing inside the 0.5 us window
    times, rail = carrier_rail(0.90, 0.10, 2e6)
    low, high = transient.final_extremes(times, rail)
    assert low == pytest.approx(0.80, abs=0.01)
    assert high == pytest.approx(1.00, abs=0.01)
    assert low < 0.85 < 0.95 < high


def test_final_extremes_need_a_window():
    times = [index * 1e-9 for index in range(11)]
    with pytest.raises(MeasureError):
        transient.final_extremes(times, [0.8] * 11, window=10e-9)
