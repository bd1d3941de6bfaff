# =============================================================================
# loopbench.py  loop gain and control current benches
# =============================================================================
import argparse
import cmath
import math
import resource
import sys

from . import measure, railbench, spicerun
from .railbench import Bench, MeasureFailure, condition
from .spicerun import SpiceError

STEP_VG   = 0.005
STEP_RAIL = 0.01
CONTROL_SETTLE = 5e-6


def control_deck(code, rail, nodeset):
    trims = " ".join("vrail" if (code >> bit) & 1 else "0" for bit in range(4, -1, -1))
    return f"""
xamp   vfb vref vg_reg nbias vrail 0 hold error_amp
xref   vrail 0 vref nbias ref_ok reference
xclamp vrail 0 ref_ok vg_reg vg_ov hold startup_clamp
xdiv   vrail 0 {trims} vfb trim_divider
xshunt 0 0 vg_reg vg_ov 0 shunt_array
{nodeset}
"""


def released_nodeset():
    pairs = " ".join(f"v({node})={value}" for node, value in railbench.RELEASED.items())
    return f".nodeset {pairs}" if pairs else ""


# -----------------------------------------------------------------------------
# Control current, with the amplifier balanced at its regulating output
# -----------------------------------------------------------------------------

def bench_control_current(bench):
    target = bench.vdd
    code = railbench.trim_search(bench, target=target, temp=None)
    sweep = bench.control_sweep(code, 0.60, 1.00, 0.0025, None, "ctrlcoarse")
    low, high = sweep.active_range()
    fine = bench.control_sweep(code, low, high, (high - low) / 400, None, "ctrlfine", guide=sweep)
    rail = fine.rail_for_output(0.4)
    body = control_deck(code, rail, released_nodeset()) + f"""
vrail  vrail 0 {rail:.7f}
.control
set wr_singlescale
set wr_vecnames
tran 10n {CONTROL_SETTLE:.3e}
wrdata current.txt i(vrail) v(vg_reg)
.endc
"""
    bench.simulate(f"control current at {rail:.4f} V, code {code}", body, "control")
    table = spicerun.read_table(bench.folder / "current.txt")
    time = table["time"]
    stop = time[-1]
    current = -measure.average(time, table["i(vrail)"], stop - 2e-6, stop) * 1e6
    vout = measure.average(time, table["v(vg_reg)"], stop - 2e-6, stop)
    print(f"control_code = {code}")
    print(f"control_rail_v = {rail:.5f}")
    print(f"control_vout_v = {vout:.4f}")
    print(f"control_ua = {current:.4f}")


# -----------------------------------------------------------------------------
# Loop gain: transistor control chain against the linearised front end
# -----------------------------------------------------------------------------

def margins(frequencies, gain):
    """(crossover Hz, phase margin deg) at the first fall of |T| through 1."""
    if len(frequencies) != len(gain) or len(gain) < 2:
        raise measure.MeasureError("loop gain needs two or more points")
    if abs(gain[0]) <= 1:
        raise measure.MeasureError("loop gain is below 1 at the lowest frequency")
    if abs(math.degrees(cmath.phase(gain[0]))) > 90:
        raise measure.MeasureError("the feedback is positive at the lowest frequency")
    phase, last = [], None
    for value in gain:
        angle = math.degrees(cmath.phase(value))
        if last is not None:
            while angle - last > 180:
                angle -= 360
            while angle - last < -180:
                angle += 360
        phase.append(angle)
        last = angle
    for index in range(1, len(gain)):
        above, below = abs(gain[index - 1]), abs(gain[index])
        if above > 1 >= below:
            share = math.log(above) / (math.log(above) - math.log(below))
            log_f = math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margin = 180 + angle
            return math.exp(log_f), margin
    raise measure.MeasureError("loop gain never falls through 1")


def bench_loop_ac(bench, code=16):
    pin, iload = condition("pin_dbm"), condition("iload_ua")
    state = bench.settled_state(code, pin, iload)
    if state["status"] != "regulating":
        raise MeasureFailure(f"no regulating point at {pin} dBm, {iload} uA: {state['status']}")
    rail, vg, nodes = state["rail_v"], state["vg_reg_v"], state["nodes"]
    up, _, _ = bench.rectifier_run(rail, vg + STEP_VG, pin, nodes)
    down, _, _ = bench.rectifier_run(rail, max(vg - STEP_VG, 0.0), pin, nodes)
    plant = (up - down) / (vg + STEP_VG - max(vg - STEP_VG, 0.0))
    high, _, _ = bench.rectifier_run(rail + STEP_RAIL, vg, pin, nodes)
    low, _, _ = bench.rectifier_run(rail - STEP_RAIL, vg, pin, nodes)
    slope = (high - low) / (2 * STEP_RAIL)
    if plant >= 0 or slope >= 0:
        raise MeasureFailure(f"front end slopes have the wrong sign: {plant:.3g} uA/V, {slope:.3g} uA/V")
    rout = -1e6 / slope
    # the DC loop only converges from a start near the settled point
    start = state["control"].nodes_at(rail) | {"vg_reg": vg}
    nodeset = " ".join(f"v({node})={value:.6f}" for node, value in start.items())
    supply = state["rectifier_ua"]
    trims = " ".join("vrail" if (code >> bit) & 1 else "0" for bit in range(4, -1, -1))
    caps = "\n".join(f"xcstore{index} plant 0 cap_cmim w=74.54u l=74.54u" for index in range(1, 7))
    body = f"""
xamp   vfb vref vg_reg nbias vrail 0 hold error_amp
xref   vrail 0 vref nbias ref_ok reference
xclamp vrail 0 ref_ok vg_reg vg_ov hold startup_clamp
xdiv   vrail 0 {trims} vfb trim_divider
xshunt 0 0 vg_reg vg_ov 0 shunt_array
.nodeset {nodeset}
* front end linearised at the settled point
{caps}
vequiv equiv 0 {rail:.7f}
rout   equiv plant {rout:.6g}
gplant plant 0 xshunt.gate vgstar {-plant * 1e-6:.6g}
vgstar vgstar 0 {vg:.7f}
isupply 0 plant {supply * 1e-6:.6g}
iload  plant 0 {iload}u
vinj   vrail plant dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1m 100meg
print v(vg_reg)
let loop_re = real(-v(plant)/v(vrail))
let loop_im = imag(-v(plant)/v(vrail))
wrdata loop.txt loop_re loop_im
.endc
"""
    bench.simulate(f"loop gain at {pin} dBm, {iload} uA", body, "loop")
    table = spicerun.read_table(bench.folder / "loop.txt")
    frequencies = table["frequency"]
    gain = [complex(real, imag) for real, imag in zip(table["loop_re"], table["loop_im"])]
    crossover, margin = margins(frequencies, gain)
    print(f"plant_ua_per_v = {plant:.4f}")
    print(f"rout_kohm = {rout / 1e3:.2f}")
    print(f"rail_pole_khz = {1 / (2 * math.pi * rout * railbench.STORE_PF * 1e-12) / 1e3:.2f}")
    print(f"dc_gain_db = {20 * math.log10(abs(gain[0])):.2f}")
    print(f"crossover_khz = {crossover / 1e3:.2f}")
    print(f"phase_margin_deg = {margin:.2f}")


BENCHES = {"control_current": bench_control_current, "loop_ac": bench_loop_ac}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kamora loop and control benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    bench = Bench()
    try:
        BENCHES[arguments.bench](bench)
    except (SpiceError, measure.MeasureError, MeasureFailure) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
