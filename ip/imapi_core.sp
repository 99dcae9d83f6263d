* imapi_core: the drawn block: four pi stages, the termination, the pair and the followers.
* Ports as in the architecture, Blocks. OP and ON are labelled for probes.
.subckt imapi_core PADP PADN P2P P2N OP ON OUTP OUTN VCM NBIAS VDD VSS
XE1P PADP VDD VSS imapi_esd
XE2P P2P  VDD VSS imapi_esd
XE1N PADN VDD VSS imapi_esd
XE2N P2N  VDD VSS imapi_esd
XT   P2P P2N VCM VSS imapi_term
XA   P2P P2N OP ON NBIAS VDD VSS imapi_amp
XF   OP ON OUTP OUTN NBIAS VDD VSS imapi_sf
.ends imapi_core
