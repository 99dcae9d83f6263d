ac: differential gain, bandwidth and group delay of imapi_top
* signoff sim signoff/imapi.toml ac --corner C; ac.raw for benches/ac_post.py
.include ip/imapi_top.sp

Vdd  vdd 0 {vdd}
Iref vdd iref 100u
* PD low: the lane's logic output, a source through 1 kohm (architecture, Bench conventions)
VPD  pdi 0 dc 0
RPD  pdi pd 1k
VE1  e1 0 dc 0 ac 1
RS1  e1 p1 50
CC1  p1 padp 1u
VE2  e2 0 dc 0 ac -1
RS2  e2 p2 50
CC2  p2 padn 1u
XDUT padp padn outp outn iref pd vdd 0 imapi_top
CLP  outp 0 100f
CLN  outn 0 100f

.save v(e1) v(e2) v(outp) v(outn) v(xdut.p2p) v(xdut.p2n) v(xdut.op) v(xdut.on)
.control
* 100 kHz to 40 GHz, 200 points a decade: 1 MHz, 100 MHz and 7 GHz lie inside, the -3 dB point
* is bracketed by points 1.2 % apart
ac dec 200 100k 40g
write ac.raw v(e1) v(e2) v(outp) v(outn) v(xdut.p2p) v(xdut.p2n) v(xdut.op) v(xdut.on)
.endc
.end
