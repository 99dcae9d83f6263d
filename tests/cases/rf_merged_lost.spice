* rf_fingers.spice merged as a merge that drops rfmode would write it: XMC's three fingers as one
* instance of m=3 with no rfmode, so it runs on the lv card that has no junction resistance.
.subckt clamp VDD VSS
X0 VDD g VSS VSS sg13_lv_nmos l=0.13u pre_layout=0 w=5u ad=9e-13 as=9e-13 pd=5.4e-06 ps=5.4e-06 m=3
X3 g rc VSS VSS sg13_lv_nmos l=0.13u pre_layout=0 w=5u ad=9e-13 as=9e-13 pd=5.4e-06 ps=5.4e-06 m=2
X5 VDD rc VSS rppd w=0.5u l=10u
.ends clamp
