# =============================================================================
# test_spicerun.py  log, table and netlist reading
# =============================================================================
from pathlib import Path

import pytest

from kamora import spicerun
from kamora.spicerun import SpiceError

CASES = Path(__file__).parent / "cases"


def test_values_take_the_last_print():
    log = "rail_v = 7.9e-01\nnoise\nrail_v = 8.1e-01\nload_ua = -1.5e+01\n"
    assert spicerun.values(log) == {"rail_v": 0.81, "load_ua": -15.0}


def test_table_columns():
    table = spicerun.read_table(CASES / "table_ok.txt")
    assert table["v(vrail)"] == [0.8, 0.801]
    assert table["i(vhold)"] == [-1e-5, -2e-5]


def test_short_row_fails():
    with pytest.raises(SpiceError):
        spicerun.read_table(CASES / "table_short_row.txt")


def test_internal_nodes():
    circuits = spicerun.subcircuits((CASES / "cells.spice").read_text())
    assert spicerun.internal_nodes(circuits, "rectifier") == ["s1", "p1", "n1"]
    assert spicerun.internal_nodes(circuits, "trim_divider") == ["tap1"]
    with pytest.raises(SpiceError):
        spicerun.internal_nodes(circuits, "error_amp")


def test_failed_run_raises(tmp_path):
    with pytest.raises(SpiceError):
        spicerun.run("* broken\nr1 a 0\n.control\nop\n.endc\n.end\n", tmp_path, "broken")
