# =============================================================================
# test_static_model.py  settled-state solver against hand solutions
# =============================================================================
import math
from pathlib import Path

import pytest

from kamora import railbench
from kamora.spicerun import SpiceError

CASES = Path(__file__).parent / "cases"


def solve(name, tmp_path):
    return railbench.static_model(CASES / name, tmp_path / "state.txt")


def test_regulating_point(tmp_path):
    # 16 uA at 0.4 V falling fourfold by 0.6 V: 8 uA (6 load, 2 control) at 0.5 V
    state = solve("static_regulating.txt", tmp_path)
    assert state["status"] == "regulating"
    assert state["vg_reg_v"] == pytest.approx(0.5, abs=1e-6)
    assert state["rail_v"] == pytest.approx(0.805, abs=1e-6)
    assert state["plant_ua_per_v"] == pytest.approx(-8 * math.log(4) / 0.2, rel=1e-3)
    assert state["nodes"] == pytest.approx([0.25, 0.5], abs=1e-6)


def test_line_order_does_not_matter(tmp_path):
    first = solve("static_regulating.txt", tmp_path)
    second = solve("static_shuffled.txt", tmp_path)
    assert second["vg_reg_v"] == pytest.approx(first["vg_reg_v"], abs=1e-9)


def test_underpowered_rail_falls(tmp_path):
    # shunts off: 40 uA at 0.80 V, 60 uA at 0.70 V; 60 uA load and 1.9 uA control
    state = solve("static_underpowered.txt", tmp_path)
    assert state["status"] == "underpowered"
    assert state["vg_reg_v"] == pytest.approx(0.0)
    # 21.9 uA short at 200 uA/V: 0.1095 V below the 0.80 V grid rail
    assert state["rail_v"] == pytest.approx(0.80 - 21.9 / 200, abs=1e-6)


@pytest.mark.parametrize("name", ["static_no_load.txt", "static_garbled.txt", "static_falling_rails.txt", "absent.txt"])
def test_bad_tables_fail(name, tmp_path):
    with pytest.raises(SpiceError):
        solve(name, tmp_path)
