* imapi_bias: the bias mirror. 100 uA from VDD into IREF (bench convention) sets NBIAS, the gate
* line of every NMOS sink in the IP (the follower sinks and the VCM driver's sinks; the pair has
* rppd tails). The block draws nothing but IREF itself.
*
* Bias unit: one sg13_lv_nmos w=2u l=0.26u ng=1 carries 100 uA with its gate on NBIAS and its drain
* at 0.3 V or more (50 uA/um, gm/ID about 6.8 at tt). Every sink in the IP is k such fingers
* (w=2u per finger, l=0.26u, ng=k, so w=2k um) and carries k x 100 uA.
* Why L = 0.26 um: the follower sinks hang on the 100 fF outputs, and a sink's overlap and drain
* junction (about 0.7 fF per um of width, whatever L) must stay near 17 fF at 1.2 mA; at L = 0.5 um
* the same current would take 2.5 times the width. 0.26 um is twice the minimum, for matching and DIBL.
* NBIAS is 0.64 V at tt, 0.71 V at ss_cold, 0.70 V at ss_hot, 0.60 V at ff_cold.
.subckt imapi_bias IREF NBIAS VDD VSS
* the diode is one bias unit, drain and gate on IREF = NBIAS: NBIAS is the unit's V_GS at 100 uA
XD  IREF IREF VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1
* decoupling: 40 x 40 um cap_cmim, 2.4 pF, right at the diode: above 45 MHz (1/gm = 1.5 kohm) the
* cap, not the diode, holds NBIAS, against the sinks' gate-drain overlaps (about 12 fF each, their
* drains swing in antiphase) and the VCM driver's loop
XC  IREF VSS cap_cmim w=40u l=40u
* IREF and NBIAS are one node electrically: a short rppd link (about 50 ohm, 30 times below the
* diode's 1/gm) keeps them two ports
XL  IREF NBIAS VSS rppd w=4u l=0.5u b=0
.ends imapi_bias
