* imapi_esd: one pi stage (four equal instances: stage 1 at each pad, stage 2 at each P2).
* The stage conducts through the NMOS drain-body diode to VSS (pad below VSS) and the PMOS
* drain-to-well diode to VDD (pad above VDD), not through snapback; both gates are off in
* operation (NMOS G=S=B=VSS, PMOS G=S=B=VDD).
*
* Sizes: two gate fingers around one shared drain (ng=2) keep the drain junction small;
* m=50 such pairs give ng*m = 100 fingers a device (the model evaluates one finger and
* multiplies it, so the JUNCAP2 limit IMAX counts per finger). Stage capacitance at the
* pad's bias: 81 fF at tt (PMOS 35 fF, NMOS 46 fF), 79 to 85 fF over the corners
* (budget 90 fF).
* The kit's hv cards (non-RF) carry their bulk network in series with the drain junction:
* RJUND = 5000 l/W and RWELL = 0.001 ng/W (PMOS; 0.002 ng/W NMOS) over the total width W.
* For this stage that is 43 ohm (PMOS) and 67 ohm (NMOS) of forward resistance, so a stage
* carries a few tens of mA per volt above its knee, and RC per device stays near
* 1500 ohm fF (PMOS) and 3100 ohm fF (NMOS) whatever the split into fingers: ng=2 keeps
* RWELL small (ng=100 in one device would make it 50 times larger) and l is the minimum.
.subckt imapi_esd IO VDD VSS
XMN IO VSS VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=50  ; 100 fingers of 1 um, 46 fF; the -1 A path to VSS
XMP IO VDD VDD VDD sg13_hv_pmos w=2u l=0.40u ng=2 m=50  ; 100 fingers of 1 um, 35 fF; the +1 A path to VDD
.ends imapi_esd
