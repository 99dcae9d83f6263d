* imapi_padind: the pad and its stacked inductor (PAD P2 VSS), lumped and ideal (design notes, The pad model)
.subckt imapi_padind PAD P2 VSS
* pad branch
CP1 PAD p1 35f       ; pad plate to substrate (<= 40 fF)
RP  p1 VSS 400       ; substrate resistance under the pad
CP2 p1 VSS 30f       ; substrate capacitance
* bridging capacitance of the coil
CB  PAD P2 8f        ; pad-to-coil and turn-to-turn
* series branch; the esd bench reads I(LS) for stage 2's share
LS  PAD n1 0.64n     ; coil inductance (net 0.644 nH at 10 GHz with the eddy loop and skin branch; x 1.28 of the second revision)
LE  e1 VSS 0.128n    ; eddy loop in the pad plate (one end on VSS: a floating loop has no DC solution)
RE  e1 VSS 10.24     ; its loss: the eddy corner RE/(2 pi LE) = 13 GHz
KE  LS LE 0.3        ; coupling of coil and plate: L falls by up to 9 %
RS  n1 P2 4.35       ; skin resistance (high-frequency path): Q = 8 at 10 GHz
L0  n1 n2 0.128n     ; inner-conductor inductance (low-frequency path)
R0  n2 P2 1.024      ; inner-conductor resistance: DC 0.83 ohm with RS
.ends imapi_padind
