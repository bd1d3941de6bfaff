# =============================================================================
# transient.py  start-up from empty and step recovery benches
# =============================================================================
import argparse
import csv
import os
import resource
import subprocess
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
STEP_AFTER    = 7.2e-6      # a 4 us recovery is followed by 3 us in the band
SET_POINT_US  = 0.2         # window before a step for the set point
LOAD_EDGE     = 10e-9
ENVELOPE_EDGE = 1e-6
TEN_DB        = 10 ** 0.5   # amplitude ratio of 10 dB
ONE_DB        = 10 ** 0.05
SMALL_EDGE    = 0.1e-6
SMALL_AFTER   = 3.0e-6
# V; smaller swings of a cycle mean are not read as a ring. The cycle means
# of the tt step runs scatter by 3 uV rms and 21 uV at most.
RING_FLOOR    = 0.1e-3
RELEASE_SHARE = 0.9         # VG_REG's share of its final value that ends the release read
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


class NoEvent(measure.MeasureError):
    """A run without the event that a figure is read from, so the figure is
    left out and its row fails."""


def before_mean(times, values, start, window=SET_POINT_US * 1e-6):
    """Mean over the whole carrier cycles in window before start."""
    cycles = max(int(round(window / PERIOD)), 1)
    return measure.average(times, values, start - cycles * PERIOD, start)


def recovery(times, rail, start):
    """(set point, time after start at which the cycle-mean rail enters
    SETTLE_BAND of the set point and stays there to the end). The time is
    None where the last cycle ends outside the band."""
    set_point = before_mean(times, rail, start)
    band = SETTLE_BAND * set_point
    centres, means = measure.cycle_means(times, rail, PERIOD, start)
    if len(means) < 2:
        raise measure.MeasureError("fewer than two cycles after the step")
    if abs(means[-1] - set_point) > band:
        return set_point, None
    return set_point, measure.settle_time(centres, means, set_point, band, start)


def slowest(recoveries):
    """Longest of the recovery times, or None where any case never recovered."""
    if not recoveries:
        raise measure.MeasureError("no recovery times")
    if any(time is None for time in recoveries):
        return None
    return max(recoveries)


def overshoot(times, values, start, window=FINAL_US * 1e-6):
    """(value before start, final value, largest cycle-mean excursion past
    the final value in the direction of the move, or 0)."""
    before = before_mean(times, values, start)
    stop = times[-1]
    final = measure.average(times, values, stop - window, stop)
    if abs(final - before) < RING_FLOOR:
        raise measure.MeasureError(f"a move of {abs(final - before) * 1e3:.2f} mV is too small for an overshoot")
    direction = 1 if final > before else -1
    _, means = measure.cycle_means(times, values, PERIOD, start)
    return before, final, max(0.0, max(direction * (mean - final) for mean in means))


def ring_ratio(times, values, start, final, floor=RING_FLOOR):
    """Second extreme's deviation from final over the first's, of the
    cycle means after start, as a magnitude; None where fewer than two
    extremes pass floor."""
    _, means = measure.cycle_means(times, values, PERIOD, start)
    extremes = measure.ring_extremes(means, final, floor)
    if len(extremes) < 2:
        return None
    return abs(extremes[1] / extremes[0])


def release_fall(times, rail, hold, vg_reg, window=FINAL_US * 1e-6):
    """Largest fall of the cycle-mean VG_REG below its running maximum, from
    the hold's last release (HOLD falling through half the rail) to the end
    of the run. A jump past the final value that falls back counts, so the
    figure is small only where VG_REG rises to its final value without a
    fall. VG_REG must reach RELEASE_SHARE of its final mean."""
    times, rail = measure._series(times, rail)
    measure._series(times, hold)
    measure._series(times, vg_reg)
    margin = [level - value / 2 for value, level in zip(rail, hold)]
    falls = [index for index in range(1, len(times)) if margin[index - 1] > 0 >= margin[index]]
    if not falls:
        raise NoEvent("the hold never released")
    index = falls[-1]
    if any(value > 0 for value in margin[index:]):
        raise NoEvent("the hold is asserted again after its last release")
    share = margin[index - 1] / (margin[index - 1] - margin[index])
    release = times[index - 1] + share * (times[index] - times[index - 1])

    stop = times[-1]
    final = measure.average(times, vg_reg, stop - window, stop)
    if final <= 0:
        raise NoEvent(f"VG_REG ends at {final:.4f} V")
    _, means = measure.cycle_means(times, vg_reg, PERIOD, release)
    if max(means) < RELEASE_SHARE * final:
        raise NoEvent(f"VG_REG never reaches {RELEASE_SHARE:.0%} of its final {final:.4f} V after the release")
    highest, fall = means[0], 0.0
    for mean in means:
        highest = max(highest, mean)
        fall = max(fall, highest - mean)
    return fall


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
    try:
        fall = release_fall(times, rail, table["v(xdut.hold)"], table["v(xdut.vg_reg)"])
    except NoEvent as reason:
        print(f"# no release_fall_mv: {reason}")
    else:
        print(f"release_fall_mv = {fall * 1e3:.3f}")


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


def step_run(folder, pin, load, load_end, envelope_end, edge, after):
    """Whole circuit from its settled state, stepped at STEP_BEFORE."""
    bench = Bench(folder)
    state = bench.settled_state(16, pin, load)
    if load_end is not None:
        source = f"pwl(0 {load}u {STEP_BEFORE:.4e} {load}u {STEP_BEFORE + edge:.4e} {load_end}u)"
        envelope = None
    else:
        source = None
        envelope = f"pwl(0 1 {STEP_BEFORE:.4e} 1 {STEP_BEFORE + edge:.4e} {envelope_end:.6f})"
    cycles = int((STEP_BEFORE + after) / PERIOD)
    return bench.whole_run(16, pin, load, state["rail_v"], state["vg_reg_v"], state["control"], state["nodes"],
                           "step", cycles=cycles, saved_extra=WATCHED, points=START_POINTS, method=LONG_METHOD,
                           load=source, envelope=envelope)


def step_case(folder, name):
    pin, load, load_end, envelope_end = STEP_CASES[name]
    edge = LOAD_EDGE if load_end is not None else ENVELOPE_EDGE
    table = step_run(folder / name, pin, load, load_end, envelope_end, edge, STEP_AFTER)
    times, rail, vg_reg = table["time"], table["v(vrail)"], table["v(xdut.vg_reg)"]
    set_point, settle = recovery(times, rail, STEP_BEFORE)
    _, means = measure.cycle_means(times, rail, PERIOD, STEP_BEFORE)
    _, _, beyond = overshoot(times, vg_reg, STEP_BEFORE)
    final = measure.average(times, rail, times[-1] - FINAL_US * 1e-6, times[-1])
    return {"case": name, "rail_before_v": set_point, "rail_final_v": final,
            "recovery_us": None if settle is None else settle * 1e6,
            "rail_peak_v": max(means), "rail_low_v": min(means),
            "hold_rearmed": rearmed_after(times, rail, table["v(xdut.hold)"], STEP_BEFORE),
            "vg_overshoot_mv": beyond * 1e3}


def run_cases(task, names):
    jobs = int(os.environ.get("KAMORA_JOBS", "3"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(task, names))


def write_record(name, results):
    record = spicerun.root() / "doc" / f"{name}_tt.csv"
    with open(record, "w", newline="") as handle:
        handle.write(f"# written by make {name} (scripts/kamora/transient.py), schematic, tt\n")
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        for result in results:
            writer.writerow({key: recorded(key, value) for key, value in result.items()})


def print_figures(result, missing):
    """name = value for each figure of a case, a comment for each one that
    has no value."""
    for key, value in result.items():
        if key == "case" or isinstance(value, str):
            continue
        if value is None:
            print(f"# {result['case']}: {missing[key]}")
        else:
            print(f"{result['case']}_{key} = {value:.4f}")


def bench_steps(bench, names=None):
    results = run_cases(lambda name: step_case(bench.folder, name), names or list(STEP_CASES))
    # a run of chosen cases only prints, so the record stays whole
    if names is None:
        write_record("steps", results)
    missing = {"recovery_us": "the rail ends outside 5% of its set point: not recovered"}
    for result in results:
        print_figures(result, missing)
    for kind in ("load", "input"):
        worst = slowest([result["recovery_us"] for result in results if result["case"].startswith(kind)])
        if worst is None:
            print(f"# {kind} steps: a case never recovered, so no {kind}_recovery_us")
        else:
            print(f"{kind}_recovery_us = {worst:.4f}")


def recorded(key, value):
    if value is None:
        return "never" if key == "recovery_us" else "none"
    if not isinstance(value, float):
        return value
    return f"{value:.4f}"


# -----------------------------------------------------------------------------
# 1 dB input steps against the loop gain, a recorded run at one corner
# -----------------------------------------------------------------------------

SMALL_CASES = {
    # name: dBm, uA, envelope end
    "up_m10dbm_10ua":   (-10, 10, ONE_DB),
    "down_m10dbm_10ua": (-10, 10, 1 / ONE_DB),
    "up_0dbm_1ua":      (0, 1, ONE_DB),
    "down_0dbm_1ua":    (0, 1, 1 / ONE_DB),
}


def small_case(folder, name):
    pin, load, envelope_end = SMALL_CASES[name]
    table = step_run(folder / name, pin, load, None, envelope_end, SMALL_EDGE, SMALL_AFTER)
    times, rail, vg_reg = table["time"], table["v(vrail)"], table["v(xdut.vg_reg)"]
    before, final, beyond = overshoot(times, vg_reg, STEP_BEFORE)
    rail_final = measure.average(times, rail, times[-1] - FINAL_US * 1e-6, times[-1])
    ratio = ring_ratio(times, vg_reg, STEP_BEFORE, final)
    if ratio is None or ratio >= 1:
        estimate = None
    else:
        estimate = measure.second_order_margin(ratio)
    return {"case": name, "pin_dbm": pin, "iload_ua": load,
            "rail_before_v": before_mean(times, rail, STEP_BEFORE), "rail_final_v": rail_final,
            "vg_before_v": before, "vg_final_v": final, "vg_overshoot_pct": 100 * beyond / abs(final - before),
            "vg_ring_ratio": ratio, "rail_ring_ratio": ring_ratio(times, rail, STEP_BEFORE, rail_final),
            "margin_estimate_deg": estimate}


def loop_ac(folder, pin, load):
    """loop_ac's crossover (kHz) and phase margin (deg) at one condition, run
    as its own bench so that its printed figures stay apart."""
    environment = os.environ | {"SIGNOFF_PIN_DBM": f"{pin:g}", "SIGNOFF_ILOAD_UA": f"{load:g}",
                                "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(Path(__file__).resolve().parents[1])}
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, "-m", "kamora.loopbench", "loop_ac"], env=environment,
                          capture_output=True, text=True)
    (folder / "loop_ac.log").write_text(done.stdout + done.stderr)
    found = spicerun.values(done.stdout)
    if done.returncode != 0 or "phase_margin_deg" not in found or "crossover_khz" not in found:
        raise MeasureFailure(f"loop_ac at {pin} dBm, {load} uA gave no margin: {done.stderr.strip()[-300:]}")
    return found["crossover_khz"], found["phase_margin_deg"]


def bench_smallstep(bench, names=None):
    names = names or list(SMALL_CASES)
    points = sorted({SMALL_CASES[name][:2] for name in names})

    def task(job):
        if job in SMALL_CASES:
            return small_case(bench.folder, job)
        pin, load = job
        return loop_ac(bench.folder / f"loop_{pin}dbm_{load}ua", pin, load)

    done = run_cases(task, names + points)
    loops = dict(zip(points, done[len(names):]))
    results = done[:len(names)]
    for result in results:
        crossover, margin = loops[(result["pin_dbm"], result["iload_ua"])]
        result |= {"loop_crossover_khz": crossover, "loop_margin_deg": margin}
    if len(names) == len(SMALL_CASES):
        write_record("smallstep", results)
    print("# margin_estimate_deg is the second-order estimate from the log decrement of the VG_REG ring")
    floor = f"{RING_FLOOR * 1e3:g} mV"
    missing = {"vg_ring_ratio": f"VG_REG shows no second extreme past {floor}, so no ring",
               "rail_ring_ratio": f"the rail shows no second extreme past {floor}, so no ring",
               "margin_estimate_deg": "no decaying VG_REG ring, so no second-order estimate"}
    for result in results:
        print_figures({key: value for key, value in result.items() if key not in ("pin_dbm", "iload_ua")}, missing)


BENCHES = {"startup": bench_startup, "steps": bench_steps, "smallstep": bench_smallstep}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kamora start-up and step benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--stop-us", type=float, help="start-up run length in place of the standard one")
    parser.add_argument("--case", action="append", help="run only this step case, without writing the record")
    arguments = parser.parse_args(argv)
    chosen = {"steps": STEP_CASES, "smallstep": SMALL_CASES}.get(arguments.bench, {})
    for name in arguments.case or []:
        if name not in chosen:
            parser.error(f"{arguments.bench} has no case {name}")
    bench = Bench()
    try:
        if arguments.bench == "startup":
            bench_startup(bench, arguments.stop_us)
        else:
            BENCHES[arguments.bench](bench, arguments.case)
    except (SpiceError, measure.MeasureError, MeasureFailure) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
