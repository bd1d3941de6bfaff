* amp_rest: slew boost current at the balance
*==============================================================================
* amp_rest.sp  boost push currents at the error amplifier's balance
*==============================================================================

*------------------------------------------------------------------------------
* Rails, reference and input
*------------------------------------------------------------------------------
VRAILREF  RAILREF  0  dc {vdd}
VRAILAMP  RAILAMP  0  dc {vdd}
VFB       VFB      0  dc 0.35

XREF      RAILREF 0 VREF NBIAS REF_OK         reference
XAMP      VFB VREF VOUT NBIAS RAILAMP 0 0     error_amp
XSHUNT    0 0 VOUT 0 0                        shunt_array
CFLAG     REF_OK   0  5f

.nodeset v(nbias)=0.2 v(xref.pg)=0.5 v(xref.detect)=0 v(ref_ok)={vdd}

.control
set num_threads=1

*------------------------------------------------------------------------------
* Balance: VFB that puts VOUT at 0.40 V
*------------------------------------------------------------------------------
dc VFB 0.25 0.45 0.0005
meas dc coarse_balance when v(vout)=0.4 rise=1
let fine_low = coarse_balance - 0.002
let fine_high = coarse_balance + 0.002
dc VFB $&fine_low $&fine_high 2e-6
meas dc vfb_balance when v(vout)=0.4 rise=1
alter VFB dc = $&vfb_balance

*------------------------------------------------------------------------------
* Push currents
*------------------------------------------------------------------------------
* The rise push enters X and the fall push OUT1. Either adds to the first
* stage's output like an input error of about 0.4 mV per nA.
op
let push_na = 1e9 * abs(@n.xamp.xmppush.nsg13_lv_pmos[ids])
let pull_na = 1e9 * abs(@n.xamp.xmppull.nsg13_lv_pmos[ids])
let boost_rest_na = max(push_na, pull_na)
echo "push_na = $&push_na"
echo "pull_na = $&pull_na"
echo "boost_rest_na = $&boost_rest_na"
.endc

.end
