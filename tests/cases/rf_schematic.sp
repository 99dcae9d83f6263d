* The schematic of rf_fingers.spice: XMC on the RF card (rfmode=1), XMN on the plain lv card, XA1
* and XA2 two instances with the same terminals.
.subckt clamp VDD VSS
XR  VDD rc VSS rppd w=0.5u l=10u b=0
XMN g rc VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2                ; the inverter's NMOS
XA1 r VDD VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1                ; two instances of one device
XA2 r VDD VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1                ; (their mismatch drawn apart)
XMC VDD g VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1      ; the clamp, on the RF card
.ends clamp
