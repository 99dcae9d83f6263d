# Review table

Each finding of the design review of the plan (imapi design review, F1 to F10), the test or run
that covers it in this project, and its state. "Run" names a bench of `signoff/imapi.toml`; its
figures are in spec/values.csv of the run named in spec/run.md.

| finding | covered by | state |
|---|---|---|
| F1 DC-coupled follower stack does not fit 1.08 V at ss_cold | followers AC-coupled through cap_cmim, gates biased at VDD (imapi_sf); `make headroom`; hd3 and gain rows at ss_cold; the hd3 bench prints the least V_DS - V_dsat of each sink | TBD |
| F2 pair tails and drains lose saturation at signal peaks | `make headroom`; hd3 at ss_cold and ff_cold with the tail margins printed | TBD |
| F3 VCM driver cannot reach VCM or hold 20 ohm as an NMOS follower | PMOS output device with its own PMOS source (imapi_vcm); the vcmz bench at every corner; S11 rows | TBD |
| F4 S11 judged without the VCM driver | every bench instantiates imapi_top; the planted fault that leaves VCM on its capacitor alone must fail s11_padp | TBD |
| F5 tail noise and mismatch reach the input through the degeneration | noise row at ss_hot; offset row at every corner | TBD |
| F6 the pair's own capacitance breaks its pole and the P2 budget | bandwidth row at ss_hot; S11 rows at 12 GHz | TBD |
| F7 +1 A budget ignored JUNCAP2 and stage 2's share | esd rows at every corner, with peak V(VDD) and stage 2's share printed | TBD |
| F8 HD3 contributions added as powers | hd3 at every corner, with HD3 at P2 and at the drains printed | TBD |
| F9 offset judged at tt only | the locked offset row lists all four corners, 100 samples each | TBD |
| F10 model fitted to schematic blocks | model_bandwidth row: not built (issue 3) | open, not built |
