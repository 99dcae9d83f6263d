power: supply power of imapi_top at rest, IREF included
* signoff sim signoff/imapi.toml power --corner C; prints p_mw
.include ip/imapi_top.sp

* abstol 0.1 nA (default 1 pA): the 1 uF coupling capacitors turn the solver's rounding of
* the pad voltage (1e-16 V) into current errors of C/h x 1e-16 V, above 1 pA once the step
* is below a few ps, and the first steps fail with 'timestep too small'. 0.1 nA is far below
* every current these benches read.
.options abstol=1e-10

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

.save v(vdd) i(vdd)
.control
tran 0.5n 200n 0 0.5n
* the source's current flows into its + node: the supply delivers -V*I
let pdd = -v(vdd) * i(vdd)
let t_end = time[length(time) - 1]
* a failed meas keeps the old value: start from a value no power can have
let p_avg = -1
meas tran p_avg avg pdd from=0 to=200n
if t_end >= 199.999n
  if p_avg > 0
    let p_mw = p_avg * 1e3
    echo "p_mw = $&p_mw"
    let i_ma = p_avg / v(vdd)[0] * 1e3
    echo "idd_ma = $&i_ma"
  end
end
.endc
.end
