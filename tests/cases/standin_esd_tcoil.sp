* imapi_top stand-in for the esd bench with the T-coil variant's arrangement: nothing at the pads;
* at each centre tap (named P2P and P2N, as imapi_top_tcoil names them) two equal pairs of ideal
* diodes, to VDD and from VSS (both pi stages), and the pair's gates (xdut.xc.gp and gn) behind
* 1 mohm; coil 1 (L1, pad to tap) and coil 2 (L2, tap to the coil's end, ENDP and ENDN) ideal, with
* 10 ohm in series after coil 2, and 50 ohm from each end to a VCM node that nothing else holds; a
* 0.5 ohm rail clamp, and a VGB node. No gate network.
*
* What each figure's known answer rests on:
*   esd  the whole pulse passes coil 1 (coil1_share_pct 100 %) and splits equally between the
*        tap's two diodes (0.5 A each): the 0.5 ohm clamp sets V(VDD) = 0.5 V, the gates reach
*        0.5 V + Vd and -Vd, Vd = (kT/q) ln(0.5 A / 1e-14 A + 1). The terminations are read at the
*        ends: rterm_ohm is 50 (at the taps it would read 60, with the 10 ohm), and the current
*        i_t through them from the driven tap, where each diode carries (1 A - i_t) / 2, to the
*        other, where each carries i_t / 2, is i_t = (kT/q) ln(((1 - i_t) / 2 / Is + 1) /
*        (i_t / 2 / Is + 1)) / 120 ohm (iterm_peak_ma, V(END) - V(VCM) over 50 ohm).
.subckt imapi_top PADP PADN OUTP OUTN IREF PD VDD VSS
XLP PADP P2P ENDP VSS imapi_tcoil
XLN PADN P2N ENDN VSS imapi_tcoil
D1P P2P VDD dx                      ; stage 1 at the tap, P side
D0P VSS P2P dx
D2P P2P VDD dx                      ; stage 2 at the tap, equal: half the current each
D3P VSS P2P dx
D1N P2N VDD dx                      ; the same, N side
D0N VSS P2N dx
D2N P2N VDD dx
D3N VSS P2N dx
RCL VDD VSS 0.5                     ; the rail clamp: 1 A gives 0.5 V
ROP OUTP VSS 1k                     ; the outputs held, not driven
RON OUTN VSS 1k
RTP ENDP VCM 50                     ; the terminations at the coils' ends, VCM between them
RTN ENDN VCM 50
RVGB VGB VSS 1meg                   ; the gate bias node, no gate network on it
XC P2P P2N VSS imapi_core_gates
.model dx d is=1e-14 n=1 rs=0       ; ideal: Vd from is and n alone
.ends
* the pair's gates behind 1 mohm from each tap: V(GP) = V(P2P) here
.subckt imapi_core_gates P2P P2N VSS
RGP P2P GP 1m
RGN P2N GN 1m
RLP GP VSS 1e12                     ; a DC path only
RLN GN VSS 1e12
.ends
.subckt imapi_tcoil PAD TAP END VSS
L1 PAD TAP 0.5n                     ; coil 1, which the bench probes
L2 TAP e2 0.5n                      ; coil 2
R2 e2 END 10                        ; 10 ohm between the tap and the end
.ends
