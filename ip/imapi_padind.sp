* imapi_padind: the pad with the stacked inductor under it (PAD P2 VSS), lumped and ideal.
* Not drawn (the kit has no inductor model); it sits between the pad's stage 1 and P2's stage 2.
*
* Series branch (PAD to P2): L_S with the eddy-current loop of the pad plate above the coil,
* then the skin branch R_S || (R_0 + L_0).
*   L_eddy is a shorted secondary (LE, closed by RE) coupled to LS by KE, not a negative
*   series inductor: a negative L would be a constant that only renames part of L_S
*   (ngspice accepts one in AC and transient), while the eddy currents take inductance away
*   and add loss as the frequency rises; the coupled loop does that and stays passive at
*   every frequency and in the 1 A transients.
*   Skin: at low frequency the current uses the whole conductor (R_0 + L_0 in parallel with
*   R_S, DC resistance 0.83 ohm); at high frequency it is pushed into R_S.
*   Series impedance (ngspice AC of this branch):
*     f        R (ohm)   L (nH)   Q
*     10 MHz   0.83      0.724
*     1 GHz    0.93      0.722    4.9
*     5 GHz    2.71      0.686    8.0
*     10 GHz   5.02      0.644    8.1   <- Q = 8 at 10 GHz, the specification's value
*     12 GHz   5.68      0.633    8.4
* C_B: the coil's turn-to-turn and pad-to-coil capacitance, across the series branch
* (self-resonance with L_S far above the band: 1/(2 pi sqrt(0.64 nH x 8 fF)) = 70 GHz).
* Pad branch: C_P1 (pad plate to substrate, 35 fF of the 40 fF allowed) in series with the
* substrate, R_P || C_P2: 35 fF at low frequency, 16 fF well above 1/(2 pi R_P C_P2) = 13 GHz.
*
* Net L from the specification's match-frequency formula,
*   f_m = (1/pi) sqrt(1/(L C_ESD) - 1/(R^2 C_ESD^2)),  R = 50 ohm,
* with the real node capacitances of the extracted core at tt (coil open, 2 GHz): 140 fF at the pad
* (stage 1, the pad branch, wiring) and 337 fF at P2 (stage 2, the termination, the pair behind its
* 2.3 pF coupling, wiring), C_ESD = 477 fF (456 fF at ff_cold to 495 fF at ss_hot). L <= R^2 C_ESD = 1.19 nH.
* The net L, 0.644 nH at 10 GHz, gives 1/(L C_ESD) = 3.26e21 s^-2 and 1/(R^2 C_ESD^2) = 1.76e21 s^-2:
* f_m = 12.3 GHz, just above the 12 GHz band edge. It was chosen by a sweep of the whole series
* branch (L_S, L_eddy with its loss, R_S, L_0, R_0 scaled together, so Q stays 8 at 10 GHz) on the
* extracted core, worst S11 to 12 GHz over the five corners (sparam bench): x 1.0 (the second
* revision's 0.50 nH) -9.67 dB, x 1.1 -10.46, x 1.2 -11.18, x 1.28 -11.16, x 1.4 -10.74 dB; the
* bandwidth at ss_hot moves from 8.25 to 8.22 GHz over the sweep (design notes, Gain closure).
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
