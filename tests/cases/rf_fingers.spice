* A block as the extraction writes it: three fingers of the clamp device XMC between VDD and VSS,
* one of them the other way round, and the two fingers of the inverter's NMOS XMN; rf_schematic.sp
* runs XMC on the RF card and XMN on the plain lv card. The extraction names rfmode=1 on one
* finger of each (X2, X4), as an extraction that marks fingers by their gate net could: the
* schematic decides. X6 and X7 are the two instances XA1 and XA2 of one schematic key.
.subckt clamp VDD VSS
X0 VDD g VSS VSS sg13_lv_nmos ad=0.9p pd=5.4u as=0.9p ps=5.4u w=5u l=0.13u pre_layout=0
X1 VSS g VDD VSS sg13_lv_nmos ad=0.9p pd=5.4u as=0.9p ps=5.4u w=5u l=0.13u pre_layout=0
X2 VDD g VSS VSS sg13_lv_nmos ad=0.9p pd=5.4u as=0.9p ps=5.4u w=5u l=0.13u pre_layout=0 rfmode=1
X3 g rc VSS VSS sg13_lv_nmos ad=0.9p pd=5.4u as=0.9p ps=5.4u w=5u l=0.13u pre_layout=0
X4 g rc VSS VSS sg13_lv_nmos ad=0.9p pd=5.4u as=0.9p ps=5.4u w=5u l=0.13u pre_layout=0 rfmode=1
X6 r VDD VSS VSS sg13_lv_nmos ad=0.9p pd=5.4u as=0.9p ps=5.4u w=5u l=0.13u pre_layout=0
X7 VSS VDD r VSS sg13_lv_nmos ad=0.9p pd=5.4u as=0.9p ps=5.4u w=5u l=0.13u pre_layout=0
X5 VDD rc VSS rppd w=0.5u l=10u
.ends clamp
