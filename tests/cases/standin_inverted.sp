* imapi_top stand-in, an inverting path: the ideal path with OUTP and OUTN exchanged at the
* output. The bench runner of the tests fills in the braced gain, rout, vos and rload.
*
* What each figure's known answer rests on:
*   ac, hd3, noise  the differential output is -gain x (P2P - P2N): each post reports the output
*                   polarity inverted and prints no gain_db, hd3_dbc or vn_in_mvrms.
*   ac              P2 and OP keep their polarity: gain_p2_db is 0 dB.
.subckt imapi_top PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P VSS imapi_padind
XLN PADN P2N VSS imapi_padind
RTP P2P VCM 50                      ; the termination, 50 ohm a side
RTN P2N VCM 50
VCMS VCM VSS 0.7                    ; an ideal VCM driver
EP OUTPI VOFS P2P VCM {gain}
EN OUTNI VSS P2N VCM {gain}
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
