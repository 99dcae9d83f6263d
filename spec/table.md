| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|S11\| at pad P, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -11.163 | dB | ff_cold | -11.529 | -11.163 | met on the schematic |
| \|S11\| at pad N, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -11.174 | dB | ff_cold | -11.547 | -11.174 | met on the schematic |
| differential gain at 100 MHz, extracted | at least 0, at most 3 | 0.43462 | dB | ss_hot_bcs | 0.43462 | 2.0096 | met on the schematic |
| 3-dB bandwidth of the differential gain, extracted | at least 8 | 8.1757 | GHz | ss_hot | 8.1757 | 9.8439 | met on the schematic |
| third harmonic at the output for a 500 mVppd, 1 GHz input, transistors | at most -40 | -41.954 | dBc | ss_hot | -46.88 | -41.954 | met on the schematic |
| differential output noise from 10 MHz to 14 GHz over the 100 MHz gain, .noise on the extracted netlist | at most 0.5 | 0.25945 | mVrms | ss_hot_bcs | 0.19126 | 0.25945 | met on the schematic |
| input-referred offset, magnitude, every sample of the mismatch run at every corner, transistors, no trim | at most 15 | 5.1178 | mV | ff_cold sample 39 | 0.011244 | 5.1178 | met on the schematic |
| highest input-pair gate voltage to VSS for a +1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at most 3 | 2.206 | V | ss_cold | 1.9338 | 2.206 | met on the schematic |
| lowest input-pair gate voltage to VSS for a -1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at least -2 | -1.3601 | V | ss_cold | -1.3601 | -1.2053 | met on the schematic |
| supply power including the reference branch | at most 20 | 17.684 | mW | tt | 17.684 | 17.684 | met on the schematic |
| least of the three PAM4 eye heights at the output, differential, at the best common sampling phase; 28 Gb/s, 2^8-1 pattern, 1.0 Vpp differential into the matched inputs, 20 ps edges; transistors, extracted core | at least 50 | 252.85 | mV | tt | 252.85 | 252.85 | met on the schematic |
| stability of the VCM driver's loops: after a 1 mA current step into VCM, the largest excursion of V(VCM) beyond its final value after the first peak, in percent of the first peak's deviation; transistors | at most 10 | 0.12002 | % | ss_hot_bcs | 0.057268 | 0.12002 | met on the schematic |
| start-up: magnitude of V(VCM) minus its operating-point value 2 ms after VDD and IREF start a 10 us ramp from zero, every node from zero, with the 1 uF coupling capacitors of the benches; transistors | at most 10 | 0.0071108 | mV | ss_cold | 8.9327e-05 | 0.0071108 | met on the schematic |
| 3-dB bandwidth of the Verilog-A model against the extracted transistors, magnitude of the difference | at most 10 | 0.98868 | % | ss_hot | 0.41 | 0.98868 | met on the schematic |
| peak-to-peak group delay up to 7 GHz, extracted | at most 5 | 5.5177 | ps | ss_hot_bcs | 3.9014 | 5.5177 | missed on the schematic (stretch) |
| PAM4 level-separation ratio on the model, 28 Gb/s, 2^8-1 pattern from 1.0 Vpp into 50 ohm | at least 0.95 | 0.80426 |  | ss_hot | 0.80426 | 0.91839 | missed (stretch) |
| worst abs(Z) of the VCM driver from 10 MHz to 12 GHz, 1 mA AC into VCM with the pads open (architecture budget, not a specification row) | at most 20 | 17.361 | ohm | ss_hot | 14.572 | 17.361 | met on the schematic |
| gain at 100 MHz less the gain at 1 MHz: the coupling corners at or under 200 kHz each (design review G6, not a specification row) | at most 0.35 | 0.21894 | dB | ss_hot_bcs | 0.072767 | 0.21894 | met on the schematic |
| standard deviation of V(VCM) at the operating point over 30 mismatch samples, transistors (architecture budget, not a specification row) | at most 5 | 4.0087 | mV | tt, sigma of 30 samples | 4.0087 | 4.0087 | met on the schematic |
| differential gain at 100 MHz in every one of 30 mismatch samples (design review R3, not a specification row) | at least 0, at most 3 | 0.36744 | dB | ss_hot_bcs sample 19 | 0.36744 | 2.1495 | met on the schematic |
| third harmonic for a 500 mVppd, 1 GHz input in every one of 30 mismatch samples (design review R3, not a specification row) | at most -40 | -41.064 | dBc | ss_hot sample 13 | -46.941 | -41.064 | met on the schematic |
| least V_DS - V_dsat of the VCM driver's PMOS source XP3 over the 500 mVppd, 1 GHz cycles of the hd3 bench (architecture budget, not a specification row) | at least 0.05 | 0.13984 | V | ss_cold | 0.13984 | 0.47057 | met on the schematic |
| magnitude of the model's HD3 less the extracted transistors', 1 GHz, 500 mVppd (the project's row, design review R4, not a specification row) | at most 1 | 0.054966 | dB | ff_cold | 0.011433 | 0.054966 | met on the schematic |
| magnitude of the model's HD3 less the extracted transistors', 1 GHz, 1.0 Vppd (the project's row, design review R4, not a specification row) | at most 1 | 0.5363 | dB | ss_cold | 0.29224 | 0.5363 | met on the schematic |
