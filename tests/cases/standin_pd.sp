* imapi_top stand-in for the pd and wake benches: levels that PD sets, reached through RC time
* constants, in ideal elements, so that each figure has an answer known by hand. u is 1 with PD low
* and 0 with PD high. The bench runner of the tests fills in the braced cout (the outputs' RC
* capacitor, 3 nF for a 3 us time constant).
*
* What each figure's known answer rests on:
*   pd    VCM is 0.70 V with PD low and 0.72 V with PD high: keeper_offset_mv is +20. In
*         power-down the supply carries GPD's 5 uA alone (pd_current_ua 5), VGB and NBIAS are
*         at 0 V and the outputs at 0.95 V. Each termination is 50 ohm to VCM and RX 400 ohm
*         joins P2P and P2N: in antiphase Z_d = 100 || 400 = 80 ohm, SDD11 = (80 - 100) /
*         (80 + 100) = -1/9, -19.08 dB at every frequency. S11 of pad P, the other pad on its
*         50 ohm source and VCM behind 1 kohm: 122.6 ohm, -7.52 dB.
*   wake  from PD's falling edge: VGB rises to 0.7 V with tau 1 us, within 10 mV after
*         ln(70) us = 4.248 us; VCM falls from 0.72 to 0.70 V with tau 2 us, within 10 mV after
*         2 ln(2) us = 1.386 us; the outputs fall from 0.95 to 0.55 V with tau = 1 kohm x cout,
*         within 10 mV after tau ln(40) (11.07 us at 3 nF); the gates follow VGB through a second
*         RC of 2 us, so that they stay within 10 mV after 9.876 us and within 5 mV after 11.27 us.
.subckt imapi_top PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P VSS imapi_padind
XLN PADN P2N VSS imapi_padind
RTP P2P VCM 50                      ; the terminations, VCM between them
RTN P2N VCM 50
RX  P2P P2N 400                     ; across them: Z_d = 80 ohm
BU  u VSS V=1-V(PD)/V(VDD)          ; 1 with PD low, 0 with PD high
* VCM: 0.70 V with PD low, 0.72 V with PD high, through 1 kohm x 2 nF and a buffer; 1 kohm out
* with PD high (a keeper), a short with PD low (a driver)
BCM c0 VSS V=0.72-0.02*V(u)
RCF c0 c1 1k
CCF c1 VSS 2n
ECM c2 VSS c1 VSS 1
BRC c2 VCM I=(V(c2)-V(VCM))*(1e-3+1e3*V(u))
* VGB and NBIAS
EVG g0 VSS u VSS 0.7
RVG g0 VGB 1k
CVG VGB VSS 1n                      ; tau 1 us
ENB NBIAS VSS u VSS 0.6
* the pair's gates behind a second RC of 2 us from VGB
XC VGB VSS imapi_core_gates
* the outputs: 0.95 V with PD high, 0.55 V with PD low, through 1 kohm x cout
EOU o0 VSS u VSS -0.4
VOU o1 o0 0.95
ROU o1 o2 1k
COU o2 VSS {cout}
EOP OUTP VSS o2 VSS 1
EON OUTN VSS o2 VSS 1
RIREF IREF VSS 1k                   ; takes the bench's 100 uA reference when it is on
GPD VDD VSS PD VSS {5e-6/1.2}       ; 5 uA from the supply with PD at 1.2 V
.ends
.subckt imapi_core_gates VGB VSS
EGB b VSS VGB VSS 1                 ; a buffer: VGB's own RC is not loaded
RGP b GP 2k
CGP GP VSS 1n
RGN b GN 2k
CGN GN VSS 1n
.ends
.subckt imapi_padind PAD P2 VSS
LS PAD P2 1p                        ; near a short
.ends
