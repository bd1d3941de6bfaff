# =============================================================================
# test_loop.py  crossover and phase margin of known loops
# =============================================================================
import math

import pytest

from kamora import loopbench
from kamora.measure import MeasureError


def frequencies():
    return [10 ** (2 + index / 40) for index in range(241)]


def one_pole(gain, pole):
    return [gain / (1 + 1j * f / pole) for f in frequencies()]


def test_single_pole_loop():
    # 60 dB and a 1 kHz pole cross at 1 MHz with 90 degrees
    crossover, margin = loopbench.margins(frequencies(), one_pole(1000, 1e3))
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_second_pole_at_crossover_leaves_45_degrees():
    loop = [value / (1 + 1j * f / 1e6) for f, value in zip(frequencies(), one_pole(1000 * math.sqrt(2), 1e3))]
    crossover, margin = loopbench.margins(frequencies(), loop)
    assert crossover == pytest.approx(1e6, rel=0.02)
    assert margin == pytest.approx(45.0, abs=1.0)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError):
        loopbench.margins(frequencies(), [-value for value in one_pole(1000, 1e3)])


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        loopbench.margins(frequencies(), one_pole(1e9, 1e3))
    with pytest.raises(MeasureError):
        loopbench.margins(frequencies(), one_pole(0.5, 1e3))
