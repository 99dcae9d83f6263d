* imapi_top: the IP. Two pad models, the drawn core, the VCM driver, the gate bias, the bias and the
* rail clamp. Every bench instantiates this cell. PD (active high, a VDD-level CMOS input) powers the
* VCM driver, the gate bias and the bias down; the terminations stay and a keeper holds VCM.
*
* No estimated wire loads: the core's wiring is in its extraction (signoff/imapi.toml takes the core
* from its layout). The nets outside the core carry none worth a capacitor: each pad's model sits
* against the core's pad-edge port, and VCM, VGB and NBIAS are decoupled DC nets.
.subckt imapi_top PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P VSS imapi_padind                             ; pad and pad-stacked inductor, P side (not drawn)
XLN PADN P2N VSS imapi_padind                             ; the same, N side
XC  PADP PADN P2P P2N OP ON OUTP OUTN VCM VGB NBIAS VDD VSS imapi_core   ; the drawn core
XV  VCM NBIAS PD VDD VSS imapi_vcm                        ; VCM driver, outside the core (12 pF of decoupling)
XG  VGB PD VDD VSS imapi_vgb                              ; the pair's gate bias, a replica on a beta multiplier (outside the core)
XB  IREF NBIAS PD VDD VSS imapi_bias                      ; bias mirror from the bench's 100 uA
XK  VDD VSS imapi_clamp                                   ; RC-triggered rail clamp
.ends imapi_top
