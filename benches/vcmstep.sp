vcmstep: a 1 mA current step into the VCM node of imapi_top, powered, sources at rest
* signoff sim signoff/imapi.toml vcmstep --corner C; vcmstep.raw for benches/vcmstep_post.py
.include ip/imapi_top.sp

* abstol 0.1 nA (default 1 pA) and reltol 5e-4, as in the hd3 bench: the VCM driver's devices
* on the RF card can leave the first step after the operating point unconverged at 1e-4
.options abstol=1e-10 reltol=5e-4

Vdd  vdd 0 {vdd}
Iref vdd iref 100u
* PD low: the lane's logic output, a source through 1 kohm (architecture, Bench conventions)
VPD  pdi 0 dc 0
RPD  pdi pd 1k
VE1  e1 0 dc 0
RS1  e1 p1 50
CC1  p1 padp 1u
VE2  e2 0 dc 0
RS2  e2 p2 50
CC2  p2 padn 1u
XDUT padp padn outp outn iref pd vdd 0 imapi_top
CLP  outp 0 100f
CLN  outn 0 100f
* a top-level element reaches the inner net by its flattened name; current flows into VCM
ISTEP 0 xdut.vcm pwl(0 0 10n 0 10.1n 1m)

.save v(xdut.vcm)
.control
* 20 ps ceiling: the follower's own loop rings near 0.5 GHz
tran 20p 610n 0 20p
write vcmstep.raw v(xdut.vcm)
.endc
.end
