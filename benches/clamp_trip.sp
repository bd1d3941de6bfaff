* clamp_trip: overvoltage trip, delay, release and bleed of startup_clamp
*==============================================================================
* clamp_trip.sp  overvoltage trip level, delay and bleed
*==============================================================================

*------------------------------------------------------------------------------
* Rail, reference flag and loads
*------------------------------------------------------------------------------
VRAIL   VRAIL  0      dc 0.8
VSENSE  VRAIL  VCLAMP dc 0
BREF    REFSRC 0      v = v(vrail)
RREF    REFSRC REF_OK 10k

XCLAMP  VCLAMP 0 REF_OK VG_REG VG_OV   startup_clamp

* shunt gates as the real load, amplifier output as a 200 kohm pull-up
XSHUNT  0 0 VG_REG VG_OV 0            shunt_array
RAMP    VRAIL  VG_REG 200k

*------------------------------------------------------------------------------
* Static levels, then the 2.5 V/us ramp
*------------------------------------------------------------------------------
.control
set num_threads=1

* 0.8 V to 1.25 V and back at 0.23 mV/us, slow against the tap time constant
alter @VRAIL[pwl] = [ 0 0.8 20u 0.8 2.02m 1.25 4.02m 0.8 ]
tran 200n 4.02m
let half = v(vg_ov) - v(vrail) / 2
meas tran trip_v find v(vrail) when half = 0 rise = 1
meas tran release_v find v(vrail) when half = 0 fall = 1
meas tran bleed_a find i(vsense) when v(vrail) = 1.0 fall = 1
let bleed_ua = bleed_a * 1e6
let hysteresis_mv = (trip_v - release_v) * 1e3
echo "bleed_ua = $&bleed_ua"
echo "hysteresis_mv = $&hysteresis_mv"
set trip_level = "$&trip_v"

alter @VRAIL[pwl] = [ 0 0.8 2u 0.8 2.18u 1.25 2.36u 0.8 4u 0.8 ]
tran 0.1n 4u
let half = v(vg_ov) - v(vrail) / 2
meas tran t_cross when v(vrail) = $trip_level rise = 1
meas tran t_vgov when half = 0 rise = 1
let trip_delay_ns = (t_vgov - t_cross) * 1e9
echo "trip_delay_ns = $&trip_delay_ns"
.endc

.end
