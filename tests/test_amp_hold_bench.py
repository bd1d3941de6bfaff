# =============================================================================
# test_amp_hold_bench.py  release-fall read of the amp_hold bench
# =============================================================================
import re
from pathlib import Path

import pytest

from kamora import spicerun
from kamora.spicerun import SpiceError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "amp_hold.sp"


def control_block():
    text = BENCH.read_text()
    block = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    return block[0].replace("v(xamp.out1)", "v(out1)")


def deck(vout):
    # VOUT from a known shape; VDVFB is kept so the bench's alter still acts
    return "\n".join([
        "* amp_hold reads on known signals",
        "VDVFB  VFB 0 dc 0.03",
        "RVFB   VFB 0 1k",
        f"BVOUT  VOUT 0 V = {vout}",
        "BOUT1  OUT1 0 V = 0.3",
        control_block(),
        ".end",
    ]) + "\n"


def ramp(start, stop, low, high):
    """Linear from low at start to high at stop, flat outside."""
    return f"({low} + ({high} - {low}) * min(max((time - {start}) / ({stop} - {start}), 0), 1))"


def run(tmp_path, vout):
    return spicerun.values(spicerun.run(deck(vout), tmp_path, "hold_reads"))


def test_monotonic_rise_reads_no_fall(tmp_path):
    found = run(tmp_path, ramp("2u", "3u", 0, 0.5))
    assert found["hold_fall_mv"] == pytest.approx(0, abs=0.05)
    assert found["hold_vout_1us"] == pytest.approx(0.5, abs=0.01)


def test_jump_and_fall_after_the_release(tmp_path):
    # 0.6 V at 2.1 us, back to 0.45 V at 2.6 us: a 150 mV fall
    shape = f"{ramp('2u', '2.1u', 0, 0.6)} - {ramp('2.1u', '2.6u', 0, 0.15)}"
    found = run(tmp_path, shape)
    assert found["hold_fall_mv"] == pytest.approx(150, abs=1)
    assert found["hold_vout_1us"] == pytest.approx(0.45, abs=0.01)


def test_fall_before_the_release_does_not_count(tmp_path):
    # 0.2 V falling to 0 by 1.5 us while held, then a clean rise
    shape = f"{ramp('0', '1.5u', 0.2, 0)} + {ramp('2u', '3u', 0, 0.4)}"
    found = run(tmp_path, shape)
    assert found["hold_fall_mv"] == pytest.approx(0, abs=0.05)


def test_missing_output_fails(tmp_path):
    text = deck("0").replace("BVOUT  VOUT 0 V = 0\n", "")
    with pytest.raises(SpiceError):
        spicerun.run(text, tmp_path, "hold_missing")
