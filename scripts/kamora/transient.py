# =============================================================================
# transient.py  start-up from empty and step recovery benches
# =============================================================================
import argparse
import csv
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, railbench, spicerun
from .railbench import PERIOD, Bench, MeasureFailure, condition
from .spicerun import SpiceError

START_US      = {-10: 15.0, 0: 3.0}
START_POINTS  = 20          # time steps per carrier cycle in the long runs
# Gear at reltol 1e-4 under-resolves the pump charge from empty: trapezoidal
# integration comes closer to a tighter run with a third fewer time points.
LONG_METHOD   = "trap"
SETTLE_BAND   = 0.05
FINAL_US      = 0.5         # window for the final rail
FINAL_CHUNK   = 20          # carrier cycles averaged per final reading
CLAMP_SLOPE   = 0.23        # mV/us, static against the detector taps
CLAMP_MAX_STEP = 500e-9     # 0.12 mV of ramp a step; 50 ns read the same levels in 9x the time
STEP_BEFORE   = 0.8e-6
STEP_AFTER    = 5.2e-6
LOAD_EDGE     = 10e-9
ENVELOPE_EDGE = 1e-6
TEN_DB        = 10 ** 0.5   # amplitude ratio of 10 dB
WATCHED       = ("xdut.ref_ok", "xdut.hold")
GATE_FLOOR    = 0.1         # V; below it a gate counts as off at any rail


# -----------------------------------------------------------------------------
# Clamp events in a start-up
# -----------------------------------------------------------------------------

def is_on(rail, gate):
    return gate > max(rail / 2, GATE_FLOOR)


def early_trip(times, rail, gate, trip):
    """Rail at which the gate first turned on before the rail first reached
    trip, or None where it never did."""
    measure._series(times, rail)
    measure._series(times, gate)
    for value, level in zip(rail, gate):
        if value >= trip:
            return None
        if is_on(value, level):
            return value
    return None


def longest_on_below(times, rail, gate, level):
    """Longest time for which the gate stayed on with the rail below level."""
    times, rail = measure._series(times, rail)
    measure._series(times, gate)
    longest, since = 0.0, None
    for time, value, on in zip(times, rail, gate):
        if value < level and is_on(value, on):
            since = time if since is None else since
            longest = max(longest, time - since)
        else:
            since = None
    return longest


def rearmed_after(times, rail, hold, start):
    """1 where the start-up hold was asserted again after start, else 0."""
    times, rail = measure._series(times, rail)
    measure._series(times, hold)
    return int(any(time >= start and is_on(value, level) for time, value, level in zip(times, rail, hold)))


def settle_after(times, rail, start, window=FINAL_US * 1e-6):
    """(final rail, time after start to stay within 5% of it); the time is
    None where the rail ends outside that band."""
    stop = times[-1]
    final = measure.average(times, rail, stop - window, stop)
    try:
        return final, measure.settle_time(times, rail, final, SETTLE_BAND * final, start)
    except measure.MeasureError as error:
        if "ends outside the band" not in str(error):
            raise
        return final, None


def final_extremes(times, rail, window=FINAL_US * 1e-6, chunk=FINAL_CHUNK * PERIOD):
    """Lowest and highest rail over the final window, each averaged over
    chunk, so the carrier ripple drops out and a slow swing does not."""
    stop = times[-1]
    count = int(round(window / chunk))
    if count < 2:
        raise measure.MeasureError("the final window holds fewer than two chunks")
    means = [measure.average(times, rail, stop - (index + 1) * chunk, stop - index * chunk)
             for index in range(count)]
    return min(means), max(means)


# -----------------------------------------------------------------------------
# Static clamp levels at the corner
# -----------------------------------------------------------------------------

def clamp_levels(bench):
    """Overvoltage trip and release of the clamp on a slow rail ramp."""
    ramp_time = (1.25 - 0.80) / (CLAMP_SLOPE * 1e3)
    body = f"""
xref   vrail 0 vref nbias ref_ok reference
xclamp vrail 0 ref_ok vg_reg vg_ov hold startup_clamp
xshunt 0 0 vg_reg vg_ov 0 shunt_array
xamp   vfb vref vg_reg nbias vrail 0 hold error_amp
xdiv   vrail 0 vrail 0 0 0 0 vfb trim_divider
vrail  vrail 0 pwl(0 0.8 20u 0.8 {20e-6 + ramp_time:.6e} 1.25 {20e-6 + 2 * ramp_time:.6e} 0.8)
.control
set wr_singlescale
set wr_vecnames
tran 200n {20e-6 + 2 * ramp_time:.6e} 0 {CLAMP_MAX_STEP:.0e}
wrdata clamp.txt v(vrail) v(vg_ov)
.endc
"""
    bench.simulate("clamp levels on a slow ramp", body, "clamp")
    table = spicerun.read_table(bench.folder / "clamp.txt")
    rail, gate = table["v(vrail)"], table["v(vg_ov)"]
    half = [level - value / 2 for value, level in zip(rail, gate)]
    times = table["time"]
    trip_time = measure.crossing(times, half, 0.0, rising=True)
    release_time = measure.crossing(times, half, 0.0, rising=False)
    return measure.interpolate(times, rail, trip_time), measure.interpolate(times, rail, release_time)


# -----------------------------------------------------------------------------
# Start-up from an empty capacitor
# -----------------------------------------------------------------------------

def bench_startup(bench, stop_us=None):
    pin, iload = condition("pin_dbm"), condition("iload_ua")
    if pin not in START_US:
        raise MeasureFailure(f"no start-up time set for {pin} dBm")
    trip, release = clamp_levels(bench)
    print(f"trip_v = {trip:.4f}")
    print(f"ov_release_v = {release:.4f}")
    cycles = int((stop_us or START_US[pin]) * 1e-6 / PERIOD)
    table = bench.whole_run(16, pin, iload, None, None, None, None, "startup", cycles=cycles, uic=True,
                            saved_extra=WATCHED, points=START_POINTS, method=LONG_METHOD)
    times, rail, gate = table["time"], table["v(vrail)"], table["v(xdut.vg_ov)"]
    final, settle = settle_after(times, rail, 0.0)
    low, high = final_extremes(times, rail)
    early = early_trip(times, rail, gate, trip)
    print(f"rail_mean_v = {final:.5f}")
    print(f"rail_end_v = {low:.5f}")
    print(f"rail_end_v = {high:.5f}")
    if settle is None:
        print("# the rail never stayed within 5% of its final mean")
    else:
        print(f"settle_us = {settle * 1e6:.3f}")
    print(f"rail_peak_v = {measure.peak(times, rail):.5f}")
    print(f"early_trip = {0 if early is None else 1}")
    if early is not None:
        print(f"early_trip_rail_v = {early:.4f}")
    print(f"ov_hang_ns = {longest_on_below(times, rail, gate, release) * 1e9:.2f}")


# -----------------------------------------------------------------------------
# Load and input steps, a recorded run at one corner
# -----------------------------------------------------------------------------

STEP_CASES = {
    # name: start dBm, start uA, load PWL or None, envelope end or None
    "load_up_10dbm":    (-10, 1, 10, None),
    "load_down_10dbm":  (-10, 10, 1, None),
    "input_up_1ua":     (-10, 1, None, TEN_DB),
    "input_down_1ua":   (0, 1, None, 1 / TEN_DB),
    "input_up_10ua":    (-10, 10, None, TEN_DB),
    "input_down_10ua":  (0, 10, None, 1 / TEN_DB),
}


def step_case(folder, name):
    pin, load, load_end, envelope_end = STEP_CASES[name]
    bench = Bench(folder / name)
    state = bench.settled_state(16, pin, load)
    rail, vg = state["rail_v"], state["vg_reg_v"]
    if load_end is not None:
        source = (f"pwl(0 {load}u {STEP_BEFORE:.4e} {load}u {STEP_BEFORE + LOAD_EDGE:.4e} {load_end}u)")
        envelope = None
    else:
        source = None
        envelope = f"pwl(0 1 {STEP_BEFORE:.4e} 1 {STEP_BEFORE + ENVELOPE_EDGE:.4e} {envelope_end:.6f})"
    cycles = int((STEP_BEFORE + STEP_AFTER) / PERIOD)
    table = bench.whole_run(16, pin, load, rail, vg, state["control"], state["nodes"], "step", cycles=cycles,
                            saved_extra=WATCHED, points=START_POINTS, method=LONG_METHOD, load=source,
                            envelope=envelope)
    times, values = table["time"], table["v(vrail)"]
    final, settle = settle_after(times, values, STEP_BEFORE)
    before = measure.average(times, values, STEP_BEFORE - 0.2e-6, STEP_BEFORE)
    recovery = float("nan") if settle is None else settle * 1e6
    return {"case": name, "rail_before_v": before, "rail_final_v": final, "recovery_us": recovery,
            "rail_peak_v": measure.peak(times, values), "rail_low_v": -measure.peak(times, [-v for v in values]),
            "hold_rearmed": rearmed_after(times, values, table["v(xdut.hold)"], STEP_BEFORE)}


def bench_steps(bench):
    jobs = int(os.environ.get("KAMORA_JOBS", "3"))
    names = list(STEP_CASES)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda name: step_case(bench.folder, name), names))
    record = spicerun.root() / "doc" / "steps_tt.csv"
    with open(record, "w", newline="") as handle:
        handle.write("# written by make steps (scripts/kamora/transient.py), schematic, tt\n")
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        for result in results:
            writer.writerow({key: recorded(value) for key, value in result.items()})
    for result in results:
        for key, value in result.items():
            if key == "case":
                continue
            if math.isnan(value):
                print(f"# {result['case']}: the rail never stayed within 5% of its final mean")
            else:
                print(f"{result['case']}_{key} = {value:.4f}")


def recorded(value):
    if not isinstance(value, float):
        return value
    return "never" if math.isnan(value) else f"{value:.4f}"


BENCHES = {"startup": bench_startup, "steps": bench_steps}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kamora start-up and step benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--stop-us", type=float, help="start-up run length in place of the standard one")
    arguments = parser.parse_args(argv)
    bench = Bench()
    try:
        if arguments.bench == "startup":
            bench_startup(bench, arguments.stop_us)
        else:
            BENCHES[arguments.bench](bench)
    except (SpiceError, measure.MeasureError, MeasureFailure) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
