# =============================================================================
# test_ramp_bench.py  REF_OK and overshoot reads of the ramp bench
# =============================================================================
import re
from pathlib import Path

import pytest

from kamora import spicerun
from kamora.spicerun import SpiceError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ramp.sp"


def control_block():
    text = BENCH.read_text()
    block = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    return block[0].replace("@n.xamp.xmntail.nsg13_lv_nmos[ids]", "v(tail)")


def deck(vref, ref_ok):
    # Ideal stand-ins for the reference, driven by the bench's own rail source.
    return "\n".join([
        "* ramp bench reads on known signals",
        ".param ramp_end = 0.8",
        ".param ramp_time = 1u",
        "VRAIL  RAILSRC 0 pwl(0 0 {ramp_time} {ramp_end})",
        "RSOURCE RAILSRC VRAIL 100",
        f"BVREF  VREF   0 V = {vref}",
        f"BREFOK REF_OK 0 V = {ref_ok}",
        "BTAIL  TAIL   0 V = 1e-7 * (1 - exp(-time / 1u))",
        "BOV    VG_OV  0 V = 0",
        "BREG   VG_REG 0 V = 0",
        control_block(),
        ".end",
    ]) + "\n"


# VREF approaches 0.30 V from 10 percent below with a 1 us time constant, and
# a 5 percent bump of 0.2 us width sits at 2 us. REF_OK follows the rail from 3 us.
APPROACH = "0.3 * (1 - 0.1 * exp(-time / 1u))"
BUMP = "0.015 * exp(-((time - 2u) / 0.2u) ** 2)"
REF_OK_AT_3US = "v(vrail) * (0.5 + 0.5 * tanh((time - 3u) / 10n))"


def run(tmp_path, vref, ref_ok):
    log = spicerun.run(deck(vref, ref_ok), tmp_path, "ramp_reads")
    return spicerun.values(log)


def test_known_signals(tmp_path):
    found = run(tmp_path, f"{APPROACH} + {BUMP}", REF_OK_AT_3US)

    # 0.1 x exp(-3) below the final value at REF_OK's rise
    assert found["ref_ok_settled_pct"] == pytest.approx(0.498, abs=0.01)

    # fast ramp: 3 us less 0.70 V / 3 V/us; the 10 us ramp rises later
    assert found["ok_delay_1us_us"] == pytest.approx(3.0 - 0.875, abs=0.02)
    assert found["ok_delay_slow_us"] == pytest.approx(3.0 - 8.75, abs=0.02)
    assert found["ref_ok_delay_us"] == pytest.approx(3.0 - 0.7 / 3, abs=0.02)

    # bump over 0.3 x (1 - 0.1 exp(-2)), read once the rail passed 0.60 V
    peak = 0.3 * (1 - 0.1 * 2.718281828 ** -2) + 0.015
    assert found["overshoot_1us_pct"] == pytest.approx((peak / 0.3 - 1) * 100, abs=0.05)
    assert found["ref_start_overshoot_pct"] == pytest.approx((peak / 0.3 - 1) * 100, abs=0.05)

    # on the 10 us ramp the bump comes before 0.60 V, and VREF ends at its final value
    assert found["overshoot_slow_pct"] == pytest.approx(0, abs=0.01)


def test_dip_is_no_overshoot(tmp_path):
    found = run(tmp_path, f"{APPROACH} - {BUMP}", REF_OK_AT_3US)
    assert found["ref_start_overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_missing_ref_ok_fails(tmp_path):
    with pytest.raises(SpiceError):
        run(tmp_path, APPROACH, "0")
