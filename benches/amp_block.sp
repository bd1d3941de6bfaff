* amp_block: error amplifier gain, bandwidth, slew, offset and current
*==============================================================================
* amp_block.sp  error amplifier with its reference and shunt load
*==============================================================================

.param vbalance = 0.4
.param vstep    = 0.15

*------------------------------------------------------------------------------
* Rails, reference and input
*------------------------------------------------------------------------------
* Separate rail sources keep amp_ua free of the reference's own current.
VRAILREF  RAILREF  0  dc {vdd}
VRAILAMP  RAILAMP  0  dc {vdd}
VFB       VFB      VFBSTEP  dc 0.35 ac 1
VSTEP     VFBSTEP  0        dc 0 pulse(0 {vstep} 1u 1n 1n 5u 10u)

XREF      RAILREF 0 VREF NBIAS REF_OK         reference
XAMP      VFB VREF VOUT NBIAS RAILAMP 0 0     error_amp
XSHUNT    0 0 VOUT 0 0                        shunt_array
CFLAG     REF_OK   0  5f

*------------------------------------------------------------------------------
* Passive copies for the zero
*------------------------------------------------------------------------------
* Same geometry as RNULL and CMILLER, read at the corner.
VRTEST    RTEST    0  dc 1
XRTEST    RTEST RTESTH 0  rppd  w=0.5e-6 l=382u m=1 b=0
XRTESTH   RTESTH 0 0  rhigh    w=0.5e-6 l=60u m=1 b=0
VCTEST    CTEST    0  dc 0 ac 1
XCTEST    CTEST 0     cap_cmim w=56u l=56u m=1

* The operating point can land in the reference's off state. These guide it
* to the running one without forcing it.
.nodeset v(nbias)=0.2 v(xref.pg)=0.5 v(xref.detect)=0 v(ref_ok)={vdd}

.control
set num_threads=1

*------------------------------------------------------------------------------
* Balance: VFB that puts VOUT at 0.40 V
*------------------------------------------------------------------------------
* A second, fine sweep is needed because one coarse step moves VOUT by more
* than its whole range.
dc VFB 0.25 0.45 0.0005
meas dc coarse_balance when v(vout)=0.4 rise=1
meas dc vref_v find v(vref) at=0.35
set vref_text = "$&vref_v"
let fine_low = coarse_balance - 0.002
let fine_high = coarse_balance + 0.002
dc VFB $&fine_low $&fine_high 2e-6
meas dc vfb_balance when v(vout)=0.4 rise=1
let vref_v = $vref_text
let offset_mv = (vfb_balance - vref_v) * 1000
echo "vref_v = $&vref_v"
echo "offset_mv = $&offset_mv"
alter VFB dc = $&vfb_balance

*------------------------------------------------------------------------------
* Input pair headroom at the balance
*------------------------------------------------------------------------------
op
let margin_plus = @n.xamp.xmninplus.nsg13_lv_nmos[vds] - @n.xamp.xmninplus.nsg13_lv_nmos[vdss]
let margin_minus = @n.xamp.xmninminus.nsg13_lv_nmos[vds] - @n.xamp.xmninminus.nsg13_lv_nmos[vdss]
let pair_sat_margin_mv = 1000 * min(vecmin(margin_plus), vecmin(margin_minus))
echo "pair_sat_margin_mv = $&pair_sat_margin_mv"

*------------------------------------------------------------------------------
* Idle current and slew from the balance
*------------------------------------------------------------------------------
* VFB steps 150 mV each way from the balance. The slew is read over the
* middle 80 mV of a 100 mV move of VOUT, about the 94 mV of a 10 dB input
* step, and includes the step across RNULL. The ramp is the Miller slope
* alone, read across CMILLER from 0.5 us to 1 us after the step. VOUT is not
* used for it because the slew boost can take VOUT to a rail by then, and
* because the extra step across RNULL is given back when the boost ends.
tran 2n 4u
meas tran amp_current avg i(vrailamp) from=0.5u to=1u
meas tran rtest_i avg i(vrtest) from=0.5u to=1u
meas tran up_start when v(vout)=0.41 rise=1
meas tran up_end when v(vout)=0.49 rise=1
let amp_ua = -amp_current * 1e6
let rz_ohm = 1 / abs(rtest_i)
let miller = v(xamp.zero) - v(xamp.out1)
meas tran up_early find miller at=1.5u
meas tran up_late find miller at=2u
let slew_up_mv_us = 80e-3 / (up_end - up_start) / 1e3
let ramp_up_mv_us = (up_late - up_early) / 0.5e-3
echo "amp_ua = $&amp_ua"
echo "slew_up_mv_us = $&slew_up_mv_us"
echo "ramp_up_mv_us = $&ramp_up_mv_us"
set rz_ohm = "$&rz_ohm"

alter @vstep[pulse] = [ 0 -0.15 1u 1n 1n 5u 10u ]
tran 2n 4u
meas tran down_start when v(vout)=0.39 fall=1
meas tran down_end when v(vout)=0.31 fall=1
let miller = v(xamp.zero) - v(xamp.out1)
meas tran down_early find miller at=1.5u
meas tran down_late find miller at=2u
let slew_down_mv_us = 80e-3 / (down_end - down_start) / 1e3
let ramp_down_mv_us = (down_early - down_late) / 0.5e-3
echo "slew_down_mv_us = $&slew_down_mv_us"
echo "ramp_down_mv_us = $&ramp_down_mv_us"

*------------------------------------------------------------------------------
* Rate inside the regulation band
*------------------------------------------------------------------------------
* VFB steps 17 mV each way from the balance, the 5 percent band edge of the
* rail. The rate is VOUT's mean slope from 0.2 us to 0.6 us after the step.
alter @vstep[pulse] = [ 0 0.017 1u 1n 1n 5u 10u ]
tran 2n 2u
meas tran band_up_early find v(vout) at=1.2u
meas tran band_up_late find v(vout) at=1.6u
let band_up_mv_us = (band_up_late - band_up_early) / 0.4e-3
echo "band_up_mv_us = $&band_up_mv_us"

alter @vstep[pulse] = [ 0 -0.017 1u 1n 1n 5u 10u ]
tran 2n 2u
meas tran band_down_early find v(vout) at=1.2u
meas tran band_down_late find v(vout) at=1.6u
let band_down_mv_us = (band_down_early - band_down_late) / 0.4e-3
echo "band_down_mv_us = $&band_down_mv_us"

*------------------------------------------------------------------------------
* Open-loop response
*------------------------------------------------------------------------------
ac dec 40 1 100meg
let gain = vdb(vout)
meas ac gain_db find gain at=1
meas ac gain_10k find gain at=10e3
let cap_current = mag(i(vctest))
meas ac cap_i find cap_current at=1e6
let cc = cap_i / (2 * pi * 1e6)
let rz = $rz_ohm
let zero_hz = 1 / (2 * pi * rz * cc)

* The integrator's unity-gain frequency, read at 10 kHz, well between the
* dominant pole and the zero.
let ugf_hz = 10e3 * 10 ^ (gain_10k / 20)
let dominant_hz = ugf_hz / 10 ^ (gain_db / 20)

* What is left after the dominant pole and the zero are divided out is the
* output stage: its pole is where that remainder reaches -45 degrees.
let model = 10 ^ (gain_db / 20) * (1 + j(frequency / zero_hz)) / (1 + j(frequency / dominant_hz))
let remainder = cph(v(vout) / model) * 180 / pi
meas ac out_pole when remainder=-45 fall=1

let ugf_khz = ugf_hz / 1e3
let zero_khz = zero_hz / 1e3
let out_pole_khz = out_pole / 1e3
let rz_mohm = rz / 1e6
let cc_pf = cc * 1e12
echo "gain_db = $&gain_db"
echo "ugf_khz = $&ugf_khz"
echo "zero_khz = $&zero_khz"
echo "out_pole_khz = $&out_pole_khz"
echo "rz_mohm = $&rz_mohm"
echo "cc_pf = $&cc_pf"
.endc

.end
