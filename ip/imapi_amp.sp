* imapi_amp: the source-degenerated sg13_lv NMOS pair (INP INN OP ON GP GN VGB NBIAS VDD VSS).
* Each gate is coupled from its P2 (INP, INN) through cap_cmim and takes its DC from VGB, the
* replica bias of imapi_vgb, through rhigh. INP drives ON, so OP is in phase with INP. NBIAS is
* not used here. Derivations: design notes, Gain closure and ESD.
.subckt imapi_amp INP INN OP ON GP GN VGB NBIAS VDD VSS
* loads: 82 ohm, 17.8 um wide (0.24 mA/um); drop 0.34 V at 4.2 mA; the drain pole with the pair's
* own drain capacitance near 12 GHz
XRLP VDD ON VSS rppd w=17.78u l=5.34u b=0
XRLN VDD OP VSS rppd w=17.78u l=5.34u b=0
* pair: 96 um in 48 fingers of 2 um at minimum L, 88 uA a finger (4.2 mA at tt): gm/ID 7, V_GS
* 0.68 V; its HD3 and the drain trough at ss_hot set the width. Separate instances: they mismatch
* independently
XM1 ON GP SP VSS sg13_lv_nmos w=96u l=0.13u ng=48
XM2 OP GN SN VSS sg13_lv_nmos w=96u l=0.13u ng=48
* split tails, the whole degeneration: 11.25 ohm (540 ohm a finger, the replica's), 26.67 um wide
* (8/3 of the 30 ohm unit of imapi_vgb, so the heads scale too); 47 mV at 4.2 mA, gm R 0.5
XRT1 SP VSS VSS rppd w=26.67u l=0.885u b=0
XRT2 SN VSS VSS rppd w=26.67u l=0.885u b=0
* tail zero: 2.94 pF cmim (43.2 x 45.3 um): R C = 33 ps (4.8 GHz), the degeneration fades at the
* drain and follower poles; the drawn core's wiring took 22 % of the bandwidth, and this size (from
* 2.67 pF) bought 0.1 GHz of it back at ss_hot for 0.3 ps more group-delay ripple
XCS1 SP VSS cap_cmim w=43.2u l=45.3u
XCS2 SN VSS cap_cmim w=43.2u l=45.3u
* gate DC: rhigh 1 Mohm (0.5 x 310 um) from VGB; with the coupling the high-pass corner is
* 1/(2 pi x 1 Mohm x 2.5 pF) = 64 kHz (review G6: at or under 200 kHz)
XRGP VGB GP VSS rhigh w=0.5u l=310u b=0
XRGN VGB GN VSS rhigh w=0.5u l=310u b=0
* coupling: 2.3 pF cmim (39.2 um square) against about 0.25 pF at the gate: -0.8 dB; at or under
* 2.3 pF (review G3: the falling edge of the ESD pulse through it). MINUS, the plate nearer the
* substrate, faces the gate: its parasitic costs gain, not P2's bandwidth or S11
XCBP INP GP cap_cmim w=39.2u l=39.2u
XCBN INN GN cap_cmim w=39.2u l=39.2u
* clamp to VSS: sg13_hv_nmos, G=S=B=VSS, 24 fingers of 1 um: drain-body diode with 94 ohm of
* junction resistance (the hv card's 5000 l/W); holds -2.0 V up to 9 mA, twice the edge current
XSNP GP VSS VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=12
XSNN GN VSS VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=12
* clamp to VDD: sg13_hv_pmos, G=S=B=VDD, 24 fingers of 1 um: drain-well diode with 83 ohm to the
* rail clamp; holds +3.0 V up to 7 mA; off in operation
XSPP GP VDD VDD VDD sg13_hv_pmos w=2u l=0.40u ng=2 m=12
XSPN GN VDD VDD VDD sg13_hv_pmos w=2u l=0.40u ng=2 m=12
.ends imapi_amp
