* imapi_core: the drawn block: four pi stages, the termination, the pair and the followers.
* Ports as in the architecture, Blocks. OP and ON are labelled for probes. No ideal element here
* (LVS refuses them): wire loads are estimated in imapi_top until the core is drawn.
.subckt imapi_core PADP PADN P2P P2N OP ON OUTP OUTN VCM VGB NBIAS VDD VSS
XE1P PADP VDD VSS imapi_esd                               ; pi stage 1 at pad P
XE2P P2P  VDD VSS imapi_esd                               ; pi stage 2 at P2P, behind the inductor
XE1N PADN VDD VSS imapi_esd                               ; pi stage 1 at pad N
XE2N P2N  VDD VSS imapi_esd                               ; pi stage 2 at P2N
XT   P2P P2N VCM VSS imapi_term                           ; 50 ohm from each P2 to VCM
XA   P2P P2N OP ON GP GN VGB NBIAS VDD VSS imapi_amp      ; degenerated pair; GP, GN its gates (the esd bench probes them), DC from VGB
XF   OP ON OUTP OUTN NBIAS VDD VSS imapi_sf               ; AC-coupled followers into 100 fF
.ends imapi_core
