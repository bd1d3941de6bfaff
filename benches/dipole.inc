*==============================================================================
* dipole.inc  balanced 50 ohm carrier source with series match legs
*==============================================================================
* Floating source; Voc = sqrt(8 x 50 ohm x P). The common mode is set by the
* macro's RF bias resistors. ENV scales the amplitude (1 = pin_dbm).

.subckt dipole RF_P RF_N ENV pin_dbm=-10 freq=915e6
.param voc = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
BSP  SP   MID  V = {voc/2} * V(ENV) * sin(6.283185307*{freq}*time)
BSN  MID  SN   V = {voc/2} * V(ENV) * sin(6.283185307*{freq}*time)
RSP  SP   LP   25
RSN  SN   LN   25
XLP  LP   RF_P lmatch_leg
XLN  LN   RF_N lmatch_leg
RMID MID  0    1G
.ends dipole
