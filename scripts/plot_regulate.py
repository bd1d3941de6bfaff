# =============================================================================
# plot_regulate.py  rail and VG_REG of the regulate runs at tt
# =============================================================================
# Reads the run folders that signoff leaves under build/signoff/NAME/spec/regulate
# and writes doc/regulate_tt.png. Run with: make plots
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kamora import spicerun  # noqa: E402

POINTS = [("-10", "1"), ("-10", "10"), ("0", "1"), ("0", "10")]


def last_run(folder):
    runs = sorted(folder.glob("whole*.txt"))
    if not runs:
        raise SystemExit(f"no whole-circuit run in {folder}")
    return runs[-1]


def main(report=Path("build/signoff/kamora/spec/regulate"), out=Path("doc/regulate_tt.png")):
    figure, (rail_axis, gate_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for pin, load in POINTS:
        folder = report / f"tt_iload_ua_{load}_pin_dbm_{pin}"
        table = spicerun.read_table(last_run(folder))
        time = [value * 1e9 for value in table["time"]]
        accepted = "rail_v =" in (folder / "command.log").read_text()
        label = f"{pin} dBm, {load} uA" + ("" if accepted else ", last restart, not accepted")
        rail_axis.plot(time, table["v(vrail)"], linewidth=0.6, label=label)
        gate_axis.plot(time, table["v(xdut.vg_reg)"], linewidth=0.6, label=label)
    rail_axis.axvspan(200 / 0.915, 300 / 0.915, color="0.9")
    rail_axis.set_ylabel("VRAIL (V)")
    gate_axis.set_ylabel("VG_REG (V)")
    gate_axis.set_xlabel("time (ns)")
    rail_axis.legend(fontsize=7, ncol=2)
    rail_axis.set_title("Regulate runs at tt, schematic (grey: read window)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
