Rectifier efficiency bench: -10 dBm, shunts off, rail held at 0.80 V
*==============================================================================
* efficiency.sp  rectifier efficiency at -10 dBm
*==============================================================================

.include dipole.inc

.param vrail   = 0.80
.param pin_dbm = -10
.param pavail  = {1e-3*pwr(10, pin_dbm/10)}
.param period  = {1/915e6}
.param ncycles = 150
.param tstop   = {ncycles*period}
.param tavg    = {tstop-50*period}

*------------------------------------------------------------------------------
* Source, match and RF bias
*------------------------------------------------------------------------------
VENV     ENV  0               1
XSRC     RF_P RF_N ENV        dipole pin_dbm={pin_dbm}
XCMATCH  RF_P RF_N            cap_cmim w=10u l=10u
XRBIASP  RF_P 0    0          rhigh    w=0.5e-6 l=67e-6 b=0
XRBIASN  RF_N 0    0          rhigh    w=0.5e-6 l=67e-6 b=0

*------------------------------------------------------------------------------
* Rectifier with the shunts off
*------------------------------------------------------------------------------
XRECT    RF_P RF_N VRAIL 0            rectifier
XSHUNT   RF_P RF_N 0 0 0              shunt_array
VRAIL    VRAIL  0             {vrail}

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
.ic v(xrect.s1)={0.39*vrail} v(xrect.s2)={0.75*vrail}
+   v(xrect.p1)={0.26*vrail} v(xrect.n1)={0.26*vrail}
+   v(xrect.p2)={0.61*vrail} v(xrect.n2)={0.61*vrail}
+   v(xrect.p3)={0.85*vrail} v(xrect.n3)={0.85*vrail}

.save i(VRAIL)
.tran 10p {tstop} 0 20p

*------------------------------------------------------------------------------
* Figures over the last 50 cycles
*------------------------------------------------------------------------------
.meas tran iout_ua        avg par('i(VRAIL)*1e6') from={tavg} to={tstop}
.meas tran efficiency_pct param='100*iout_ua*1e-6*vrail/pavail'

.end
