* imapi_top_tcoil: the T-coil variant of the IP (architecture, T-coil variant), with imapi_top's
* ports. The same blocks as imapi_top; only the network between the pads and the pair differs:
* a bridged T-coil under each pad (imapi_tcoil), both pi stages and the pair's coupling on its
* centre tap (P2P, P2N), the 50 ohm termination alone at its end (ENDP, ENDN).
* Not drawn: the core's nets carry the pi core's extracted wiring as capacitors (imapi_core_tcoil);
* the variant's figures are schematic figures. signoff/imapi_tcoil.toml runs the benches on it.
.subckt imapi_top_tcoil PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P ENDP VSS imapi_tcoil                         ; pad and pad-stacked T-coil, P side (not drawn)
XLN PADN P2N ENDN VSS imapi_tcoil                         ; the same, N side
XC  P2P P2N ENDP ENDN OP ON OUTP OUTN VCM VGB NBIAS VDD VSS imapi_core_tcoil   ; the variant's core (not drawn)
XV  VCM NBIAS PD VDD VSS imapi_vcm                        ; VCM driver (12 pF of decoupling)
XG  VGB PD VDD VSS imapi_vgb                              ; the pair's gate bias
XB  IREF NBIAS PD VDD VSS imapi_bias                      ; bias mirror from the bench's 100 uA
XK  VDD VSS imapi_clamp                                   ; RC-triggered rail clamp
.ends imapi_top_tcoil
