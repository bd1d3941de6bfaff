* startup_levels: start-up hold release, re-arm, brown-out, all-zero start and idle current
*==============================================================================
* startup_levels.sp  hold release, re-arm and zero start of startup_clamp
*==============================================================================

*------------------------------------------------------------------------------
* Rail and neighbours, TRIM=16
*------------------------------------------------------------------------------
VRAIL   VRAIL  0      dc 0
VSENSE  VRAIL  VCLAMP dc 0

XREF    VRAIL  0 VREF NBIAS REF_OK              reference
XDIV    VRAIL  0 VRAIL 0 0 0 0 VFB              trim_divider
XAMP    VFB    VREF VG_REG NBIAS VRAIL 0 HOLD   error_amp
XCLAMP  VCLAMP 0 REF_OK VG_REG VG_OV HOLD       startup_clamp
XSHUNT  0 0 VG_REG VG_OV 0                      shunt_array

* released latch for the runs that start at 0.80 V
.nodeset v(hold)=0 v(xclamp.released)=0.8

*------------------------------------------------------------------------------
* Slow ramp, brown-out, load-step dip, idle current and zero starts
*------------------------------------------------------------------------------
.control
set num_threads=1

* 0 V to 0.85 V and back at 0.43 mV/us
alter @VRAIL[pwl] = [ 0 0 2m 0.85 2.2m 0.85 4.2m 0 ]
tran 200n 4.2m
let held = v(hold) - v(vrail) / 2
meas tran release_v find v(vrail) when held = 0 fall = 1 td = 1m
meas tran rearm_v find v(vrail) when held = 0 rise = 1 td = 2.2m
set release_level = "$&release_v"

* 0.80 V down to 0.45 V and back within 1 us, from the released state
alter @VRAIL[pwl] = [ 0 0.8 2u 0.8 2.5u 0.45 3u 0.8 6u 0.8 ]
tran 1n 6u
let held = v(hold) - v(vrail) / 2
meas tran brownout_high max held from = 2u to = 4u
let brownout_rearmed = 0
if brownout_high > 0
  let brownout_rearmed = 1
end
echo "brownout_rearmed = $&brownout_rearmed"

* load-step dip to 0.65 V
alter @VRAIL[pwl] = [ 0 0.8 2u 0.8 4u 0.65 6u 0.65 8u 0.8 10u 0.8 ]
tran 2n 10u
let held = v(hold) - v(vrail) / 2
meas tran dip_high max held from = 2u to = 10u
let dip_rearmed = 0
if dip_high > 0
  let dip_rearmed = 1
end
echo "dip_rearmed = $&dip_rearmed"

* idle current at 0.80 V, released, averaged over the last 5 us of 10 us
alter @VRAIL[pwl] = [ 0 0.8 10u 0.8 ]
tran 10n 10u
meas tran clamp_a avg i(vsense) from = 5u to = 10u
let clamp_ua = clamp_a * 1e6
echo "clamp_ua = $&clamp_ua"

* 0 V to 0.85 V from every node at 0 V, at 0.1, 1 and 4 V/us
* A gate counts as on above half the rail and above 0.1 V, as in the
* start-up bench. The hold is judged above a 0.3 V rail, where MHOLD can sink
* the amplifier's output, and up to 10 mV below the static release, so that
* a slow ramp is not judged on its own crossing.

alter @VRAIL[pwl] = [ 0 0 8.5u 0.85 10.5u 0.85 ]
tran 4n 10.5u uic
let ov_on = (v(vg_ov) gt (v(vrail) / 2)) and (v(vg_ov) gt 0.1)
let held = v(hold) gt (v(vrail) / 2)
let checked = (v(vrail) gt 0.3) and (v(vrail) lt ($release_level - 0.01))
let dropped = checked and not held
meas tran ov_peak_slow max ov_on
meas tran drop_peak_slow max dropped
let zero_ov_on_slow = ov_peak_slow
let zero_held_slow = 1 - drop_peak_slow
echo "zero_ov_on_slow = $&zero_ov_on_slow"
echo "zero_held_slow = $&zero_held_slow"

alter @VRAIL[pwl] = [ 0 0 0.85u 0.85 2.85u 0.85 ]
tran 1n 2.85u uic
let ov_on = (v(vg_ov) gt (v(vrail) / 2)) and (v(vg_ov) gt 0.1)
let held = v(hold) gt (v(vrail) / 2)
let checked = (v(vrail) gt 0.3) and (v(vrail) lt ($release_level - 0.01))
let dropped = checked and not held
meas tran ov_peak_mid max ov_on
meas tran drop_peak_mid max dropped
let zero_ov_on_mid = ov_peak_mid
let zero_held_mid = 1 - drop_peak_mid
echo "zero_ov_on_mid = $&zero_ov_on_mid"
echo "zero_held_mid = $&zero_held_mid"

alter @VRAIL[pwl] = [ 0 0 0.2125u 0.85 2.2125u 0.85 ]
tran 0.5n 2.2125u uic
let ov_on = (v(vg_ov) gt (v(vrail) / 2)) and (v(vg_ov) gt 0.1)
let held = v(hold) gt (v(vrail) / 2)
let checked = (v(vrail) gt 0.3) and (v(vrail) lt ($release_level - 0.01))
let dropped = checked and not held
meas tran ov_peak_fast max ov_on
meas tran drop_peak_fast max dropped
let zero_ov_on_fast = ov_peak_fast
let zero_held_fast = 1 - drop_peak_fast
echo "zero_ov_on_fast = $&zero_ov_on_fast"
echo "zero_held_fast = $&zero_held_fast"
.endc

.end
