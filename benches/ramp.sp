* ramp: reference and amplifier start-up on 1 us, fast and slow rail ramps
*==============================================================================
* ramp.sp  reference and amplifier start on three rail ramps
*==============================================================================

* The 1 us ramp ends at 0.80 V at every corner, not at the corner supply.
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

*------------------------------------------------------------------------------
* REF_OK against VREF, one block a ramp
*------------------------------------------------------------------------------
* REF_OK counts as risen at its last rise through half the rail. The peak is
* read once the rail has passed 0.60 V, so the ramp's own start is left out.
let ok_above = v(ref_ok) - v(vrail) / 2
meas tran ok_1us when ok_above=0 rise=last
meas tran rail_070_1us when v(vrail)=0.7 rise=1
meas tran rail_060_1us when v(vrail)=0.6 rise=1
meas tran vref_ok_1us find v(vref) when ok_above=0 rise=last
meas tran vref_peak_1us max v(vref) from=$&rail_060_1us to=40u
let settled_1us = abs(vref_ok_1us / vref_final - 1) * 100
let overshoot_1us = (vref_peak_1us / vref_final - 1) * 100
let delay_1us = (ok_1us - rail_070_1us) * 1e6
echo "ok_settled_1us_pct = $&settled_1us"
echo "ok_delay_1us_us = $&delay_1us"
echo "overshoot_1us_pct = $&overshoot_1us"
set settled_1us = "$&settled_1us"
set delay_1us = "$&delay_1us"
set overshoot_1us = "$&overshoot_1us"

* 0 to 1.0 V at 3 V/us, held at 1.0 V, so the clamp trips
alter @VRAIL[pwl] = [ 0 0 0.3333u 1.0 20u 1.0 ]
tran 10n 20u 0 5n
meas tran vref_fast_end avg v(vref) from=15u to=20u
let ok_above = v(ref_ok) - v(vrail) / 2
meas tran ok_fast when ok_above=0 rise=last
meas tran rail_070_fast when v(vrail)=0.7 rise=1
meas tran rail_060_fast when v(vrail)=0.6 rise=1
meas tran vref_ok_fast find v(vref) when ok_above=0 rise=last
meas tran vref_peak_fast max v(vref) from=$&rail_060_fast to=20u
let settled_fast = abs(vref_ok_fast / vref_fast_end - 1) * 100
let overshoot_fast = (vref_peak_fast / vref_fast_end - 1) * 100
let delay_fast = (ok_fast - rail_070_fast) * 1e6
echo "ok_settled_fast_pct = $&settled_fast"
echo "ok_delay_fast_us = $&delay_fast"
echo "overshoot_fast_pct = $&overshoot_fast"
set settled_fast = "$&settled_fast"
set delay_fast = "$&delay_fast"
set overshoot_fast = "$&overshoot_fast"

* 0 to 0.80 V in 10 us
alter @VRAIL[pwl] = [ 0 0 10u 0.8 30u 0.8 ]
tran 10n 30u 0 5n
meas tran vref_slow_end avg v(vref) from=25u to=30u
let ok_above = v(ref_ok) - v(vrail) / 2
meas tran ok_slow when ok_above=0 rise=last
meas tran rail_070_slow when v(vrail)=0.7 rise=1
meas tran rail_060_slow when v(vrail)=0.6 rise=1
meas tran vref_ok_slow find v(vref) when ok_above=0 rise=last
meas tran vref_peak_slow max v(vref) from=$&rail_060_slow to=30u
let settled_slow = abs(vref_ok_slow / vref_slow_end - 1) * 100
let overshoot_slow = (vref_peak_slow / vref_slow_end - 1) * 100
let delay_slow = (ok_slow - rail_070_slow) * 1e6
echo "ok_settled_slow_pct = $&settled_slow"
echo "ok_delay_slow_us = $&delay_slow"
echo "overshoot_slow_pct = $&overshoot_slow"
set settled_slow = "$&settled_slow"
set delay_slow = "$&delay_slow"
set overshoot_slow = "$&overshoot_slow"

*------------------------------------------------------------------------------
* Worst of the three ramps
*------------------------------------------------------------------------------
* Each tran opens a new plot, so the cases were kept in variables.
let ref_ok_settled_pct = $settled_1us
let ref_ok_delay_us = $delay_1us
let ref_start_overshoot_pct = $overshoot_1us
if $settled_fast > ref_ok_settled_pct
  let ref_ok_settled_pct = $settled_fast
end
if $delay_fast > ref_ok_delay_us
  let ref_ok_delay_us = $delay_fast
end
if $overshoot_fast > ref_start_overshoot_pct
  let ref_start_overshoot_pct = $overshoot_fast
end
if $settled_slow > ref_ok_settled_pct
  let ref_ok_settled_pct = $settled_slow
end
if $delay_slow > ref_ok_delay_us
  let ref_ok_delay_us = $delay_slow
end
if $overshoot_slow > ref_start_overshoot_pct
  let ref_start_overshoot_pct = $overshoot_slow
end
echo "ref_ok_settled_pct = $&ref_ok_settled_pct"
echo "ref_ok_delay_us = $&ref_ok_delay_us"
echo "ref_start_overshoot_pct = $&ref_start_overshoot_pct"
.endc

.end
