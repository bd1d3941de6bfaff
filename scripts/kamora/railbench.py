# =============================================================================
# railbench.py  whole-circuit rail benches from the settled state
# =============================================================================
import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

from . import measure, spicerun
from .spicerun import SpiceError

CARRIER_HZ    = 915e6
PERIOD        = 1 / CARRIER_HZ
POINTS        = 40          # time steps per carrier cycle
WHOLE_CYCLES  = 300
READ_CYCLES   = 100
RIPPLE_CYCLES = 10
BLOCK_CYCLES  = 150
BLOCK_READ    = 50
TURN_ON_CYCLES = 5          # carrier cycles in which the shunt gates take their charge
STORE_PF      = 50.0
LOOP_TAU      = 1.6e-6      # slowest loop time constant of the plan
NET_LIMIT_UA  = 1.0
ERROR_LIMIT   = 4e-3
RESTARTS      = 3
# share of a start step in VG_REG left in the net current at the end of a
# run, since the loop takes back the rest within it (tt runs: 0.3 to 0.6)
LOOP_TAKEBACK = 0.5
VG_GRID       = (0.0, 0.25, 0.4, 0.5, 0.6, 0.7)
REFINE        = 4
CAP_SCALE     = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
RF_NODES      = ("rfp", "rfn")
CONTROL_NETS  = ("vg_reg", "vg_ov", "vfb", "vref", "nbias", "ref_ok", "hold")
CONTROL_CELLS = {"xamp": "error_amp", "xref": "reference", "xclamp": "startup_clamp", "xdiv": "trim_divider"}
# Miller capacitor of the error amplifier, plate to plate
MILLER        = ("xamp.out1", "xamp.zero")
STORE_CAPS    = [f"xcstore{index}" for index in range(1, 7)]
INTEGRATOR_HZ = 1e3         # well below the amplifier zero, above its dominant pole
# latch state of the start-up clamp once the hold is released, for DC runs
ACTIVE_MARGIN = 0.002       # V each side of the output's rising edge
EDGE_SHARE    = 0.1
RELEASED      = {"hold": 0.0, "xclamp.released": 0.8}


class Bench:
    """One bench run at one corner, as signoff's environment describes it."""

    def __init__(self, folder=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".").resolve()
        self.header = spicerun.environment_file("SIGNOFF_HEADER")
        self.netlist = spicerun.environment_file("SIGNOFF_NETLIST")
        self.root = spicerun.root()
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "0.8"))
        self.cap = os.environ.get("SIGNOFF_CAP", "typ")
        self.circuits = spicerun.subcircuits(self.netlist.read_text())
        self.runs = 0
        self.store_pf = STORE_PF * CAP_SCALE[self.cap]

    def includes(self):
        return "\n".join([f'.include "{self.header}"', f'.include "{self.netlist}"',
                          f'.include "{self.root}/spice/kamora.spice"', f'.include "{self.root}/benches/dipole.inc"'])

    def simulate(self, title, body, name):
        self.runs += 1
        return spicerun.run(f"* {title}\n{self.includes()}\n{body}\n.end\n", self.folder, f"{self.runs:02d}_{name}")

    # -------------------------------------------------------------------------
    # Node lists
    # -------------------------------------------------------------------------
    def control_nodes(self):
        nodes = list(CONTROL_NETS)
        for instance, cell in CONTROL_CELLS.items():
            nodes += [f"{instance}.{node}" for node in spicerun.internal_nodes(self.circuits, cell)]
        return nodes

    def pump_nodes(self):
        return [f"xrect.{node}" for node in spicerun.internal_nodes(self.circuits, "rectifier")]

    def gate_nodes(self):
        return [f"xshunt.{node}" for node in spicerun.internal_nodes(self.circuits, "shunt_array")]

    # -------------------------------------------------------------------------
    # Control chain DC sweep
    # -------------------------------------------------------------------------
    def control_sweep(self, code, start, stop, step, temp=None, name="control", gate_ua=0.0, guide=None):
        """DC sweep of the control chain from stop down to start. A fine sweep
        that starts below the hold's release level can find the held state,
        so it takes every node from the coarse sweep (guide) as a nodeset."""
        bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
        trims = "\n".join(f"etrim{4 - index} t{4 - index} 0 vrail 0 {bit}" for index, bit in enumerate(bits))
        nodes = self.control_nodes()
        guided = RELEASED if guide is None else guide.nodes_at(stop)
        nodeset = " ".join(f"v({node})={value:.6g}" for node, value in guided.items())
        body = f"""
xamp   vfb vref vg_reg nbias vrail 0 hold error_amp
xref   vrail 0 vref nbias ref_ok reference
xclamp vrail 0 ref_ok vg_reg vg_ov hold startup_clamp
xdiv   vrail 0 t4 t3 t2 t1 t0 vfb trim_divider
xshunt 0 0 vg_reg vg_ov 0 shunt_array
igate  vg_reg 0 {gate_ua:.6g}u
vrail  vrail 0 {stop}
{trims}
{'.nodeset ' + nodeset if nodeset else ''}
.control
set wr_singlescale
set wr_vecnames
{f'option temp={temp}' if temp is not None else ''}
dc vrail {stop} {start} {-step}
wrdata {name}.txt i(vrail) {' '.join(f'v({node})' for node in nodes)}
.endc
"""
        self.simulate(f"control chain sweep, code {code}", body, name)
        table = spicerun.read_table(self.folder / f"{name}.txt")
        return ControlTable(table, nodes)

    def setpoint(self, code, temp=None, level=None):
        """Rail at which the amplifier output crosses its mid level, from a coarse and a fine sweep."""
        coarse = self.control_sweep(code, 0.60, 1.00, 0.0025, temp, f"setpoint{code}c")
        rail = coarse.rail_for_output(level if level is not None else coarse.mid())
        return rail

    # -------------------------------------------------------------------------
    # Rectifier block run: front end with the rail and shunt gates held
    # -------------------------------------------------------------------------
    def rectifier_run(self, rail, vg_reg, pin_dbm, start=None, vg_ov=0.0, cycles=BLOCK_CYCLES):
        """(rectifier output uA, end state, DC current into the VG_REG port uA).

        The end state holds each pump node at the last time point, then the
        average of each RF input over the read window. The carrier lifts the
        RF inputs' common mode by about 0.1 V, which a start from the DC
        operating point would couple into the shunt gates. Last come the
        shunt's gate nodes: their read-window average less the step that the
        carrier couples into them over its first TURN_ON_CYCLES cycles, so
        that a run preset there starts near the gate charge it holds under
        the carrier."""
        pumps = self.pump_nodes()
        gates = self.gate_nodes()
        ic = ""
        if start:
            # the gates start from the operating point, so that their turn-on
            # step is read from the same start in every block run
            presets = self.front_presets("xfront.", start, gates=False)
            ic = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in presets.items())
        stop = cycles * PERIOD
        probes = ["i(vrail)", "i(vg)"] + [f"v(xfront.{node})" for node in pumps + gates]
        probes += [f"v({node})" for node in RF_NODES]
        body = f"""
xfront rfp rfn vrail 0 vg vgov kamora_front
xsrc   rfp rfn env dipole pin_dbm={pin_dbm}
venv   env 0 1
vrail  vrail 0 {rail:.6f}
vg     vg 0 {vg_reg:.6f}
vgov   vgov 0 {vg_ov:.6f}
{ic}
.save {' '.join(probes)}
.control
set wr_singlescale
set wr_vecnames
tran {PERIOD / POINTS:.4e} {stop:.6e} 0 {PERIOD / POINTS:.4e}
wrdata rect.txt {' '.join(probes)}
.endc
"""
        self.simulate(f"rectifier block at {rail:.3f} V, VG_REG {vg_reg:.3f} V", body, "rectifier")
        table = spicerun.read_table(self.folder / "rect.txt")
        time = table["time"]
        stop = time[-1]
        start_read = stop - BLOCK_READ * PERIOD
        iout = measure.average(time, table["i(vrail)"], start_read, stop) * 1e6
        gate = -measure.average(time, table["i(vg)"], start_read, stop) * 1e6
        end = [table[f"v(xfront.{node})"][-1] for node in pumps]
        end += [measure.average(time, table[f"v({node})"], start_read, stop) for node in RF_NODES]
        end += [gate_preset(time, table[f"v(xfront.{node})"], start_read, stop) for node in gates]
        return iout, end, gate

    def front_presets(self, prefix, values, gates=True):
        """.ic node names for an end state of rectifier_run; the RF inputs
        are top-level nets in every deck."""
        pumps, shunt = self.pump_nodes(), self.gate_nodes()
        if len(values) != len(pumps) + len(RF_NODES) + len(shunt):
            raise MeasureFailure(f"a front-end state needs {len(pumps) + len(RF_NODES) + len(shunt)} values, "
                                 f"not {len(values)}")
        found = {f"{prefix}{node}": value for node, value in zip(pumps, values)}
        found |= dict(zip(RF_NODES, values[len(pumps):len(pumps) + len(RF_NODES)]))
        if gates:
            found |= {f"{prefix}{node}": value for node, value in zip(shunt, values[len(pumps) + len(RF_NODES):])}
        return found

    # -------------------------------------------------------------------------
    # Settled state from the static model
    # -------------------------------------------------------------------------
    def settled_state(self, code, pin_dbm, iload_ua, temp=None):
        control = self.control_sweep(code, 0.60, 1.00, 0.0025, temp, "control")
        low, high = control.active_range()
        control = self.control_sweep(code, low, high, (high - low) / 200, temp, "controlfine", guide=control)
        grid_rail = control.rail_for_output(control.mid())
        rows, gates, start = [], {}, None
        for vg in VG_GRID:
            iout, start, gates[vg] = self.rectifier_run(grid_rail, vg, pin_dbm, start)
            rows.append((grid_rail, vg, iout, start))
        # second rail with the shunts off, for the rail's own slope
        iout, other, _ = self.rectifier_run(grid_rail - 0.05, 0.0, pin_dbm, rows[0][3])
        rows.append((grid_rail - 0.05, 0.0, iout, other))
        state = self.solve(control, rows, iload_ua)
        for _ in range(REFINE):
            if state["status"] != "regulating":
                break
            iout, nodes, gates[state["vg_reg_v"]] = self.rectifier_run(grid_rail, state["vg_reg_v"], pin_dbm,
                                                                        state["nodes"])
            rows.append((grid_rail, state["vg_reg_v"], iout, nodes))
            hit = abs(iout - state["rectifier_ua"]) <= 0.02 * state["rectifier_ua"] + 0.05
            state = self.solve(control, rows, iload_ua)
            if hit:
                break
        if state["status"] == "regulating":
            # The carrier drives a DC current into the shunt gates, which the
            # amplifier's output stage supplies. Without it in the table the
            # preset output stage is out of balance by that current.
            gate = gates[min(gates, key=lambda vg: abs(vg - state["vg_reg_v"]))]
            control = self.control_sweep(code, low, high, (high - low) / 200, temp, "controlgate", gate_ua=gate,
                                         guide=control)
            state = self.solve(control, rows, iload_ua)
            state["gate_ua"] = gate
        state["control"] = control
        state["rows"] = rows
        return state

    def solve(self, control, rows, iload_ua):
        tables = self.folder / "model_tables.txt"
        lines = [f"load_ua {iload_ua:.6g}"]
        lines += [f"ctrl {rail:.9f} {vout:.9f} {current:.9f}" for rail, vout, current in control.rows()]
        ordered = sorted(rows, key=lambda row: (row[0], row[1]))
        lines += [f"rect {rail:.9f} {vg:.9f} {iout:.9f} {len(nodes)} " + " ".join(f"{value:.9f}" for value in nodes)
                  for rail, vg, iout, nodes in ordered]
        tables.write_text("\n".join(lines) + "\n")
        return static_model(tables, self.folder / "model_state.txt")

    # -------------------------------------------------------------------------
    # Whole circuit
    # -------------------------------------------------------------------------
    def whole_run(self, code, pin_dbm, iload_ua, rail, vg_reg, control, pumps, name, cycles=WHOLE_CYCLES,
                  hold_rail=None, extra_ic=None, uic=False, saved_extra=(), points=POINTS,
                  load=None, envelope=None, method=None):
        trims = " ".join("vrail" if (code >> bit) & 1 else "0" for bit in range(4, -1, -1))
        ic = {}
        if control is not None:
            ic |= {f"xdut.{node}": value for node, value in control.nodes_for_output(vg_reg).items()}
        if pumps:
            ic |= self.front_presets("xdut.xfront.", pumps)
        ic |= extra_ic or {}
        if rail is not None:
            ic["vrail"] = rail
        if vg_reg is not None:
            ic["xdut.vg_reg"] = vg_reg
        if hold_rail is not None:
            ic.pop("vrail", None)
        if uic and rail is not None:
            # the storage capacitors keep their charge behind a series resistor
            ic |= {f"xdut.{name}.1": rail for name in STORE_CAPS}
        supply = f"vhold vrail 0 {hold_rail}" if hold_rail is not None else ""
        saved = ["v(vrail)", "v(xdut.vg_reg)", "v(xdut.vg_ov)"] + [f"v(xdut.{node})" for node in MILLER]
        saved += [f"v({node})" for node in saved_extra]
        if hold_rail is not None:
            saved.append("i(vhold)")
        presets = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in ic.items()) if ic else ""
        stop = cycles * PERIOD
        step = PERIOD / points
        body = f"""
xdut   rfp rfn vrail 0 {trims} kamora
xsrc   rfp rfn env dipole pin_dbm={pin_dbm}
venv   env 0 {envelope or 1}
iload  vrail 0 {load or f'{iload_ua}u'}
{supply}
{presets}
{f'.option method={method}' if method else ''}
.save {' '.join(saved)}
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.6e} 0 {step:.4e} {'uic' if uic else ''}
wrdata {name}.txt {' '.join(saved)}
.endc
"""
        self.simulate(f"whole circuit, {pin_dbm} dBm, {iload_ua} uA", body, name)
        return spicerun.read_table(self.folder / f"{name}.txt")

    def integrator_gain(self, code, rail, control, temp=None):
        """|d VG_REG / d rail| times 2 pi f at INTEGRATOR_HZ, chain held at the rail."""
        bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
        trims = " ".join("vrail" if bit else "0" for bit in bits)
        nodeset = " ".join(f"v({node})={value:.6f}" for node, value in control.nodes_at(rail).items())
        body = f"""
xamp   vfb vref vg_reg nbias vrail 0 hold error_amp
xref   vrail 0 vref nbias ref_ok reference
xclamp vrail 0 ref_ok vg_reg vg_ov hold startup_clamp
xdiv   vrail 0 {trims} vfb trim_divider
xshunt 0 0 vg_reg vg_ov 0 shunt_array
vrail  vrail 0 dc {rail:.7f} ac 1
.nodeset {nodeset}
.control
{f'option temp={temp}' if temp is not None else ''}
ac lin 1 {INTEGRATOR_HZ} {INTEGRATOR_HZ}
let integ = mag(v(vg_reg)) * 2 * pi * {INTEGRATOR_HZ}
print integ
.endc
"""
        log = self.simulate("integrator gain of the control chain", body, "integrator")
        found = spicerun.values(log)
        if "integ" not in found:
            raise MeasureFailure("the integrator gain run printed nothing")
        return found["integ"]

    def regulate(self, code, pin_dbm, iload_ua, temp=None):
        """Rail over the last 100 cycles; None where the run never settled."""
        state = self.settled_state(code, pin_dbm, iload_ua, temp)
        control, rows = state["control"], state["rows"]
        print(f"model_rail_v = {state['rail_v']:.6f}")
        print(f"model_vg_reg_v = {state['vg_reg_v']:.6f}")
        print(f"plant_ua_per_v = {state['plant_ua_per_v']:.4f}")
        if state["status"] != "regulating":
            print(f"# static model: {state['status']}")
        integrator = self.integrator_gain(code, state["rail_v"], control, temp)
        print(f"integrator_per_s = {integrator:.4g}")
        tried, correction, offset = [], 0.0, 0.0
        for attempt in range(RESTARTS + 1):
            if attempt:
                state = self.solve(control, rows, iload_ua + correction)
            rail, vg = state["rail_v"], state["vg_reg_v"]
            table = self.whole_run(code, pin_dbm, iload_ua, rail + offset, vg, control, state["nodes"],
                                   f"whole{attempt}")
            figures = settle_figures(table, self.store_pf, integrator)
            for key in ("net_ua", "drift_mv", "rail_error_mv", "ripple_mv"):
                print(f"{key} = {figures[key]:.4f}")
            if figures["settled"]:
                return figures["rail_v"], attempt
            # Once the surplus is small, the rail is also moved by part of the
            # integral path's error, which the carrier's ripple leaves apart
            # from the DC relation.
            tried.append((correction, figures["net_ua"]))
            correction = next_correction(tried, iload_ua)
            if abs(figures["net_ua"]) <= 2 * NET_LIMIT_UA:
                offset = max(min(offset + 0.4 * figures["rail_error_mv"] * 1e-3, 0.03), -0.03)
        return None, RESTARTS


def gate_preset(time, trace, start_read, stop):
    """Preset for a shunt gate node: its read-window average less the step
    that the carrier couples into it over its first TURN_ON_CYCLES cycles."""
    if len(time) < 2 or time[-1] - time[0] < TURN_ON_CYCLES * PERIOD or start_read < time[0] + TURN_ON_CYCLES * PERIOD:
        raise MeasureFailure("a gate trace shorter than its turn-on and read windows")
    turn_on = measure.average(time, trace, time[0], time[0] + TURN_ON_CYCLES * PERIOD) - trace[0]
    return measure.average(time, trace, start_read, stop) - turn_on


def next_correction(tried, iload_ua):
    """Extra model load for the next restart from (correction, net uA) pairs.

    A surplus means the rectifier gives more than the model at the preset
    gate, so the model is solved with that much less load, which asks for more
    cut. The loop takes back part of the start error within the run, so the
    first step is scaled up by that share, and later ones follow a secant
    over the runs where its slope has the physical sign."""
    correction, net = tried[-1]
    step = -net / LOOP_TAKEBACK
    if len(tried) >= 2 and tried[-1][0] != tried[-2][0]:
        secant = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if secant > 0:
            step = -net / secant
    # the static model has no table below zero load
    return max(correction + step, -iload_ua)


# -----------------------------------------------------------------------------
# Control sweep table
# -----------------------------------------------------------------------------

class ControlTable:
    def __init__(self, table, nodes):
        order = sorted(range(len(table["v-sweep"])), key=lambda index: table["v-sweep"][index])
        self.rail = [table["v-sweep"][index] for index in order]
        self.columns = {node: [table[f"v({node})"][index] for index in order] for node in nodes}
        self.current = [-table["i(vrail)"][index] * 1e6 for index in order]
        self.vout = self.columns["vg_reg"]

    def rows(self):
        # keep the part where the output still rises, so the model's inverse is single-valued
        kept, last = [], -1.0
        for rail, vout, current in zip(self.rail, self.vout, self.current):
            if vout > last + 1e-9:
                kept.append((rail, vout, current))
                last = vout
        return kept

    def mid(self):
        return 0.5 * (min(self.vout) + max(self.vout))

    def active_range(self):
        """Rails over which the output swings from 5% to 95% of its range on
        its rising edge, widened by ACTIVE_MARGIN. The output follows the rail
        once it saturates, so the edge is searched outward from the mid
        crossing and ends where the slope falls below EDGE_SHARE of the
        slope at the crossing."""
        if max(self.vout) - min(self.vout) < 0.2:
            raise MeasureFailure("the amplifier output never swings over the rail sweep")
        mid = self.mid()
        rising = [index for index in range(len(self.vout) - 1) if self.vout[index] < mid <= self.vout[index + 1]]
        if not rising:
            raise MeasureFailure("the amplifier output never rises through its mid level")
        low_level = min(self.vout) + 0.05 * (max(self.vout) - min(self.vout))
        high_level = min(self.vout) + 0.95 * (max(self.vout) - min(self.vout))
        low, high = rising[0], rising[0] + 1
        steep = EDGE_SHARE * self.slope(low)
        while low > 0 and self.vout[low] > low_level and self.slope(low - 1) > steep:
            low -= 1
        while high < len(self.vout) - 1 and self.vout[high] < high_level and self.slope(high) > steep:
            high += 1
        return self.rail[low] - ACTIVE_MARGIN, self.rail[high] + ACTIVE_MARGIN

    def slope(self, index):
        """Output per volt of rail between sweep points index and index + 1."""
        return (self.vout[index + 1] - self.vout[index]) / (self.rail[index + 1] - self.rail[index])

    def covers_output(self, vout):
        return min(self.vout) < vout < max(self.vout)

    def rail_for_output(self, vout):
        return measure.crossing(self.rail, self.vout, vout)

    def nodes_for_output(self, vout):
        """Every node where the output passes vout, so the presets agree with
        the preset VG_REG whatever rail a restart starts from."""
        kept, last = [], -1.0
        for index, value in enumerate(self.vout):
            if value > last + 1e-9:
                kept.append(index)
                last = value
        outputs = [self.vout[index] for index in kept]
        if not outputs[0] <= vout <= outputs[-1]:
            raise MeasureFailure(f"output {vout:.4f} V is outside the swept range")
        found = {node: measure.interpolate(outputs, [column[index] for index in kept], vout)
                 for node, column in self.columns.items()}
        found["vg_reg"] = vout
        return found

    def nodes_at(self, rail):
        return {node: measure.interpolate(self.rail, column, rail) for node, column in self.columns.items()}

    def input_at(self, rail):
        return measure.interpolate(self.rail, [fb - ref for fb, ref in zip(self.columns["vfb"], self.columns["vref"])], rail)

    def divider_gain(self, rail):
        low, high = max(self.rail[0], rail - 0.01), min(self.rail[-1], rail + 0.01)
        return (measure.interpolate(self.rail, self.columns["vfb"], high)
                - measure.interpolate(self.rail, self.columns["vfb"], low)) / (high - low)


class MeasureFailure(RuntimeError):
    pass


def settle_figures(table, store_pf, integrator):
    """The settle conditions over the last 100 cycles of a whole-circuit run.

    integrator is the rate of VG_REG per volt of rail, below the amplifier's
    zero (1/s). The Miller capacitor's drift over the window, divided by it,
    is the rail error that the integral path still has to remove. The
    projected drift of the net current over the loop's time constant is
    printed only, because the loop returns that transient to the set point."""
    time = table["time"]
    stop = time[-1]
    start = stop - READ_CYCLES * PERIOD
    rail = table["v(vrail)"]
    net_ua = measure.cycle_slope(time, rail, start, stop, PERIOD) * store_pf * 1e-12 * 1e6
    drift = abs(net_ua) * 1e-6 * LOOP_TAU / (STORE_PF * 1e-12)
    if integrator <= 0:
        raise MeasureFailure("the integrator gain must be positive")
    miller = [high - low for high, low in zip(table[f"v(xdut.{MILLER[0]})"], table[f"v(xdut.{MILLER[1]})"])]
    error = -measure.cycle_slope(time, miller, start, stop, PERIOD) / integrator
    return {
        "rail_v": measure.average(time, rail, start, stop),
        "net_ua": net_ua,
        "drift_mv": drift * 1e3,
        "rail_error_mv": error * 1e3,
        "ripple_mv": measure.ripple(time, table["v(xdut.vg_reg)"], stop - RIPPLE_CYCLES * PERIOD, stop, PERIOD) * 1e3,
        "settled": abs(net_ua) <= NET_LIMIT_UA and abs(error) <= ERROR_LIMIT,
    }


def static_model(tables, state_path):
    binary = spicerun.root() / "build" / "model" / "kamora_static"
    if not binary.is_file():
        raise SpiceError(f"{binary} is missing: run make model")
    done = subprocess.run([str(binary), f"+tables={tables}", f"+state={state_path}"], capture_output=True, text=True)
    if done.returncode != 0 or not Path(state_path).is_file():
        raise SpiceError(f"static model failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    state = {"nodes": []}
    for line in Path(state_path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == "status":
            state["status"] = words[1]
        elif words[0] == "node":
            state["nodes"].append(float(words[2]))
        else:
            state[words[0]] = float(words[1])
    for key in ("status", "rail_v", "vg_reg_v", "plant_ua_per_v"):
        if key not in state:
            raise SpiceError(f"static model state lacks {key}")
    return state


# -----------------------------------------------------------------------------
# Bench entry points
# -----------------------------------------------------------------------------

def condition(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None or value == "":
        if default is None:
            raise SpiceError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(value)


def bench_regulate(bench, code=16):
    rail, restarts = bench.regulate(code, condition("pin_dbm"), condition("iload_ua"))
    print(f"restarts = {restarts}")
    if rail is None:
        print("# rail never settled within the restarts: no rail figure")
        return
    print(f"rail_v = {rail:.6f}")


def trim_search(bench, target=0.80, temp=27.0):
    """Successive approximation from the MSB on the set point, as the production task does."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if bench.setpoint(trial, temp) <= target:
            code = trial
    return code


def bench_rail_trimmed(bench):
    code = trim_search(bench)
    print(f"trim_code = {code}")
    rail, restarts = bench.regulate(code, condition("pin_dbm"), condition("iload_ua"))
    print(f"restarts = {restarts}")
    if rail is None:
        print("# rail never settled within the restarts: no rail figure")
        return
    print(f"rail_v = {rail:.6f}")


def bench_sensitivity(bench, rail=0.76):
    # a trimmed part: untrimmed, the set point may sit below the held rail
    code = trim_search(bench)
    print(f"trim_code = {code}")
    pin = condition("pin_dbm")
    _, pumps, _ = bench.rectifier_run(rail, 0.0, pin, cycles=BLOCK_CYCLES)
    table = bench.whole_run(code, pin, 0.0, None, None, None, pumps, "whole", hold_rail=rail)
    time = table["time"]
    stop = time[-1]
    load = measure.average(time, table["i(vhold)"], stop - READ_CYCLES * PERIOD, stop) * 1e6
    print(f"load_ua = {load:.4f}")


def bench_overvoltage(bench, preset=1.20):
    pin, iload = condition("pin_dbm"), condition("iload_ua")
    # hold armed: every node but the rail at 0 V
    armed = bench.whole_run(16, pin, iload, preset, None, None, None, "armed", uic=True)
    # every block settled at the preset rail, clamp and loop free to act
    settled = bench.whole_run(16, pin, iload, preset, None, None, None, "settled")
    for name, table in (("armed", armed), ("settled", settled)):
        time, rail = table["time"], table["v(vrail)"]
        print(f"rail_peak_v = {measure.peak(time, rail):.5f}")
        print(f"rail_end_v = {measure.average(time, rail, time[-1] - 20 * PERIOD, time[-1]):.5f}")


BENCHES = {"regulate": bench_regulate, "rail_trimmed": bench_rail_trimmed,
           "sensitivity": bench_sensitivity, "overvoltage": bench_overvoltage}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kamora whole-circuit rail benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--code", type=int, default=16)
    arguments = parser.parse_args(argv)
    bench = Bench()
    try:
        if arguments.bench == "regulate":
            bench_regulate(bench, arguments.code)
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
