*==============================================================================
* lmatch.spice  series match inductor, lumped, Q = 15
*==============================================================================
* The inductors sit outside the macro (package or board). One leg carries
* half of the differential inductance; R = 2 pi f L / Q at 915 MHz.
* 43 nH per leg gives the most output at -11 dBm into 0.76 V over the
* corners, slow MOS being paired with both the low and the high MIM corner.

.subckt lmatch_leg A B
L1  A  mid  43n
R1  mid B   16.48
.ends lmatch_leg
