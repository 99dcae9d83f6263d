* imapi_tcoil: the pad with a pad-stacked bridged T-coil under it (PAD TAP END VSS), lumped and
* ideal: the T-coil variant's network (architecture, T-coil variant). Not drawn (the kit has no
* inductor model). Coil 1 runs from the pad to the centre tap, coil 2 from the tap to the end; the
* load C (both pi stages of the pad and the pair's coupling) sits on the tap and the 50 ohm
* termination alone on the end.
*
* Each coil has imapi_padind's series-branch form, scaled with its inductance L so that its Q
* stays 8 at 10 GHz: the eddy-current loop of the pad plate (LE = 0.2 L, RE = 16 ohm/nH x L,
* coupled by KE = 0.3) and the skin branch RS || (R0 + L0) (RS = 6.797 ohm/nH x L, L0 = 0.2 L,
* R0 = 1.6 ohm/nH x L; DC 1.30 ohm/nH x L). A branch of L reads 1.006 L and Q 8.1 at 10 GHz, as
* imapi_padind's does (its 0.64 nH reads 0.644 nH).
* The coils' mutual inductance couples the two main windings: K12 > 0 puts them series-aiding for a
* current from the pad through the tap to the end (the dot on each coil's first node).
*
* Values (design notes, T-coil variant): the bridged T-coil equations for R_T = 50 ohm and
* zeta = 1/sqrt(2) (flat magnitude) with C = 512 fF, the tap's whole capacitance at tt (both
* stages and the pair behind its coupling 398 fF, wiring 113 fF), gave L1 = L2 = 0.48 nH,
* k = 1/3 (M = 0.16 nH) and C_B = 64 fF; tuned then for the least S11 to 12 GHz over the five
* corners with the pad branch and the end's wiring included, on the variant's top (sparam bench,
* 10 MHz to 12 GHz): the worst went from -14.67 to -15.25 dB (ss_hot); neither L1 nor k fell.
.subckt imapi_tcoil PAD TAP END VSS
* pad branch, as in imapi_padind
CP1 PAD p1 35f       ; pad plate to substrate (<= 40 fF)
RP  p1 VSS 400       ; substrate resistance under the pad
CP2 p1 VSS 30f       ; substrate capacitance
* bridging capacitance, pad to end: the equations' C/(16 zeta^2) = 64 fF, tuned to 59 fF; it
* includes the coils' own turn-to-turn and pad-to-coil capacitance (imapi_padind's 8 fF)
CB  PAD END 59f
* coil 1, pad to tap: carries the whole ESD current to both pi stages (DC 0.77 ohm)
L1  PAD a1 0.597n    ; the equations' 0.48 nH, tuned up 24 %: the pad's branch and the end's wiring ask for more
LE1 e1 VSS 0.1194n   ; its eddy loop in the pad plate (one end on VSS: a floating loop has no DC solution)
RE1 e1 VSS 9.552     ; eddy loss: corner RE/(2 pi LE) = 13 GHz
KE1 L1 LE1 0.3       ; coupling of coil and plate
RS1 a1 TAP 4.058     ; skin resistance (high-frequency path): Q 8 at 10 GHz
L01 a1 b1 0.1194n    ; inner-conductor inductance (low-frequency path)
R01 b1 TAP 0.9552    ; inner-conductor resistance
* coil 2, tap to end: the termination's current only (DC 0.72 ohm)
L2  TAP a2 0.553n    ; the equations' 0.48 nH, tuned up 15 %
LE2 e2 VSS 0.1106n   ; its eddy loop
RE2 e2 VSS 8.848     ; eddy corner 13 GHz
KE2 L2 LE2 0.3       ; coupling of coil and plate
RS2 a2 END 3.759     ; skin resistance
L02 a2 b2 0.1106n    ; inner-conductor inductance
R02 b2 END 0.8848    ; inner-conductor resistance
* the coils' coupling: the equations' k = 1/3 (M = 0.16 nH), tuned to 0.321 (M = 0.184 nH)
K12 L1 L2 0.321
.ends imapi_tcoil
