# =============================================================================
# plot_transient.py  start-up and step plots for the README
# =============================================================================
# Start-up: reads the startup runs that signoff leaves under
# build/signoff/kamora/spec/startup. Steps and small steps: read the runs of
# make steps and make smallstep under build/records/NAME/spec/NAME/tt and
# the set points in doc/NAME_tt.csv.
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kamora import measure, spicerun  # noqa: E402
from kamora.railbench import PERIOD  # noqa: E402
from kamora.transient import SETTLE_BAND, SMALL_CASES, STEP_BEFORE, STEP_CASES  # noqa: E402

START_POINTS = [("-10", "10", "-10 dBm, 10 uA"), ("0", "1", "0 dBm, 1 uA")]


def only_run(folder, pattern):
    runs = sorted(folder.glob(pattern))
    if not runs:
        raise SystemExit(f"no {pattern} in {folder}")
    return spicerun.read_table(runs[-1])


def startup(report=Path("build/signoff/kamora/spec/startup"), out=Path("doc/startup_tt.png")):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8))
    for axis, (pin, load, label) in zip(axes, START_POINTS):
        table = only_run(report / f"tt_iload_ua_{load}_pin_dbm_{pin}", "*startup.txt")
        time = [value * 1e6 for value in table["time"]]
        axis.plot(time, table["v(vrail)"], linewidth=0.8, label="VRAIL")
        axis.plot(time, table["v(xdut.vg_reg)"], linewidth=0.6, label="VG_REG")
        axis.plot(time, table["v(xdut.vg_ov)"], linewidth=0.6, label="VG_OV")
        axis.plot(time, table["v(xdut.ref_ok)"], linewidth=0.6, linestyle=":", label="REF_OK")
        axis.set_ylabel("V")
        axis.set_title(f"{label}, empty capacitor at 0 s", fontsize=8)
        axis.legend(fontsize=6, ncol=4, loc="lower right")
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("Start-up at tt, schematic (signoff run, startup bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def startup_high_power(report=Path("build/signoff/kamora/spec/startup"), out=Path("doc/startup_0dbm.png")):
    """The 0 dBm, 1 uA start at tt and ss_cold, with HOLD, so the hand-over
    can be read against the rail."""
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for axis, corner in zip(axes, ("tt", "ss_cold")):
        table = only_run(report / f"{corner}_iload_ua_1_pin_dbm_0", "*startup.txt")
        time = [value * 1e6 for value in table["time"]]
        axis.plot(time, table["v(vrail)"], linewidth=0.8, label="VRAIL")
        axis.plot(time, table["v(xdut.vg_reg)"], linewidth=0.6, label="VG_REG")
        axis.plot(time, table["v(xdut.vg_ov)"], linewidth=0.6, label="VG_OV")
        axis.plot(time, table["v(xdut.hold)"], linewidth=0.6, linestyle="--", label="HOLD")
        axis.plot(time, table["v(xdut.ref_ok)"], linewidth=0.6, linestyle=":", label="REF_OK")
        axis.set_ylabel("V")
        axis.set_title(f"{corner}, 0 dBm, 1 uA, empty capacitor at 0 s", fontsize=8)
        axis.legend(fontsize=6, ncol=5, loc="lower right")
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("Start-up at 0 dBm, schematic (signoff run, startup bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def set_points(record):
    with open(record) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return {row["case"]: float(row["rail_before_v"]) for row in rows}


def stepped(name, cases, title):
    """Carrier-cycle means of the rail and VG_REG of every case, each rail
    with its own 5% band."""
    report = Path(f"build/records/{name}/spec/{name}/tt")
    points = set_points(Path(f"doc/{name}_tt.csv"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for case in cases:
        table = only_run(report / case, "*step.txt")
        centres, rail = measure.cycle_means(table["time"], table["v(vrail)"], PERIOD, 0.0)
        _, vg_reg = measure.cycle_means(table["time"], table["v(xdut.vg_reg)"], PERIOD, 0.0)
        time = [(value - STEP_BEFORE) * 1e6 for value in centres]
        line, = upper.plot(time, rail, linewidth=0.6, label=case.replace("_", " "))
        lower.plot(time, vg_reg, linewidth=0.6, color=line.get_color())
        for edge in (1 - SETTLE_BAND, 1 + SETTLE_BAND):
            upper.axhline(points[case] * edge, color=line.get_color(), linewidth=0.5, linestyle=":")
    upper.set_ylabel("VRAIL (V)")
    lower.set_ylabel("VG_REG (V)")
    lower.set_xlabel("time after the step starts (us)")
    upper.legend(fontsize=6, ncol=2)
    upper.set_title(f"{title} at tt, schematic (make {name}), cycle means, dotted: 5% of the set point", fontsize=8)
    figure.tight_layout()
    figure.savefig(f"doc/{name}_tt.png", dpi=80)


def steps():
    stepped("steps", STEP_CASES, "Load and 10 dB input steps")


def smallstep():
    stepped("smallstep", SMALL_CASES, "1 dB input steps")


if __name__ == "__main__":
    {"startup": startup, "startup_high_power": startup_high_power, "steps": steps,
     "smallstep": smallstep}[sys.argv[1]]()
