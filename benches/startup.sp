startup: imapi_top from zero: VDD and IREF ramp up in 10 us, every node from 0 V
* signoff sim signoff/imapi.toml startup --corner C; startup_op.raw and startup.raw for benches/startup_post.py
.include ip/imapi_top.sp

* abstol 0.1 nA (default 1 pA), as in the other transients of imapi_top. Trapezoidal
* integration: with gear the step collapses to under 1 ps at ss_cold once VDD passes 0.97 V,
* while the VCM follower XM1 (RF card, non-quasi-static) is still off with VCM near 0.1 V, and
* the run does not end; with trap V(VCM) and V(VGB) meet the operating point to microvolts.
* Step ceiling 100 ns (a hundred steps on the ramp; the settling takes up to 1.2 ms): about 20 s
* a corner, where a 10 ns ceiling took 3.5 minutes and gave the same figures (errors within
* 0.01 uV, settling times within 0.01 %, the clamp's peak within 0.4 %; five corners).
.options abstol=1e-10 method=trap

* dc values for the operating point, the ramps for the transient
Vdd  vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iref vdd iref dc 100u pwl(0 0 10u 100u)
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

* the operating point is found with VGB near its working value (0.69 to 0.81 V over the corners),
* so that a gate bias stuck at zero current can't read as settled; the transient (uic) starts
* every node from 0 V whatever the nodeset
.nodeset v(xdut.vgb)=0.75

.save v(xdut.vcm) v(xdut.vgb) v(vdd) i(vdd) @n.xdut.xk.xmc.nsg13_lv_nmos[ids]
.control
op
write startup_op.raw v(xdut.vcm) v(xdut.vgb) i(vdd)
tran 10n 2m 0 100n uic
write startup.raw v(xdut.vcm) v(xdut.vgb) v(vdd) i(vdd) @n.xdut.xk.xmc.nsg13_lv_nmos[ids]
.endc
.end
