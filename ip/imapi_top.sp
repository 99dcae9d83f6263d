* imapi_top: the IP. Two pad models, the drawn core, the VCM driver, the bias and the rail clamp.
* Every bench instantiates this cell.
.subckt imapi_top PADP PADN OUTP OUTN IREF VDD VSS
XLP PADP P2P VSS imapi_padind
XLN PADN P2N VSS imapi_padind
XC  PADP PADN P2P P2N OP ON OUTP OUTN VCM NBIAS VDD VSS imapi_core
XV  VCM NBIAS VDD VSS imapi_vcm
XB  IREF NBIAS VDD VSS imapi_bias
XK  VDD VSS imapi_clamp
.ends imapi_top
