Rectifier block bench: match, rectifier and shunt array into a held rail
*==============================================================================
* rectifier_block.sp  rectifier and shunts into a held rail
*==============================================================================

.include dipole.inc

.param vrail   = 0.76
.param vg_reg  = 0
.param vg_ov   = 0
.param pin_dbm = -11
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
* Blocks under test
*------------------------------------------------------------------------------
XRECT    RF_P RF_N VRAIL 0            rectifier
XSHUNT   RF_P RF_N VG_REG VG_OV 0     shunt_array

VRAIL    VRAIL  0             {vrail}
VREG     VG_REG 0             {vg_reg}
VOV      VG_OV  0             {vg_ov}

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
* Pump nodes start at their settled share of the rail (tt, -11 dBm), so
* mostly the match has to ring up; 100 cycles of settling leave the output
* within 0.5%.
.ic v(xrect.s1)={0.39*vrail} v(xrect.s2)={0.75*vrail}
+   v(xrect.p1)={0.26*vrail} v(xrect.n1)={0.26*vrail}
+   v(xrect.p2)={0.61*vrail} v(xrect.n2)={0.61*vrail}
+   v(xrect.p3)={0.85*vrail} v(xrect.n3)={0.85*vrail}

.save i(VRAIL) v(xsrc.sp) v(xsrc.lp) v(xsrc.ln)
.tran 10p {tstop} 0 20p

*------------------------------------------------------------------------------
* Figures over the last 50 cycles
*------------------------------------------------------------------------------
.meas tran iout_ua avg par('i(VRAIL)*1e6') from={tavg} to={tstop}
.meas tran pin_uw  avg par('(v(xsrc.lp)-v(xsrc.ln))*(v(xsrc.sp)-v(xsrc.lp))/25*1e6') from={tavg} to={tstop}

.end
