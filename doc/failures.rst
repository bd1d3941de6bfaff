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
