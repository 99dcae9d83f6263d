* A core cell as the extraction writes it: four sg13_lv_nmos fingers between A and B, one of them
* the other way round (X1: its source and drain areas trade places), one of another width (X3),
* a resistor and a capacitor. X0, X1 and X2 merge into one instance of m=3 whose mean areas keep
* the total, 1.4 um^2 of source and drain area; X3 stays alone.
.subckt core A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X4 A B VSS rppd w=1u l=2u
C0 A VSS 1f
.ends core
