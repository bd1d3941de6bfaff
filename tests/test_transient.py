# =============================================================================
# test_transient.py  clamp events and settling in start-up runs
# =============================================================================
import math
import random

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


# -----------------------------------------------------------------------------
# Recovery against the set point
# -----------------------------------------------------------------------------

STEP = round(1e-6 / transient.PERIOD * 4) * transient.PERIOD / 4


def stepped(deviation, before=0.8, after=7.2e-6, ripple=0.01, step=STEP):
    """before until step, then before plus deviation(time after step), with
    ripple at twice the carrier."""
    period = transient.PERIOD
    count = int((step + after) / period * 4)
    times = [index * period / 4 for index in range(count + 1)]
    values = [before + (deviation(time - step) if time > step else 0.0)
              + ripple * math.sin(4 * math.pi * time / period) for time in times]
    return times, values


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_of_a_ring(sign):
    # 0.1 V e^-t cos(2 pi t), t in us: |dev| last falls through the 0.04 V band at 0.6171 us
    times, rail = stepped(lambda t: sign * 0.1 * math.exp(-t / 1e-6) * math.cos(2 * math.pi * 1e6 * t))
    set_point, settle = transient.recovery(times, rail, STEP)
    assert set_point == pytest.approx(0.8, abs=1e-5)
    assert settle == pytest.approx(0.6171e-6, abs=3e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_of_a_creep(sign):
    # 0.1 V e^(-t/3us) enters the 0.04 V band at 3 us ln 2.5
    times, rail = stepped(lambda t: sign * 0.1 * math.exp(-t / 3e-6))
    _, settle = transient.recovery(times, rail, STEP)
    assert settle == pytest.approx(3e-6 * math.log(2.5), abs=3e-9)


def test_recovery_is_against_the_rail_before_the_step():
    # the rail settles 60 mV low: inside 5% of its own end, outside 5% of its set point
    times, rail = stepped(lambda t: -0.06 * (1 - math.exp(-t / 0.2e-6)))
    set_point, settle = transient.recovery(times, rail, STEP)
    assert set_point == pytest.approx(0.8, abs=1e-5)
    assert settle is None


@pytest.mark.parametrize("deviation", [
    lambda t: 0.06 * math.sin(2 * math.pi * 6.25 / 7.2e-6 * t),
    lambda t: -0.1 * math.exp(-t / 10e-6),
])
def test_no_recovery_for_a_rail_outside_at_the_end(deviation):
    # the ring ends on its crest, the creep 49 mV low
    times, rail = stepped(deviation)
    assert transient.recovery(times, rail, STEP)[1] is None


def test_ring_inside_at_the_end_reads_its_last_entry():
    # 60 mV at 0.868 MHz, ending 0.1 us after a zero crossing
    frequency = 6.0 / 7.1e-6
    times, rail = stepped(lambda t: 0.06 * math.sin(2 * math.pi * frequency * t))
    entry = (6.0 - math.asin(2 / 3) / (2 * math.pi)) / frequency
    assert transient.recovery(times, rail, STEP)[1] == pytest.approx(entry, abs=3e-9)


def test_recovery_inside_the_band_throughout():
    times, rail = stepped(lambda t: 0.02 * math.sin(2 * math.pi * 1e6 * t))
    assert transient.recovery(times, rail, STEP)[1] == pytest.approx(0.0, abs=1e-9)


def test_slowest_recovery():
    assert transient.slowest([1.2, 3.4]) == 3.4
    assert transient.slowest([3.4, 1.2]) == 3.4
    assert transient.slowest([1.2, None]) is None
    assert transient.slowest([None, 1.2]) is None
    with pytest.raises(MeasureError):
        transient.slowest([])


def test_recovery_garbled_fails():
    times, rail = stepped(lambda t: 0.0, after=1e-6)
    with pytest.raises(MeasureError):
        transient.recovery(times, rail[:-1], STEP)
    with pytest.raises(MeasureError):
        transient.recovery(times, rail[:10] + [math.nan] + rail[11:], STEP)
    with pytest.raises(MeasureError):
        transient.recovery(times, rail, times[-1])


# -----------------------------------------------------------------------------
# VG_REG overshoot and ring
# -----------------------------------------------------------------------------

def second_order(move, damping, natural_hz=2e6):
    """Step response of a second-order loop, move in V."""
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)

    def deviation(time):
        decay = math.exp(-damping * omega * time)
        return move * (1 - decay * (math.cos(damped * time) + damping * omega / damped * math.sin(damped * time)))
    return deviation


@pytest.mark.parametrize("move", [0.05, -0.05])
def test_overshoot_of_a_second_order_step(move):
    # zeta 0.3 overshoots by e^(-pi 0.3 / sqrt(0.91)) = 37.2% of the move
    times, vg = stepped(second_order(move, 0.3), before=0.4, after=3e-6)
    before, final, beyond = transient.overshoot(times, vg, STEP)
    assert before == pytest.approx(0.4, abs=1e-5)
    assert final == pytest.approx(0.4 + move, abs=1e-5)
    assert beyond == pytest.approx(0.3723 * 0.05, abs=0.2e-3)


def test_no_overshoot_for_a_monotonic_step_or_a_kick_back():
    times, vg = stepped(lambda t: 0.05 * (1 - math.exp(-t / 0.3e-6)), before=0.4, after=3e-6)
    assert transient.overshoot(times, vg, STEP)[2] == pytest.approx(0.0, abs=1e-5)
    # a 20 mV dip against the move before the rise is no overshoot
    times, vg = stepped(lambda t: 0.05 * (1 - math.exp(-t / 0.3e-6)) - 0.07 * math.exp(-t / 0.1e-6),
                        before=0.4, after=3e-6)
    assert transient.overshoot(times, vg, STEP)[2] == pytest.approx(0.0, abs=1e-5)


def test_overshoot_needs_a_move():
    times, vg = stepped(lambda t: 0.05e-3, before=0.4, after=3e-6)
    with pytest.raises(MeasureError):
        transient.overshoot(times, vg, STEP)


@pytest.mark.parametrize("move", [0.05, -0.05])
def test_ring_ratio_of_a_second_order_step(move):
    times, vg = stepped(second_order(move, 0.3), before=0.4, after=3e-6)
    _, final, _ = transient.overshoot(times, vg, STEP)
    assert transient.ring_ratio(times, vg, STEP, final) == pytest.approx(0.3723, abs=0.005)


def test_ring_ratio_of_a_rail_disturbance():
    # a dip of e^(-t/0.4us) sin(2 pi 1MHz t): successive extremes e^-1.25 apart
    times, rail = stepped(lambda t: -0.03 * math.exp(-t / 0.4e-6) * math.sin(2 * math.pi * 1e6 * t), after=3e-6)
    assert transient.ring_ratio(times, rail, STEP, 0.8) == pytest.approx(math.exp(-1.25), abs=0.005)


def test_no_ring_in_a_monotonic_step_with_noise():
    # 0.05 mV of slow noise on an exponential approach is no ring
    noise = random.Random(7)
    times, vg = stepped(lambda t: 0.05 * (1 - math.exp(-t / 0.3e-6)), before=0.4, after=3e-6)
    levels = [0.05e-3 * (2 * noise.random() - 1) for _ in range(int(len(times) / 40) + 1)]
    vg = [value + levels[index // 40] for index, value in enumerate(vg)]
    assert transient.ring_ratio(times, vg, STEP, 0.45) is None


# -----------------------------------------------------------------------------
# Fall of VG_REG after the hold's release
# -----------------------------------------------------------------------------

def start_up(vg_shape, releases=((3e-6, None),), stop=8e-6):
    """Rail ramping to 0.8 V in 2 us, HOLD at the rail except from each
    release to its re-arm, VG_REG from vg_shape, carrier ripple on both."""
    period = transient.PERIOD
    times = [index * period / 4 for index in range(int(stop / period * 4) + 1)]
    rail = [min(0.4e6 * time, 0.8) for time in times]

    def held(time):
        return all(not (release <= time and (rearm is None or time < rearm)) for release, rearm in releases)
    hold = [value if held(time) else 0.0 for time, value in zip(times, rail)]
    vg = [vg_shape(time) + 0.01 * math.sin(4 * math.pi * time / period) for time in times]
    return times, rail, hold, vg


def piecewise(points):
    def shape(time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1] if time > points[-1][0] else points[0][1]
    return shape


def test_release_fall_reads_the_dip():
    # 0.30 V at 3.5 us, 25 mV down by 3.7 us, then on to 0.40 V; 90% is 0.36 V
    shape = piecewise([(0, 0), (3e-6, 0), (3.5e-6, 0.3), (3.7e-6, 0.275), (4.5e-6, 0.4), (8e-6, 0.4)])
    assert transient.release_fall(*start_up(shape)) == pytest.approx(0.025, abs=0.5e-3)


def test_release_fall_reads_to_the_end():
    # the 40 mV dip at 5 us comes after VG_REG has passed 0.36 V
    shape = piecewise([(0, 0), (3e-6, 0), (4e-6, 0.4), (5e-6, 0.4), (5.1e-6, 0.36), (5.3e-6, 0.4), (8e-6, 0.4)])
    assert transient.release_fall(*start_up(shape)) == pytest.approx(0.040, abs=0.5e-3)


def test_release_fall_reads_a_jump_past_the_final_value():
    # VG_REG jumps to 0.70 V at the release and settles at 0.50 V
    shape = piecewise([(0, 0), (3e-6, 0), (3.05e-6, 0.7), (4e-6, 0.5), (8e-6, 0.5)])
    assert transient.release_fall(*start_up(shape)) == pytest.approx(0.200, abs=1e-3)


def test_release_fall_monotonic_rise_reads_zero():
    shape = piecewise([(0, 0), (3e-6, 0), (4e-6, 0.4), (8e-6, 0.4)])
    assert transient.release_fall(*start_up(shape)) == pytest.approx(0.0, abs=0.2e-3)


@pytest.mark.parametrize("first, second", [(0.015, 0.025), (0.025, 0.015)])
def test_release_fall_picks_the_larger_dip(first, second):
    shape = piecewise([(0, 0), (3e-6, 0), (3.4e-6, 0.2), (3.5e-6, 0.2 - first), (3.8e-6, 0.3),
                       (3.9e-6, 0.3 - second), (4.5e-6, 0.4), (8e-6, 0.4)])
    assert transient.release_fall(*start_up(shape)) == pytest.approx(0.025, abs=0.5e-3)


def test_release_fall_from_the_last_release():
    # a 50 mV dip while the hold is released for the first time, 10 mV after the second release
    shape = piecewise([(0, 0), (2.5e-6, 0), (2.7e-6, 0.2), (2.8e-6, 0.15), (3e-6, 0), (3.5e-6, 0), (3.8e-6, 0.3),
                       (3.9e-6, 0.29), (4.5e-6, 0.4), (8e-6, 0.4)])
    run = start_up(shape, releases=((2.5e-6, 3e-6), (3.5e-6, None)))
    assert transient.release_fall(*run) == pytest.approx(0.010, abs=0.5e-3)


@pytest.mark.parametrize("releases", [(), ((3e-6, 7e-6),)])
def test_no_release_fall_without_a_release(releases):
    shape = piecewise([(0, 0), (3e-6, 0), (4e-6, 0.4), (8e-6, 0.4)])
    with pytest.raises(transient.NoEvent):
        transient.release_fall(*start_up(shape, releases=releases))


def test_no_release_fall_when_vg_reg_never_rises():
    # released at 7.9 us with VG_REG falling from 0.4 V to 0.1 V
    shape = piecewise([(0, 0.4), (7.8e-6, 0.4), (8e-6, 0.1)])
    with pytest.raises(transient.NoEvent):
        transient.release_fall(*start_up(shape, releases=((7.9e-6, None),)))


def test_release_fall_garbled_fails():
    times, rail, hold, vg = start_up(piecewise([(0, 0), (3e-6, 0), (4e-6, 0.4), (8e-6, 0.4)]))
    for broken in ((times, rail, hold[:-1], vg), (times, rail, hold, vg[:5] + [math.nan] + vg[6:])):
        with pytest.raises(MeasureError) as raised:
            transient.release_fall(*broken)
        assert not isinstance(raised.value, transient.NoEvent)
