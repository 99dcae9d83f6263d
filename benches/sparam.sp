sparam: S-parameters of the two pads of imapi_top, each pad driven in turn
* signoff sim signoff/imapi.toml sparam --corner C; sparam_padp.raw and sparam_padn.raw for benches/sparam_post.py
.include ip/imapi_top.sp

Vdd  vdd 0 {vdd}
Iref vdd iref 100u
* PD low: the lane's logic output, a source through 1 kohm (architecture, Bench conventions)
VPD  pdi 0 dc 0
RPD  pdi pd 1k
VE1  e1 0 dc 0 ac 1
RS1  e1 p1 50
CC1  p1 padp 1u
VE2  e2 0 dc 0 ac 0
RS2  e2 p2 50
CC2  p2 padn 1u
XDUT padp padn outp outn iref pd vdd 0 imapi_top
CLP  outp 0 100f
CLN  outn 0 100f

.save v(e1) v(e2) v(p1) v(p2) v(padp) v(padn)
.control
* 10 MHz to 40 GHz, 200 points a decade (the posts interpolate 12 and 30 GHz): the rows read to 12 GHz,
* the -10 dB crossing to 30 GHz, and the Touchstone file takes the whole sweep (a link simulation's)
ac dec 200 10meg 40g
write sparam_padp.raw v(e1) v(e2) v(p1) v(p2) v(padp) v(padn)
alter VE1 acmag=0
alter VE2 acmag=1
ac dec 200 10meg 40g
write sparam_padn.raw v(e1) v(e2) v(p1) v(p2) v(padp) v(padn)
.endc
.end
