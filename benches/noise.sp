noise: output noise of imapi_top over its 100 MHz gain, 10 MHz to 14 GHz
* signoff sim signoff/imapi.toml noise --corner C; noise.raw and noise_ac.raw for benches/noise_post.py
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

* no .save: with one, ngspice saves nothing for .noise and skips it
.control
ac lin 1 100meg 100meg
write noise_ac.raw v(e1) v(e2) v(outp) v(outn)
* 100 points a decade from 10 MHz; the sweep runs past 14 GHz and the post cuts it there
noise v(outp,outn) VE1 dec 100 10meg 20g
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
