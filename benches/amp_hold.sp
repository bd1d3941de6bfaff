* amp_hold: error amplifier release from the start-up hold
*==============================================================================
* amp_hold.sp  VG_REG after the start-up hold lets go
*==============================================================================

.param dvfb = 0.03

*------------------------------------------------------------------------------
* Rails, reference, held input and hold switch
*------------------------------------------------------------------------------
* VFB sits a fixed step above VREF. HOLD and the clamp-sized pull-down let go
* together at 2 us with a 5 ns edge.
VRAILREF  RAILREF  0  dc {vdd}
VRAILAMP  RAILAMP  0  dc {vdd}
EVFB      VFBX     0  VREF 0 1
VDVFB     VFB      VFBX dc {dvfb}
VHOLD     HOLD     0  pwl(0 {vdd} 2u {vdd} 2.005u 0)

XREF      RAILREF 0 VREF NBIAS REF_OK              reference
XAMP      VFB VREF VOUT NBIAS RAILAMP 0 HOLD       error_amp
XSHUNT    0 0 VOUT 0 0                             shunt_array
XMHOLD    VOUT HOLD 0 0  sg13_lv_nmos w=8u l=0.13u ng=4 m=1
CFLAG     REF_OK   0  5f

.nodeset v(nbias)=0.2 v(xref.pg)=0.5 v(xref.detect)=0 v(ref_ok)={vdd}

.control
set num_threads=1

*------------------------------------------------------------------------------
* Release at 30 mV and at 120 mV of input error
*------------------------------------------------------------------------------
* The largest fall is the drop of VOUT below its running maximum after the
* release, taken sample by sample. VOUT 1 us after the release should be
* 0.3 V or more.
let worst_fall = 0
let lowest_1us = 1
foreach step 0.03 0.12
  alter VDVFB dc = $step
  tran 1n 5u
  meas tran held_v find v(vout) at=1.99u
  meas tran out1_held find v(xamp.out1) at=1.99u
  meas tran out_1us find v(vout) at=3u
  let vo = v(vout)
  let tt = time
  let n = length(tt)
  let i = 0
  let peak = -1
  let fall = 0
  while i < n
    if tt[i] >= 2e-6
      if vo[i] > peak
        let peak = vo[i]
      end
      if peak - vo[i] > fall
        let fall = peak - vo[i]
      end
    end
    let i = i + 1
  end
  let fall_mv = fall * 1000
  echo "release at $step V: held_v = $&held_v out1_held = $&out1_held out_1us = $&out_1us fall_mv = $&fall_mv"
  if fall_mv > worst_fall
    let worst_fall = fall_mv
  end
  if out_1us < lowest_1us
    let lowest_1us = out_1us
  end
end
echo "hold_fall_mv = $&worst_fall"
echo "hold_vout_1us = $&lowest_1us"
.endc

.end
