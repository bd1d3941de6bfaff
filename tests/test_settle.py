# =============================================================================
# test_settle.py  settle conditions of the rail benches
# =============================================================================
import math

import pytest

from kamora import railbench

PERIOD = railbench.PERIOD
HIGH, LOW = (f"v(xdut.{node})" for node in railbench.MILLER)
# 1 mV of rail error moves VG_REG at 50 V/s through the integral path
INTEGRATOR = 5e4


def whole(rail_slope, miller_slope=0.0, rail=0.80, cycles=300):
    times = [index * PERIOD / 40 for index in range(cycles * 40 + 1)]
    ripple = [0.002 * math.sin(2 * math.pi * time / PERIOD) for time in times]
    return {"time": times,
            "v(vrail)": [rail + rail_slope * time + wave for time, wave in zip(times, ripple)],
            "v(xdut.vg_reg)": [0.4] * len(times),
            HIGH: [0.5 + miller_slope * time + wave for time, wave in zip(times, ripple)],
            LOW: [0.4] * len(times)}


def test_net_current_from_slope():
    # 50 pF rising at 2 kV/s takes 0.1 uA
    figures = railbench.settle_figures(whole(2e3), 50.0, INTEGRATOR)
    assert figures["net_ua"] == pytest.approx(0.1, rel=0.02)
    assert figures["drift_mv"] == pytest.approx(3.2, rel=0.02)
    assert figures["settled"]


def test_falling_rail_gives_negative_current():
    figures = railbench.settle_figures(whole(-2e3), 50.0, INTEGRATOR)
    assert figures["net_ua"] == pytest.approx(-0.1, rel=0.02)


def test_drift_is_printed_but_does_not_gate():
    # 0.2 uA: 6.4 mV projected over 1.6 us, well inside the 1 uA limit
    figures = railbench.settle_figures(whole(4e3), 50.0, INTEGRATOR)
    assert figures["drift_mv"] == pytest.approx(6.4, rel=0.02)
    assert figures["settled"]


def test_net_current_limit_is_1_ua():
    # 50 pF at 18 kV/s is 0.9 uA, at 22 kV/s 1.1 uA, either sign
    assert railbench.settle_figures(whole(18e3), 50.0, INTEGRATOR)["settled"]
    assert railbench.settle_figures(whole(-18e3), 50.0, INTEGRATOR)["settled"]
    assert not railbench.settle_figures(whole(22e3), 50.0, INTEGRATOR)["settled"]
    assert not railbench.settle_figures(whole(-22e3), 50.0, INTEGRATOR)["settled"]


def test_miller_drift_is_rail_error():
    # the capacitor charging at 250 V/s stands for 5 mV of rail still to remove
    figures = railbench.settle_figures(whole(0.0, miller_slope=250.0), 50.0, INTEGRATOR)
    assert figures["rail_error_mv"] == pytest.approx(-5.0, rel=0.02)
    assert not figures["settled"]
    figures = railbench.settle_figures(whole(0.0, miller_slope=-250.0), 50.0, INTEGRATOR)
    assert figures["rail_error_mv"] == pytest.approx(5.0, rel=0.02)
    figures = railbench.settle_figures(whole(0.0, miller_slope=100.0), 50.0, INTEGRATOR)
    assert figures["settled"]


def test_ripple_on_the_gate():
    # 2 mV of carrier on VG_REG is 4 mV peak to peak
    table = whole(0.0)
    table["v(xdut.vg_reg)"] = [0.4 + wave - 0.8 for wave in table["v(vrail)"]]
    figures = railbench.settle_figures(table, 50.0, INTEGRATOR)
    assert figures["ripple_mv"] == pytest.approx(4.0, rel=0.02)


def test_missing_miller_node_fails():
    table = whole(0.0)
    del table[HIGH]
    with pytest.raises(KeyError):
        railbench.settle_figures(table, 50.0, INTEGRATOR)


# -----------------------------------------------------------------------------
# Restart corrections
# -----------------------------------------------------------------------------

def plant_net(correction, true_correction=-2.0, gain=0.5):
    # net surplus of a run whose model load is off by true_correction
    return gain * (correction - true_correction)


def test_surplus_asks_for_less_model_load():
    # a surplus must lower the model load, a deficit raise it
    assert railbench.next_correction([(0.0, 1.0)], 10) < 0
    assert railbench.next_correction([(0.0, -1.0)], 10) > 0


def test_first_step_is_scaled_by_the_loop_takeback():
    assert railbench.next_correction([(0.0, 1.0)], 10) == pytest.approx(-1.0 / railbench.LOOP_TAKEBACK)


def test_restarts_converge_on_a_linear_plant():
    tried = [(0.0, plant_net(0.0))]
    for _ in range(3):
        correction = railbench.next_correction(tried, 10)
        tried.append((correction, plant_net(correction)))
    assert abs(tried[-1][1]) < 1e-6
    assert tried[-1][0] == pytest.approx(-2.0, abs=1e-6)


def test_secant_of_the_wrong_sign_is_not_followed():
    # the net moved against the correction, so the plain step is taken
    tried = [(0.0, 1.0), (-2.0, 1.5)]
    assert railbench.next_correction(tried, 10) == pytest.approx(-2.0 - 1.5 / railbench.LOOP_TAKEBACK)


def test_model_load_never_below_zero():
    assert railbench.next_correction([(0.0, 20.0)], 1) == pytest.approx(-1.0)


# -----------------------------------------------------------------------------
# Shunt gate preset from a block run
# -----------------------------------------------------------------------------

def gate_trace(step, settled=0.49, start=0.51, cycles=150):
    """Gate preset at start, stepping by step in its first cycle, then
    relaxing to settled with the carrier's ripple on top."""
    times = [index * PERIOD / 40 for index in range(cycles * 40 + 1)]
    trace = []
    for time in times:
        relax = math.exp(-time / (20 * PERIOD))
        level = settled + (start + step - settled) * relax if time > 0 else start
        trace.append(level + 0.003 * math.sin(2 * math.pi * time / PERIOD))
    return times, trace


def read_window(times):
    return times[-1] - railbench.BLOCK_READ * PERIOD, times[-1]


def test_gate_preset_adds_back_the_turn_on_step():
    times, trace = gate_trace(-0.016)
    preset = railbench.gate_preset(times, trace, *read_window(times))
    first = railbench.measure.average(times, trace, 0, railbench.TURN_ON_CYCLES * PERIOD)
    # settled level plus the drop seen over the turn-on window
    assert preset == pytest.approx(0.49 + (0.51 - first), abs=2e-4)
    assert preset > 0.49 + 0.008


def test_gate_preset_follows_the_step_sign():
    times, down = gate_trace(-0.016)
    _, up = gate_trace(+0.016, start=0.47)
    assert railbench.gate_preset(times, down, *read_window(times)) > 0.49
    assert railbench.gate_preset(times, up, *read_window(times)) < 0.49


def test_gate_preset_refuses_a_short_trace():
    times, trace = gate_trace(-0.016, cycles=4)
    with pytest.raises(railbench.MeasureFailure):
        railbench.gate_preset(times, trace, times[0], times[-1])
