* imapi_bias: the bias mirror (IREF NBIAS PD VDD VSS); NBIAS at VSS in power-down.
* 100 uA from VDD into IREF (bench convention) sets NBIAS, the gate line of every NMOS sink in the
* IP (the follower sinks and the VCM driver's sinks; the pair has rppd tails). The block draws
* nothing but IREF itself. Bias unit: one sg13_lv_nmos w=2u l=0.26u ng=1 with its gate on NBIAS;
* every sink in the IP is k such fingers (w=2k um, ng=k). At V_DS = 0.5 V, where the IP's sinks
* sit, a unit carries 93.8 to 96.7 uA; at 0.3 V it is at its knee, 84 to 88 uA (design review H3).
* Why L = 0.26 um, and NBIAS per corner: design notes, Bias.
.subckt imapi_bias IREF NBIAS PD VDD VSS
* the diode is one bias unit, drain and gate on IREF = NBIAS: NBIAS is the unit's V_GS at 100 uA
XD  IREF IREF VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1
* decoupling: 40 x 40 um cap_cmim, 2.4 pF, right at the diode: above 45 MHz (1/gm = 1.5 kohm) the
* cap, not the diode, holds NBIAS, against the sinks' gate-drain overlaps (about 12 fF each, their
* drains swing in antiphase) and the VCM driver's loop
XC  IREF VSS cap_cmim w=40u l=40u
* IREF and NBIAS are one node electrically: a short rppd link (about 50 ohm, 30 times below the
* diode's 1/gm) keeps them two ports
XL  IREF NBIAS VSS rppd w=4u l=0.5u b=0
* power-down: NBIAS to VSS; IREF's 100 uA, if its source is still on, goes through XL and this
* switch to VSS (NBIAS about 20 mV, every sink off). 4 um: under 0.3 kohm at 1.08 V
XOB NBIAS PD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends imapi_bias
