* amp_block: error amplifier gain, bandwidth, offset, swing and current
*==============================================================================
* amp_block.sp  error amplifier open-loop figures with 2 pF load
*==============================================================================

.param vrefin = 0.36
.param vtarget = 0.4

*------------------------------------------------------------------------------
* Rails, bias and inputs
*------------------------------------------------------------------------------
* Separate rail sources keep amp_ua free of the reference's own current.
VRAILREF  RAILREF  0  dc {vdd}
VRAILAMP  RAILAMP  0  dc {vdd}
VREFIN    VREFIN   0  dc {vrefin}
VFB       VFB      0  dc {vrefin} ac 1

XREF      RAILREF 0 VREFOUT NBIAS REF_OK          reference
XAMP      VFB VREFIN VOUT NBIAS RAILAMP 0         error_amp

* shunt gate load, and the reference's own loads
CLOAD     VOUT     0  2p
CFLAG     REF_OK   0  5f

*------------------------------------------------------------------------------
* Passive copies for the zero
*------------------------------------------------------------------------------
* Same geometry as RNULL and CMILLER, read at the corner.
VRTEST    RTEST    0  dc 1
XRTEST    RTEST 0 0   rhigh    w=0.5e-6 l=160u m=1 b=0
VCTEST    CTEST    0  dc 0 ac 1
XCTEST    CTEST 0     cap_cmim w=75u l=75u m=1

* The operating point can land in the reference's off state; these guide it
* to the running one without forcing it.
.nodeset v(nbias)=0.2 v(xref.pg)=0.5 v(xref.detect)=0 v(ref_ok)={vdd}

.control
set num_threads=1

*------------------------------------------------------------------------------
* Offset: input difference that puts VOUT at 0.4 V
*------------------------------------------------------------------------------
dc VFB 0.30 0.42 0.0002
meas dc vfb_balance when v(vout)=0.4 rise=1
let offset_mv = (vfb_balance - 0.36) * 1000
echo "offset_mv = $&offset_mv"
set vfb_balance = "$&vfb_balance"

*------------------------------------------------------------------------------
* Idle current from a transient at the balance point
*------------------------------------------------------------------------------
alter VFB dc = $vfb_balance
tran 20n 20u
meas tran amp_current avg i(vrailamp) from=15u to=20u
meas tran nbias_v avg v(nbias) from=15u to=20u
meas tran rtest_i avg i(vrtest) from=15u to=20u
let rz = 1 / abs(rtest_i)
set rz_ohm = "$&rz"
let amp_ua = -amp_current * 1e6
echo "amp_ua = $&amp_ua"
echo "nbias_v = $&nbias_v"

*------------------------------------------------------------------------------
* Open-loop response
*------------------------------------------------------------------------------
ac dec 40 1 100meg
let gain = vdb(vout)
meas ac gain_db find gain at=1
meas ac ugf when gain=0 fall=1
let ugf_khz = ugf / 1e3
meas ac mid_db find gain at=200e3
let mid_gain = 10 ^ (mid_db / 20)
let target = mid_db - 3
meas ac pole2 when gain=target fall=last
let out_pole_khz = pole2 / 1e3
let cap_current = mag(i(vctest))
meas ac cap_i find cap_current at=1e6
let cc = cap_i / (2 * pi * 1e6)
let rz = $rz_ohm
let zero_khz = 1 / (2 * pi * rz * cc) / 1e3
let rz_mohm = rz / 1e6
let cc_pf = cc * 1e12
let gm1_us = mid_gain / rz * 1e6


echo "gain_db = $&gain_db"
echo "ugf_khz = $&ugf_khz"
echo "mid_gain = $&mid_gain"
echo "out_pole_khz = $&out_pole_khz"
echo "rz_mohm = $&rz_mohm"
echo "cc_pf = $&cc_pf"
echo "zero_khz = $&zero_khz"
echo "gm1_us = $&gm1_us"

.endc

.end
