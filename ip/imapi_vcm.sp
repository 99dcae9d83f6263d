* imapi_vcm: the common-mode driver of the termination (VCM NBIAS VDD VSS).
* A PMOS super source follower at a fixed gate voltage: XP3 feeds VCM, the follower XM1 (n-well on
* VCM) and the shunt XM2 hold it; output resistance about 1/(gm1 gm2 R_x), then a damped 12 pF.
* VCM carries no DC current (the pads are AC-coupled and the pair's gates take their DC from VGB):
* its level only sets the pads' bias, and is chosen for XP3 and XM1 at 1.08 V. ESD: about 0.16 A
* (+1 A) and 0.1 A (-1 A) reach VCM through the termination; XM2's channel and the junctions of
* the four output devices carry it, on the kit's RF card. Design notes, VCM.
.subckt imapi_vcm VCM NBIAS VDD VSS
* PMOS bias line: the follower's source
XNPB pg NBIAS VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1   ; half-width unit: about 50 uA into the PMOS diode
XPD  pg pg VDD VDD sg13_lv_pmos w=25u l=0.3u ng=5      ; PMOS reference at about 50 uA
* the fixed gate voltage: a divider of VDD, 0.13 VDD (0.14 to 0.17 V); VCM = vg + V_SG(XM1), 0.72
* to 0.82 V. Two rppd match to a fraction of a percent, where a bias unit's mirrored current into
* a resistor moved VCM by sigma 12.6 mV (offset bench, 30 samples); 36 uA from VDD
XRU  VDD vg VSS rppd w=1u l=100u b=0                   ; 26 kohm
XRV  vg VSS VSS rppd w=1u l=15u b=0                    ; 4 kohm
XCG  vg VSS cap_cmim w=18u l=18u                       ; 0.49 pF: holds the follower gate at high frequency
* super source follower (ESD: the four devices on the RF card)
XP3  VCM pg VDD VDD sg13_lv_pmos w=900u l=0.3u ng=90 rfmode=1   ; 18 x XPD: 1.4 to 1.9 mA = I1 + I2, 1.7 uA/um for the least V_dsat
XM1  x vg VCM VCM sg13_lv_pmos w=96u l=0.13u ng=16 rfmode=1     ; follower, 0.75 mA, gm1 8 mS; n-well on VCM: no body effect
XNX  x NBIAS VSS VSS sg13_lv_nmos w=16u l=0.26u ng=8 rfmode=1   ; 8 units: I1 = 0.75 mA
XM2  VCM x VSS VSS sg13_lv_nmos w=160u l=0.13u ng=40 rfmode=1   ; shunt: wide for a low V_GS, so x sits low and XM1 keeps its V_SD
* decoupling, damped
XRD  VCM cd VSS rppd w=20u l=1.9u b=0                  ; 28 ohm: damps the follower's inductive output against XCD (vcmz bench)
XCD  cd VSS cap_cmim w=64u l=64u m=2                   ; 12 pF: the driver's impedance above its own corner
.ends imapi_vcm
