* imapi_tcoil: the pad and a stacked bridged T-coil (PAD TAP END VSS), lumped and ideal (design notes, T-coil variant)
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
* the coils' coupling, series-aiding from the pad through the tap to the end (each coil's first
* node carries its dot): the equations' k = 1/3 (M = 0.16 nH), tuned to 0.321 (M = 0.184 nH)
K12 L1 L2 0.321
.ends imapi_tcoil
