wake: imapi_top from power-down: PD falls at 1 us with VDD up, the run to 51 us
* signoff sim signoff/imapi.toml wake --corner C; wake_op.raw and wake.raw for benches/wake_post.py
.include ip/imapi_top.sp

* abstol 0.1 nA (default 1 pA), as in the other transients of imapi_top
.options abstol=1e-10

Vdd  vdd 0 {vdd}
* IREF's source stays on: in power-down its current goes to VSS through the bias block's switch
Iref vdd iref 100u
* PD: the lane's logic output through 1 kohm. Its dc value (low) is the reference operating point;
* the transient starts from its value at time zero (high), the power-down operating point, and
* PD falls in 100 ps at 1 us
VPD  pdi 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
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

* the reference operating point is found with VGB near its working value (0.69 to 0.81 V over the
* corners), so that a gate bias stuck at zero current can't read as settled
.nodeset v(xdut.vgb)=0.75

.save v(pd) v(vdd) v(xdut.vgb) v(xdut.vcm) v(outp) v(outn) v(xdut.xc.gp) v(xdut.xc.gn) v(xdut.nbias)
.control
op
write wake_op.raw v(pd) v(vdd) v(xdut.vgb) v(xdut.vcm) v(outp) v(outn) v(xdut.xc.gp) v(xdut.xc.gn) v(xdut.nbias)
tran 10n 51u 0 10n
write wake.raw v(pd) v(vdd) v(xdut.vgb) v(xdut.vcm) v(outp) v(outn) v(xdut.xc.gp) v(xdut.xc.gn) v(xdut.nbias)
.endc
.end
