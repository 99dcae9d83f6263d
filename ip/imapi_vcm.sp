* imapi_vcm: the common-mode driver of the termination (VCM NBIAS VDD VSS).
*
* Why a loop. The pair is pseudo-differential on rppd tails: its current follows VCM through
* R_T + 1/gm = 93 ohm, so VCM must equal V_GS(pair) + I_pair R_T at the design current (2.45 mA a
* side) to a few mV (10 mV is 4 % of the pair's current). An open-loop copy through level
* shifters adds the errors of every shifter; here a slow loop sets VCM where a replica of the
* pair's half carries exactly its share of the design current.
*
* The replica (one commented place; change it here when the pair changes):
*   pair half: sg13_lv_nmos w=36u l=0.13u ng=18 over rppd w=10u l=0.885u (30 ohm), 2.45 mA.
*   XMR: 4 of its fingers (w=8u l=0.13u ng=4), gate on VCM, over 18/4 x 30 ohm built from the
*   tail's own rppd geometry (two strings of nine in parallel), at 4/18 x 2.45 mA = 544 uA:
*   the same finger, L, current density and tail resistor, so it tracks the pair over process
*   and temperature. Its drain d sits near the pair's drains (VDD less the load drop, 0.35 V
*   at tt): at L = 0.13 um, DIBL moves V_GS by about 55 mV per volt of V_DS.
*
* Loop. XPR senses I(XMR) alone: its gate gd is driven by the NMOS follower XNF from d, so no
*   bias current joins the sum, and its source rppd XRR makes its copy less sensitive to V_SD.
*   V_SD(XPR) + I R(XRR) = VDD - d, about the pair's load drop. XPM (9/49 of XPR, source rppd
*   in the same 49:9 ratio) copies 100 uA into h when XMR carries 544 uA; one bias unit XNH
*   takes those 100 uA from h. XPC cascodes XPM so that its drain hm sits near d (XPM at XPR's
*   V_SD); its gate is gk (50 mV under gd, for XPC's body effect) through the low pass
*   XRQ-XCQ, quiet above 9 MHz. h drives XNG (one unit: h sits at NBIAS, where XNH copies the
*   bias diode); its drain y drives the follower gate vg through the NMOS follower XNL, so vg
*   is a low impedance node for the super source follower. Sense: VCM up -> I(XMR) up -> gd
*   down -> I(XPM) up -> h up -> y down -> vg down -> VCM down. XCC + XRZ (Miller, y to h) make
*   h the dominant pole: crossover 14 to 26 MHz, 67 to 70 degrees of phase margin (loop broken
*   at the replica gate), far under the follower's own loop.
* Drive: XM1 (PMOS follower, source and n-well on VCM, fed by its own PMOS source XP3) with the
*   NMOS shunt XM2 driven from its drain x: the output resistance is about 1/(gm1 gm2 R_x);
*   above that loop's corner it turns inductive (L_eq = C_x/(gm1 gm2)) and XRD + XCD damp the
*   L_eq-C_D resonance.
*
* Measured on imapi_top (schematic; scratch op, step and loop-gain decks beside the vcmz bench):
*   pair current a side 2.458 mA tt, 2.429 ss_cold, 2.490 ss_hot, 2.417 ff_cold: VCM 0.819,
*   0.909, 0.879, 0.771 V, within +0.8, -2.3, +4.7, -3.2 mV of the VCM that gives 2.45 mA;
*   VDD - VCM 0.38 V tt, 0.17 V ss_cold; 2.77 mA from VDD at tt (XP3 1.75, XPR 0.55, five
*   0.1 mA branches); worst abs(Z) 11.7 ohm tt, 11.7 ss_cold, 12.5 ss_hot, 10.9 ff_cold at 0.5
*   to 0.8 GHz (15 to 16 ohm with the sources lifted), 2.6 to 6.1 ohm at 10 MHz; a 1 mA step
*   into VCM settles in about 20 ns with under 2 % undershoot at every corner.
*   Mismatch (30 samples, tt): sigma(VCM) 15.5 mV, mostly XNH against the bias diode (one unit
*   each: sigma 5.8 % of 100 uA); the replica's own share is about 2.5 mV (estimated: 5 mV for one finger).
* NBIAS: the bias unit of imapi_bias (sg13_lv_nmos w=2u l=0.26u ng=1 at 100 uA);
* every NMOS sink here is k such fingers (w=2k um, l=0.26u, ng=k) for k x 100 uA.
.subckt imapi_vcm VCM NBIAS VDD VSS
* PMOS bias line (approximate: it only feeds the follower's source and the y load)
XNPB pg NBIAS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1   ; 1 unit: 100 uA into the PMOS diode
XPD  pg pg VDD VDD sg13_lv_pmos w=50u l=0.3u ng=10     ; PMOS reference, 100 uA (gm/ID about 12)
* Replica of one pair half: 4 of its 18 fingers over 18/4 x 30 ohm of its own tail rppd, 544 uA
XMR  d VCM t VSS sg13_lv_nmos w=8u l=0.13u ng=4        ; pair finger x 4: 136 uA a finger as the pair; V_th sigma about 2.5 mV
XRA1 t a1 VSS rppd w=10u l=0.885u b=0                  ; string A, 9 x 30 ohm (the tail's geometry)
XRA2 a1 a2 VSS rppd w=10u l=0.885u b=0                 ; string A
XRA3 a2 a3 VSS rppd w=10u l=0.885u b=0                 ; string A
XRA4 a3 a4 VSS rppd w=10u l=0.885u b=0                 ; string A
XRA5 a4 a5 VSS rppd w=10u l=0.885u b=0                 ; string A
XRA6 a5 a6 VSS rppd w=10u l=0.885u b=0                 ; string A
XRA7 a6 a7 VSS rppd w=10u l=0.885u b=0                 ; string A
XRA8 a7 a8 VSS rppd w=10u l=0.885u b=0                 ; string A
XRA9 a8 VSS VSS rppd w=10u l=0.885u b=0                ; string A: 270 ohm
XRB1 t b1 VSS rppd w=10u l=0.885u b=0                  ; string B, in parallel: 135 ohm = 4.5 x 30 ohm
XRB2 b1 b2 VSS rppd w=10u l=0.885u b=0                 ; string B
XRB3 b2 b3 VSS rppd w=10u l=0.885u b=0                 ; string B
XRB4 b3 b4 VSS rppd w=10u l=0.885u b=0                 ; string B
XRB5 b4 b5 VSS rppd w=10u l=0.885u b=0                 ; string B
XRB6 b5 b6 VSS rppd w=10u l=0.885u b=0                 ; string B
XRB7 b6 b7 VSS rppd w=10u l=0.885u b=0                 ; string B
XRB8 b7 b8 VSS rppd w=10u l=0.885u b=0                 ; string B
XRB9 b8 VSS VSS rppd w=10u l=0.885u b=0                ; string B: 270 ohm
* Replica load: senses I(XMR), holds d at VDD less about 0.35 V
XPR  d gd sr VDD sg13_lv_pmos w=147u l=0.5u ng=49      ; 544 uA, 3.7 uA/um, V_SG 0.60 V, gm 4.4 mS; 49 fingers against XPM's 9
XRR  VDD sr VSS rppd w=9.8u l=8.03u b=0                ; 220 ohm: 0.12 V, gm R about 1; with V_SD(XPR) 0.23 V it makes the pair's drop
XNF  VDD d gd VSS sg13_lv_nmos w=72u l=0.26u ng=36     ; follower d to gd: V_GS 0.38 V (weak inversion, 1.4 uA/um), gm 2.1 mS
XRK  gd gk VSS rppd w=1u l=1.65u b=0                   ; 500 ohm x 100 uA: XPC's gate 50 mV under gd, for its body effect
XNC  gk NBIAS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1   ; 1 unit for XNF (80 to 100 uA: moves gd by mV only)
* Copy into h, compared with one bias unit
XPM  hm gd sm VDD sg13_lv_pmos w=27u l=0.5u ng=9       ; 9/49 of XPR: 100 uA when XMR carries 544 uA
XRM  VDD sm VSS rppd w=1.8u l=8.03u b=0                ; 1.2 kohm: XRR x 49/9 (width ratio, same length: heads scale too)
XPC  h gq hm VDD sg13_lv_pmos w=360u l=0.5u ng=72      ; cascode at 100 uA (weak inversion): hm within 20 mV of d at tt
XRQ  gk gq VSS rppd w=1u l=70u b=0                     ; 18 kohm, no DC current: XPC's gate follows gk at DC only
XCQ  gq VDD cap_cmim w=25u l=25u                       ; 0.94 pF: corner 9 MHz, keeps XPC's 1.5 pF gate off gd at the crossover
XNH  h NBIAS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1    ; the reference: 1 unit, drain at NBIAS within 15 mV (all corners)
* Second stage and gate driver
XNG  y h VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1        ; 1 unit at 100 uA: its gate h sits at NBIAS; gm 0.62 mS, gain about 20
XPG  y pg VDD VDD sg13_lv_pmos w=50u l=0.3u ng=10      ; 1 x XPD: 100 uA load of y (0.72 V at tt)
XNL  VDD y vg VSS sg13_lv_nmos w=8u l=0.26u ng=4       ; follower y to vg (V_GS 0.47 V): vg low impedance for the follower gate
XNV  vg NBIAS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1   ; 1 unit for XNL (80 uA at vg 0.25 V)
XCC  y cz cap_cmim w=30u l=30u                         ; 1.35 pF Miller: crossover near 20 MHz
XRZ  cz h VSS rppd w=1u l=3u b=0                       ; 850 ohm, about 1/gm(XNG): the Miller zero out of the right half plane
XCG  vg VSS cap_cmim w=18u l=18u                       ; 0.49 pF: holds the follower gate at high frequency
* Super source follower
XP3  VCM pg VDD VDD sg13_lv_pmos w=900u l=0.3u ng=90   ; 18 x XPD: 1.75 mA = I1 + I2 at tt, V_SD 0.38 V
XM1  x vg VCM VCM sg13_lv_pmos w=96u l=0.13u ng=16     ; follower, 0.77 mA, gm1 8 mS; n-well on VCM: no body effect, vg 0.25 V
XNX  x NBIAS VSS VSS sg13_lv_nmos w=16u l=0.26u ng=8   ; 8 units: I1 = 0.77 mA
XM2  VCM x VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20    ; shunt, 0.98 mA at tt: output resistance 1/(gm1 gm2 R_x)
* Decoupling, damped
XRD  VCM cd VSS rppd w=20u l=0.4u b=0                  ; 8.7 ohm: about sqrt(L_eq/C_D), damps the L_eq-C_D peak
XCD  cd VSS cap_cmim w=58u l=58u m=2                   ; 10 pF: the driver's impedance above its loop corner
.ends imapi_vcm
