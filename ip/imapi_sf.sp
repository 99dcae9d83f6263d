* imapi_sf: AC-coupled source followers (OP ON OUTP OUTN NBIAS VDD VSS), each into 100 fF.
* The gates are coupled from the pair's drains and biased at VDD (design review F1), so a
* follower's source sits V_GS below VDD. Derivations: design notes, Headroom and Gain closure.
.subckt imapi_sf OP ON OUTP OUTN NBIAS VDD VSS
* coupling: 1.6 pF cmim (32.7 um square) against about 55 fF at the gate: -0.3 dB. Its Metal5
* plate (17 fF at 40 um) loads the drain through it: 2.4 pF gave 0.1 dB more and 0.1 GHz less at
* ss_hot (extracted). MINUS, the plate nearer the substrate, faces the gate
XCP OP GP cap_cmim w=32.7u l=32.7u
XCN ON GN cap_cmim w=32.7u l=32.7u
* gate bias to VDD: rhigh 880 kohm (0.5 x 270.5 um); corner with the coupling 1/(2 pi 880k 1.66p)
* = 109 kHz (at or under 200 kHz; 145 kHz at rhigh's bcs corner)
XRGP VDD GP VSS rhigh w=0.5u l=270.5u b=0
XRGN VDD GN VSS rhigh w=0.5u l=270.5u b=0
* followers: 92 um in 46 fingers of 2 um at minimum L, 20 uA/um at 1.87 mA (tt): the pole into
* the 100 fF load, the sink and its own source near 14 GHz
XMP VDD GP OUTP VSS sg13_lv_nmos w=92u l=0.13u ng=46
XMN VDD GN OUTN VSS sg13_lv_nmos w=92u l=0.13u ng=46
* sinks: 56 fingers of the bias unit (2 um, L = 0.26 um) on the three-unit diode XBD, 18.7 x its
* 100 uA (1.87 mA at tt): 17 uA/um, V_dsat low enough for 50 mV of margin at the 500 mVppd trough
* at ss_cold (hd3 bench, schematic; 60 fingers left 48.6 mV); named XSP, XSN for that bench
XSP OUTP NB2 VSS VSS sg13_lv_nmos w=112u l=0.26u ng=56
XSN OUTN NB2 VSS VSS sg13_lv_nmos w=112u l=0.26u ng=56
* local bias: one bias unit's 100 uA, turned by a PMOS mirror, into a diode of three units:
* a third of the unit's density; common to both sinks (its noise and mismatch are common mode)
XBN NBP NBIAS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1   ; one unit: 100 uA
XBP NBP NBP VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2     ; PMOS diode at 5 uA/um: leaves XBN saturated
XBQ NB2 NBP VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2     ; its copy, 100 uA into XBD
XBD NB2 NB2 VSS VSS sg13_lv_nmos w=6u l=0.26u ng=3     ; local diode, three units
.ends imapi_sf
