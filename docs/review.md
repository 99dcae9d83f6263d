# Review table

Each finding of the design review of the plan (imapi design review, F1 to F10), the test or run
that covers it in this project, and its state. A run is a bench of `signoff/imapi.toml` in
`signoff run signoff/imapi.toml` (every locked corner; spec/run.md names the commit). Margins
and the other figures that are no row are in each bench's post.log of that run; the ones quoted
here are from the run at commit a2a38fa, schematic netlists with imapi_top's estimated wire loads.

| finding | covered by | state |
|---|---|---|
| F1 DC-coupled follower stack does not fit 1.08 V at ss_cold | followers AC-coupled through 1.2 pF cap_cmim, gates biased at VDD through 800 kohm rhigh (imapi_sf); `make headroom`; gain and hd3 rows at ss_cold; the hd3 bench prints each sink's least V_DS - V_dsat | gain and hd3 met at every corner (-41.2 dBc at ss_cold); the follower sinks' margin is -1.7 mV at ss_cold and +4.2 mV at ss_hot at the negative output peak, and `make headroom` shows the sink 41 mV short at ss_cold by the tables: open for the corners issue |
| F2 pair tails and drains lose saturation at signal peaks | split rppd tails (no sink to saturate); `make headroom`; hd3 at ss_cold and ff_cold with the pair devices' least V_DS - V_dsat printed | met: pair margin +92 mV (ss_cold), +77 mV (ss_hot), +433 mV (ff_cold); hd3 met at every corner |
| F3 VCM driver cannot reach VCM or hold 20 ohm as an NMOS follower | PMOS follower with its own PMOS source and an NMOS shunt, set by a loop around a replica of the pair half (imapi_vcm); the vcmz bench at every corner as the project's row vcm_impedance (pads open); S11 rows | met: worst abs(Z) 14.0 to 16.3 ohm (pads open), 10.9 to 12.5 ohm (pads on their sources); VDD - VCM 0.17 V at ss_cold (scratch op deck); the driver's PMOS source keeps +25 mV of V_DS - V_dsat at ss_hot, its follower's sink +230 mV; S11 met at every corner |
| F4 S11 judged without the VCM driver | every bench instantiates imapi_top; the planted fault vcm_cap_only (tests/faults) leaves VCM on its capacitor alone and must fail s11_padp | met: the fault is caught (s11_padp -6.0 dB at tt with it) |
| F5 tail noise and mismatch reach the input through the degeneration | noise row at every corner (ss_hot worst); offset row at every corner, 100 samples each | met: noise 0.344 mVrms at ss_hot; offset worst 6.4 mV (ff_cold) |
| F6 the pair's own capacitance breaks its pole and the P2 budget | bandwidth row at every corner (ss_hot worst); S11 rows to 12 GHz | met on the schematic with estimated wire loads: 8.80 GHz at ss_hot (9.35 GHz at tt), above the architecture's 8.5 GHz aim, after 0.9 GHz lost to the gate protection; S11 -15.9 dB at ss_hot. No extraction yet |
| F7 +1 A budget ignored JUNCAP2 and stage 2's share | esd rows at every corner, with peak V(VDD), P2's extremes and stage 2's share printed | met with a change: the kit's hv cards keep 5000 l/W of junction series resistance, so P2 reaches 9.1 to 11.1 V and -7.9 to -8.9 V; the gates sit behind 50 ohm with lv secondary clamps (design notes, ESD): +2.31 to +2.69 V and -1.28 to -1.37 V; V(VDD) 1.01 to 1.24 V (clamp met); stage 2 carries 64 %, not 20 to 35 % |
| F8 HD3 contributions added as powers | hd3 at every corner, with HD3 at P2 and at the drains printed | met: -41.2 dBc at the output at ss_cold (worst), -42.3 dBc at the drains, -94.8 dBc at P2; the pair alone misses its -52 dBc budget, so the row holds by 1.2 dB only |
| F9 offset judged at tt only | the locked offset row lists all four corners, 100 samples each | met: worst 6.4 mV of 400 samples |
| F10 model fitted to schematic blocks | model_bandwidth row | open: the model is not built (issue 3) |
