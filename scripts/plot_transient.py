# =============================================================================
# plot_transient.py  start-up and step plots for the README
# =============================================================================
# Start-up: reads the startup runs at tt that signoff leaves under
# build/signoff/kamora/spec/startup. Steps: reads the runs of make steps
# under build/records/steps/spec/steps/tt.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kamora import spicerun  # noqa: E402
from kamora.transient import STEP_BEFORE, STEP_CASES  # noqa: E402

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


def steps(report=Path("build/records/steps/spec/steps/tt"), out=Path("doc/steps_tt.png")):
    figure, axis = plt.subplots(1, 1, figsize=(6.4, 3.6))
    for name in STEP_CASES:
        table = only_run(report / name, "*step.txt")
        time = [(value - STEP_BEFORE) * 1e6 for value in table["time"]]
        axis.plot(time, table["v(vrail)"], linewidth=0.6, label=name.replace("_", " "))
    axis.axhspan(0.76, 0.84, color="0.92")
    axis.set_xlabel("time after the step starts (us)")
    axis.set_ylabel("VRAIL (V)")
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Load and 10 dB input steps at tt, schematic (make steps)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    {"startup": startup, "steps": steps}[sys.argv[1]]()
