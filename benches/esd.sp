esd: a 1 A, 100 ns pulse into each pad, both polarities, imapi_top unpowered
* signoff sim signoff/imapi.toml esd --corner C; esd_CASE.raw, esd_CASE_i.raw and esd_rterm.raw for
* benches/esd_post.py
.include ip/imapi_top.sp

* abstol 0.1 nA (default 1 pA), as in the other transients of imapi_top
.options abstol=1e-10

.param ap=1 an=0
RVDD vdd 0 100meg
RREF iref 0 100meg
RPD  pd 0 100meg
IPP  0 padp pwl(0 0 10n {ap} 110n {ap} 120n 0)
IPN  0 padn pwl(0 0 10n {an} 110n {an} 120n 0)
* the termination's resistance, read once at DC (below): 1 mA into PADP and out of PADN
ITP  0 padp dc 0
ITN  padn 0 dc 0
XDUT padp padn outp outn iref pd vdd 0 imapi_top
CLP  outp 0 100f
CLN  outn 0 100f

* nets, the pad models' coils and the sources; then the gate networks' and the termination's
* currents: the capacitor's own current, and each resistor's power (its current is
* power / voltage). The post checks that these are not the zeros that ngspice writes for a
* device that is not in the netlist.
* Both tops: imapi_top's pad model has its coil LS (pad to P2); the T-coil variant's has L1 (pad to
* the centre tap, which it names P2) and the termination on the coil's end, ENDP and ENDN. ngspice
* saves the nodes and branches that the netlist has and drops the rest; a device that is not there
* leaves an empty vector, which remzerovec takes out, and each write below takes every saved vector
* that is left.
.save v(padp) v(padn) v(xdut.p2p) v(xdut.p2n) v(xdut.xc.gp) v(xdut.xc.gn) v(vdd) v(xdut.vcm) v(xdut.vgb)
.save v(xdut.endp) v(xdut.endn)
.save i(l.xdut.xlp.ls) i(l.xdut.xln.ls) i(l.xdut.xlp.l1) i(l.xdut.xln.l1) @ipp[current] @ipn[current]
.save @c.xdut.xc.xa.xcbp.c1[i] @c.xdut.xc.xa.xcbn.c1[i]
.save @n.xdut.xc.xa.xrgp.nr1[power] @n.xdut.xc.xa.xrgn.nr1[power]
.save @n.xdut.xc.xt.xrp.nr1[power] @n.xdut.xc.xt.xrn.nr1[power]
.control
tran 0.05n 150n 0 0.2n
remzerovec
write esd_pos_padp.raw
linearize
write esd_pos_padp_i.raw
alterparam ap=0
alterparam an=1
reset
tran 0.05n 150n 0 0.2n
remzerovec
write esd_pos_padn.raw
linearize
write esd_pos_padn_i.raw
alterparam ap=-1
alterparam an=0
reset
tran 0.05n 150n 0 0.2n
remzerovec
write esd_neg_padp.raw
linearize
write esd_neg_padp_i.raw
alterparam ap=0
alterparam an=-1
reset
tran 0.05n 150n 0 0.2n
remzerovec
write esd_neg_padn.raw
linearize
write esd_neg_padn_i.raw
* the two terminations in series, unpowered, at 0.1 V: (V(P2P) - V(P2N)) / 2 mA is one of them,
* as drawn (the extracted core's devices have no names a probe could read); the post takes the
* termination's current in the pulses from V(P2) - V(VCM) over it
alterparam ap=0
alterparam an=0
reset
alter ITP dc=1m
alter ITN dc=1m
op
remzerovec
write esd_rterm.raw
.endc
.end
