==============================
Kamora design failures
==============================

Each entry records a failure met while designing, with its cause and the fix.
Figures name the bench and corner that showed them. All are schematic runs.

1. Integration
==============

1.1 Bad SPICE lines pass silently
---------------------------------
ngspice only warns about an element line that it cannot read, and then runs
the circuit without it. The bench scripts first read such a deck as a good
run. The warning text is now one of the errors that fail a run.

1.2 Slope of a rail with ripple
-------------------------------
A least-squares slope over a window of whole carrier cycles still picks up the
ripple, because a sine is not orthogonal to a ramp. With 10 mV of ripple the
net-current figure was off by 17 percent. The slope is now taken over the
per-cycle averages, which removes the ripple exactly.

1.3 Start-up runs under-resolved and slow
-----------------------------------------
The 15 us start-up at -10 dBm took 998 s on one core at tt, with 216,000 of
956,000 time points rejected. Over the first 0.5 us from empty the rail's
mean read 0.2456 V with gear at reltol 1e-4, 0.2487 V at reltol 5e-5 and
0.2501 V at 3e-5, so gear under-resolves the pump charge at the project's
tolerance. Trapezoidal integration read 0.2503 V with a third fewer points.
The long runs (start-up and steps) now use it: at tt the -10 dBm start-up
ends at the same 0.78639 V, settles at 5.84 against 5.89 us and peaks at
1.1026 against 1.1018 V in 649 s, the 0 dBm start-up ends within 1.2 mV in
146 against 218 s, and ff_hot at -10 dBm ends at 0.7059 V as before.

2. Start-up clamp
=================

2.1 Resistor-loaded detector without gain
-----------------------------------------
A single NMOS with an rhigh load was biased where the rhigh spread cancels
the threshold spread, but there its gain was below 2. At ff_hot the drain sat
mid-rail from 0.5 to 1.0 V, the next inverter drew 4.6 uA and the trip moved
to 1.0 V. The detector is now an NMOS and a PMOS driven from one tap, which
trips where the tap equals the difference of the two thresholds.

2.2 Wrong default at a low rail
-------------------------------
Two cascaded NMOS and rhigh stages read "rail good" while both were still off,
so VG_OV rose at a 0.3 to 0.5 V rail and the bleed loaded the start-up. One
sensing stage followed by CMOS inverters now reads "hold" and "not tripped"
until it has supply.

2.3 Slow overvoltage detector
-----------------------------
With 40 um long devices the detector tripped only after the 1.25 V peak of a
2.5 V/us ramp. Devices of 8 um and a feed-forward capacitor (CSPEEDOV) across
the upper string let the tap follow the edge.

2.4 Ramps too fast for static levels
------------------------------------
The detector gains about 12 from tap to level, so a 12.5 mV/us ramp read the
release above the trip. Static levels are read on ramps of 0.23 to
0.43 mV/us.

2.5 Dip re-armed the hold
-------------------------
The rail tap lagged a fast dip and re-armed the hold at a 0.65 V dip at tt.
A feed-forward capacitor of 8 um x 8 um (CSPEEDRAIL) fixed it; 12 um missed
the brown-out case.

3. Trim divider
===============

3.1 Tap pole below the loop
---------------------------
The body capacitance of the multi-megohm rhigh string put the tap pole at
1.08 MHz at tt and 0.76 MHz at ss_cold. A 90 fF cap_cmim across the upper leg
(CFF) leaves less than 9 degrees of lag up to 5 MHz.

3.2 Series trim step
--------------------
A series trim in the lower leg moves the set point by only about 0.55 of the
leg's change, so a 1.1 percent leg step reaches 14 percent in neither
direction. The step is 2.4 percent of the code-16 lower leg, about 1.3 percent
of set point at code 16.

4. Reference
============

4.1 Readings before the reference settled
-----------------------------------------
Sweeps read VREF 3 us after the rail came up, while the large gates on VREF
and on the PMOS mirror were still charging, and were 10 to 20 percent off.
Figures are read after 25 to 30 us, and the gate area on those nodes was kept
small.

4.2 Start-up leakage at ff_hot
------------------------------
A 1u/1u NMOS start device with its gate at 0 V leaked about 8 nA from the
PMOS gate node at 85 C, so the bias rose faster than proportional to
temperature and VREF drifted 5 percent. It was replaced by a long PMOS gated
by REF_OK, which sits at zero gate drive once the reference runs.

4.3 Start device too strong
---------------------------
A 0.3u/2u start device injected about 2 uA, pushed the core out of weak
inversion and held REF_OK low with VREF at 0.53 V. A 0.15u/10u device and a
detector that trips at a moderate cascode voltage fixed it.

4.4 Cascode node at the rail
----------------------------
Current injected into the cascode node let it rise to the rail during the
ramp and cut off the upper device, so start-up took about 5 us. Both mirror
units now feed VREF and the lower device was lengthened to 9.9 um.

4.5 Narrow detector device
--------------------------
A 0.15 um wide detector NMOS never overcame its mirror, which points to the
narrow-width threshold shift. It is 0.3 um wide.

4.6 One wide short-channel device per cell
------------------------------------------
A single 160u/0.13u NMOS (20.8 um2) under a long upper device gave a cascode
node of only 9 to 91 mV at tt over upper devices from 2u/1u to 80u/10u (core
deck with the beta multiplier, 100 nA). The wide device runs so far below its
threshold that the VT ln term of the size ratio cancels the threshold
difference. The short side of each cell is now a series string of 0.13 um
devices, which keeps 20 um2 of gate at a small W/L.

4.7 Threshold difference at zero drift keeps the process spread
---------------------------------------------------------------
The threshold difference of a 0.13 um and a 10 um NMOS is nearly the same at
the three corner conditions (0.220, 0.216 and 0.215 V at tt, ss_cold and
ff_hot) only because it rises with temperature (0.202 V at -40 C and 0.237 V
at 85 C at tt), while ss runs cold and ff hot. At 27 C it is 0.237 V at ss and
0.198 V at ff. Cancelling the drift therefore leaves the process spread. Over
about 350 core-deck variants, those with 2 percent of drift or less spread
from 19 to 22 percent between ss_cold and ff_hot, and those that spread 6 to
12 percent drifted 5 to 15 percent. A single cell also stays at 0.15 to 0.20 V,
below the 0.34 V that the amplifier's tail needs at ss_cold (tail 28 mV out
of saturation with VREF forced to 0.30 V), so the core is two cells in series.
The first two-cell cut (16 and 48 short devices, 8 x 1.71u/3u and
5.12u/4u long) read 0.3309, 0.3648 and 0.2934 V in reference_block at tt,
ss_cold and ff_hot, for a setpoint ratio of 1.244 between ss_cold and ff_hot
against 1.266 before. The kept cut reaches 1.170.

4.8 Detector on VREF no longer followed the level
-------------------------------------------------
With its gate on the threshold-difference VREF, the 0.3u/15u detector NMOS
tripped at 0.217 V at tt and 0.292 V at ss_cold (0.68 and 0.84 of VREF) and
below 0.2 V at ff_hot (DC trip with the corner bias), because its threshold
moves with the corners and VREF no longer does. In ramp at ss_cold the start
device held the bias high, and REF_OK rose at 3.2 us only after VREF had
overshot to 0.45 V. The detector gate is now on GATE2, which sits a
long-channel VGS above VREF and so follows the detector's own threshold. A
0.15u/40u device trips at 0.63, 0.59 and 0.71 of the final GATE2 at tt,
ss_cold and ff_hot, and REF_OK rises in ramp with VREF at 1.00, 1.08 and 1.00
of its final value.

4.9 Slow start of the series strings
------------------------------------
The first kept core (cell 1 long side 6 x 0.96u/8u, 46 um2) took 5.05 us in
ramp at ss_cold (reference_start, 5 us row). Four devices of 0.64u/7.9u
(20.2 um2, the same W/L) narrowed the spread but still took 4.98 us. The
waveform showed VREF near 0.42 V for about 1.5 us after REF_OK rose, while
the internal nodes of the 48-device string relaxed from the start overshoot.
A stronger start device (MPSTART 0.15u/6u) brings ss_cold to 4.40 us. A
0.3u/40u detector gave 5.97 us at ss_cold, MPSTART at 20 um gave 5.78 us at
ss_cold and at 5 um 4.99 us at ff_hot, and at 2.5 um REF_OK never rose at
ff_hot. A cell 2 string of 32 short devices puts VREF at 0.29 to 0.31 V at tt
with 1.22 to 1.27 of spread.

4.10 Late REF_OK lost the 0 dBm start-up at tt
----------------------------------------------
With the 48-device cell 2 string the whole-circuit start-up at tt, 0 dBm and
1 uA raised REF_OK only at 1.80 us, against 1.38 us for the old reference in
ramp, and its rail ended at 0.796 to 0.913 V at 3 us, outside the window
(startup, signoff sim). Cell 2's short side is now 24 x 1.665u/0.13u, the
same W/L at a quarter of the gate, and REF_OK rises at 1.91 us in ramp at tt
(ref_start 2.76, 3.15 and 3.05 us at tt, ss_cold and ff_hot, drift 0.12,
1.39 and 0.36 percent). Quartering cell 1 as well (2 x 0.32u/7.9u over
11 x 3.99u/0.13u) raised VREF by 25 mV and took the ff_hot drift to
2.49 percent, although with both cells quartered the tt start-up at 0 dBm
ended inside the window again (0.813 to 0.852 V). The divider is re-centred
to 2.380 (setpoint 0.8000, 0.8592 and 0.7328 V at tt, ss_cold and ff_hot).
The smaller string leaves less capacitance at VREF, whose coupling from the
rail enters the loop, so the lowest phase margin fell from 50.7 to 46.4
degrees (loop_ac, ss_cold, 0 dBm and 10 uA). 1 pF on VREF gave 48.4 degrees
but took reference_start at ss_cold to 11.3 us.

5. Error amplifier
==================

5.1 Zero too high at ff_hot
---------------------------
With a 70 um square Miller capacitor the zero sat at 25.3 kHz at ff_hot,
above the slowest rail pole. A 75 um square capacitor brings it to 22 kHz.

5.2 Output followed the rail
----------------------------
With a PMOS output device the Miller capacitor held the gate against the
output, so VG_REG followed VRAIL one to one from the dominant pole upward.
That supply path, not the designed path through the divider, set the loop's
crossover at 0.6 to 3.7 MHz, and whole-circuit runs rang at about 3.7 MHz.
The output stage is now an NMOS with a PMOS current source, which refers the
Miller loop to VSS (loop_ac at tt: crossover 85 to 457 kHz, margin 87 to
91 degrees over the four operating points).

5.3 Output device too strong
----------------------------
The first NMOS output device (2u/2u) still sank its whole bias with its gate
at the lowest level the first stage can reach (0.27 V), because long devices
in this PDK have a lower threshold. VG_REG stayed at VSS. A minimum-length
device (0.3u/0.13u) turns off there.

5.4 Mid-band gain too high for the steep plant
----------------------------------------------
The shunts cut the rectifier almost exponentially, so the plant gain
dI/dVG_REG runs from about 220 uA/V (-10 dBm, 1 uA) to 1160 uA/V (0 dBm,
10 uA) at tt. With gm1 x Rz near 9 the crossover reached several MHz. The
tail is now half an NBIAS unit and RNULL 0.52 Mohm, with the zero at about
36 kHz.

6. Trim divider, second cut
===========================

6.1 Code 31 inside the trip window
----------------------------------
A series trim in the lower leg spans -15 and +30 percent, so code 31 set
about 1.04 V, above the overvoltage trip. The trim segments now sit at the
top of the upper leg with PMOS switches, which makes the set point linear in
the code (-15.8 and +14.7 percent in divider_block at tt).

6.2 Set point against the reference spread
------------------------------------------
VREF is 0.3486 V at tt, 0.3928 V at ss_cold and 0.3169 V at ff_hot. A code-16
ratio aimed at 0.80 V at tt put ss_cold at 0.904 V, outside the untrimmed
window, so the ratio centres the three corners in it (0.786 V at tt).

7. Rail benches
===============

7.1 Block runs and the whole circuit disagree
---------------------------------------------
The settled state from block runs left 1.1 to 6.2 uA of net current in the
first whole-circuit run at tt. Restarts that moved only VG_REG, or the rail by
the amplifier's integral error, diverged. A secant on VG_REG over the
restarts, with the rail and the amplifier's nodes taken from the DC sweep for
that VG_REG, converges where the loop is fast enough. The first step is taken
at twice the block plant's size, because the loop takes back about half of a
start step within the run. The carrier's ripple shifts the amplifier from its
DC relation at 10 uA, so the rail is also moved by 0.4 of the integral path's
error once the net current is below 2 uA; the full error overshot.

8. Rectifier, shunts and match
==============================

8.1 Match off resonance
-----------------------
The first match (10 um capacitor, 40 nH) delivered 0.06 uA, because the
rectifier's own differential capacitance is only about 40 fF. L and C were
swept with the rectifier and shunts in place (43 nH, 0.15 pF).

8.2 Shunt across the legs leaked
--------------------------------
An NMOS from RF_P to RF_N sees the negative half swing as gate drive when it
is off, and cost 2.4 to 4.2 uA at ff_hot. Shunts from each leg to VSS lift
their own node on the 200 kohm bias and cost 0.28 uA or less.

8.3 Longer shunts leaked more
-----------------------------
Shunts of 0.3 to 1 um length leaked more at ff_hot because long devices in
this PDK have a lower threshold, so they stay at 0.13 um. The rectifier uses
0.2 um for the same reason, which raised efficiency from 26.5 to 30.5 percent.

8.4 Capacitor-coupled shunt
---------------------------
A capacitor in series with the shunt NMOS biased its own switch node upward
and still passed about 100 uA at ss_cold with the gate at 0.65 V. It was
dropped.

8.5 Cut short at ss_cold
------------------------
A 100 um shunt met the cut at a 0.65 V gate but left 34 uA at 0.60 V at
ss_cold. It is 140 um, with the match retuned for the added capacitance.

8.6 Match tuned to one capacitor corner
---------------------------------------
ss transistors with bcs passives gave only 16.3 uA. Tuning the match between
the two capacitor corners raised it to 23.8 uA.

8.7 Latching stages
-------------------
Each CCDD stage behaves as a cross-coupled latch. From a symmetric start with
the input shunted it draws up to 0.7 uA from the rail for about 0.5 us at
ff_hot, so the cut cases of shunt_range start from the latched state.

9. Start-up and recovery
========================

9.1 Clamp latched from an empty capacitor
-----------------------------------------
In the first whole-circuit start-up the overvoltage taps led the rail, so
VG_OV turned on at a 0.30 to 0.84 V rail and stayed on, and the hold released
before REF_OK was valid. The taps are now compensated dividers, every latch
starts in its hold state from 0 V, and the hold waits for REF_OK and the
release level (startup_levels, zero-start runs at 0.1, 1 and 4 V/us).

9.2 Armed overvoltage run started empty
---------------------------------------
``.ic`` on the rail node left the cap_cmim storage capacitors empty, because
the kit model keeps the charge on an internal node behind a series resistor.
The armed run never saw 1.20 V. The internal nodes are now preset as well.

9.3 Slow overvoltage trip
-------------------------
With the compensated taps the trip delay was 67 to 103 ns at 2.5 V/us. A
shorter sense pair (2.5 um), a stronger driver and a pull-down on VG_OV bring
it to 25 to 47 ns and VG_OV on within 13 ns of a step to 1.20 V
(clamp_trip, three corners).

9.4 Amplifier gain lost at ff_hot
---------------------------------
The first stage put its input pair in triode at ff_hot (86 mV of VDS against
127 mV of saturation voltage), for 42 dB of gain. A current-mirror first stage
with a degenerated pair keeps it saturated, 120 mV above the limit at tt.

9.5 Gate ripple at twice the carrier
------------------------------------
VG_REG carried 40 mV peak to peak at 1.83 GHz in whole runs, which shifted the
rectifier output by about 1 uA against the block runs with a held gate. An RC
filter (rhigh and cap_cmim) now sits in front of the shunt gates, and the
block runs drive the gates through it.

9.6 Control table edges
-----------------------
A fine sweep of the control table searched for the regulating edge from its
low end and locked onto a kink below it, so restarts started at the wrong
VG_REG. The search now starts from the middle crossing. The RF common mode
also kicked the amplifier input by about 16 mV and the carrier drew about
60 nA of DC gate current, both of which the presets now include.

9.7 Restart diverged
--------------------
A restart that corrected the model by the net current could ask for a
negative load, from which the static model has no solution. The corrected
load is kept at or above zero.

9.8 Whole run shorter than the loop
-----------------------------------
With the faster loop, a 300-cycle run at 0 dBm and 10 uA ended in the ring of
the loop's first response and read up to 1.6 uA of net current. A 1000-cycle
run at tt settles below 1 uA by 0.5 us, at 0.7852 V against the model's
0.7853 V. Rail benches keep the 300 cycles that the specification fixes, so
the start state and the restarts must carry the point instead.

9.9 Miller ramp too slow at start-up
------------------------------------
At 0 dBm and 1 uA the rail reached 1.15 V within 0.3 us and the clamp
released the hold at 0.7 us, but VG_REG then rose at only 0.12 V/us, because
the sustained ramp is the first stage's current over the Miller capacitor
(about 60 mV/us in amp_block). The rail cycled between 0.85 and 1.13 V on the
clamp and ended outside the window after 3 us.

9.10 Set point spread after the offset was removed
--------------------------------------------------
With the new amplifier's offset near zero the code-16 set point ran from
0.7026 V at ff_hot to 0.8947 V at ss_cold, a 192.2 mV spread against the
192 mV window, so the divider alone could not centre it. A longer lower
device in the reference (10.2 um) tilts VREF towards PTAT, which narrows the
spread to 188.8 mV with the drift still under 1.9 percent at every corner.
The divider was re-centred (setpoint: 0.7057 V at ff_hot, 0.8938 V at
ss_cold). Longer devices gave more room on the set point but took the drift
over 2 percent at ff_hot (2.16 percent at 10.5 um).

9.11 Re-arm lost with the brown-out path
----------------------------------------
Removing the first brown-out reset left the re-arm at 0.475 V at ss_cold and
0.499 V at ff_hot on the 2 ms ramp, although the detector re-arms at 0.530 V
and 0.505 V in DC. At ss_cold the detector moves DRAIL on picoamps and lags
the ramp by about 55 mV. Putting the old reset back failed too, because its
gate sat 0.1 to 0.3 V above VSS at a 0.80 V rail and its leakage held DRAIL
low, so the hold never released at tt or ff_hot. The reset is now buffered
by two inverters, so its gate sits at VSS when idle, and acts below about
0.52 V at ss_cold only (startup_levels: re-arm 0.541, 0.517 and 0.524 V).
A detector four or sixteen times wider added gate load on the tap and moved
the release at tt instead.

9.12 Fast brown-out at ss_cold
------------------------------
A 0.80 to 0.45 V drop in 1 us re-arms the hold at tt and ff_hot through a
lagging copy of the rail (2.4 Mohm rppd and 1 pF) and a PMOS that compares
it with the rail. At ss_cold that PMOS sees at most the 0.35 V drop as gate
drive and carries only 2 to 14 nA, so the hold is not re-armed. A mirrored
capacitor current gave the same drive, and the low-rail reset's time
constant (about 1 us) is longer than the 170 ns that the rail spends below
its level. A sense PMOS of four times the width raised the hold node from
21 to 35 mV only, because its drain capacitance grows with it.

9.13 Brown-out detector started held
------------------------------------
The first brown-out sense had a leakage-only NMOS load with its gate at VSS.
At ss_cold its operating point settled with the sense node at 0.36 V, so the
path started in its tripped state. The load's gate is now on the rail.

9.14 Slow VG_OV release at ss_cold
----------------------------------
VG_OV took 259 ns to turn off once the rail fell below the release at
ss_cold, because the OVN inverter's 0.5 um devices loaded DOV. Minimum-length
devices bring it to 111 ns and the trip delay from 47 to 40 ns. A wider
pull-up in that inverter slowed both edges (62 ns trip, 358 ns release).

9.15 Restarts stepped the wrong way
-----------------------------------
A surplus in a whole run was added to the model's load, which asks for less
cut, and a secant was followed only with the unphysical slope, so every
restart moved away from the set point (at tt, 0 dBm and 10 uA the net went
from -1.6 to -10.5 uA over three restarts). A surplus now lowers the model
load. At that point the net current still barely follows the preset,
because the loop works off the front end's start transient within the run,
so the point is left pending.

9.16 Early trip on a ramp from zero at ff_hot
---------------------------------------------
In the start-up at ff_hot, -10 dBm and 10 uA, VG_OV turned on at a 1.003 V
rail against a 1.020 V static trip. An rppd part in the lower arm of the
overvoltage tap raised the static ratio at ff_hot, which the capacitor ratio
that sets the tap on a fast ramp cannot follow. The lower arm is rhigh alone
(clamp_trip ramp_lead_mv: -38.6, -75.2 and -6.8 mV at tt, ss_cold and
ff_hot). Sharing charge from a second sense pair onto DOV to speed the
release turned VG_OV off again right after the trip, and a separate release
comparator flipped near the trip, so the ss_cold release still took 107 ns.

9.17 OVN inverter limits the release
------------------------------------
A waveform at ss_cold showed DOV falling soon after the rail passed the
release, with OVN held near 0 V until DOV was about 0.5 V under the rail,
where MOV1P turns on. A smaller MSWOV couples less of the falling rail into
OVN, a smaller MDRVP loads it less, and MOV1P at 0.15/0.3 um has a lower
threshold and less gate load, so the release at ss_cold takes 82 ns. Wider or
longer inverter devices, a shorter sense pair and an rppd part in the upper
arm all made it slower. Separate NMOS and PMOS taps would give more gain but
move the trip by about 0.15 V over temperature.

9.18 Gate current misread
-------------------------
A plain mean of VG_REG less the filtered gate over a transient's uneven time
steps showed 3 to 5 mV across the gate resistor, which read as about 100 nA
of carrier-driven gate current. Weighted by time it is about zero, and a
front-end run with the gate driven from a source gives under 3.2 nA at
0 dBm from 0 to 0.6 V at tt and ss_cold. Averages are taken over time.

9.19 Start-up at ss_cold cycles on the clamp
--------------------------------------------
At ss_cold the overvoltage band (trip 0.966 V, release 0.899 V) sits on the
0.894 V untrimmed set point, so after the hand-over the amplifier sees only
19 to 33 mV of error, close to the rise boost's dead zone. VG_REG climbs at
about 50 mV/us and the rail relaxes between 0.86 and 1.06 V on the clamp
until the end of the 3 us run. A push four to eight times larger either did
not settle, ended 13 mV high, or added 12 mV of offset.

9.20 Windup after the start-up overshoot
----------------------------------------
At tt, 0 dBm and 1 uA the rail overshoots to 1.0 V, and with the input fully
cut it falls at the load's 20 mV/us. The amplifier integrates the error
over the whole descent and takes VG_REG to 0.87 V against about 0.52 V
needed, so a 6 us run leaves the rail at 0.65 V, though the 3 us start-up
row is met while the rail passes through the window.

9.21 Slew boost on the first stage
----------------------------------
An NMOS pull-down on OUT1 idled with its gate 28 mV above VSS and leaked
4 to 8 nA a device at ff_hot, for -27 mV of offset. Every push is a PMOS
now. In one branch the sink was larger than the source at balance, so the
boost was on at idle (33.6 mV of offset at tt). Push gates of 0.5/1 um took
about 1 us to turn on from a 30 to 50 nA excess, so the devices are
0.3/0.8 um. With the boost, VOUT reached a rail before the read window and a
level-to-level read counted the step across RNULL, which is given back when
the boost stops, so amp_block reads the ramp across CMILLER. A 2:1 rise
threshold let the start-up rail ring back to 1.04 V at tt.

9.22 Boost leakage moved the set point at ff_hot
------------------------------------------------
With a 4:3 rise split and a 2:1 fall split, RISE idled 77 mV and FALL 43 mV
below the rail, so at ff_hot the push leaked 16.0 nA into the mirror and
the pull 6.7 nA into OUT1. The offset was -3.48 mV and the ff_hot set point
0.6988 V. Both boosts now start at a 3:2 split and leak about 12.5 nA each
(offset -0.30 mV, set point 0.7060 V). Both at 4:3 also cancelled, but the
extra leakage raised the ff_hot first-stage gain and cut the phase margin
at 0 dBm and 10 uA from 53.8 to 46.9 degrees. RNULL went from 112 to 120 um
to bring the ff_hot crossover at 0 dBm and 1 uA from 197 to 204 kHz.

9.23 Fine control sweep found the held state
--------------------------------------------
At TRIM=0 the set point at tt (0.653 V) lies below the hold's release
(0.684 V). The fine DC sweep of the control chain started there, and its
operating point landed in the held state with VG_REG at VSS, so the bench
found no output edge. The coarse sweep, which starts at 1.00 V, stays
released by continuation, so the fine sweeps now take every node from it as
a nodeset (regulate_code0 at tt, -10 dBm: 0.6549 V on the first run).

9.24 Clamp levels run stopped at ss_cold
----------------------------------------
The start-up bench's slow ramp for the static trip ran without a maximum
step and stopped with a time step too small on the overvoltage tap at
ss_cold. It now has a maximum step, first clamp_trip's own 50 ns; 500 ns
(0.12 mV of ramp a step) read the same trip and release within 0.2 mV at
tt, ss_cold and ff_hot in 8 s instead of about 70 s, and is used since.

9.25 Carrier turn-on pulled VG_REG at the start of rail runs
------------------------------------------------------------
At tt, 0 dBm, 10 uA the 300-cycle run ended at -1.63 uA of net current on
every restart. A 40-cycle probe of the first run showed the cause: the
shunt gate started at VG_REG from the operating point without the carrier,
and in its first cycle the carrier moved its average down by 14 mV (the
gate capacitance is non-linear under the RF swing). The charge came out of
VG_REG through the gate resistor, VG_REG fell 5.7 mV, the rail rose 7 mV in
100 ns, and the Miller zero's 1.7 us time constant (RNULL times CMILLER)
left the loop settling at the end of the run. The block run now returns the
gate's read-window average less the step it takes over its first five
cycles, with the gate always starting from the operating point in block
runs, and the rail runs preset the gate there. The tt point then settles on
its first run at 0.7869 V, and ff_hot -10 dBm 1 uA, ff_hot 0 dBm 1 uA and
ss_cold 0 dBm 10 uA settle within two restarts (single-point runs with
signoff sim). Three variants did worse and were dropped: block runs chained
from the last row's gate (ff_hot -10 dBm 1 uA lost: a gate preset 0.2 V off
its row relaxed through the read and spoiled the rectifier table), the step
over one cycle stored as an offset from VG_REG, and five cycles as an
offset (both lost tt 0 dBm 10 uA). A gate held through 10 kOhm for 30
cycles still dipped 14 mV at the start. The outcome moves by about 1.5 uA
for 10 mV of gate preset, so the 300-cycle read stays close to the loop's
tail at 0 dBm.

9.26 Control current at ff_hot against the weakest loop crossover
-----------------------------------------------------------------
control_current_corners reads 4.18 uA at ff_hot (3.6 uA row). A split with
one source a block (control_current deck at ff_hot, 0.821 V) gave amplifier
2.85, clamp 0.80, reference 0.30 and divider 0.22 uA; in the clamp, the
overvoltage sense pair carries 0.64 uA (0.22 at tt, 0.02 at ss_cold), and in
the amplifier the output stage 1.52 uA. Attempts, each run with signoff sim:
(1) output stage 40u to 30u: 3.84 uA, but the ss_cold phase margin at 0 dBm
and 10 uA fell to 44.2 degrees, and a larger RNULL only raised the
crossover (33.9 degrees at 150u); (2) sense pair narrowed (MSENSEP 0.3u,
MSENSEN 0.15u/5.78u, tap re-centred): 3.79 uA, ss_cold trip delay 48 ns;
with (3) the boost's branches halved (copies 0.25u/2u, one source device,
three sink devices, 0.15u diodes) 3.60 uA, ss_cold rise ramp 130 mV/us;
copies of 0.25u/4u gave 3.55 uA but a 105 mV/us rise. A narrower output
bias mirror (1u/4u over 0.25u/4u) raised the current to 4.04 uA. (2) with
(3) cut the ff_hot plant at 0 dBm and 1 uA from -146 to -83 uA/V (less
control current leaves less delivered current) and the loop crossover
there from 205 to 133 kHz, under its 200 kHz row; (3) alone gave 170 kHz.
The design is left as it was: the two rows meet only with a loop whose
crossover does not fall with the plant, which the plan's output stage
biased in proportion to the plant would give.

9.27 Weakest plant follows the delivered current
------------------------------------------------
At ff_hot, 0 dBm and 1 uA the rectifier's output falls from 24.8 uA at a
0.40 V gate to below zero at 0.445 V, and at 85 C its own reverse current
shrinks as the gate rises, so near the 4 to 5 uA that it must deliver the
plant is only -146 uA/V. With the output stage at 30u (control current
3.84 uA at ff_hot) the plant fell to -95 uA/V and the crossover to 178 kHz,
and 0.34 uA of extra load in the same run brought back -150 uA/V and
256 kHz, so the crossover there is set by the delivered current alone.
Half of RNULL is now rppd, whose resistance moves less than rhigh's over
corners, so the gain above the zero (about 2 RNULL / RDEG) rises 20 percent
at ff_hot and falls 13 percent at ss_cold (loop_ac: crossover at the weakest
point 229.8 kHz against 205.4 kHz, lowest phase margin 50.8 against 46.8
degrees, tt unchanged). All rppd gave 256.7 kHz but 47.7 degrees at ff_hot,
0 dBm and 10 uA. Even then 0.58 uA less control current would take the
crossover below 200 kHz, so control_current_corners stays open until the
front end's plant at ff_hot is stronger at a few microamps. With the
reference of 4.7 the ff_hot set point rose to 0.734 V, the plant there to
-196 uA/V and the crossover to 318 kHz, but the control current at the
0.837 V corner rail is 4.28 uA, and the 30u output stage (3.93 uA) again
took the crossover to 218 kHz and the phase margin at ss_cold, 0 dBm and
10 uA to 48.0 degrees.

9.28 Sense pair idle current at ff_hot
--------------------------------------
At a normal rail MSENSEP is saturated and MSENSEN holds DOV low in triode,
so the pair's idle current is the PMOS current. At ff_hot both devices are
in moderate inversion there, and the current only doubles from the idle rail
to the trip (0.64 uA at 0.821 V, 1.33 uA at 1.003 V). At ss_cold it rises
thirteen times (22 nA at 0.76 V, 0.28 uA at 0.966 V). The ss_cold pair needs
its 0.28 uA at the trip for the 38 ns delay, so an ff_hot idle current of
0.15 uA leaves the ff_hot pair no more trip current than the ss_cold pair
has now. The design is left as it was.

Each variant was first run on the clamp cell alone with its shunt load,
levels from DC sweeps up and down and delays on clamp_trip's 2.5 V/us ramp.
On the present design that copy reads within 2.5 mV and 0.9 ns of
clamp_trip. Figures are given as ss_cold, tt and ff_hot.

(1) Equal rhigh resistors under both sources, with MSWOV fed from the
degenerated PMOS source. 70 um moved the trip from 0.966 to 1.034 V at
ss_cold, to 1.199 V at ff_hot and above 1.2 V at tt. Equal drops would cancel
at the trip in weak inversion, but with 340 um under MSENSEP the ss_cold trip
still moved by about 3 mV per um of MSENSEN resistor.

(2) rhigh under MSENSEP, rhigh and rppd in series under MSENSEN, with
MSENSEN and MFBOV re-sized. The rppd part tilts the NMOS degeneration
towards ff_hot, which brings every trip and release within 4 mV of the
present levels. With 40 um of rhigh under MSENSEP (about 130 kohm at tt),
38.7 um of rhigh and 43.6 um of rppd under MSENSEN (0.211u) and MFBOV at
0.248u, the ff_hot sense pair drew 0.42 uA in the control_current deck
(control_ua 3.97 uA). In clamp_trip the trip delay rose to 71.8 ns at
ss_cold (49.6 ns at tt, 33.8 ns at ff_hot), step_on to 37.3 ns and the ss_cold
release delay from 82 to 375 ns. With 80 um under MSENSEP (0.32 uA at
ff_hot) the ss_cold delay was 101 ns and step_on 65 ns. The trip current
drops 40 to 100 mV across the resistor at ss_cold, several thermal voltages,
so the pair loses most of its transconductance where it has none to spare.
rhigh is 2.2 times higher at ss_cold than at ff_hot and rppd 1.2 times, so
neither degenerates the corner where the current is large.

(3) Variant (2) at 80 um with 25 um x 25 um cap_cmim across both
resistors. The delay came back to 48, 48 and 37 ns, but the ss_cold release
delay rose to about 1 us, because the capacitors hold the source voltages of
the tripped state while the rail falls.

(4) An ideal switch, set by corner, that leaves one fifth of the pair
(MSENSEP 0.2u, MSENSEN 0.15u/8.68u, MFBOV 0.15u/9.38u) at ff_hot and adds
the other four fifths elsewhere. The ff_hot idle current was 0.17 uA, but
the trip delay was 50 ns, because the small part must also charge the drain
capacitance of the idle part. A sensor for such a switch, an NMOS leakage
against a weak pull-up, was not built.

A cut to 0.15 uA at ff_hot needs a detector that keeps its speed with the
ss_cold trip current at every corner, which the present single sense stage
cannot give.

9.29 Input steps down cycle at tt
---------------------------------
In the ``make steps`` record after the reference change, both 10 dB input
steps down left the rail cycling between about 0.70 and 0.80 V with a
period near 1 us to the end of the 5.2 us run, a slow rise followed by a
fast drop, instead of the ring of about 1.4 MHz that settled in the earlier
record. The cause is not yet found. The steps' recovery read takes the rail's
own mean at the end as its target, so it printed 1.87 and 2.28 us for these
cases; the read has to be taken against the rail before the step.


10. Large-signal path and hand-over
===================================

10.1 Boost from pair copies is slow inside the band
---------------------------------------------------
With the boosts keyed to a 3:2 split of small copies of the pair currents,
amp_block reads VOUT's slope from 0.2 to 0.6 us after a 17 mV step of VFB
at 8.6 and 8.6 mV/us at tt (up and down), 5.6 and 5.8 at ss_cold and 27.2
and 20.8 at ff_hot, against 100 mV/us. A DC sweep at tt puts the rise
push's onset at 25 mV of VFB (22 nA of push), and below it the first stage
alone moves OUT1 at about 2.5 nA per mV into 4.7 pF. At the balance the
pushes carry 0.07 to 0.49 nA at tt and up to 0.75 nA at ss_cold over the
30 seeds, but 9.9 to 25.9 nA at ff_hot, where both boosts idle partly on
and cancel (9.22). The design is unchanged on both counts.

10.2 Own comparators with a current-mode push
---------------------------------------------
Each boost got a comparator of its own on VFB and VREF (16u/2u against
22.4u/2u, 32 um2 and more per device, a 4u/8u PMOS mirror, two NBIAS units
of tail), whose excess current fed the existing push diodes. The DC
threshold was 11 to 12 mV at tt, but the push rises by only about 66 nA per
mV of overdrive, and 100 mV/us of VOUT needs about 0.47 uA through
CMILLER. The band rates were 9.1 and 7.8 mV/us at tt, 5.2 and 3.0 at
ss_cold, 44.4 and 31.0 at ff_hot. A 1.25:1 pair with pushes of 48 gave
16.5 and 25.9 mV/us at tt and 181 and 197 at ff_hot, but 29.7 nA of push at
rest at ff_hot, and the 150 mV fall read found no edge there.

10.3 Own comparators switching a fixed push
-------------------------------------------
The comparators of 10.2 (1.25:1) then drove PMOS switches over copies of
the MPSRC bias into X, OUT1 and VOUT. With 0.6 uA pushes the band rates
were 57.9 and 56.9 mV/us at tt, 4.8 and 0.4 at ss_cold and 232 and 102 at
ff_hot, and the 150 mV ramps at ss_cold fell to 76 and 87 mV/us. With
1.2 uA pushes ss_cold gave 95.9 mV/us on the rise ramp and tt 39.8 and
40.4 mV/us in the band. The comparator output must swing about 0.4 V (the
PMOS threshold at ss_cold) with about 20 nA of excess at 17 mV into some
40 fF, so at ss_cold RISE fell at 0.45 V/us and the push came on after the
read window. A faster output needs several times the tail current.

10.4 Rate term not built
------------------------
A capacitor from the rail or from VFB into the comparators of 10.2 and 10.3
either turns the push on harder as the rail falls (into RISE, or into a
rail-referred diode from a VSS-referred source) or acts through the
comparator's own diode, with a time constant equal to the rate term's tau
(about 0.4 to 0.6 us against the 100 ns needed). A passive lead on VFB
is limited to 0.58 times the change of rail slope, about 7 mV of VFB in
the first 100 ns. VFB cannot take the 0.5 to 1 pF that a feed at the
comparator's transconductance needs, since the divider is about 1 Mohm
against a 0.1 pF feed-forward capacitor. The release is therefore still
keyed to the error's level.

10.5 Release from the hold at a small error
-------------------------------------------
With OUT1 held at the replica level, amp_hold (VFB 30 and 120 mV above
VREF, HOLD and a clamp-sized NMOS let go together) shows VOUT rising with
at most 1.5 mV of fall below its running maximum at every corner, but at
30 mV of error VOUT is only 0.069 V (tt), 0.009 V (ss_cold) and 0.129 V
(ff_hot) 1 us after the release, against 0.3 V. At 120 mV it is 0.68 to
0.81 V. The slow part is the band rate of 10.1.

10.6 Comparators with a dead zone and a switched push
-----------------------------------------------------
The excess current of each comparator of 10.2 (1.25:1) was mirrored
against a small NBIAS sink, and the node so formed switched a 24-unit NMOS
sink on OUT1 (rise) or, through one more inverting stage, a 24-unit PMOS
source into OUT1 (fall). Neither stage draws current at rest. The fall
comparator first took its excess in an NMOS diode, whose node cannot fall
below the comparator's tail (about 0.22 V), so the fall push stayed on and
the offset was 9.4 mV at tt. With the PMOS diode, a mirror of 24 and a
one-unit dead zone, RISE took 0.6 us to reach the diode's turn-on through
the 25 gate loads, and the band rates were 9.6 and 5.1 mV/us at tt, 4.9
and 1.2 at ss_cold, 567 and 793 at ff_hot. A mirror of 8 against about
14 nA gave 195 mV/us up at tt but -16.8 mV/us down, and 5.1 and
0.3 mV/us at ss_cold. It also cut the ss_cold phase margin at 0 dBm and
10 uA to 42.5 degrees and the ff_hot crossover at 0 dBm and 1 uA to
216 kHz (loop_ac), and the rise sink leaked 5.0 to 19.4 nA at rest over
the 30 ff_hot seeds. The amplifier keeps the boost of 10.1.

10.7 Nulling zero left at 87 kHz
--------------------------------
The zero (RNULL times CMILLER, 1.8 us) was not moved, because the phase
margin at ss_cold, 0 dBm and 10 uA is 46.5 degrees with the present
compensation and each boost attempt above took margin from it. A faster
zero needs the boost settled first.

10.8 Held Miller state lost the -10 dBm start at ss_cold
--------------------------------------------------------
With OUT1 held at the replica level (10.5) and the settled REF_OK (10.25),
the whole-circuit start at -10 dBm and 10 uA (``startup``, schematic,
commit 40e1e47) ended at 0.904 to 0.917 V at ss_cold against 0.704 to
0.896 V, a row that the earlier circuit met (0.883 to 0.888 V). The same
start with the earlier reference ended at 0.907 to 0.921 V, and with the
earlier amplifier and the new reference at 0.870 to 0.872 V, so the hold is
the cause. Held at the replica level, VG_REG starts from 0 V at the release
and climbs at the Miller rate of the first stage, about 35 mV/us at
ss_cold with the rail 40 to 140 mV above its set point, while the rail
cycles on the clamp. The amplifier without the hold wound OUT1 low behind
the clamp and put VG_REG near its level at once. The hold path is taken out
until the band-edge boost of 10.1 works, and ``amplifier_hold_fall`` is
pending.

10.20 Reference overshoot from a lagging GATE1
----------------------------------------------
On a 3 V/us ramp to 1.0 V at tt, VREF reached 0.476 V against 0.336 V and
CASC 0.28 V against 0.05 V before REF_OK rose (scratch deck of ramp with the
core nodes saved, schematic). GATE1 carries the largest gate area of the
core and rises last. Until it does, the short string of cell 1 cannot sink
both cell currents, so CASC and, above it, VREF run high. CASC is now held at
VSS by MNCASC (0.15u/1u) while DETECT is high. Under the clamp VREF is cell 2
alone, 0.306 to 0.325 V at tt, and the peak at tt fell to 1 percent.

10.21 Detector tripped a microsecond after the core had charged
---------------------------------------------------------------
With the clamp in place DETECT took 1 us to fall from the rail to half rail,
because the 0.15u/40u detector NMOS had to pull down the kick capacitor
against the overdriven quarter mirror unit. REF_OK rose at 1.89 us on the
fast ramp at tt and VREF was within 1 percent only at 3.0 us. A 0.15u/20u
device trips at 1.08 us. The start device and the clamp now end on the
detector's own inverter (STARTB), and REF_OK follows through an RC delay.

10.22 GATE1 low at the clamp's release at ss_cold
-------------------------------------------------
With the 20 um detector, the clamp released at ss_cold while GATE1 was
0.415 V against 0.463 V final, and CASC rose to 0.214 V, so VREF reached
0.476 V against 0.361 V on the fast ramp and 0.524 V on the 1 us ramp. A
series detector keyed on both GATE1 and GATE2 (two 0.15u/6u devices) cut the
fast-ramp peak to 4.7 percent but tripped at 2.06 us. One switched mirror
unit into GATE1 during the start (MPBOOST and MPBOOSTSW, off once STARTB
rises) removes the ss_cold peak on the fast ramp. Two units charged GATE1 to
0.56 V at tt, and VREF settled only at 2.46 us. Half a unit left 3.7 percent
at ss_cold.

10.23 Faster core by current
----------------------------
Three mirror units a cell (scratch deck, tt, fast ramp, old start-up) brought
VREF within 1 percent at 1.93 us against 2.36 us, and lowered VREF by 13 mV.
Two units into cell 1 alone lowered VREF to 0.312 V at tt and 0.295 V at
ff_hot. VREF under the clamp is then above its final value, and it peaked 9
and 11 percent high at tt and ff_hot. Quartering cell 1 (2 x 0.32u/7.9u over
11 x 3.99u/0.13u) settled within 1 percent at 1.78 us at ss_cold without
overshoot, but note 4.10 had shown 2.49 percent of drift at ff_hot for that
cell, so it was not kept.

10.24 Start device gated by its own bias current
------------------------------------------------
A start device released by a comparison of a PG copy (one unit) against an
NBIAS copy (half a unit) never released. The start device injects into
NBIAS, so the NBIAS copy grows with the injection and holds the comparison
low. A comparison that stays clear of the injected node is needed.

10.25 REF_OK later than 1 us after the rail passes 0.70 V
---------------------------------------------------------
After the start ends, cell 1 takes about 1 us at typical to bring CASC from
the clamp to its final value, because GATE1 moves on one mirror unit. REF_OK
therefore waits about 1.2 us behind STARTB (8 x 350 um rppd into a 30 x
30 um cap_cmim). From ramp with the set point re-centred (note 10.26):
ref_ok_delay is 2.30, 2.98 and 1.99 us at tt, ss_cold and ff_hot against
1 us, ref_ok_settled 0.51, 0.43 and 1.40 percent against 1 percent, and
ref_start_overshoot 1.72, 15.3 and 6.07 percent against 1 percent. The
ff_hot settling miss is on the 10 us ramp, where REF_OK rises 3.2 us before
the rail reaches 0.70 V and VREF still moves with the rail. The ss_cold peak is on the 10 us ramp: the cells
conduct only above a 0.62 V rail there, and the clamp releases while the
rail is still rising, with GATE2 0.61 V on a 0.73 V rail. The ff_hot peak is
under the clamp on the fast ramp, where cell 2 alone at the start current is
6 percent above the final VREF.

10.26 Clamp leakage moved the set point at ff_hot
-------------------------------------------------
With MNCASC in place the set point at ff_hot fell from 0.7328 to 0.7307 V
(setpoint, ff_hot), 2.1 mV inside the 28 mV margin. DETECT rests at 35 mV
there, and the 0.15u/1u clamp leaks enough from CASC to lower VREF by
0.5 mV (DC sweep of the reference alone). A 4 um clamp, two 2 um devices in
series, and a gate driven from an extra inverter to exactly 0 V each
recovered only 0.1 to 0.4 mV, and the weaker clamps let VREF peak 5 to 6
percent high on the fast ramp at tt. The clamp stays at 1 um, the GATE1
boost switch is 0.3u/2u, and RUP is lengthened from 626.51 to 630.55 um, so
the set point is 0.8021, 0.8615 and 0.7328 V at tt, ss_cold and ff_hot, at
least 28.8 mV inside the window.

10.27 Core far from its final state when the start ends
-------------------------------------------------------
The figures of notes 10.27 to 10.30 come from a copy of the ``ramp`` circuit
and ramps with the core nodes saved (schematic netlist of commit b293868).
The settling time is the last exit of VREF from 1 percent of its final
value, counted from the rail passing 0.70 V. On the fast ramp at tt, STARTB
rises 0.90 us after that point with GATE1 at 0.484 V against 0.374 V final,
CASC at 0.010 V against 0.051 V and NBIAS at 0.341 V against 0.226 V, because
the start device runs the bias at about three times its final current. VREF
then follows GATE1 down with a time constant of about 0.33 us and settles at
2.07 us. At the operating point each long device of cell 1 has 23.5 fF of
gate capacitance (94 fF for the string) against 0.7 fF for each short
device (15 fF), so the charge on GATE1 is nearly all in the long string,
which sets the drift and keeps its 20 um2. Over the three corners and the
fast and 1 us ramps the settling time is 1.81 to 2.31 us, of which 0.58 to
1.41 us is the start itself and the rest the relaxation after it.

10.28 Stronger start device and shorter detector
------------------------------------------------
MPSTART at 0.4 and 1 um wide and MNDETECT at 8 um long end the start
earlier, but the relaxation after STARTB stays at 1.0 to 1.4 us. With both
(1 um and 8 um) STARTB rises 0.10 to 0.57 us after the rail passes 0.70 V
and VREF settles at 1.53, 1.49, 1.36, 1.56, 1.54 and 1.32 us (tt, ss_cold
and ff_hot, fast and 1 us ramps), with peaks of 5.1 to 14.0 percent. The
stronger start overdrives the bias further, so GATE1 ends the start even
higher.

10.29 GATE1 boost of other strengths
------------------------------------
Without the boost unit (MPSTART 0.15u/6u, MNDETECT 8 um) the relaxation is
shorter (settling 1.57 us on the fast ramp at tt), but GATE1 lags and VREF
peaks 29 percent high. Three boost units with the present start device and
detector put GATE1 still higher at the end of the start and settle at
2.35 us. A boost ended by its own comparison, a quarter mirror unit against
a 0.15u/5u NMOS on GATE1 that opens a second switch in series with MPBOOSTSW
(three boost units, MPSTART 0.4 um, MNDETECT 8 um), settled at 1.80 us at tt
and 1.98 and 2.41 us at ss_cold (fast and 1 us ramps), with peaks of 16 and
28 percent at ss_cold. The quarter unit grows with the start's bias
overdrive, so the comparison trips late and does not land GATE1 on its final
value.

10.30 Cell 1 on more current at the same gate area
--------------------------------------------------
Cell 1 on two mirror units (MPCELL1 repeated, long string 4 x 0.905u/5.59u,
short string 17 x 9.26u/0.13u, twice and 1.5 times the W/L at 20.2 and
20.5 um2) shortens the relaxation on the fast ramp at tt from 1.16 to
0.74 us. With MPSTART 1 um, MNDETECT 8 um, no boost unit and CDELAY 21 x
21 um, REF_OK comes 1.14, 1.05, 1.38, 1.43, 0.95 and 0.73 us after the rail
passes 0.70 V (tt, ss_cold and ff_hot, fast and 1 us ramps) with VREF 0.68,
1.03, 0.11, 0.32, 0.95 and 1.02 percent from final. Three units (4 x
1.108u/4.56u over 15 x 10.88u/0.13u, CDELAY 19 x 19 um) give 1.06, 0.99,
1.30, 1.36, 0.87 and 0.67 us with 0.78, 1.07, 0.22, 0.51, 0.57 and
0.61 percent. Neither meets 1 us at ss_cold, where the start alone takes
0.54 to 0.63 us. On the 10 us ramp at ff_hot REF_OK rises 4.4 us before the
rail reaches 0.70 V and VREF is 4.0 to 4.9 percent low, because the shorter
delay no longer covers the rail still rising. VREF peaks up to 16 percent
above final at ss_cold and 13 percent at ff_hot. The extra units cost about
48 nA each at tt and lower VREF by 8 and 13 mV at tt, which would need the
divider re-centred. The reference is left as it was. Settling within 1 us
needs both a start that leaves GATE1 within a few millivolts of its final
value at every corner and a REF_OK that also waits for the rail, and neither
was reached.

10.40 VG_REG falls after the release at 0 dBm
---------------------------------------------
In a ``startup`` run at tt, 0 dBm and 1 uA (commit b449d5f), HOLD released
at 1.17 us with the rail cycling on the clamp near 0.90 V. The cycle-mean
VG_REG jumped to 0.70 V within two carrier cycles, fell to 0.455 V by
1.87 us, rose to 0.706 V by 2.28 us and fell again to 0.535 V at 3 us, while
the rail swung between 0.81 and 0.95 V. The largest fall below the running
maximum after the release is 318 mV. The read of ``release_fall_mv`` stops
where VG_REG first reaches 90% of its final mean (0.537 V), which the jump
passes in the second cycle, so the bench printed 0 mV. OUT1 and ZERO sat
near 0.10 V when the hold released and stepped to 0.49 V within 50 ns, so the
Miller state is not held at its release value during the hold (design review
Q5). The read now runs from the release to the end of the run, so a jump
past the final value that falls back counts, and it reads 318 mV for this
run. The amplifier's hold of its Miller state is note 10.1.

10.50 The ring after a 10 dB step is not in the linear loop
-----------------------------------------------------------
A 1 dB input step down and up with a 0.1 us edge, at tt, -10 dBm and 10 uA,
from the settled state (whole circuit, schematic, commit 5340a71), showed
no ring at all: VG_REG moved 14 mV monotonically and the rail dipped 30 mV.
loop_ac gives 70.4 degrees at that point, which predicts no ring. A block
run of the rectifier with the rail and VG_REG held showed the plant's own
response to a 5 mV gate step settling in about 25 ns (a pole near 7 MHz),
and its output current hardly moves with the rail at -10 dBm, so the
linearised front end leaves out nothing that rings at 0.9 MHz. The ring of
the 10 dB steps comes from the slew boosts switching at the extremes of the
error, a large-signal path that no small-signal margin can show. loop_ac is
left as it is, and ``make smallstep`` prints its margin beside the measured
damping.

10.51 Slow doublet from an integrating plant
--------------------------------------------
In the same 1 dB runs the rail came back toward its set point at a constant
VG_REG, about 8 mV/us, with VFB 6 mV low. The rectifier is nearly a current
source into the 50 pF storage capacitor, so the plant integrates, and with
the amplifier's own integrator the loop is of type 2. After a step of
delivered current the error then decays with the nulling zero's time
constant (RNULL times CMILLER, 1.8 us) over nearly its whole peak, not as a
small residue. A residue that decays within 1 us needs the zero at 160 kHz
or above. Three attempts, loop_ac and amp_block at the weakest crossover
(ff_hot, 0 dBm, 1 uA) and the lowest margin (ss_cold, 0 dBm, 10 uA), on the
amplifier of commit 5340a71:

- CMILLER halved (zero near 174 kHz): 54.9 degrees at the weak point, but
  43.05 degrees at ss_cold, 0 dBm, 10 uA, because less pole splitting lowers
  the output pole.
- CMILLER halved and the output source 1.5 times wider (60u): 46.97 and
  56.1 degrees, but the amplifier draws 2.33 uA at tt against 2.0 uA.
- CMILLER halved and the output source 1.25 times wider (50u): 45.22 and
  55.95 degrees, with 2.05 uA at tt.

A zero fast enough for the tail does not fit the output stage's current
budget with this structure, so the zero stays at 87 kHz.

10.52 Hand-over at 0 dBm after the settled REF_OK
-------------------------------------------------
With the amplifier's hold (note 10.1 to 10.5) and the delayed REF_OK
(note 10.25), the whole-circuit start at 0 dBm and 1 uA (``startup``,
schematic, commit 40e1e47) released the hold at 2.25 us at tt, with the
rail cycling on the clamp between 0.90 and 1.11 V since 0.3 us. The rail
ended at 0.875 to 1.066 V (tt), 0.866 to 1.083 V (ss_cold) and 0.770 to
0.978 V (ff_hot) at 3 us, outside the window at every corner, because once
the shunts are handed over the rail falls only by the load and control
current, about 70 mV/us. During the hold OUT1 is not at its replica level
while the reference has not started (the replica is biased from NBIAS), and
after the release VG_REG rose to 0.535 V in 0.15 us and then fell by 116 mV
at tt while REF_OK glitched once. A copy with the REF_OK delay cut to a
hundredth (CDELAY 3 x 3 um) released at about 1.1 us after the rail passed
0.70 V and ended at 0.865 to 0.908 V at tt and 0.977 to 1.011 V at ss_cold,
but with VREF 9 to 11 percent low at REF_OK (``ramp``, tt) and a fall of
367 mV after the release at tt. The settled REF_OK is kept, so the 0 dBm
start waits on a reference that settles faster.

10.53 VG_REG tops out under the carrier at ss_cold
--------------------------------------------------
In the copy of note 10.52 at ss_cold, after the release at 1.58 us VG_REG
reached 0.684 V and then fell to 0.562 V over 0.4 us while the rail stayed
at 0.95 to 1.0 V, 0.1 V above the set point, and OUT1 stayed at 0.38 V. The
rail rose again to 1.011 V. The amplifier's output source cannot hold the
shunt gates near the rail against the current that the 0 dBm carrier drives
out of them, so the highest VG_REG under the carrier is below the level
that the shunt range bench holds with a source. The cause is not yet
confirmed by a block run.

10.54 Early trip at ff_hot after the settled REF_OK
---------------------------------------------------
With the settled REF_OK the hand-over at -10 dBm and 10 uA comes later at
ff_hot, and the reference draws less current while it starts, so the rail
climbs to the overvoltage trip before the release (peak 1.003 V, where the
earlier circuit peaked at 0.994 V). VG_OV turned on at a 1.0018 V rail
against the 1.0027 V static trip (``startup``, ff_hot, schematic), a tap
that led by under 1 mV of rail. Over a start-up the compensated tap
follows its capacitive ratio, and the trip moves about 24 mV for each
0.1 percent of tap ratio, so CTOPOV was widened from 55.65 to 55.678 um,
which raises the trip on a fast edge by about 6 mV and leaves the static
trip alone.
