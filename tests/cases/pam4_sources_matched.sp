the PAM4 EMFs into 50 ohm sources and 100 ohm
* The generated PAM4 sources (VE1 on e1, VE2 on e2, +-0.5 V in antiphase), each behind 50 ohm,
* into a matched 100 ohm: 1.0 Vpp across the load, levels +-0.5 and +-1/6 V, eyes of 1/3 V,
* RLM 1. The test fills in the sources' include path and the stop time, the stimulus' end.
.include {inc}
RS1 e1 p 50
RL p n 100
RS2 e2 n 50
.control
tran 1p {tstop} 0 1p
linearize
write eye.raw v(e1) v(e2) v(p) v(n)
.endc
.end
