| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| T-coil variant: \|S11\| at pad P, worst from 10 MHz to 12 GHz, with the T-coil model (schematic, the pi core's extracted wiring as capacitors) | at most -10 | -15.363 | dB | ss_hot | -16.628 | -15.363 | met on the schematic |
| T-coil variant: \|S11\| at pad N, worst from 10 MHz to 12 GHz, with the T-coil model (schematic, the pi core's extracted wiring as capacitors) | at most -10 | -15.358 | dB | ss_hot | -16.614 | -15.358 | met on the schematic |
| T-coil variant: differential gain at 100 MHz (schematic) | at least 0, at most 3 | 0.61967 | dB | ss_hot_bcs | 0.61967 | 2.1535 | met on the schematic |
| T-coil variant: 3-dB bandwidth of the differential gain (schematic) | at least 8 | 8.1229 | GHz | ss_hot | 8.1229 | 10.557 | met on the schematic |
| T-coil variant: third harmonic at the output for a 500 mVppd, 1 GHz input (schematic) | at most -40 | -41.735 | dBc | ss_hot | -46.664 | -41.735 | met on the schematic |
| T-coil variant: differential output noise from 10 MHz to 14 GHz over the 100 MHz gain (schematic) | at most 0.5 | 0.2571 | mVrms | ss_hot_bcs | 0.18975 | 0.2571 | met on the schematic |
| T-coil variant: highest input-pair gate voltage to VSS for a +1 A, 100 ns pulse with 10 ns rise into either pad, unpowered (schematic) | at most 3 | 2.1965 | V | ss_cold | 1.9049 | 2.1965 | met on the schematic |
| T-coil variant: lowest input-pair gate voltage to VSS for a -1 A, 100 ns pulse with 10 ns rise into either pad, unpowered (schematic) | at least -2 | -1.494 | V | ss_hot | -1.494 | -1.2475 | met on the schematic |
