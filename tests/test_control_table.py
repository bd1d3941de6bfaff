# =============================================================================
# test_control_table.py  control sweep table of the rail benches
# =============================================================================
import math

import pytest

from kamora import railbench

NODES = ["vg_reg", "xamp.out1"]


def sweep(centre=0.785, gain=400.0, step=0.0025, top_follows=True):
    """A high-gain output that rises through 0.4 V at centre and then rises
    slowly with the rail, as the amplifier does once it saturates. OUT1 falls as VG_REG
    rises, 20 mV per volt of output."""
    rails = [0.60 + step * index for index in range(int(0.40 / step) + 1)]
    outputs = []
    for rail in rails:
        level = 0.4 + 0.35 * math.tanh(gain * (rail - centre) / 0.35)
        outputs.append(level + 0.5 * max(rail - centre, 0.0) if top_follows else level)
    # the sweep runs downward, as the bench writes it
    rails, outputs = rails[::-1], outputs[::-1]
    table = {"v-sweep": rails, "i(vrail)": [-1e-6] * len(rails),
             "v(vg_reg)": outputs, "v(xamp.out1)": [0.3 - 0.02 * value for value in outputs]}
    return railbench.ControlTable(table, NODES)


def test_active_range_brackets_the_rising_edge():
    low, high = sweep().active_range()
    assert low < 0.785 < high
    # a few coarse steps plus the margin, not the whole top of the sweep
    assert high - low < 0.02


def test_active_range_of_a_low_gain_output_is_wider():
    low, high = sweep(gain=10.0).active_range()
    assert high - low > 0.1


def test_active_range_fails_without_swing():
    table = sweep()
    table.vout = [0.4] * len(table.vout)
    with pytest.raises(railbench.MeasureFailure):
        table.active_range()


def test_nodes_for_output_lands_on_the_output():
    table = sweep(gain=40.0, step=0.0001)
    found = table.nodes_for_output(0.50)
    assert found["vg_reg"] == pytest.approx(0.50)
    assert found["xamp.out1"] == pytest.approx(0.3 - 0.02 * 0.50, abs=1e-6)


def test_nodes_for_output_outside_the_sweep_fails():
    with pytest.raises(railbench.MeasureFailure):
        sweep().nodes_for_output(0.95)
