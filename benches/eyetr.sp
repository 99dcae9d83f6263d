eyetr: PAM4 eye of imapi_top, the transistors with the core extracted, 1.0 Vppd
* Each pad is a 50 ohm source through 1 uF; the EMFs are the PAM4 stimulus (imapi/pam4.py),
* +-0.5 V in antiphase: 1.0 Vpp differential across the matched 100 ohm. Powered, 100 fF on
* each output. The transient starts from the operating point with the EMFs at 0 V, then runs
* 16 symbols of the pattern's end, the 255 measured symbols and 8 more (20.13 ns), with a fixed
* 1 ps step ceiling. Writes eyetr.raw; benches/eyetr_post.py prints eye_min_mv, the three eye
* heights, rlm and the level means (imapi/eye.py).
.include ip/imapi_top.sp
* VE1 (node e1) and VE2 (node e2): generated, `python3 -m imapi.pam4 --out benches/pam4_emf.inc`
.include benches/pam4_emf.inc

* The hd3 bench's options, for its reasons: abstol 0.1 nA against the 1 uF capacitors'
* rounding, trtol 1000 so that the 1 ps ceiling sets the accuracy, reltol 5e-4 for the
* first step after the operating point.
.options abstol=1e-10 trtol=1000 reltol=5e-4

Vdd  vdd 0 {vdd}
Iref vdd iref 100u
* PD low: the lane's logic output, a source through 1 kohm (architecture, Bench conventions)
VPD  pdi 0 dc 0
RPD  pdi pd 1k
RS1  e1 p1 50
CC1  p1 padp 1u
RS2  e2 p2 50
CC2  p2 padn 1u
XDUT padp padn outp outn iref pd vdd 0 imapi_top
CLP  outp 0 100f
CLN  outn 0 100f

.save v(e1) v(e2) v(outp) v(outn) v(padp) v(padn)
.control
tran 1p 20.1286n 0 1p
linearize
write eyetr.raw v(e1) v(e2) v(outp) v(outn) v(padp) v(padn)
.endc
.end
