* startup_levels: start-up hold release, re-arm, brown-out and idle current
*==============================================================================
* startup_levels.sp  hold release, re-arm and brown-out of startup_clamp
*==============================================================================

*------------------------------------------------------------------------------
* Rail, reference flag and loads
*------------------------------------------------------------------------------
VRAIL   VRAIL  0      dc 0
VSENSE  VRAIL  VCLAMP dc 0
BREF    REFSRC 0      v = v(vrail)
RREF    REFSRC REF_OK 10k

XCLAMP  VCLAMP 0 REF_OK VG_REG VG_OV   startup_clamp

* shunt gates as the real load, amplifier output as a 200 kohm pull-up
XSHUNT  0 0 VG_REG VG_OV 0            shunt_array
RAMP    VRAIL  VG_REG 200k

*------------------------------------------------------------------------------
* Slow ramp, brown-out, load-step dip and idle current
*------------------------------------------------------------------------------
.control
set num_threads=1

* 0 V to 0.85 V and back at 0.43 mV/us
alter @VRAIL[pwl] = [ 0 0 2m 0.85 2.2m 0.85 4.2m 0 ]
tran 200n 4.2m
let held = v(vg_reg) - v(vrail) / 2
meas tran release_v find v(vrail) when held = 0 rise = 1 td = 0.2m
meas tran rearm_v find v(vrail) when held = 0 fall = 1 td = 2.2m

* 0.80 V down to 0.45 V and back within 1 us, from the released state
alter @VRAIL[pwl] = [ 0 0.8 2u 0.8 2.5u 0.45 3u 0.8 6u 0.8 ]
tran 1n 6u
let held = v(vg_reg) - v(vrail) / 2
meas tran brownout_low min held from = 2u to = 4u
let brownout_rearmed = 0
if brownout_low < 0
  let brownout_rearmed = 1
end
echo "brownout_rearmed = $&brownout_rearmed"

* load-step dip to 0.65 V
alter @VRAIL[pwl] = [ 0 0.8 2u 0.8 4u 0.65 6u 0.65 8u 0.8 10u 0.8 ]
tran 2n 10u
let held = v(vg_reg) - v(vrail) / 2
meas tran dip_low min held from = 2u to = 10u
let dip_rearmed = 0
if dip_low < 0
  let dip_rearmed = 1
end
echo "dip_rearmed = $&dip_rearmed"

* idle current at 0.80 V, released, averaged over the last 5 us of 10 us
alter @VRAIL[pwl] = [ 0 0.8 10u 0.8 ]
tran 10n 10u
meas tran clamp_a avg i(vsense) from = 5u to = 10u
let clamp_ua = clamp_a * 1e6
echo "clamp_ua = $&clamp_ua"
.endc

.end
