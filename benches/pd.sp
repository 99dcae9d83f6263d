pd: imapi_top in power-down: the keeper's level, the supply current and the return loss
* signoff sim signoff/imapi.toml pd --corner C; pd_on.raw, pd_off.raw, pd_tran.raw, pd_dd.raw and
* pd_se.raw for benches/pd_post.py
.include ip/imapi_top.sp

* abstol 0.1 nA (default 1 pA) and reltol 5e-4, as in the vcmstep bench: at ss_hot the first
* steps after the power-down operating point stop with 'timestep too small' at 1e-4
.options abstol=1e-10 reltol=5e-4

Vdd  vdd 0 {vdd}
* IREF on for the driver's level (PD low), then off: its source is off in power-down
Iref vdd iref dc 100u
* PD: the lane's logic output, a source through 1 kohm; low, then high
VPD  pdi 0 dc 0
RPD  pdi pd 1k
* the pads in antiphase for SDD11, then pad P alone for S11
VE1  e1 0 dc 0 ac 1
RS1  e1 p1 50
CC1  p1 padp 1u
VE2  e2 0 dc 0 ac -1
RS2  e2 p2 50
CC2  p2 padn 1u
XDUT padp padn outp outn iref pd vdd 0 imapi_top
CLP  outp 0 100f
CLN  outn 0 100f

.save v(vdd) i(vdd) v(pd) v(e1) v(e2) v(p1) v(p2) v(padp) v(padn) v(outp) v(outn) v(xdut.vcm) v(xdut.vgb)
.save v(xdut.nbias)
.control
* 1. the driver's level: the operating point with PD low
op
write pd_on.raw v(vdd) v(pd) v(xdut.vcm) v(xdut.vgb) v(xdut.nbias) i(vdd)
* 2. power-down: PD at VDD, IREF's source off; the keeper's level
let vpd_hi = v(vdd)
alter VPD dc = $&vpd_hi
alter Iref dc = 0
op
write pd_off.raw v(vdd) v(pd) v(xdut.vcm) v(xdut.vgb) v(xdut.nbias) v(outp) v(outn) i(vdd)
* 3. the supply current, from that operating point, over 200 ns
tran 0.5n 200n 0 0.5n
write pd_tran.raw v(vdd) i(vdd)
* 4. SDD11 in power-down, 10 MHz to 12 GHz, 200 points a decade
ac dec 200 10meg 12g
write pd_dd.raw v(e1) v(e2) v(p1) v(p2) v(padp) v(padn)
* 5. S11 of pad P in power-down, the other pad on its source at rest (printed, not judged)
alter VE2 acmag = 0
ac dec 200 10meg 12g
write pd_se.raw v(e1) v(e2) v(p1) v(p2) v(padp) v(padn)
.endc
.end
