* clamp_trip: overvoltage trip, delay, release, bleed and step of startup_clamp
*==============================================================================
* clamp_trip.sp  overvoltage trip level, delay, bleed, step and ramp
*==============================================================================

*------------------------------------------------------------------------------
* Rail and neighbours
*------------------------------------------------------------------------------
VRAIL   VRAIL  0      dc 0.8
VSENSE  VRAIL  VCLAMP dc 0

XREF    VRAIL  0 VREF NBIAS REF_OK              reference
XDIV    VRAIL  0 VRAIL 0 0 0 0 VFB              trim_divider
XAMP    VFB    VREF VG_REG NBIAS VRAIL 0 HOLD   error_amp
XCLAMP  VCLAMP 0 REF_OK VG_REG VG_OV HOLD       startup_clamp
XSHUNT  0 0 VG_REG VG_OV 0                      shunt_array

*------------------------------------------------------------------------------
* Static levels, 2.5 V/us ramp, 1.20 V step and ramps from zero
*------------------------------------------------------------------------------
.control
set num_threads=1

* 0.8 V to 1.25 V and back at 0.23 mV/us, slow against the tap time constant
alter @VRAIL[pwl] = [ 0 0.8 20u 0.8 2.02m 1.25 4.02m 0.8 ]
tran 200n 4.02m 0 50n
let half = v(vg_ov) - v(vrail) / 2
meas tran trip_v find v(vrail) when half = 0 rise = 1
meas tran release_v find v(vrail) when half = 0 fall = 1
meas tran bleed_a find i(vsense) when v(vrail) = 1.0 fall = 1
let bleed_ua = bleed_a * 1e6
let hysteresis_mv = (trip_v - release_v) * 1e3
echo "bleed_ua = $&bleed_ua"
echo "hysteresis_mv = $&hysteresis_mv"
set trip_level = "$&trip_v"
set release_level = "$&release_v"

alter @VRAIL[pwl] = [ 0 0.8 2u 0.8 2.18u 1.25 2.44u 0.6 4u 0.6 ]
tran 0.1n 4u
let half = v(vg_ov) - v(vrail) / 2
meas tran t_cross when v(vrail) = $trip_level rise = 1
meas tran t_vgov when half = 0 rise = 1
meas tran t_below when v(vrail) = $release_level fall = 1
meas tran t_off when half = 0 fall = 1
let trip_delay_ns = (t_vgov - t_cross) * 1e9
let off_delay_ns = (t_off - t_below) * 1e9
echo "trip_delay_ns = $&trip_delay_ns"
echo "off_delay_ns = $&off_delay_ns"

* step to 1.20 V in 1 ns from all nodes at 0 V, capacitor plates included
alter @VRAIL[pwl] = [ 0 0 10n 0 11n 1.2 200n 1.2 ]
tran 0.05n 200n uic
meas tran t_on when v(vg_ov) = 1.08 rise = last
let step_on_ns = (t_on - 10n) * 1e9
echo "step_on_ns = $&step_on_ns"

* ramps from 0 V at 0.5 and 4 V/us, every node at 0 V
* The trip on a ramp is compared with the static trip, positive when early.
* VG_OV counts as on as in the start-up bench.
alter @VRAIL[pwl] = [ 0 0 10n 0 2.51u 1.25 3u 1.25 ]
tran 0.5n 3u uic
let ov_on = (v(vg_ov) gt (v(vrail) / 2)) and (v(vg_ov) gt 0.1)
meas tran ramp_trip_slow find v(vrail) when ov_on = 0.5 rise = 1
set ramp_slow_level = "$&ramp_trip_slow"

alter @VRAIL[pwl] = [ 0 0 10n 0 322.5n 1.25 600n 1.25 ]
tran 0.1n 600n uic
let ov_on = (v(vg_ov) gt (v(vrail) / 2)) and (v(vg_ov) gt 0.1)
meas tran ramp_trip_fast find v(vrail) when ov_on = 0.5 rise = 1
let ramp_lead_mv = ($trip_level - $ramp_slow_level) * 1e3
let ramp_lead_fast_mv = ($trip_level - ramp_trip_fast) * 1e3
echo "ramp_lead_mv = $&ramp_lead_mv"
echo "ramp_lead_fast_mv = $&ramp_lead_fast_mv"
.endc

.end
