offset: input-referred DC offset of imapi_top, one mismatch sample a run
* signoff sim signoff/imapi.toml offset --corner C --samples N; prints vos_mv and vcm_mv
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

.save v(e1) v(e2) v(outp) v(outn) v(xdut.vcm)
.control
op
let vout = v(outp) - v(outn)
set vout_v = $&vout
let vcm_mv = v(xdut.vcm) * 1e3
echo "vcm_mv = $&vcm_mv"
ac lin 1 100meg 100meg
let hmag = mag((v(outp) - v(outn)) / ((v(e1) - v(e2)) / 2))
let vos_out_mv = abs($vout_v) * 1e3
let vos_mv = vos_out_mv / hmag
echo "vos_out_mv = $&vos_out_mv"
echo "h100_vv = $&hmag"
echo "vos_mv = $&vos_mv"
.endc
.end
