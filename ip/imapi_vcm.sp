* imapi_vcm: the common-mode driver of the termination (VCM NBIAS PD VDD VSS), with its keeper.
* A PMOS super source follower at a fixed gate voltage: XP3 feeds VCM, the follower XM1 (n-well on
* VCM) and the shunt XM2 hold it; output resistance about 1/(gm1 gm2 R_x), then a damped 12 pF.
* VCM carries no DC current (the pads are AC-coupled and the pair's gates take their DC from VGB):
* its level only sets the pads' bias, and is chosen for XP3 and XM1 at 1.08 V. ESD: about 0.16 A
* (+1 A) and 0.1 A (-1 A) reach VCM through the termination; XM2's channel and the junctions of
* the four output devices carry it, on the kit's RF card. In power-down the driver is off with no
* node floating and the keeper holds VCM at the driver's level. Design notes, VCM and Power-down.
.subckt imapi_vcm VCM NBIAS PD VDD VSS
* PMOS bias line: the follower's source
XNPB pg NBIAS VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1   ; half-width unit: about 50 uA into the PMOS diode
XPD  pg pg VDD VDD sg13_lv_pmos w=25u l=0.3u ng=5      ; PMOS reference at about 50 uA
* the fixed gate voltage: a divider of VDD, 0.13 VDD (0.14 to 0.17 V); VCM = vg + V_SG(XM1), 0.72
* to 0.82 V. Two rppd match to a fraction of a percent, where a bias unit's mirrored current into
* a resistor moved VCM by sigma 12.6 mV (offset bench, 30 samples); 36 uA from VDD
XRU  VDD vg VSS rppd w=1u l=100u b=0                   ; 26 kohm
XRV  vg vb VSS rppd w=1u l=15u b=0                     ; 4 kohm
XOD  vb pdb VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4    ; the divider's foot: about 30 ohm on (under 1 % of XRV), open in power-down
XCG  vg VSS cap_cmim w=18u l=18u                       ; 0.49 pF: holds the follower gate at high frequency
* super source follower (ESD: the four devices on the RF card)
XP3  VCM pg VDD VDD sg13_lv_pmos w=900u l=0.3u ng=90 rfmode=1   ; 18 x XPD: 1.4 to 1.9 mA = I1 + I2, 1.7 uA/um for the least V_dsat
XM1  x vg VCM VCM sg13_lv_pmos w=96u l=0.13u ng=16 rfmode=1     ; follower, 0.75 mA, gm1 8 mS; n-well on VCM: no body effect
XNX  x NBIAS VSS VSS sg13_lv_nmos w=16u l=0.26u ng=8 rfmode=1   ; 8 units: I1 = 0.75 mA
XM2  VCM x VSS VSS sg13_lv_nmos w=160u l=0.13u ng=40 rfmode=1   ; shunt: wide for a low V_GS, so x sits low and XM1 keeps its V_SD
* decoupling, damped
XRD  VCM cd VSS rppd w=20u l=1.6u b=0                  ; 24 ohm: damps the follower's inductive output against XCD (vcmz, vcmstep benches)
XCD  cd VSS cap_cmim w=64u l=64u m=2                   ; 12 pF: the driver's impedance above its own corner
* power-down (PD high): the divider's foot opens (vg rises to VDD, XM1 off), XP3's gate line goes
* to VDD and x to VSS (XM2 off); NBIAS is at VSS from the bias block (XNPB, XNX off)
XIP  pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; PD inverter: pdb drives XOD and XOG
XIN  pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; PD inverter
XOG  pg pdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; PD: XP3 off
XOX  x PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; PD: the shunt's gate to VSS, no floating node (review H1)
* keeper, always on (review H1): a copy of the driver's level at a few uA. The same 0.13 VDD
* ratio from rhigh, into a PMOS follower at XM1's length and about its current density, n-well on
* its source, its drain on an NMOS diode as XM1's sits on x; its own current source, a long PMOS
* with its gate on VSS, stays on in power-down. It sources only its current and sinks through the
* follower's 1/gm (about 30 kohm), against leakage of well under 0.1 uA at VCM.
XRK1 VDD vk VSS rhigh w=0.5u l=660u b=0                ; about 1.95 Mohm: with XRK2 0.3 to 0.7 uA from VDD
XRK2 vk VSS VSS rhigh w=0.5u l=100u b=0                ; about 0.3 Mohm: the driver's ratio
XKS  VCM VSS VDD VDD sg13_lv_pmos w=0.5u l=5.9u ng=1   ; the keeper's source: 1.3 to 3.9 uA over the corners
XKF  kd vk VCM VCM sg13_lv_pmos w=0.26u l=0.13u ng=1   ; follower: 2 uA at XM1's 7.8 uA/um
XKD  kd kd VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1     ; its drain a V_GS above VSS, as XM1's is on x
.ends imapi_vcm
