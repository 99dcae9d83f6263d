vcmz: impedance of the VCM node of imapi_top, 10 MHz to 12 GHz
* signoff sim signoff/imapi.toml vcmz --corner C; vcmz.raw for benches/vcmz_post.py
.include ip/imapi_top.sp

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
* a top-level element reaches the inner net by its flattened name
IZ   0 xdut.vcm dc 0 ac 1m

.save v(xdut.vcm)
.control
ac dec 200 10meg 12g
write vcmz.raw v(xdut.vcm)
alter RS1 = 1e12
alter RS2 = 1e12
ac dec 200 10meg 12g
set appendwrite
write vcmz.raw v(xdut.vcm)
.endc
.end
