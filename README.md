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
made by `signoff run signoff/kamora.toml` inside the fresh-clone `.ci/run`
of commit 1ab23ae on this machine (2026-12-24). Every figure is a
transistor-level schematic simulation. No layout is drawn yet, so none is
from an extracted netlist, and the model rows have no model yet.
`signoff/pending` lists each row that is not met, with its figure. The
margin is the distance from the worst figure to the limit.

| Row                     | Limit            | Worst figure, corner                  | Margin   | Status  |
|-------------------------|------------------|---------------------------------------|----------|---------|
| regulation_typical      | 0.76 to 0.84 V   | 0.8014 to 0.8044 V, 4 of 4 points     | 35.6 mV  | met     |
| regulation              | 0.704 to 0.896 V | 0.7319 to 0.8635 V; 11 of 12 points   | 27.9 mV  | pending |
| rail_trimmed_low, _high | 0.76 to 0.84 V   | 0.7832 to 0.7980 V; 20 of 24 points   | 23.2 mV  | pending |
| setpoint                | 0.704 to 0.896 V | 0.7328 V, ff_hot (0.8615 V, ss_cold)  | 28.8 mV  | met     |
| setpoint_mismatch       | 0.704 to 0.896 V | 0.7723 to 0.8412 V, tt, 30 seeds      | 54.8 mV  | met     |
| trim_span_down          | 14 % or more     | 15.76 %, tt                           | 1.76 %   | met     |
| trim_span_up            | 14 % or more     | 14.71 %, tt                           | 0.71 %   | met     |
| sensitivity             | 10 uA or more    | 22.1 uA, ss_cold, trimmed code        | 12.1 uA  | met     |
| overvoltage             | 1.32 V or less   | 1.20 V (the preset), both starts      | 0.12 V   | met     |
| control_current         | 3 uA or less     | 2.47 uA, tt                           | 0.53 uA  | met     |
| phase_margin            | 45 deg or more   | 49.7 deg, ff_hot, 0 dBm, 10 uA        | 4.7 deg  | met     |
| reference_start         | 5 us or less     | 2.75 us, tt                           | 2.25 us  | met     |
| amplifier_start         | 5 us or less     | 2.74 us, ss_cold                      | 2.26 us  | met     |
| sensitivity_stretch     | 10 uA at -13 dBm | 15.6 uA, tt                           | 5.6 uA   | met     |
| efficiency_stretch      | 30 % or more     | 30.55 %, tt                           | 0.55 %   | met     |
| model and logic rows    | see limits file  | not built                             |          | pending |

The sensitivity row holds for a trimmed part (the code found at 27 C). At
TRIM=16 it fails at ff_hot, where the set point (0.7328 V) lies below the
held 0.76 V and the shunts take the current.

The reference now holds REF_OK until VREF has settled, which delays the
hand-over of the shunts and leaves the 0 dBm start outside its window at tt
and ss_cold (section 3.1). Some 0 dBm rail points still end their 300
cycles in the loop's slow settling, so ss_cold at 0 dBm and 10 uA and four
rail_trimmed points gave no rail within the three restarts
(`doc/failures.rst` 10.51).

The design review's own rows are in `signoff/kamora.toml`. The table below
gives the main ones from the same run.

| Row                         | Limit              | Worst figure, corner              | Status  |
|-----------------------------|--------------------|-----------------------------------|---------|
| amplifier_gain              | 60 dB or more      | 68.2 dB, ff_hot                   | met     |
| amplifier_ramp_up, _down    | 100 mV/us or more  | 193 and 224 mV/us, ss_cold        | met     |
| amplifier_band_up, _down    | 100 mV/us or more  | 5.8 and 5.9 mV/us, ss_cold        | pending |
| amplifier_boost_rest        | 2 nA or less, 30 seeds, tt | 0.34 nA                   | met     |
| amplifier_hold_fall         | 5 mV or less       | 0.40 mV, ss_cold                  | met     |
| amplifier_current           | 2.0 uA or less, tt | 1.82 uA                           | met     |
| loop_crossover              | 200 kHz or more    | 319 kHz, ff_hot, 0 dBm, 1 uA      | met     |
| ref_ok_settled              | 1 % or less        | 1.40 %, ff_hot (10 us ramp)       | pending |
| ref_ok_delay                | 1 us or less       | 2.98 us, ss_cold                  | pending |
| ref_start_overshoot         | 1 % or less        | 15.3 %, ss_cold (10 us ramp)      | pending |
| clamp_trip_level            | 0.92 to 1.10 V     | 0.968 to 1.075 V                  | met     |
| clamp_trip_delay            | 50 ns or less      | 38.3 ns, ss_cold                  | met     |
| clamp_step_on               | 25 ns or less      | 12.3 ns, tt                       | met     |
| clamp_ramp_lead             | 0 mV or less       | -9.2 mV, ff_hot                   | met     |
| hold_release, hold_rearm    | 0.62 to 0.70 V, 0.50 to 0.55 V | 0.655 to 0.684 V, 0.517 to 0.541 V | met |
| brownout_rearm              | re-armed           | not at ss_cold                    | pending |
| clamp_current               | 0.3 uA or less, tt | 0.296 uA                          | met     |
| control_current_corners     | 3.6 uA or less     | 4.26 uA, ff_hot                   | pending |
| regulate_end_codes_low      | 0.62 to 0.92 V     | no rail at ff_hot                 | pending |
| regulate_end_codes_high     | 0.62 to 0.92 V     | 0.9215 V, tt; no rail at ss_cold  | pending |

The boost-at-rest row runs its 30 seeds at tt, as sign-off runs mismatch
rows. Block runs of the same bench at ff_hot gave 9.9 to 25.9 nA of push at
the balance over the 30 seeds, from the copy-based boost's leakage at 85 C,
so the boost is not off at rest there.

The rail benches print the static model's prediction (`model_rail_v`)
beside the transistor rail. The figure below shows the regulate runs at tt
from the same run (schematic), drawn by `make plots`. The rail is read in
the grey window. Each trace is the run that was accepted.

![Regulate runs at tt](doc/regulate_tt.png)

## 3. Start-up, steps and loop

### 3.1 Start-up from an empty capacitor

The `startup` bench runs the whole circuit from every node at 0 V, for 15 us
at -10 dBm with 10 uA and for 3 us at 0 dBm with 1 uA. The rail at the end
is given as the lowest and highest 20-cycle mean over the last 0.5 us. The
release fall is the largest drop of VG_REG below its running maximum from
the hold's release to the end of the run. The table gives the figures of
the same fresh-clone sign-off run (schematic, commit 1ab23ae).

| Corner  | Input, load     | Rail at the end     | Settled (5 %) | Peak    | VG_OV on below release | Release fall | Status  |
|---------|-----------------|---------------------|---------------|---------|------------------------|--------------|---------|
| tt      | -10 dBm, 10 uA  | 0.8014 to 0.8016 V  | 8.56 us       | 1.108 V | 21.3 ns                | 719 mV       | met     |
| tt      | 0 dBm, 1 uA     | 0.854 to 0.966 V    | not settled   | 1.164 V | 21.3 ns                | 231 mV       | pending |
| ss_cold | -10 dBm, 10 uA  | 0.870 to 0.872 V    | 9.75 us       | 1.033 V | 39.1 ns                | 122 mV       | met     |
| ss_cold | 0 dBm, 1 uA     | 0.863 to 1.091 V    | 2.97 us       | 1.108 V | 41.5 ns                | 60 mV        | pending |
| ff_hot  | -10 dBm, 10 uA  | 0.7327 V            | 3.98 us       | 1.006 V | 23.5 ns                | 269 mV       | met     |
| ff_hot  | 0 dBm, 1 uA     | 0.788 to 0.851 V    | 2.46 us       | 1.060 V | 24.0 ns                | 191 mV       | met     |

The status gives the window rows. The release-fall rows (10 mV or less) are
missed at every corner and are pending. VG_OV never turned on below the
corner's static trip before the rail had reached it. At -10 dBm every
corner ends inside the untrimmed window. At 0 dBm the rail reaches the
overvoltage trip about 0.3 us into the start and cycles on the clamp until
REF_OK, which now rises only once VREF has settled, 2.2 us into the start
at tt and 2.8 us at ss_cold (plot below). Once the shunts are handed over
the rail falls at only about 70 mV/us, so it is still above the window at
3 us at tt and ss_cold. After the release VG_REG jumps and falls back,
because the amplifier winds OUT1 behind the hold. A hold of OUT1 at a
replica level was built and gave a monotonic release in the block bench,
but VG_REG then climbs from 0 V at the first stage's slow band rate and the
-10 dBm start at ss_cold ended at 0.904 to 0.917 V, so it was taken out
(`doc/failures.rst` 10.8, 10.52). The plots are from the same sign-off run.

![Start-up at tt](doc/startup_tt.png)

![Start-up at 0 dBm, tt and ss_cold](doc/startup_0dbm.png)

### 3.2 Load and input steps

`make steps` runs the whole circuit at tt from the model's settled state,
0.8 us before the step and 7.2 us after it, and writes `doc/steps_tt.csv`
and the plot below (record run of 2026-12-24 on commit 40e1e47, schematic,
six runs in parallel, 4610 s of CPU in all). That commit's amplifier also
held a hold path for OUT1, off in these runs, which was later taken out
together with a change of the overvoltage tap; the record has not been run
again on the final circuit. Every figure is read on means
over 20 carrier cycles. Recovery is the time after the step's start for the
rail to enter and stay within 5 % of the set point, the rail's mean over
the 0.2 us before the step, to the end of the run. The VG_REG overshoot is
its largest excursion past its final value in the direction it moved. The
aims are a recovery of 4 us or less, a peak of 1.32 V or less and an
overshoot of 20 mV or less.

| Case                              | Set point | Rail at end | Recovery | Peak    | Lowest  | VG_REG overshoot | Hold re-armed |
|-----------------------------------|-----------|-------------|----------|---------|---------|------------------|---------------|
| -10 dBm, load 1 to 10 uA          | 0.806 V   | 0.801 V     | 1.10 us  | 0.806 V | 0.757 V | 2 mV             | no            |
| -10 dBm, load 10 to 1 uA          | 0.804 V   | 0.803 V     | 0.97 us  | 0.848 V | 0.803 V | 2 mV             | no            |
| 1 uA, input -10 to 0 dBm          | 0.806 V   | 0.774 V     | 6.43 us  | 0.951 V | 0.720 V | 239 mV           | no            |
| 1 uA, input 0 to -10 dBm          | 0.802 V   | 0.786 V     | 5.47 us  | 0.802 V | 0.705 V | 51 mV            | no            |
| 10 uA, input -10 to 0 dBm         | 0.804 V   | 0.806 V     | 2.11 us  | 0.969 V | 0.791 V | 195 mV           | no            |
| 10 uA, input 0 to -10 dBm         | 0.803 V   | 0.797 V     | 3.83 us  | 0.803 V | 0.659 V | 155 mV           | no            |

Both input steps at 1 uA fail the specification's 5 us recovery, on the
recorded commit and on the final circuit (5.98 us up and 5.45 us down, the
two cases alone at tt on commit 92b53db, schematic).

The load steps and the input steps at 10 uA come back within 4 us. Both
input steps at 1 uA miss it. After the step up the rise boost stays on
after the rail has turned and takes VG_REG 239 mV past its final value, so
the rectifier is cut and the rail falls at the load's rate to 0.720 V,
rings, and is still 3 % low at the end. After the steps down the rail rings
near 0.9 MHz as the fall boost switches at the extremes of the error, then
creeps back with the nulling zero's 1.8 us time constant (`doc/failures.rst`
10.50, 10.51). The boost's release on the rail's turn is not built, so no
case meets the 20 mV overshoot aim.

![Steps at tt](doc/steps_tt.png)

### 3.3 Loop

`loop_ac` runs at every corner, at -10 and 0 dBm and 1 and 10 uA. The front
end is linearised from block runs there: the plant is the rectifier's
output current per volt of VG_REG and its output resistance at the operating
point, from runs with the rail and the gate held. Over the twelve points the
phase margin is 49.7 to 76.8 degrees and the crossover 319 kHz to 1.27 MHz
(the fresh-clone sign-off run of commit 1ab23ae). The built loop is the
plan's two-stage Miller loop, with a slew boost that adds current once the
input pair's currents split well outside the 5 % band. Half of the nulling
resistor is rppd, so the gain above the zero is highest at ff_hot, where the
plant is weakest. VREF's own coupling from the rail enters the loop too
(`doc/failures.rst` 4.10). The lowest margin is now at ff_hot, 0 dBm and
10 uA.

`make smallstep` checks the linearised loop against the whole circuit. It
steps the input by 1 dB up and down, with a 0.1 us envelope edge, at tt
from the settled state, and prints VG_REG's overshoot past its final value
and the ratio of successive peaks of the ring beside loop_ac's crossover
and margin at the same point. The table gives the record run of 2026-12-24
on commit 40e1e47 (schematic, four runs in parallel, 1905 s of CPU), with
the same caveat as the steps record.

| Step, point            | VG_REG move | Overshoot | Ring ratio | loop_ac crossover | loop_ac margin |
|------------------------|-------------|-----------|------------|-------------------|----------------|
| up, -10 dBm, 10 uA     | +12.3 mV    | 6.5 %     | no ring    | 517 kHz           | 71.5 deg       |
| down, -10 dBm, 10 uA   | -14.4 mV    | 3.4 %     | no ring    | 517 kHz           | 71.5 deg       |
| up, 0 dBm, 1 uA        | +9.7 mV     | 12.8 %    | no ring    | 595 kHz           | 67.8 deg       |
| down, 0 dBm, 1 uA      | -9.8 mV     | 5.9 %     | no ring    | 595 kHz           | 67.8 deg       |

No case rings past 0.1 mV, as a margin near 70 degrees predicts, so the
linearised loop agrees with the transistors in small signal, and loop_ac is
kept as it is. The 0.9 MHz ring of the 10 dB steps comes from the boosts
switching at the extremes of the error (`doc/failures.rst` 10.50). After
each small step the rail comes back toward its set point at a constant
VG_REG with the nulling zero's 1.8 us time constant, still 5 to 11 mV off
3 us after the step. The rectifier is nearly a current source, so the plant
integrates, and with the amplifier's integrator the whole error decays with
the zero (`doc/failures.rst` 10.51).

![Small steps at tt](doc/smallstep_tt.png)

## 4. Use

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

Records too long for sign-off are make targets, and their figures are
written into this README, failures too: `make steps` (load and input steps
at tt, about 17 minutes with `KAMORA_JOBS=6`, which runs the six cases on
six cores), `make smallstep` (1 dB input steps at tt beside loop_ac, about
10 minutes with `KAMORA_JOBS=4`) and `make startup-long` (the 0 dBm
start-up held for 8 us at tt, about 10 minutes). `make plots` draws the
start-up plots from the last sign-off run.

## 5. Run times

CPU times are from the fresh-clone `.ci/run` of commit 1ab23ae
(2026-12-24, 8 cores, empty HOME), one ngspice thread a run, with the other
runs sharing the cores.

| Run                                                          | CPU time                    |
|--------------------------------------------------------------|-----------------------------|
| One regulate or rail_trimmed point, first run                | 66 to 110 s                 |
| One point with restarts, or one that gave no rail            | 118 to 290 s                |
| Start-up, 15 us at -10 dBm and 10 uA                         | 1449 to 1468 s              |
| Start-up, 3 us at 0 dBm and 1 uA                             | 335 to 402 s                |
| Step run, 8 us with its settled state (`make steps`)         | 4610 s for six              |
| Small-step run, 3.8 us with loop_ac (`make smallstep`)       | 1905 s for four             |
| `signoff run signoff/kamora.toml`, spec check, 8 cores       | 36.3 min wall (2179 s)      |

The start-up runs at -10 dBm are the longest. They integrate with the
trapezoidal rule (`doc/failures.rst` 1.3). Sign-off starts the project's
rows after the specification's own, so these runs start about 13 minutes
in and end the spec check. The planted faults took 121 s after it, and the
whole `.ci/run` took 38.8 minutes of wall time (2330 s), inside the
45-minute budget. That run ended SIGNOFF FAIL only because one new row was
not yet listed in `signoff/pending`. A second fresh-clone run, of commit
b991c61 with the pending list completed, ended SIGNOFF OPEN with the same
figures in 2504 s (41.7 minutes, faults 107 s).

## 6. Layout of the project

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
