| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|S11\| at pad P, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -15.865 | dB | ss_hot | -21.904 | -15.865 | met on the schematic |
| \|S11\| at pad N, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -15.865 | dB | ss_hot | -21.904 | -15.865 | met on the schematic |
| differential gain at 100 MHz, extracted | at least 0, at most 3 | 0.52072 | dB | ff_cold | 0.52072 | 1.9985 | met on the schematic |
| 3-dB bandwidth of the differential gain, extracted | at least 8 | 9.7007 | GHz | ss_hot | 9.7007 | 10.82 | met on the schematic |
| third harmonic at the output for a 500 mVppd, 1 GHz input, transistors | at most -40 | -41.157 | dBc | ss_cold | -47.825 | -41.157 | met on the schematic |
| differential output noise from 10 MHz to 14 GHz over the 100 MHz gain, .noise on the extracted netlist | at most 0.5 | 0.32001 | mVrms | ss_hot | 0.23963 | 0.32001 | met on the schematic |
| input-referred offset, magnitude, every sample of the mismatch run at every corner, transistors, no trim | at most 15 | 6.6146 | mV | ff_cold sample 63 | 0.0091626 | 6.6146 | met on the schematic |
| highest input-pair gate voltage to VSS for a +1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at most 3 | 12.145 | V | ss_hot | 9.8357 | 12.145 | missed on the schematic |
| lowest input-pair gate voltage to VSS for a -1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at least -2 | -9.6964 | V | ss_hot | -9.6964 | -8.6914 | missed on the schematic |
| supply power including the reference branch | at most 20 | 12.161 | mW | tt | 12.161 | 12.161 | met on the schematic |
| 3-dB bandwidth of the Verilog-A model against the extracted transistors, magnitude of the difference | at most 10 |  | % |  |  |  | not measured |
| peak-to-peak group delay up to 7 GHz, extracted | at most 5 | 2.8706 | ps | ff_cold | 1.8234 | 2.8706 | met on the schematic (stretch) |
| PAM4 level-separation ratio on the model, 28 Gb/s, 2^8-1 pattern from 1.0 Vpp into 50 ohm | at least 0.95 |  |  |  |  |  | not measured (stretch) |
| worst abs(Z) of the VCM driver from 10 MHz to 12 GHz, 1 mA AC into VCM with the pads open (architecture budget, not a specification row) | at most 20 | 16.307 | ohm | ss_hot | 14.032 | 16.307 | met on the schematic |
