vcmzb: impedance of the drawn VCM driver's output, 10 MHz to 12 GHz, loaded by the two terminations
* signoff sim signoff/imapi_vcm.toml vcmzb --corner C; vcmz.raw for benches/vcmzb_post.py. The
* driver alone as the top's vcmz bench sees it: NBIAS from the IP's bias block, PD low, the two
* terminations on VCM with their far ends (P2P, P2N) lifted on 1e12 ohm, 1 mA AC into VCM.
.include ip/imapi_bias.sp
.include ip/imapi_term.sp

Vdd  vdd 0 {vdd}
Iref vdd iref 100u
* PD low: the lane's logic output, a source through 1 kohm (architecture, Bench conventions)
VPD  pdi 0 dc 0
RPD  pdi pd 1k
XB   iref nbias pd vdd 0 imapi_bias
XDUT vcm nbias pd vdd 0 imapi_vcm
XTP  p2p p2n vcm 0 imapi_term
RFP  p2p 0 1e12
RFN  p2n 0 1e12
IZ   0 vcm dc 0 ac 1m

.save v(vcm)
.control
ac dec 200 10meg 12g
write vcmz.raw v(vcm)
.endc
.end
