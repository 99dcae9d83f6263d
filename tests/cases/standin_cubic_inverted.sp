* imapi_top stand-in, the odd cubic with OUTP and OUTN exchanged at the output: OUT = x - x^3 a
* side, x = V(P2) - V(VCM), the P side driving OUTN. The bench runner of the tests fills in the
* braced rout, vos and rload.
*
* What each figure's known answer rests on:
*   eyetr  the PAM4 levels at each P2 are x = +-0.25 and +-1/12 V: differential output levels
*          +-0.468750 and +-0.165509 V, openings 303.241, 331.019 and 303.241 mV, ES = 0.353086,
*          RLM = 0.940741; the same eye as without the exchange, reported as inverting.
.subckt imapi_top PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P VSS imapi_padind
XLN PADN P2N VSS imapi_padind
RTP P2P VCM 50                      ; the termination, 50 ohm a side
RTN P2N VCM 50
VCMS VCM VSS 0.7                    ; an ideal VCM driver
BP OUTPI VOFS V = v(P2P,VCM) - v(P2P,VCM)*v(P2P,VCM)*v(P2P,VCM)   ; x - x^3, P side
BN OUTNI VSS V = v(P2N,VCM) - v(P2N,VCM)*v(P2N,VCM)*v(P2N,VCM)    ; x - x^3, N side
ROP OUTPI OUTN {rout}               ; the P side drives OUTN: the exchange
RON OUTNI OUTP {rout}               ; and the N side OUTP
VOS VOFS VSS {vos}
EOP OP VSS P2P VCM 1                ; OP and ON follow P2 - VCM at gain 1, not exchanged
EON ON VSS P2N VCM 1
RIREF IREF VSS 1k                   ; takes the bench's 100 uA reference
RLOAD VDD VSS {rload}               ; the supply's load
.ends
.subckt imapi_padind PAD P2 VSS
LS PAD P2 1p                        ; near a short; its current is the probed i(ls)
.ends
