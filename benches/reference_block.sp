* reference_block: reference level, supply current and drift over temperature
*==============================================================================
* reference_block.sp  reference level, current and temperature drift
*==============================================================================

*------------------------------------------------------------------------------
* Rails and reference
*------------------------------------------------------------------------------
* The reference has its own rail source, so ref_ua leaves out the amplifier.
VRAILREF  RAILREF  0  pwl(0 0 1u {vdd})
VRAILAMP  RAILAMP  0  pwl(0 0 1u {vdd})

XREF      RAILREF 0 VREF NBIAS REF_OK            reference

* second copy on the lowest rail that the start-up hold hands over at
VRAILLOW  RAILLOW  0  pwl(0 0 1u 0.6)
XREFLOW   RAILLOW 0 VREFLOW NBIASLOW REF_OK_LOW  reference
CFLAGLOW  REF_OK_LOW  0  5f
CNBIASLOW NBIASLOW    0  0.5p

*------------------------------------------------------------------------------
* Loads: amplifier on VREF and NBIAS, clamp input on REF_OK
*------------------------------------------------------------------------------
XAMP      VREF VREF VOUT NBIAS RAILAMP 0 0       error_amp
CLOAD     VOUT     0  2p
CFLAG     REF_OK   0  5f

*------------------------------------------------------------------------------
* Corner temperature first, then the sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(vref) v(ref_ok) i(vrailref) v(vreflow) v(ref_ok_low)

tran 20n 30u
meas tran vref_v avg v(vref) from=25u to=30u
meas tran ref_current avg i(vrailref) from=25u to=30u
meas tran vref_060_v avg v(vreflow) from=25u to=30u
meas tran flag_060_v avg v(ref_ok_low) from=25u to=30u
let ref_ua = -ref_current * 1e6
let vref_060_shift_pct = (vref_060_v / vref_v - 1) * 100
echo "vref_v = $&vref_v"
echo "ref_ua = $&ref_ua"
echo "vref_060_shift_pct = $&vref_060_shift_pct"
set vref_corner = "$&vref_v"

* Each tran opens a new plot, so the sweep keeps its extremes in variables.
set vref_low = 10
set vref_high = -10
foreach tsweep -40 -15 10 35 60 85
  option temp = $tsweep
  tran 20n 30u
  meas tran vref_t avg v(vref) from=25u to=30u
  let low = $vref_low
  let high = $vref_high
  if vref_t < low
    set vref_low = "$&vref_t"
  end
  if vref_t > high
    set vref_high = "$&vref_t"
  end
end

let vref_drift_pct = ($vref_high - $vref_low) / $vref_corner * 100
echo "vref_low_v = $vref_low"
echo "vref_high_v = $vref_high"
echo "vref_drift_pct = $&vref_drift_pct"
.endc

.end
