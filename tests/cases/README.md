# Test cases

The inputs that the tests read, all written for this project: stand-in netlists, decks, a Verilog-A
stand-in, a model card and run files. Inputs taken from elsewhere go in `tests/fixtures/`. Braced
names (`{gain}`, `{inc}`, ...) are filled in by the test that reads the file; a truncated or missing
file is made at run time from a good one here.

- `standin_ideal.sp`: imapi_top stand-in, the ideal path (gain, pole, offset, load as parameters); `standins.IDEAL`, read by test_benches (sparam, ac, noise, hd3, offset, power), test_eye (eyetr) and test_swapped_ports (sparam).
- `standin_inverted.sp`: the ideal path with OUTP and OUTN exchanged; `standins.INVERTED`, read by test_swapped_ports (ac, hd3, noise).
- `standin_cubic.sp`: an odd cubic, OUT = x - x^3 a side; `standins.CUBIC`, read by test_benches (hd3).
- `standin_cubic_inverted.sp`: the cubic with OUTP and OUTN exchanged; `standins.CUBIC_INVERTED`, read by test_eye (eyetr, inverted eye).
- `standin_vcm20.sp`: the ideal path with a 20 ohm VCM driver; `standins.VCM_20`, read by test_benches (sparam, vcmz).
- `standin_esd.sp`: ideal diodes at each pad and P2, a 0.5 ohm rail clamp, the pair's gates; `standins.ESD`, read by test_benches and test_swapped_ports (esd).
- `standin_esd_tcoil.sp`: the T-coil variant's arrangement: two pairs of ideal diodes at each centre tap, the terminations at the coils' ends behind 10 ohm; `standins.ESD_TCOIL`, read by test_benches (esd, test_esd_of_the_tcoil_arrangement).
- `standin_pd.sp`: levels that PD sets (VCM, VGB, NBIAS, the outputs, the pair's gates), reached through known RCs, a 5 uA supply load with PD high, 50 ohm terminations and 400 ohm across them; `standins.PD`, read by test_pd (pd, wake).
- `pam4_sources_matched.sp`: deck, the generated PAM4 sources into 50 ohm sources and a matched 100 ohm; test_eye, test_sources_in_ngspice.
- `imapi_standin.va`: Verilog-A stand-in of the fitted model, 50 ohm pads, gain and tanh; test_eye, test_eye_command_bench.
- `imapi_standin_ss_cold.mod`: the stand-in's fitted card at ss_cold (gain 0.9, vsat 0.8); test_eye, test_eye_command_bench.
- `rc_ladder.sp`: deck, an RC ladder between two 50 ohm ports, both ports' .ac sweeps, one also in ASCII; test_rc_ladder (fixture ladder).
- `rc_tran_ac_raw.sp`: deck, an RC low pass written as transient and .ac raw files, binary and ASCII; test_raw_errors (fixture files).
- `ngspice_log_not_raw.raw`: an ngspice log under a raw file's name; test_raw_errors, test_not_a_raw_file.
- `rc_noise.sp`: deck, the output noise of an RC low pass; test_harm_noise, test_rc_noise_from_ngspice.
- `rc_ac_sweep.sp`: deck, an RC low pass's ac.raw for the datasheet tool; test_datasheet, test_truncated_raw.
- `ac_post_log_without_bw.log`: an ac post log that prints gain_db and no bw_ghz; test_datasheet, test_missing_figure.
- `rc_tr_ac.sp`: deck, an RC low pass's tr_ac.raw over the model bench's sweep; test_model_fit, test_truncated_raw_fails_the_bench.
- `core_fingers.spice`: an extracted core cell with MOS fingers to merge, one reversed, one of another width; test_merge_fingers (all three tests).
- `rf_fingers.spice`: an extracted clamp with three fingers of an RF-card device (one reversed) and two of a plain one, rfmode=1 named on one finger of each; test_merge_fingers (rfmode tests).
- `rf_schematic.sp`: its schematic, the clamp device with rfmode=1; test_merge_fingers (rfmode tests).
- `rf_merged_lost.spice`: rf_fingers.spice merged with rfmode dropped; test_merge_fingers, test_lost_rfmode_is_found.
- `floating_body.spice`: two floating resistor-body nets (Rfloat) among capacitors, with the values that Kron reduction leaves; test_merge_fingers, test_floating_nets_leave_by_kron_reduction.
- `resistor_body.txt`: one poly resistor body (layer, datatype, box) that the test draws into a GDS at run time; test_merge_fingers, test_only_resistor_bodies_leave.
