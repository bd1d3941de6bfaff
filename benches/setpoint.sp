Kamora set point and trim span
*==============================================================================
* setpoint.sp  set point and trim span from a rail sweep
*==============================================================================
* The rail is swept through the divider, the reference and the amplifier. The
* set point is the rail at which the amplifier output crosses 0.40 V, inside
* the shunt gates' regulating range. TRIM pins follow the rail.

.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

*------------------------------------------------------------------------------
* Control chain
*------------------------------------------------------------------------------
xamp    vfb vref vout nbias vrail 0 0               error_amp
xref    vrail 0 vref nbias refok                    reference
xdiv    vrail 0 t4 t3 t2 t1 t0 vfb                  trim_divider
xshunt  0 0 vout 0 0                                shunt_array

vrail   vrail 0 0.8
etrim4  t4 0 vrail 0 {bit4}
etrim3  t3 0 vrail 0 {bit3}
etrim2  t2 0 vrail 0 {bit2}
etrim1  t1 0 vrail 0 {bit1}
etrim0  t0 0 vrail 0 {bit0}

.control
* code 16
dc vrail 0.55 1.05 0.5m
meas dc sp16 when v(vout)=0.4 rise=1
* code 0
alterparam bit4=0
reset
dc vrail 0.55 1.05 0.5m
meas dc sp0 when v(vout)=0.4 rise=1
* code 31
alterparam bit4=1
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
dc vrail 0.55 1.05 0.5m
meas dc sp31 when v(vout)=0.4 rise=1

* each sweep left its measure in its own plot
let setpoint_v    = dc1.sp16
let span_down_pct = 100 * (dc1.sp16 - dc2.sp0) / dc1.sp16
let span_up_pct   = 100 * (dc3.sp31 - dc1.sp16) / dc1.sp16
print setpoint_v
print span_down_pct
print span_up_pct
.endc
.end
