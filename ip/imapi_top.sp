* imapi_top: the IP. Two pad models, the drawn core, the VCM driver, the bias and the rail clamp.
* Every bench instantiates this cell.
*
* Estimated wire loads (architecture, Blocks: never inside a block that will be drawn; they go when
* the core is drawn and extracted): the pad-to-core route and the termination's wiring on each P2,
* the drain-to-follower wiring with the coupling capacitor's top-plate fringe on each drain, and the
* output route on each follower source.
.subckt imapi_top PADP PADN OUTP OUTN IREF VDD VSS
XLP PADP P2P VSS imapi_padind                             ; pad and pad-stacked inductor, P side (not drawn)
XLN PADN P2N VSS imapi_padind                             ; the same, N side
XC  PADP PADN P2P P2N OP ON OUTP OUTN VCM NBIAS VDD VSS imapi_core   ; the drawn core
XV  VCM NBIAS VDD VSS imapi_vcm                           ; VCM driver, outside the core (10 pF of decoupling)
XB  IREF NBIAS VDD VSS imapi_bias                         ; bias mirror from the bench's 100 uA
XK  VDD VSS imapi_clamp                                   ; RC-triggered rail clamp
CWP2P P2P VSS 20f                                         ; wiring estimate: about 60 um of wide metal from the pad to the pair gate
CWP2N P2N VSS 20f                                         ; the same, N side
CWOP  OP  VSS 10f                                         ; wiring estimate: drain to the coupling capacitor and the load
CWON  ON  VSS 10f                                         ; the same, N side
CWOUTP OUTP VSS 10f                                       ; wiring estimate: follower source to the output pin
CWOUTN OUTN VSS 10f                                       ; the same, N side
.ends imapi_top
