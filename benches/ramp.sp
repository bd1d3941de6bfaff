* ramp: reference and amplifier start-up on a 1 us rail ramp
*==============================================================================
* ramp.sp  reference and amplifier start on a rail ramp
*==============================================================================

* The ramp ends at 0.80 V at every corner, not at the corner supply.
.param ramp_end = 0.8
.param ramp_time = 1u

*------------------------------------------------------------------------------
* Rail ramp
*------------------------------------------------------------------------------
VRAIL     RAILSRC  0  pwl(0 0 {ramp_time} {ramp_end})
RSOURCE   RAILSRC  VRAIL  100

*------------------------------------------------------------------------------
* Control blocks as in the macro
*------------------------------------------------------------------------------
XREF      VRAIL 0 VREF NBIAS REF_OK              reference
XAMP      VFB VREF VOUT NBIAS VRAIL 0            error_amp

* shunt gate load and clamp input
CLOAD     VOUT    0  2p
CFLAG     REF_OK  0  5f

* Stand-in for the trim divider: VFB = VREF (0.35 V at tt) with the rail at
* 0.80 V, about 0.25 uA.
XRUPPER   VRAIL VFB 0     rhigh  w=0.5e-6 l=561u m=1 b=0
XRLOWER   VFB   0   0     rhigh  w=0.5e-6 l=425u m=1 b=0

.control
set num_threads=1
save v(vref) v(vrail) v(ref_ok) v(vout) @n.xamp.xmntail.nsg13_lv_nmos[ids]
tran 10n 40u 0 20n

*------------------------------------------------------------------------------
* Final values over the last 5 us
*------------------------------------------------------------------------------
let tail = @n.xamp.xmntail.nsg13_lv_nmos[ids]
meas tran vref_final avg v(vref) from=35u to=40u
meas tran tail_final avg tail from=35u to=40u
let tail_final_ua = tail_final * 1e6
echo "vref_final_v = $&vref_final"
echo "tail_final_ua = $&tail_final_ua"

*------------------------------------------------------------------------------
* Last exit from the settling bands
*------------------------------------------------------------------------------
* Each signal starts at zero, so each band is crossed at least once; a missing
* crossing voids the run instead of leaving an old value.
let vref_error = abs(v(vref) / vref_final - 1)
let tail_error = abs(tail / tail_final - 1)
meas tran ref_settle when vref_error=0.02 cross=last
meas tran amp_settle when tail_error=0.1 cross=last
let ref_start_us = ref_settle * 1e6
let amp_start_us = amp_settle * 1e6
echo "ref_start_us = $&ref_start_us"
echo "amp_start_us = $&amp_start_us"

meas tran flag_rise when v(ref_ok)=0.4 rise=last
let flag_us = flag_rise * 1e6
echo "flag_us = $&flag_us"
.endc

.end
