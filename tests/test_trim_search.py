# =============================================================================
# test_trim_search.py  successive approximation on the set point
# =============================================================================
import pytest

from kamora import railbench


class Line:
    """Set point rising 1 percent of 0.786 V a code from code 16."""

    def __init__(self, centre=0.786, step=0.00786, falling=False):
        self.centre, self.step, self.falling, self.calls = centre, step, falling, 0

    def setpoint(self, code, temp=None):
        self.calls += 1
        sign = -1 if self.falling else 1
        return self.centre + sign * self.step * (code - 16)


def test_lands_on_the_last_code_at_or_below_target():
    # 0.786 + 0.00786 (c - 16) <= 0.80 up to c = 17
    bench = Line()
    assert railbench.trim_search(bench) == 17
    assert bench.calls == 5


def test_high_part_trims_down():
    assert railbench.trim_search(Line(centre=0.86)) == 8


def test_out_of_range_parts_stop_at_the_ends():
    assert railbench.trim_search(Line(centre=0.95)) == 0
    assert railbench.trim_search(Line(centre=0.60)) == 31


def test_a_falling_set_point_is_not_searched_the_same_way():
    # with the slope reversed the search runs to the top code
    assert railbench.trim_search(Line(falling=True)) == 31
