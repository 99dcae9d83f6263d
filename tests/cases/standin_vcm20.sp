* imapi_top stand-in, a finite VCM driver: the ideal path with 20 ohm output resistance in
* series with the 0.7 V source. The bench runner of the tests fills in the braced gain, rout,
* vos and rload.
*
* What each figure's known answer rests on:
*   sparam  Z_in = 50 + 20 || (50 + 50) = 66.7 ohm at each pad: |S11| = -16.9 dB.
*   vcmz    20 || 50 ohm at VCM with the pads on their 50 ohm sources, 20 ohm with them lifted.
.subckt imapi_top PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P VSS imapi_padind
XLN PADN P2N VSS imapi_padind
RTP P2P VCM 50                      ; the termination, 50 ohm a side
RTN P2N VCM 50
VCMS VCMI VSS 0.7
RCM VCMI VCM 20                     ; the driver's output resistance
EP OUTPI VOFS P2P VCM {gain}
EN OUTNI VSS P2N VCM {gain}
ROP OUTPI OUTP {rout}               ; with the bench's 100 fF, the one pole
RON OUTNI OUTN {rout}
VOS VOFS VSS {vos}                  ; the output offset, OUTP side only
EOP OP VSS P2P VCM 1                ; OP and ON follow P2 - VCM at gain 1
EON ON VSS P2N VCM 1
RIREF IREF VSS 1k                   ; takes the bench's 100 uA reference
RLOAD VDD VSS {rload}               ; the supply's load
.ends
.subckt imapi_padind PAD P2 VSS
LS PAD P2 1p                        ; near a short; its current is the probed i(ls)
.ends
