Shunt range bench: cut with each gate group on, and the cost when off
*==============================================================================
* shunt_range.sp  shunt cut and off-state cost
*==============================================================================

.include dipole.inc

.param period  = {1/915e6}
.param ncycles = 150
.param tstop   = {ncycles*period}
.param tavg    = {tstop-50*period}

*------------------------------------------------------------------------------
* Match, rectifier and shunts behind a dipole
*------------------------------------------------------------------------------
* The ammeters split the RF power between the rectifier and the shunts.
.subckt front RAIL VGR VGO pin_dbm=0
VENV     ENV  0               1
XSRC     RF_P RF_N ENV        dipole pin_dbm={pin_dbm}
XCMATCH  RF_P RF_N            cap_cmim w=10u l=10u
XRBIASP  RF_P 0    0          rhigh    w=0.5e-6 l=67e-6 b=0
XRBIASN  RF_N 0    0          rhigh    w=0.5e-6 l=67e-6 b=0
VRECTP   RF_P RP              0
VRECTN   RF_N RN              0
VSHUNTP  RF_P SP              0
VSHUNTN  RF_N SN              0
XRECT    RP   RN   RAIL 0             rectifier
XSHUNT   SP   SN   VGR VGO 0          shunt_array
.ends front

*------------------------------------------------------------------------------
* Cases
*------------------------------------------------------------------------------
* regulating group at the amplifier's top output on a 0.70 V rail, 0 dBm
XCUT     RCUT  GCUT  0      front pin_dbm=0
VRCUT    RCUT  0            0.70
VGCUT    GCUT  0            0.65

* overvoltage group at the rail, 0 dBm
XOV      ROV   0     GOV    front pin_dbm=0
VROV     ROV   0            1.10
VGOV     GOV   0            1.10

* both groups off, -11 dBm
XLEAK    RLEAK 0     0      front pin_dbm=-11
VRLEAK   RLEAK 0            0.76

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
* With the input shunted, each stage of the rectifier is a latch. The cut
* cases start in the latched state that they reach at ff_hot, because a
* symmetric start crowbars up to 0.7 uA for about 0.5 us while it resolves.
.ic v(xcut.xrect.s1)=0.223   v(xcut.xrect.s2)=0.476
+   v(xcut.xrect.p1)=0.219   v(xcut.xrect.n1)=0.004
+   v(xcut.xrect.p2)=0.472   v(xcut.xrect.n2)=0.228
+   v(xcut.xrect.p3)=0.696   v(xcut.xrect.n3)=0.481
+   v(xov.xrect.s1)=0.141    v(xov.xrect.s2)=0.793
+   v(xov.xrect.p1)=0.062    v(xov.xrect.n1)=0.110
+   v(xov.xrect.p2)=0.793    v(xov.xrect.n2)=0.141
+   v(xov.xrect.p3)=1.035    v(xov.xrect.n3)=0.882
+   v(xleak.xrect.s1)=0.296  v(xleak.xrect.s2)=0.570
+   v(xleak.xrect.p1)=0.198  v(xleak.xrect.n1)=0.198
+   v(xleak.xrect.p2)=0.464  v(xleak.xrect.n2)=0.464
+   v(xleak.xrect.p3)=0.646  v(xleak.xrect.n3)=0.646

.tran 10p {tstop} 0 20p

*------------------------------------------------------------------------------
* Figures over the last 50 cycles
*------------------------------------------------------------------------------
.meas tran cut_ua          avg par('i(VRCUT)*1e6') from={tavg} to={tstop}
.meas tran ov_cut_ua       avg par('i(VROV)*1e6')  from={tavg} to={tstop}

* The off-state cost is the shunts' dissipation converted at the rectifier's
* own efficiency in the same run. Removing the array instead would also
* remove its capacitance and detune the match.
.meas tran leak_iout_ua    avg par('i(VRLEAK)*1e6') from={tavg} to={tstop}
.meas tran leak_rect_uw    avg par('(v(xleak.rf_p)*i(v.xleak.vrectp)+v(xleak.rf_n)*i(v.xleak.vrectn))*1e6')   from={tavg} to={tstop}
.meas tran leak_shunt_uw   avg par('(v(xleak.rf_p)*i(v.xleak.vshuntp)+v(xleak.rf_n)*i(v.xleak.vshuntn))*1e6') from={tavg} to={tstop}
.meas tran leak_ua         param='leak_iout_ua*leak_shunt_uw/leak_rect_uw'

.end
