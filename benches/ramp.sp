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
* TRIM=16: TRIM4 at the rail, the other bits at VSS.
XREF      VRAIL 0 VREF NBIAS REF_OK                       reference
XAMP      VFB VREF VG_REG NBIAS VRAIL 0 HOLD              error_amp
XDIV      VRAIL 0 VRAIL 0 0 0 0 VFB                       trim_divider
XCLAMP    VRAIL 0 REF_OK VG_REG VG_OV HOLD                startup_clamp
XSHUNT    0 0 VG_REG VG_OV 0                              shunt_array

.control
set num_threads=1
save v(vref) v(vrail) v(ref_ok) v(vg_reg) v(vg_ov) @n.xamp.xmntail.nsg13_lv_nmos[ids]
* The clamp can trip and release on the ramp at ff_hot. A 5 ns step limit
* carries the run through those edges, which stopped it at 20 ns.
tran 10n 40u 0 5n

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
* Each signal starts at zero, so each band is crossed at least once. A missing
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

meas tran vg_ov_end avg v(vg_ov) from=35u to=40u
echo "vg_ov_end_v = $&vg_ov_end"
.endc

.end
