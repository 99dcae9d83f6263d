vgbramp: imapi_vgb alone from zero: VDD ramps up in 10 us, every node from 0 V, V(VGB) 200 us later
* signoff sim signoff/imapi_vgb.toml vgbramp --corner C; vgbramp_op.raw and vgbramp.raw for
* benches/vgbramp_post.py

* dc value for the operating point, the ramp for the transient
Vdd  vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* PD low: the lane's logic output, a source through 1 kohm (architecture, Bench conventions)
VPD  pdi 0 dc 0
RPD  pdi pd 1k
XDUT vgb pd vdd 0 imapi_vgb
* VGB's load in the IP: the two gate rhigh (1 Mohm each) into the pair's gates, each gate with
* its coupling capacitor (2.3 pF) to the pad side, here to 0
XRG1 vgb g1 0 rhigh w=0.5u l=310u b=0
XRG2 vgb g2 0 rhigh w=0.5u l=310u b=0
XCG1 g1 0 cap_cmim w=39.2u l=39.2u
XCG2 g2 0 cap_cmim w=39.2u l=39.2u

* the operating point is found with VGB near its working value, so that a loop stuck at zero
* current can't read as settled; the transient (uic) starts every node from 0 V whatever the nodeset
.nodeset v(vgb)=0.75

.save v(vgb) v(vdd) v(g1)
.control
op
write vgbramp_op.raw v(vgb) v(g1)
tran 10n 210u 0 100n uic
write vgbramp.raw v(vgb) v(vdd) v(g1)
.endc
.end
