* imapi_vcm: the common-mode driver of the termination (VCM NBIAS VDD VSS).
*
* Topology: a replica-biased super source follower.
*   Level: a 1/16 replica of one half of the pair (the pair device, diode-connected,
*   over a tail-headroom resistor) sets V(rp) = V_GS(pair at I_pair) + V_tail.
*   A PMOS diode XM4 (a 1/8 copy of the follower XM1 at the same current density,
*   same source voltage, same bulk) shifts it down to the follower gate vg, so that
*   V(VCM) = V(vg) + V_SG(XM1) = V(rp).
*   Drive: XM1 (PMOS follower, source at VCM, fed by its own PMOS source XP3) with the
*   NMOS shunt XM2 driven from its drain x: the loop gain gm2*R_x makes the output
*   resistance about 1/(gm1*gm2*R_x); above the loop's corner the output turns
*   inductive, L_eq = C_x/(gm1*gm2), and the decoupling branch XRD + XCD (a series
*   R of about sqrt(L_eq/C_D)) damps the L_eq-C_D resonance.
*   XP3 carries I1 + I2; its share above I1 goes to XM2, so XP3 may lose a little
*   current when V_SD shrinks at ss_cold without moving VCM.
*
* The replica (one commented place; change it here when the pair changes):
*   pair device: sg13_lv_nmos w=32u l=0.13u ng=16 at I_pair = 2.5 mA a side.
*   replica XMR: the same device at 1/16 of its fingers (w=2u ng=1) at I_pair/16 = 156 uA.
*   Keep XMR = pair / 16 (same finger width and L) and I_r = I(XPA) - I(XN4) = I_pair/16.
*   Tail headroom: V_tail = I_r * R(XRT) = 156 uA * 1.40 kohm = 0.22 V (tail V_dsat + the
*   source swing at 500 mVppd).
*
* Measured on imapi_top, driver alone (pads open), tt: VCM 0.987 V, 2.15 mA from VDD
* (XP3 1.81, XPA 0.24, XPD 0.10 mA; budget 3 mA), worst abs(Z) 10.3 ohm near 1 GHz,
* 6.7 ohm at 10 MHz, falling above 12 GHz (6 ohm at 12 GHz, 2.4 ohm at 100 GHz).
* NBIAS: the bias unit of imapi_bias (sg13_lv_nmos w=2u l=0.26u ng=1 at 100 uA);
* every NMOS sink here is k such fingers (w=2k um, l=0.26u, ng=k) for k x 100 uA.
.subckt imapi_vcm VCM NBIAS VDD VSS
* PMOS bias line: one bias unit pulled through a PMOS diode.
XNPB pg NBIAS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1   ; 1 unit: 100 uA into the PMOS diode
XPD  pg pg VDD VDD sg13_lv_pmos w=50u l=0.3u ng=10     ; PMOS reference, 100 uA (gm/ID about 12)
* Replica chain: V(rp) = V_tail + V_GS(pair).
XPA  rp pg VDD VDD sg13_lv_pmos w=130u l=0.3u ng=26    ; 2.6 x XPD (5 um fingers as XPD): I_r + I_4 = 0.24 mA
XMR  rp rp t VSS sg13_lv_nmos w=2u l=0.13u ng=1        ; pair / 16 (one 2 um finger), diode, 156 uA
XRT  t VSS VSS rppd w=1u l=5.1u b=0                    ; tail headroom: 1.40 kohm x 156 uA = 0.22 V
XM4  rp vg vg VDD sg13_lv_pmos w=12u l=0.13u ng=2      ; XM1 / 8: same V_SG at 100 uA
XN4  vg NBIAS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1   ; 1 unit: 100 uA through XM4
XCG  vg VSS cap_cmim w=36u l=36u                       ; 1.9 pF: holds the follower gate at high frequency
* Super source follower.
XP3  VCM pg VDD VDD sg13_lv_pmos w=1000u l=0.3u ng=100 ; 20 x XPD: 1.8 mA = I1 + I2 at V_SD 0.21 V, V_SD,sat 0.13 to 0.16 V
XM1  x vg VCM VDD sg13_lv_pmos w=96u l=0.13u ng=16     ; follower, 0.77 mA, gm1 8.3 mS; short L keeps C_x small
XNX  x NBIAS VSS VSS sg13_lv_nmos w=16u l=0.26u ng=8   ; 8 units: I1 = 0.77 mA (drain at 0.52 V)
XM2  VCM x VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20    ; shunt, 1.04 mA, gm2 12 mS, V_GS 0.52 V leaves XM1 0.46 V of V_SD
* Decoupling, damped.
XRD  VCM cd VSS rppd w=20u l=0.4u b=0                  ; 8.7 ohm: about sqrt(L_eq/C_D), damps the L_eq-C_D peak
XCD  cd VSS cap_cmim w=58u l=58u m=2                   ; 10 pF: the driver's impedance above its loop corner
.ends imapi_vcm
