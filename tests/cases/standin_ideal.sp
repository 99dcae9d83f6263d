* imapi_top stand-in, the ideal path: imapi_top's ports and the nets the benches probe (P2P, P2N,
* VCM, OP, ON, the pad models' LS), in ideal elements, so that each bench's figure has an answer
* known by hand. The bench runner of the tests fills in the braced gain, rout, vos and rload
* (1, 1 mohm, 0 V and 1e12 ohm unless a test sets them).
*
* What each figure's known answer rests on:
*   sparam  50 ohm from each P2 to an ideal VCM, behind the bench's 1 uF and the 1 pH LS: |S11|
*           is the 1 pH's, worst at the band's top, 12 GHz.
*   ac      each output is gain x (P2 - VCM) behind rout; with the bench's 100 fF one real pole.
*           The group delay adds the 1 uF coupling's high pass into 50 + 50 ohm. OP and ON are
*           P2 - VCM at gain 1: gain_p2_db is 0 dB.
*   noise   each side sees 50 || 50 ohm: 4kT x 50 ohm differential; the output noise scales with
*           gain, the input-referred noise does not.
*   hd3     a linear path: HD3 below -100 dBc, the fundamental 250 mV peak at gain 1.
*   offset  vos in series with OUTP only: vos at the output, vos / gain at the input.
*   power   rload across the supply, plus the bench's 100 uA reference from VDD into RIREF.
*   eyetr   gain 1: the outputs carry the pads' eye, openings of 1/3 V, RLM 1, not inverting.
.subckt imapi_top PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P VSS imapi_padind
XLN PADN P2N VSS imapi_padind
RTP P2P VCM 50                      ; the termination, 50 ohm a side
RTN P2N VCM 50
VCMS VCM VSS 0.7                    ; an ideal VCM driver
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
