| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|S11\| at pad P, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -15.865 | dB | ss_hot | -21.882 | -15.865 | met on the schematic |
| \|S11\| at pad N, worst from 10 MHz to 12 GHz, extracted, with the inductor model | at most -10 | -15.865 | dB | ss_hot | -21.882 | -15.865 | met on the schematic |
| differential gain at 100 MHz, extracted | at least 0, at most 3 | 0.52067 | dB | ff_cold | 0.52067 | 1.9985 | met on the schematic |
| 3-dB bandwidth of the differential gain, extracted | at least 8 | 8.8019 | GHz | ss_hot | 8.8019 | 9.8396 | met on the schematic |
| third harmonic at the output for a 500 mVppd, 1 GHz input, transistors | at most -40 | -41.172 | dBc | ss_cold | -47.836 | -41.172 | met on the schematic |
| differential output noise from 10 MHz to 14 GHz over the 100 MHz gain, .noise on the extracted netlist | at most 0.5 | 0.34371 | mVrms | ss_hot | 0.26122 | 0.34371 | met on the schematic |
| input-referred offset, magnitude, every sample of the mismatch run at every corner, transistors, no trim | at most 15 | 6.3661 | mV | ff_cold sample 17 | 0.003742 | 6.3661 | met on the schematic |
| highest input-pair gate voltage to VSS for a +1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at most 3 | 2.6944 | V | ss_hot | 2.3062 | 2.6944 | met on the schematic |
| lowest input-pair gate voltage to VSS for a -1 A, 100 ns pulse with 10 ns rise into either pad, unpowered, transistors | at least -2 | -1.3656 | V | tt | -1.3656 | -1.2812 | met on the schematic |
| supply power including the reference branch | at most 20 | 12.161 | mW | tt | 12.161 | 12.161 | met on the schematic |
| 3-dB bandwidth of the Verilog-A model against the extracted transistors, magnitude of the difference | at most 10 |  | % |  |  |  | not measured |
| peak-to-peak group delay up to 7 GHz, extracted | at most 5 | 3.3937 | ps | ff_cold | 2.2232 | 3.3937 | met on the schematic (stretch) |
| PAM4 level-separation ratio on the model, 28 Gb/s, 2^8-1 pattern from 1.0 Vpp into 50 ohm | at least 0.95 |  |  |  |  |  | not measured (stretch) |
| worst abs(Z) of the VCM driver from 10 MHz to 12 GHz, 1 mA AC into VCM with the pads open (architecture budget, not a specification row) | at most 20 | 16.301 | ohm | ss_hot | 14.024 | 16.301 | met on the schematic |
