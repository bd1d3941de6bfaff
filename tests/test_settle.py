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


def test_drift_past_4_mv_is_not_settled():
    # 0.2 uA: 6.4 mV projected over 1.6 us
    figures = railbench.settle_figures(whole(4e3), 50.0, INTEGRATOR)
    assert not figures["settled"]


def test_miller_drift_is_rail_error():
    # the capacitor charging at 250 V/s stands for 5 mV of rail still to remove
    figures = railbench.settle_figures(whole(0.0, miller_slope=250.0), 50.0, INTEGRATOR)
    assert figures["rail_error_mv"] == pytest.approx(-5.0, rel=0.02)
    assert not figures["settled"]
    figures = railbench.settle_figures(whole(0.0, miller_slope=-250.0), 50.0, INTEGRATOR)
    assert figures["rail_error_mv"] == pytest.approx(5.0, rel=0.02)
    figures = railbench.settle_figures(whole(0.0, miller_slope=100.0), 50.0, INTEGRATOR)
    assert figures["settled"]


def test_end_state_holds_every_saved_node():
    figures = railbench.settle_figures(whole(0.0), 50.0, INTEGRATOR)
    assert set(figures["end"]) == {"vg_reg", *railbench.MILLER}


def test_missing_miller_node_fails():
    table = whole(0.0)
    del table[HIGH]
    with pytest.raises(KeyError):
        railbench.settle_figures(table, 50.0, INTEGRATOR)
