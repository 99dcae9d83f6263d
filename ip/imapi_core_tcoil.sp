* imapi_core_tcoil: the T-coil variant's core (P2P P2N ENDP ENDN OP ON OUTP OUTN VCM VGB NBIAS VDD
* VSS): imapi_core's blocks arranged as the classic T-coil input (architecture, T-coil variant;
* design review G5). P2P and P2N are the coils' centre taps: both pi stages of a pad and the pair's
* gate coupling sit there, so the benches' probes of P2 read the pair's input as in the pi core.
* ENDP and ENDN are the coils' ends: the 50 ohm terminations alone. Nothing sits on the pads.
*
* Not drawn. Each net carries, as one capacitor to VSS, the wiring capacitance that the pi core's
* extraction gives the same net (Magic, `make extract`, layout of 3bc5e71: the sum of every wiring
* capacitor on the net). Figures of this core are schematic figures.
.subckt imapi_core_tcoil P2P P2N ENDP ENDN OP ON OUTP OUTN VCM VGB NBIAS VDD VSS
XE1P P2P VDD VSS imapi_esd                               ; pi stage 1 of pad P, on the tap
XE2P P2P VDD VSS imapi_esd                               ; pi stage 2 of pad P, on the tap
XE1N P2N VDD VSS imapi_esd                               ; pi stage 1 of pad N, on the tap
XE2N P2N VDD VSS imapi_esd                               ; pi stage 2 of pad N, on the tap
XT   ENDP ENDN VCM VSS imapi_term                         ; 50 ohm from each coil's end to VCM
XA   P2P P2N OP ON GP GN VGB NBIAS VDD VSS imapi_amp      ; the pair, its gate coupling on the tap
XF   OP ON OUTP OUTN NBIAS VDD VSS imapi_sf               ; AC-coupled followers into 100 fF
* the pi core's extracted wiring (fF): the tap takes the pi's PAD net (45.66, stage 1's plate and
* drain stacks) and its P2 net (67.65, stage 2, the bridge to the gate capacitor and the feed to
* the termination) whole: both stages and the coupling hang on it here
CWTP P2P VSS 113.3f
CWTN P2N VSS 113.3f
* the end: the termination's head and a feed from the coil; not in the pi's extraction as a net of
* its own (its feed is inside P2's 67.65 fF, counted on the tap as well): 10 fF held, about twice a
* 20 um TopMetal1 feed and the head's via stack
CWEP ENDP VSS 10f
CWEN ENDN VSS 10f
* the pair's gates (55.93, 55.39 fF)
CWGP GP VSS 55.9f
CWGN GN VSS 55.4f
* the pair's drains (30.58, 30.71 fF) with the followers' gates behind their 1.6 pF coupling (25.74
* fF each; inside imapi_sf, and in band the coupling is a short, so they are placed on the drain)
CWOP OP VSS 56.3f
CWON ON VSS 56.5f
* the outputs (31.30 fF each)
CWQP OUTP VSS 31.3f
CWQN OUTN VSS 31.3f
* left out: the tails' SP and SN (54.98, 54.76 fF; inside imapi_amp) sit on the 2.94 pF tail
* capacitors, 2 % of them; the bias nets and the devices' own internal nets carry no signal
.ends imapi_core_tcoil
