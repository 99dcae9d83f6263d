model_tr: the extracted imapi_top for the model fit: AC, then 1 GHz sines of V_a = 0.25 to 1.0 Vppd
* Not run by itself: benches/model.py (the model command bench) fills in the @...@ paths and runs
* it in the run folder. Fixture as in the ac and hd3 benches: each pad a 50 ohm source through
* 1 uF, EMFs in antiphase, V_a = (E1 - E2)/2, 100 fF on each output, powered.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/imapi_top.sp

* the hd3 bench's tolerances (its deck says why): abstol 0.1 nA, no truncation-error control
* (the 1 ps ceiling sets the accuracy), reltol 5e-4
.options abstol=1e-10 trtol=1000 reltol=5e-4

Vdd  vdd 0 {vdd}
Iref vdd iref 100u
* PD low: the lane's logic output, a source through 1 kohm (architecture, Bench conventions)
VPD  pdi 0 dc 0
RPD  pdi pd 1k
.param amp=0.125 fsig=1g
VE1  e1 0 dc 0 ac  1 sin(0  {amp} {fsig})
RS1  e1 p1 50
CC1  p1 padp 1u
VE2  e2 0 dc 0 ac -1 sin(0 {-amp} {fsig})
RS2  e2 p2 50
CC2  p2 padn 1u
XDUT padp padn outp outn iref pd vdd 0 imapi_top
CLP  outp 0 100f
CLN  outn 0 100f

.save v(e1) v(e2) v(outp) v(outn) v(padp) v(padn) v(xdut.vcm)
.control
* 10 kHz (below the followers' coupling corner) to 40 GHz, 200 points a decade
ac dec 200 10k 40g
write tr_ac.raw v(e1) v(e2) v(outp) v(outn) v(padp) v(padn)
* 3 ns to settle, then 5 whole cycles for the DFT, 1 ps ceiling: the hd3 bench's run
tran 1p 8n 0 1p
linearize
write tr_025.raw v(e1) v(e2) v(outp) v(outn) v(xdut.vcm)
alterparam amp=0.25
reset
tran 1p 8n 0 1p
linearize
write tr_050.raw v(e1) v(e2) v(outp) v(outn) v(xdut.vcm)
alterparam amp=0.375
reset
tran 1p 8n 0 1p
linearize
write tr_075.raw v(e1) v(e2) v(outp) v(outn) v(xdut.vcm)
alterparam amp=0.5
reset
tran 1p 8n 0 1p
linearize
write tr_100.raw v(e1) v(e2) v(outp) v(outn) v(xdut.vcm)
alterparam fsig=5g
reset
tran 0.5p 4n 0 0.5p
linearize
write tr_5g.raw v(e1) v(e2) v(outp) v(outn) v(xdut.vcm)
.endc
.end
