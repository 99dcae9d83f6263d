* imapi_vgb: the pair's gate bias VGB (VGB PD VDD VSS), apart from VCM (design review G1).
* A diode-connected replica of two pair fingers over their share of the tail, fed from a beta
* multiplier on rppd: VGB is the pair's gate voltage at 24 x the replica's current a side, at every
* corner. The gates take VGB through 1 Mohm each (imapi_amp) and no DC current: VGB has no DC load.
* Power-down stops the loop and pulls VGB to VSS; the kick is held off meanwhile and restarts the
* loop when PD falls. Derivation, figures and the knob: design notes, Gain closure and Power-down.
.subckt imapi_vgb VGB PD VDD VSS
* gm reference (beta multiplier): XQN1 (1) and XQN2 (8) at equal currents; XQR carries the
* difference of their V_GS, so the current is about n U_T ln 8 / R(XQR): it rises where the poly
* of the loads and tails is low
XQP1 pb pb VDD VDD sg13_lv_pmos w=128u l=2u ng=16      ; 1:1 mirror, 256 um2 each for matching; L = 2 um keeps V_dsat low for XQP4
XQP2 nq pb VDD VDD sg13_lv_pmos w=128u l=2u ng=16      ; into XQN1
XQN1 nq nq VSS VSS sg13_lv_nmos w=96u l=2u ng=16       ; unit, 10 to 18 uA; 192 um2: V_th sigma 0.3 mV
XQN2 pb nq sq VSS sg13_lv_nmos w=768u l=2u ng=128      ; 8 units
XQR  sq VSS VSS rppd w=2u l=38u b=0                    ; 4.9 kohm: the knob, the pair's current goes as 1/R; 2 um wide for matching
* the copy into the replica: 11 x XQP1, 0.17 mA at tt; keeps 80 mV of V_DS - V_dsat at 1.08 V
XQP4 VGB pb VDD VDD sg13_lv_pmos w=1408u l=2u ng=176
* replica: two fingers of the pair device (1/24 of a half), each its own instance (sigma(V_th)
* 7.6 mV each, 5.4 mV together: 3 % of the pair's current), drain on gate
XMR1 VGB VGB t VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; pair finger
XMR2 VGB VGB t VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; pair finger
* their share of the tail: 24 x 11.25 ohm = 270 ohm, nine of the tail's 30 ohm units in series
XRT1 t t1 VSS rppd w=10u l=0.885u b=0                  ; 30 ohm unit (the tail is 8/3 of it in width)
XRT2 t1 t2 VSS rppd w=10u l=0.885u b=0                 ; unit
XRT3 t2 t3 VSS rppd w=10u l=0.885u b=0                 ; unit
XRT4 t3 t4 VSS rppd w=10u l=0.885u b=0                 ; unit
XRT5 t4 t5 VSS rppd w=10u l=0.885u b=0                 ; unit
XRT6 t5 t6 VSS rppd w=10u l=0.885u b=0                 ; unit
XRT7 t6 t7 VSS rppd w=10u l=0.885u b=0                 ; unit
XRT8 t7 t8 VSS rppd w=10u l=0.885u b=0                 ; unit
XRT9 t8 VSS VSS rppd w=10u l=0.885u b=0                ; unit: 270 ohm in all
XCV  VGB VSS cap_cmim w=30u l=30u                      ; 1.35 pF: the replica's noise off VGB above 1 MHz (it is common mode at the gates)
* start-up: at rest VGB is low, XSN is off, XSP pulls st up and XSU pulls current from pb into
* nq; once VGB rises XSN holds st at a few mV and XSU is off
XSP  sp VSS VDD VDD sg13_lv_pmos w=0.5u l=40u ng=1     ; weak pull-up, under 1 uA
XSE  st PD sp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1     ; in series with it: cut in power-down (a small gate on PD)
XSN  st VGB VSS VSS sg13_lv_nmos w=8u l=8u ng=1        ; pull-down once VGB is up: up to 5 uA, far above XSP
XSU  pb st nq VSS sg13_lv_nmos w=1u l=0.5u ng=1        ; the kick
* power-down (PD high): pb to VDD and nq to VSS stop both mirrors, VGB goes to VSS (the pair off),
* and st is held at VSS so that the kick does not fight XOP and XON. When PD falls, XSP and XSE
* lift st (about 15 fF) in tens of ns and the kick restarts the loop from its zero-current state.
XIP  pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; PD inverter: pdb for XOP
XIN  pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; PD inverter
XOP  pb pdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; PD: the mirrors' gate line to VDD (XQP1, XQP2, XQP4 off)
XON  nq PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; PD: XQN1 and XQN2 off
XOV  VGB PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1     ; PD: VGB to VSS, 1.35 pF and the gates' rhigh in well under 1 us
XOS  st PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; PD: the kick off
.ends imapi_vgb
