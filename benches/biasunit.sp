biasunit: one bias unit on the drawn bias mirror's NBIAS, at V_DS = 0.5 V
* signoff sim signoff/imapi_bias.toml biasunit --corner C. 100 uA from VDD into IREF (bench
* convention); the unit (sg13_lv_nmos w=2u l=0.26u, every sink in the IP is k of them) with its
* drain at 0.5 V, where the IP's sinks sit (design review H3: at 0.3 V it is at its knee).
Vdd  vdd 0 {vdd}
Iref vdd iref 100u
* PD low: the lane's logic output, a source through 1 kohm (architecture, Bench conventions)
VPD  pdi 0 dc 0
RPD  pdi pd 1k
XDUT iref nbias pd vdd 0 imapi_bias
XU   du nbias 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
VDU  du 0 0.5
.control
op
let iu = -i(vdu) * 1e6
let vn = v(nbias)
echo "i_unit_ua = $&iu"
echo "nbias_v = $&vn"
.endc
.end
