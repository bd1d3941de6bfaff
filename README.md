# Kamora

Kamora is an analog hard macro on IHP SG13G2 that turns a 915 MHz carrier
from a balanced 50 ohm dipole into a regulated 0.80 V rail for a batteryless
sensor tag. A differential L-match feeds a three-stage cross-coupled
differential-drive (CCDD) rectifier, which charges a 50 pF storage capacitor.
The rail is regulated on the input side. An error amplifier compares the
divided rail with an on-chip reference and drives NMOS shunts across the
rectifier input, which detune the match when the rail is high. A start-up and
overvoltage clamp holds the shunts off until the rail and the reference are
valid, and turns a separate shunt segment and a rail bleed on above a safe
level. A 5-bit trim tap sets the regulation point after production test.
Every transistor is sg13_lv.

```
 dipole   series L/2                   kamora
 50 ohm   Q = 15     RF_P  +-----------------------------------------------------------+
 (+) --25R--LLL--------o---+--+ match C +-- shunt_array --+-- rectifier ---+-- VRAIL --o--> tag
 (-) --25R--LLL--------o---+--+ (cmim)  +--  (NMOS)     --+--  3 x CCDD  --+           |   1 to 10 uA
                     RF_N  |  200k rhigh     VG_REG  VG_OV                50 pF       |
                           |  bias to VSS      ^       ^                  (cmim)      |
                           |                   |   startup_clamp <---- VRAIL           |
                           |               error_amp <-- VFB -- trim_divider <-- TRIM[4:0]
                           |                   ^                                      |
                           |                   +-- VREF, NBIAS -- reference            |
                           +---------------------------------------------- VSS -------+
```

## 1. Ports

| Port      | Direction | Description                                          |
|-----------|-----------|------------------------------------------------------|
| RF_P      | input     | RF input, positive leg, after the series inductor    |
| RF_N      | input     | RF input, negative leg, after the series inductor    |
| VRAIL     | output    | Regulated rail, 0.80 V, 50 pF storage in the macro   |
| VSS       | ground    | Ground and substrate                                 |
| TRIM[4:0] | input     | Static trim code at rail levels, 16 is untrimmed     |

The series inductors (43 nH each leg, Q = 15) sit outside the macro and are
simulated from `spice/lmatch.spice`. The netlist names the trim pins TRIM4 to
TRIM0.

## 2. Results

The table gives the figures of the specification's rows from the schematic,
made by `signoff run signoff/kamora.toml` on this machine (run of 2026-12-22).
Every figure is a transistor-level schematic simulation. No layout is drawn
yet, so none is from an extracted netlist, and the model rows have no model
yet. `signoff/pending` lists each row that is not met, with its figure.

| Row                     | Limit                | Figure (worst, range)                          | Status  |
|-------------------------|----------------------|------------------------------------------------|---------|
| regulation_typical      | 0.76 to 0.84 V       | 0.7765 V; 0.7765 to 0.7950 V over 4 points     | met     |
| regulation              | 0.704 to 0.896 V     | 0.7205 to 0.8846 V; 4 of 12 points unsettled   | pending |
| rail_trimmed_low, _high | 0.76 to 0.84 V       | 0.7798 to 0.8293 V; 11 of 24 points unsettled  | pending |
| setpoint                | 0.704 to 0.896 V     | 0.8949 V at ss_cold; 0.7267 to 0.8949 V        | met     |
| setpoint_mismatch       | 0.704 to 0.896 V     | 0.7578 V; 0.7578 to 0.8146 V over 30 seeds     | met     |
| trim_span_down          | 14 % or more         | 17.5 %                                         | met     |
| trim_span_up            | 14 % or more         | 16.6 %                                         | met     |
| sensitivity             | 10 uA or more        | 22.8 uA at ss_cold; 22.8 to 34.1 uA            | met     |
| overvoltage             | 1.32 V or less       | 1.20 V (the preset), both starts               | met     |
| control_current         | 3 uA or less         | 1.17 uA at tt                                  | met     |
| phase_margin            | 45 deg or more       | 78.1 deg; 78.1 to 102.1 deg over 12 points     | met     |
| reference_start         | 5 us or less         | 2.27 us at ss_cold                             | met     |
| amplifier_start         | 5 us or less         | 2.24 us at ss_cold                             | met     |
| sensitivity_stretch     | 10 uA at -13 dBm     | 16.9 uA at tt                                  | met     |
| efficiency_stretch      | 30 % or more         | 30.6 % at tt                                   | met     |
| model and logic rows    | see the limits file  | not built                                      | pending |

The design review's own rows are in `signoff/kamora.toml`. Of those, the
brown-out re-arm at ss_cold, the 200 kHz loop crossover at the weakest
operating point (83 kHz) and the 60 dB amplifier gain (32 dB at ff_hot) are
missed and listed in `signoff/pending`. The rail benches print the static
model's prediction (`model_rail_v`) beside the transistor rail.

The figure below shows the four accepted regulate runs at tt from the same
run (schematic), drawn by `make plots`. The rail is read in the grey window.
VG_REG carries about 50 mV of carrier ripple, coupled through the shunts'
gate capacitance, which the amplifier's output does not hold.

![Regulate runs at tt](doc/regulate_tt.png)

## 3. Use

Two commands do all of the set-up and work, from the project's root. The
first builds the netlists and the model and runs the whole circuit at the
typical corner, printing the rail at -10 and 0 dBm and 1 and 10 uA. The
second runs the unit tests and `signoff run` on each configuration in
`signoff/`.

```
make
make test
```

The project needs ngspice, xschem, Verilator, Python 3 with pytest (and
matplotlib for `make plots` only), the IHP
SG13G2 PDK under `$PDK_ROOT`, and the sign-off tool `signoff`. Only a
`signoff run` that ends in SIGNOFF PASS is signed off. `.ci/run` installs
what is missing and runs `make test`.

## 4. Run times

CPU times were measured on this machine with one ngspice thread.

| Run                                                         | CPU time        |
|-------------------------------------------------------------|-----------------|
| Whole circuit, 300 carrier cycles (regulate, tt)             | 24.5 s          |
| Rectifier block run, 150 cycles with the rail held          | 3.1 s           |
| One regulate point with the static model and restarts       | 82 to 151 s     |
| `signoff run signoff/kamora.toml`, 8 cores                  | 16.0 min wall, 113 min CPU |

The whole `.ci/run` took 14.6 minutes of wall time on 8 cores in a fresh clone. The budgets are 90 s for a
whole-circuit run and 30 minutes for CI.

## 5. Layout of the project

| Folder      | Contents                                                        |
|-------------|-----------------------------------------------------------------|
| `xschem/`   | Leaf cells, schematics and symbols                              |
| `spice/`    | Hand-written top level `kamora` and the lumped match inductor   |
| `benches/`  | ngspice testbenches                                             |
| `scripts/`  | Bench drivers and measurements for the command benches          |
| `model/`    | SystemVerilog static model of the regulation loop               |
| `signoff/`  | Sign-off configuration, locked limits and the pending list      |
| `tests/`    | Unit tests, their inputs in `tests/cases/`, planted faults      |
| `doc/`      | Design review record and design failures                        |

The rail benches start from the settled state that the static model solves
from block runs at the same corner (rectifier and shunts with the rail and
VG_REG held, and a DC sweep of the control chain). Each runs 300 carrier
cycles and reads the rail over the last 100. The figure is accepted only with
the storage capacitor's net current within 1 uA and the Miller capacitor's
drift equal to less than 4 mV of rail. The projected drift of the net current
over 1.6 us is printed beside them. Otherwise the bench re-solves the model
with the run's net current as a correction and restarts, at most three
times, and prints no rail.
