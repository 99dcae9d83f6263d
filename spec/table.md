| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|S11\| at pad P, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -11.021 | dB | ff_cold | -11.44 | -11.021 | met on the schematic |
| \|S11\| at pad N, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -11.031 | dB | ff_cold | -11.456 | -11.031 | met on the schematic |
| differential gain at 100 MHz, extracted | at least 0, at most 3 | 0.43462 | dB | ss_hot_bcs | 0.43462 | 2.0096 | met on the schematic |
| 3-dB bandwidth of the differential gain, extracted | at least 8 | 8.1757 | GHz | ss_hot | 8.1757 | 9.8438 | met on the schematic |
| third harmonic at the output for a 500 mVppd, 1 GHz input, transistors | at most -40 | -41.953 | dBc | ss_hot | -46.878 | -41.953 | met on the schematic |
| differential output noise from 10 MHz to 14 GHz over the 100 MHz gain, .noise on the extracted netlist | at most 0.5 | 0.25945 | mVrms | ss_hot_bcs | 0.19126 | 0.25945 | met on the schematic |
| input-referred offset, magnitude, every sample of the mismatch run at every corner, transistors, no trim | at most 15 | 5.1276 | mV | ff_cold sample 39 | 0.013412 | 5.1276 | met on the schematic |
| highest input-pair gate voltage to VSS for a +1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at most 3 | 2.2048 | V | ss_cold | 1.9323 | 2.2048 | met on the schematic |
| lowest input-pair gate voltage to VSS for a -1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at least -2 | -1.3587 | V | ss_cold | -1.3587 | -1.2031 | met on the schematic |
| supply power including the reference branch | at most 20 | 17.685 | mW | tt | 17.685 | 17.685 | met on the schematic |
| least of the three PAM4 eye heights at the output, differential, at the best common sampling phase; 28 Gb/s, 2^8-1 pattern, 1.0 Vpp differential into the matched inputs, 20 ps edges; transistors, extracted core | at least 50 | 252.81 | mV | tt | 252.81 | 252.81 | met on the schematic |
| stability of the VCM driver's loops: after a 1 mA current step into VCM, the largest excursion of V(VCM) beyond its final value after the first peak, in percent of the first peak's deviation; transistors | at most 10 | 0.13782 | % | ss_hot_bcs | 0.065086 | 0.13782 | met on the schematic |
| start-up: magnitude of V(VCM) minus its operating-point value 2 ms after VDD and IREF start a 10 us ramp from zero, every node from zero, with the 1 uF coupling capacitors of the benches; transistors | at most 10 | 0.0069812 | mV | ss_cold | 8.7511e-05 | 0.0069812 | met on the schematic |
| start-up of the gate bias: magnitude of V(VGB) minus its working operating-point value 2 ms after VDD and IREF start a 10 us ramp from zero, every node from zero; transistors | at most 10 | 0.022684 | mV | ss_hot_bcs | 5.1832e-06 | 0.022684 | met on the schematic |
| 3-dB bandwidth of the Verilog-A model against the extracted transistors, magnitude of the difference | at most 10 | 0.98869 | % | ss_hot | 0.41 | 0.98869 | met on the schematic |
| peak-to-peak group delay up to 7 GHz, extracted | at most 5 | 5.5177 | ps | ss_hot_bcs | 3.9014 | 5.5177 | missed on the schematic (stretch) |
| PAM4 level-separation ratio on the model, 28 Gb/s, 2^8-1 pattern from 1.0 Vpp into 50 ohm | at least 0.95 | 0.80426 |  | ss_hot | 0.80426 | 0.91839 | missed (stretch) |
| worst abs(Z) of the VCM driver from 10 MHz to 12 GHz, 1 mA AC into VCM with the pads open (architecture budget, not a specification row) | at most 20 | 16.058 | ohm | ss_hot_bcs | 13.51 | 16.058 | met on the schematic |
| gain at 100 MHz less the gain at 1 MHz: the coupling corners at or under 200 kHz each (design review G6, not a specification row) | at most 0.35 | 0.21894 | dB | ss_hot_bcs | 0.072767 | 0.21894 | met on the schematic |
| standard deviation of V(VCM) at the operating point over 30 mismatch samples, transistors (architecture budget, not a specification row) | at most 5 | 3.9031 | mV | tt, sigma of 30 samples | 3.9031 | 3.9031 | met on the schematic |
| differential gain at 100 MHz in every one of 30 mismatch samples (design review R3, not a specification row) | at least 0, at most 3 | 0.32789 | dB | ss_hot_bcs sample 12 | 0.32789 | 2.1893 | met on the schematic |
| third harmonic for a 500 mVppd, 1 GHz input in every one of 30 mismatch samples (design review R3, not a specification row) | at most -40 | -41.118 | dBc | ss_hot sample 11 | -46.957 | -41.118 | met on the schematic |
| least V_DS - V_dsat of the VCM driver's PMOS source XP3 over the 500 mVppd, 1 GHz cycles of the hd3 bench (architecture budget, not a specification row) | at least 0.05 | 0.14061 | V | ss_cold | 0.14061 | 0.4721 | met on the schematic |
| magnitude of the model's HD3 less the extracted transistors', 1 GHz, 500 mVppd (the project's row, design review R4, not a specification row) | at most 1 | 0.054796 | dB | ff_cold | 0.011419 | 0.054796 | met on the schematic |
| magnitude of the model's HD3 less the extracted transistors', 1 GHz, 1.0 Vppd (the project's row, design review R4, not a specification row) | at most 1 | 0.53594 | dB | ss_cold | 0.2917 | 0.53594 | met on the schematic |
| supply current in power-down (PD high) with IREF's source off, mean over 200 ns from the operating point (architecture budget, not a specification row) | at most 10 | 4.6624 | uA | ff_cold | 1.8976 | 4.6624 | met on the schematic |
| differential return loss SDD11 in power-down, both pads driven in antiphase, worst from 10 MHz to 12 GHz (architecture budget, not a specification row) | at most -10 | -15.038 | dB | ff_cold | -16.111 | -15.038 | met on the schematic |
| from PD's falling edge, from the power-down operating point, until V(VGB), V(VCM) and the outputs' common mode each stay within 10 mV of their operating points (design review H2, not a specification row) | at most 30 | 19.329 | us | ss_cold | 7.4474 | 19.329 | met on the schematic |
| V(VCM) in power-down (the keeper's level) less V(VCM) with PD low (the driver's level), operating points (design review H1, not a specification row) | at least -40, at most 80 | 57.752 | mV | ff_cold | -16.212 | 57.752 | met on the schematic |
