*==============================================================================
* kamora.spice  RF-to-rail harvester macro, top level
*==============================================================================
* Leaf cells come from their xschem netlists; this level holds the match
* capacitor, the RF bias resistors and the storage capacitor.

*------------------------------------------------------------------------------
* RF front: match, bias, rectifier and shunts
*------------------------------------------------------------------------------
.subckt kamora_front RF_P RF_N VRAIL VSS VG_REG VG_OV

* Differential shunt leg of the L-match (0.15 pF). With 43 nH per leg it
* resonates at 915 MHz together with the rectifier and shunt capacitance.
XCMATCH  RF_P RF_N            cap_cmim w=10u l=10u
* 200 kohm to VSS each leg: sets the DC level, far above the RF input resistance
XRBIASP  RF_P VSS  VSS        rhigh    w=0.5e-6 l=67e-6 b=0
XRBIASN  RF_N VSS  VSS        rhigh    w=0.5e-6 l=67e-6 b=0

XRECT    RF_P RF_N VRAIL VSS          rectifier
XSHUNT   RF_P RF_N VG_REG VG_OV VSS   shunt_array

.ends kamora_front

*------------------------------------------------------------------------------
* Macro
*------------------------------------------------------------------------------
.subckt kamora RF_P RF_N VRAIL VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

XFRONT   RF_P RF_N VRAIL VSS VG_REG VG_OV                kamora_front

* storage, 6 x 8.33 pF
XCSTORE1 VRAIL VSS            cap_cmim w=74.54u l=74.54u
XCSTORE2 VRAIL VSS            cap_cmim w=74.54u l=74.54u
XCSTORE3 VRAIL VSS            cap_cmim w=74.54u l=74.54u
XCSTORE4 VRAIL VSS            cap_cmim w=74.54u l=74.54u
XCSTORE5 VRAIL VSS            cap_cmim w=74.54u l=74.54u
XCSTORE6 VRAIL VSS            cap_cmim w=74.54u l=74.54u

* control
XAMP     VFB VREF VG_REG NBIAS VRAIL VSS HOLD            error_amp
XREF     VRAIL VSS VREF NBIAS REF_OK                     reference
XCLAMP   VRAIL VSS REF_OK VG_REG VG_OV HOLD              startup_clamp
XDIV     VRAIL VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VFB     trim_divider

.ends kamora
