hd3: third harmonic of imapi_top for a 1 GHz sine of V_a = 500 mVppd
* signoff sim signoff/imapi.toml hd3 --corner C; hd3.raw for benches/hd3_post.py
.include ip/imapi_top.sp

* abstol 0.1 nA (default 1 pA): the 1 uF coupling capacitors turn the solver's rounding of
* the pad voltage into current errors above 1 pA at ps steps ('timestep too small'); 0.1 nA is
* far below every current this bench reads.
* trtol 1000 (default 7) turns the truncation-error control off; the 1 ps step ceiling sets
* the accuracy (1000 steps a cycle). The rail clamp runs on the kit's RF card, whose
* non-quasi-static channel relaxes over the first steps from the operating point: the error
* control then cut the step to 1e-16 s, where the 1 uF capacitors' rounding stopped the run
* at three corners of five. The figures agree with the controlled run to 0.001 dB where
* both finish (tt, ff_cold).
* reltol 5e-4 (the project's 1e-4 elsewhere): with the VCM driver's devices on the RF card too,
* the first step after the operating point did not converge at 1e-4 in about one mismatch
* sample in eight at the hot corners; at 5e-4 none stopped in 60 samples, and HD3 and the
* margins move by under 0.001 dB and 1 uV at every corner.
.options abstol=1e-10 trtol=1000 reltol=5e-4

Vdd  vdd 0 {vdd}
Iref vdd iref 100u
* PD low: the lane's logic output, a source through 1 kohm (architecture, Bench conventions)
VPD  pdi 0 dc 0
RPD  pdi pd 1k
VE1  e1 0 dc 0 sin(0  0.25 1g)
RS1  e1 p1 50
CC1  p1 padp 1u
VE2  e2 0 dc 0 sin(0 -0.25 1g)
RS2  e2 p2 50
CC2  p2 padn 1u
XDUT padp padn outp outn iref pd vdd 0 imapi_top
CLP  outp 0 100f
CLN  outn 0 100f

.save v(e1) v(e2) v(outp) v(outn) v(xdut.p2p) v(xdut.p2n) v(xdut.op) v(xdut.on)

* ---- The tails and sinks whose headroom the bench prints: one line a device. ----------
* margin_NAME_v = min over the cycles of abs(V_DS) - abs(V_dsat); NAME is the instance path
* below xdut (and xc) with dots as underscores (xdut.xc.xf.xsp -> margin_xf_xsp_v). Edit this
* list when the blocks rename their devices; a device that is not in the netlist is reported
* by the post and gives no figure (the other figures are unaffected). The pair's tails are
* rppd now (no saturation to lose); the pair devices themselves answer the design review's
* F2 (drain trough against gate peak), the follower sinks and the followers its F1, the VCM
* driver's PMOS source and its follower's sink its F3.
.save @n.xdut.xc.xa.xm1.nsg13_lv_nmos[vds] @n.xdut.xc.xa.xm1.nsg13_lv_nmos[vdss]
.save @n.xdut.xc.xa.xm2.nsg13_lv_nmos[vds] @n.xdut.xc.xa.xm2.nsg13_lv_nmos[vdss]
.save @n.xdut.xc.xf.xsp.nsg13_lv_nmos[vds] @n.xdut.xc.xf.xsp.nsg13_lv_nmos[vdss]
.save @n.xdut.xc.xf.xsn.nsg13_lv_nmos[vds] @n.xdut.xc.xf.xsn.nsg13_lv_nmos[vdss]
.save @n.xdut.xc.xf.xmp.nsg13_lv_nmos[vds] @n.xdut.xc.xf.xmp.nsg13_lv_nmos[vdss]
.save @n.xdut.xc.xf.xmn.nsg13_lv_nmos[vds] @n.xdut.xc.xf.xmn.nsg13_lv_nmos[vdss]
.save @n.xdut.xv.xp3.nsg13_lv_pmos[vds] @n.xdut.xv.xp3.nsg13_lv_pmos[vdss]
.save @n.xdut.xv.xnx.nsg13_lv_nmos[vds] @n.xdut.xv.xnx.nsg13_lv_nmos[vdss]
* ---------------------------------------------------------------------------------------

.control
tran 1p 8n 0 1p
* resample every saved vector on the even 1 ps grid; linearize skips (with a warning) a
* listed device that is not in the netlist, where 'write' alone would stop with an error
linearize
write hd3.raw
.endc
.end
