* divider_block: trim divider ratio, steps and span at a held rail
*==============================================================================
* divider_block.sp  trim divider ratio, step, span and current
*==============================================================================

.param vref = 0.349

*------------------------------------------------------------------------------
* Rail, trim pins and load
*------------------------------------------------------------------------------
VRAIL  VRAIL 0   dc {vdd} ac 1
VCODE  CODE  0   dc 16

* Each pin is the code's bit at rail level.
BT4    T4    0   v = v(vrail) * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
BT3    T3    0   v = v(vrail) * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
BT2    T2    0   v = v(vrail) * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
BT1    T1    0   v = v(vrail) * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
BT0    T0    0   v = v(vrail) * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))

XDIV   VRAIL 0 T4 T3 T2 T1 T0 VFB   trim_divider

* error amplifier input and its wiring
CAMP   VFB   0   50f

*------------------------------------------------------------------------------
* Code sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
dc VCODE 0 31 1
let vref = 0.349
let setpoint = vref * v(vrail) / v(vfb)
let current = -i(vrail) * 1e6
let steps = (setpoint[1,31] - setpoint[0,30]) / setpoint[0,30] * 100
let ratio16 = v(vfb)[16] / v(vrail)[16]
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let monotonic = 0
if step_min_pct > 0
  let monotonic = 1
end
let span_down_pct = (setpoint[16] - setpoint[0]) / setpoint[16] * 100
let span_up_pct = (setpoint[31] - setpoint[16]) / setpoint[16] * 100
let div_ua = vecmax(current)
let setpoint16_v = setpoint[16]
echo "ratio16 = $&ratio16"
echo "setpoint16_v = $&setpoint16_v"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "span_down_pct = $&span_down_pct"
echo "span_up_pct = $&span_up_pct"
echo "div_ua = $&div_ua"
echo "monotonic = $&monotonic"

* tap response against the amplifier input, codes 0, 16 and 31, up to 5 MHz
foreach code 0 16 31
  alter VCODE dc = $code
  ac dec 20 1e3 5e6
  let lag = vecmax(-180 / pi * ph(v(vfb)))
  let err = vecmax(abs(mag(v(vfb)) / mag(v(vfb))[0] - 1) * 100)
end

* each ac run keeps its own plot
let tap_lag_deg = vecmax(ac1.lag)
let tap_gain_err_pct = vecmax(ac1.err)
if ac2.lag > tap_lag_deg
  let tap_lag_deg = ac2.lag
end
if ac3.lag > tap_lag_deg
  let tap_lag_deg = ac3.lag
end
if ac2.err > tap_gain_err_pct
  let tap_gain_err_pct = ac2.err
end
if ac3.err > tap_gain_err_pct
  let tap_gain_err_pct = ac3.err
end
echo "tap_lag_deg = $&tap_lag_deg"
echo "tap_gain_err_pct = $&tap_gain_err_pct"
.endc

.end
