* imapi_top stand-in, an odd cubic on each side: OUT = x - x^3 with x = V(P2) - V(VCM), otherwise
* the ideal path. The bench runner of the tests fills in the braced gain, rout, vos and rload
* (gain is not used here).
*
* What each figure's known answer rests on:
*   hd3    x = 125 mV peak a side: HD3 = (A^2/4) / (1 - 3 A^2/4) with A = 0.125 V. P2 and OP
*          see the linear network only (hd3_p2_dbc below -100 dBc). There is no transistor, so
*          the post reports every listed device as not in the netlist.
.subckt imapi_top PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P VSS imapi_padind
XLN PADN P2N VSS imapi_padind
RTP P2P VCM 50                      ; the termination, 50 ohm a side
RTN P2N VCM 50
VCMS VCM VSS 0.7                    ; an ideal VCM driver
BP OUTPI VOFS V = v(P2P,VCM) - v(P2P,VCM)*v(P2P,VCM)*v(P2P,VCM)   ; x - x^3, P side
BN OUTNI VSS V = v(P2N,VCM) - v(P2N,VCM)*v(P2N,VCM)*v(P2N,VCM)    ; x - x^3, N side
ROP OUTPI OUTP {rout}               ; with the bench's 100 fF, the one pole
RON OUTNI OUTN {rout}
VOS VOFS VSS {vos}
EOP OP VSS P2P VCM 1                ; OP and ON follow P2 - VCM at gain 1, linear
EON ON VSS P2N VCM 1
RIREF IREF VSS 1k                   ; takes the bench's 100 uA reference
RLOAD VDD VSS {rload}               ; the supply's load
.ends
.subckt imapi_padind PAD P2 VSS
LS PAD P2 1p                        ; near a short; its current is the probed i(ls)
.ends
