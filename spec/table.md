| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|S11\| at pad P, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -15.87 | dB | ss_hot | -21.95 | -15.87 | met on the schematic |
| \|S11\| at pad N, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -15.87 | dB | ss_hot | -21.95 | -15.87 | met on the schematic |
| differential gain at 100 MHz, extracted | at least 0, at most 3 | 0.52078 | dB | ff_cold | 0.52078 | 1.9986 | met on the schematic |
| 3-dB bandwidth of the differential gain, extracted | at least 8 | 10.752 | GHz | ss_hot | 10.752 | 11.997 | met on the schematic |
| third harmonic at the output for a 500 mVppd, 1 GHz input, transistors | at most -40 | -41.065 | dBc | ss_cold | -47.724 | -41.065 | met on the schematic |
| differential output noise from 10 MHz to 14 GHz over the 100 MHz gain, .noise on the extracted netlist | at most 0.5 | 0.32902 | mVrms | ss_hot | 0.24647 | 0.32902 | met on the schematic |
| input-referred offset, magnitude, every sample of the mismatch run at every corner, transistors, no trim | at most 15 | 6.6145 | mV | ff_cold sample 63 | 0.0091626 | 6.6145 | met on the schematic |
| highest input-pair gate voltage to VSS for a +1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at most 3 | 12.145 | V | ss_hot | 9.8357 | 12.145 | missed on the schematic |
| lowest input-pair gate voltage to VSS for a -1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at least -2 | -9.6964 | V | ss_hot | -9.6964 | -8.6914 | missed on the schematic |
| supply power including the reference branch | at most 20 | 12.161 | mW | tt | 12.161 | 12.161 | met on the schematic |
| 3-dB bandwidth of the Verilog-A model against the extracted transistors, magnitude of the difference | at most 10 |  | % |  |  |  | not measured |
| peak-to-peak group delay up to 7 GHz, extracted | at most 5 | 3.5391 | ps | ss_cold | 2.2205 | 3.5391 | met on the schematic (stretch) |
| PAM4 level-separation ratio on the model, 28 Gb/s, 2^8-1 pattern from 1.0 Vpp into 50 ohm | at least 0.95 |  |  |  |  |  | not measured (stretch) |
| worst abs(Z) of the VCM driver from 10 MHz to 12 GHz, 1 mA AC into VCM with the pads open (architecture budget, not a specification row) | at most 20 | 16.313 | ohm | ss_hot | 14.04 | 16.313 | met on the schematic |
