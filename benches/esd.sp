esd: a 1 A, 100 ns pulse into each pad, both polarities, imapi_top unpowered
* VSS = 0; VDD and IREF float (100 Mohm to VSS for the solver); no 50 ohm sources, the
* other pad open; 100 fF on each output. The pulse: 10 ns rise, 100 ns flat, 10 ns fall,
* 150 ns in all, from the operating point. Four transients (alterparam and reset between
* them): +1 A into PADP, +1 A into PADN, -1 A into PADP, -1 A into PADN. Each writes
* esd_CASE.raw; benches/esd_post.py prints vg_max_v (highest of the pair gates, V(GP) and V(GN)
* inside imapi_amp, over the positive cases), vg_min_v (lowest over the negative cases),
* vp2_max_v and vp2_min_v (the same at P2P, P2N, the second pi stage), vdd_peak_v,
* stage2_share_pct (I(LS) of the driven pad's model over the pulse current on the flat top) and
* per-case values.
.include ip/imapi_top.sp
.include ip/imapi_core.sp

* abstol 0.1 nA (default 1 pA), as in the other transients of imapi_top
.options abstol=1e-10

.param ap=1 an=0
RVDD vdd 0 100meg
RREF iref 0 100meg
IPP  0 padp pwl(0 0 10n {ap} 110n {ap} 120n 0)
IPN  0 padn pwl(0 0 10n {an} 110n {an} 120n 0)
XDUT padp padn outp outn iref vdd 0 imapi_top
CLP  outp 0 100f
CLN  outn 0 100f

.save v(padp) v(padn) v(xdut.p2p) v(xdut.p2n) v(xdut.xc.xa.gp) v(xdut.xc.xa.gn) v(vdd) i(l.xdut.xlp.ls) i(l.xdut.xln.ls) @ipp[current] @ipn[current]
.control
tran 0.2n 150n 0 0.2n
write esd_pos_padp.raw v(padp) v(padn) v(xdut.p2p) v(xdut.p2n) v(xdut.xc.xa.gp) v(xdut.xc.xa.gn) v(vdd) i(l.xdut.xlp.ls) i(l.xdut.xln.ls) @ipp[current] @ipn[current]
alterparam ap=0
alterparam an=1
reset
tran 0.2n 150n 0 0.2n
write esd_pos_padn.raw v(padp) v(padn) v(xdut.p2p) v(xdut.p2n) v(xdut.xc.xa.gp) v(xdut.xc.xa.gn) v(vdd) i(l.xdut.xlp.ls) i(l.xdut.xln.ls) @ipp[current] @ipn[current]
alterparam ap=-1
alterparam an=0
reset
tran 0.2n 150n 0 0.2n
write esd_neg_padp.raw v(padp) v(padn) v(xdut.p2p) v(xdut.p2n) v(xdut.xc.xa.gp) v(xdut.xc.xa.gn) v(vdd) i(l.xdut.xlp.ls) i(l.xdut.xln.ls) @ipp[current] @ipn[current]
alterparam ap=0
alterparam an=-1
reset
tran 0.2n 150n 0 0.2n
write esd_neg_padn.raw v(padp) v(padn) v(xdut.p2p) v(xdut.p2n) v(xdut.xc.xa.gp) v(xdut.xc.xa.gn) v(vdd) i(l.xdut.xlp.ls) i(l.xdut.xln.ls) @ipp[current] @ipn[current]
.endc
.end
