* imapi_top stand-in for the esd bench: equal ideal diodes at each pad and at each P2, to VDD and
* from VSS, a 0.5 ohm rail clamp, and the pair's gates (xdut.xc.gp and gn) behind 1 mohm from
* each P2, 50 ohm from each P2 to a VCM node that nothing else holds, and a VGB node. No gate
* network.
*
* What each figure's known answer rests on:
*   esd  a 1 A pulse into a pad splits equally between the pad's diode and P2's (half the current
*        each, stage2_share_pct 50 %); the 0.5 ohm clamp sets V(VDD) = 0.5 V; the gates reach
*        0.5 V + Vd and -Vd, Vd = (kT/q) ln(0.5 A / 1e-14 A + 1). The terminations in series
*        carry i_t = (V(P2P) - V(P2N)) / 100 ohm from the driven side, where each diode carries
*        (1 A - i_t) / 2, to the other, where each carries i_t / 2: i_t = (kT/q) ln(((1 - i_t) / 2 / Is + 1)
*        / (i_t / 2 / Is + 1)) / 100 ohm, about 1.66 mA (iterm_peak_ma), and it moves the share and the gates by under 0.1 %
*        and 0.1 mV. rterm_ohm is 50. With no gate network the post prints no igate_peak_ma.
.subckt imapi_top PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P VSS imapi_padind
XLN PADN P2N VSS imapi_padind
D1P PADP VDD dx                     ; the pad's diodes, P side
D0P VSS PADP dx
D2P P2P VDD dx                      ; P2's diodes, equal to the pad's: half the current each
D3P VSS P2P dx
D1N PADN VDD dx                     ; the same, N side
D0N VSS PADN dx
D2N P2N VDD dx
D3N VSS P2N dx
RCL VDD VSS 0.5                     ; the rail clamp: 1 A gives 0.5 V
ROP OUTP VSS 1k                     ; the outputs held, not driven
RON OUTN VSS 1k
RTP P2P VCM 50                      ; the terminations, VCM between them
RTN P2N VCM 50
RVGB VGB VSS 1meg                   ; the gate bias node, no gate network on it
XC P2P P2N VSS imapi_core_gates
.model dx d is=1e-14 n=1 rs=0       ; ideal: Vd from is and n alone
.ends
* the pair's gates behind 1 mohm from each P2: V(GP) = V(P2P) here
.subckt imapi_core_gates P2P P2N VSS
RGP P2P GP 1m
RGN P2N GN 1m
RLP GP VSS 1e12                     ; a DC path only
RLN GN VSS 1e12
.ends
.subckt imapi_padind PAD P2 VSS
LS PAD P2 0.5n                      ; the pad model's coil, which the bench probes
.ends
