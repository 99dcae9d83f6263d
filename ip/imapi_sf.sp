* imapi_sf: AC-coupled source followers (OP ON OUTP OUTN NBIAS VDD VSS), each into 100 fF.
* The gates are coupled from the pair's drains through cap_cmim and biased at VDD (design review F1:
* a DC-coupled follower does not fit 1.08 V at ss_cold), so a follower's source sits V_GS below VDD
* and its sink gets VDD - V_GS of room.
*
* Figures at tt, in the chain (design notes): OP/ON to OUTP/OUTN -1.9 dB at 100 MHz (coupling
* -0.4 dB; follower -1.5 dB from gmb/gm = 0.1 and the output conductance of an L = 0.13 um device
* and of the sink), 1.17 mA a side.
*
* Offset: the gates take no DC current, so the bias resistors set no offset; the output offset is
* the followers' V_GS mismatch (72 x 0.13 um each) and the sinks' current mismatch over gm.
.subckt imapi_sf OP ON OUTP OUTN NBIAS VDD VSS
* coupling: 1.2 pF cap_cmim (28.3 x 28.3 um) against about 54 fF at the gate (the follower's Cgd
* 36 fF, Cgs bootstrapped, the rhigh): -0.4 dB; with 800 kohm the high-pass corner is
* 1/(2 pi 800k 1.2p) = 166 kHz (<= 200 kHz). MINUS, the plate nearer the substrate, faces the gate:
* its parasitic then costs gain (a larger divider), not the drain's bandwidth
XCP OP GP cap_cmim w=28.3u l=28.3u
XCN ON GN cap_cmim w=28.3u l=28.3u
* gate bias to VDD: rhigh, 800 kohm in 0.5 x 270 um (590 squares at 1360 ohm/sq); rppd would take
* 3000 squares, five times the length and the parasitic capacitance at the gate
XRGP VDD GP VSS rhigh w=0.5u l=270.5u b=0
XRGN VDD GN VSS rhigh w=0.5u l=270.5u b=0
* followers: 72 um in 36 fingers of 2 um at minimum L; 16 uA/um, gm/ID 10.5, gm 12.3 mS at
* 1.17 mA, so the pole into 100 fF plus the sink is near 18 GHz. The low density keeps V_GS at
* 0.63 V (tt) and 0.69 V (ss_cold): at the negative output peak the sink's V_DS - V_dsat is
* +0.16 V at tt and about 0 at ss_cold and ss_hot. The width costs 36 fF on the pair's drain (Cgd),
* which the pair's zero pays for
XMP VDD GP OUTP VSS sg13_lv_nmos w=72u l=0.13u ng=36
XMN VDD GN OUTN VSS sg13_lv_nmos w=72u l=0.13u ng=36
* sinks: 12 bias units (w=2u l=0.26u a finger), 1.2 mA at the diode's V_DS; 24 um adds 17 fF to
* the output; named XSP, XSN for the hd3 bench's headroom figures
XSP OUTP NBIAS VSS VSS sg13_lv_nmos w=24u l=0.26u ng=12
XSN OUTN NBIAS VSS VSS sg13_lv_nmos w=24u l=0.26u ng=12
.ends imapi_sf
