Review table
============

Each finding of the imapi design review (round one on the plan, F1 to F10; round two on the
first cut, R1 to R6; round three on the gain closure and the T-coil variant, G1 to G6; round four
on power-down, the drawn blocks and the macro, H1 to H5, and the note on rfmode that came with it)
and each case of the second review of the plan that held (P1), with its failing case, severity,
fix, the run that covers it and its state. "The sign-off run" is ``signoff run
signoff/imapi.toml`` at commit 9e73119 (every locked corner; the core and the four blocks, the
rail clamp, the bias mirror, the gate bias and the VCM driver, extracted from their layouts with
their fingers merged, ``make extract``; verdict OPEN, its one open item the planted fault
vgb_no_kick, listed in signoff/pending), with ``signoff run`` of signoff/imapi_core.toml, of each
block's own configuration (imapi_clamp, imapi_bias, imapi_vgb, imapi_vcm) and of
signoff/imapi_tcoil.toml (the T-coil variant) at the same commit, all PASS; spec/table.md holds
its table (it names commit 1af69f4, where ``make datasheet`` wrote it; the judged files are the
same). Its signal path is that of commit 3bc5e71; the blocks' extraction and the VCM driver's
damping resistor (24 ohm since the drawing, from 28) moved S11, VCM's impedance and the mismatch
figures within their rows. "Schematic hd3" is ``signoff sim signoff/imapi.toml hd3 --schematic
--corner C --samples 0`` at 3bc5e71, whose device names give the margins.
Severity: high, a row of the specification fails; medium, a row holds by less than its
architecture budget or only at some corners; low, a figure the datasheet must state.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 18 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - F1
     - A DC-coupled follower stack needs 1.3 to 1.5 V at ss_cold; the sinks fall into triode at
       each negative peak.
     - high
     - Followers AC-coupled through cap_cmim, gates biased at VDD through rhigh; the sinks'
       headroom in the stacked inequality.
     - gain and hd3 rows at ss_cold; the hd3 bench's sink margins (``make hd CORNER=ss_cold``,
       schematic).
     - Met: hd3 -42.3 dBc at ss_cold (extracted); sink margin +53 mV at ss_cold at
       500 mVppd (schematic hd3).
   * - F2
     - Tails and drains leave saturation at the 500 mVppd peaks; HD3 near -35 dBc.
     - high
     - Split rppd tails (nothing to saturate); gate peak - V_th at or under the drain trough.
     - hd3 at ss_cold and ff_cold with the pair's margins printed.
     - Met: pair margin +311 mV at ss_cold and +123 mV at ss_hot (schematic hd3); hd3 met at
       every corner, -42.0 dBc at worst (ss_hot).
   * - F3
     - An NMOS follower cannot reach VCM or hold 20 ohm.
     - high
     - PMOS follower with its own PMOS source and an NMOS shunt, in a loop around a replica of
       the pair half.
     - vcmz bench, own row vcm_impedance (pads open); S11 rows; own row vcm_source_headroom.
     - Met: worst abs(Z) 16.1 (ss_hot_bcs) ohm with the plain driver of the third revision, drawn
       (its damping resistor 24 ohm); XP3 margin 0.141 (ss_cold) V at the 500 mVppd peaks.
   * - F4
     - S11 judged with an ideal VCM source: -26 dB at 10 MHz, against -9.9 dB with a 70 ohm
       driver.
     - high
     - Every bench instantiates imapi_top with the real driver.
     - Planted fault vcm_cap_only (VCM on its capacitor alone) must fail s11_padp.
     - Met: the fault is caught in the sign-off run.
   * - F5
     - Tail noise and mismatch reach the input through the degeneration.
     - medium
     - Tails in the noise budget; AC-coupled followers keep the pair's offset off the output.
     - noise row at every corner; offset row, 100 samples at four corners.
     - Met: noise 0.259 (ss_hot_bcs) mVrms; offset 5.15 (ff_cold, sample 39 of 100) mV (extracted).
   * - F6
     - The pair's own capacitance breaks the 15 GHz pole and the P2 budget.
     - high
     - Gain-bandwidth budget counting every node capacitance; tail zero capacitor.
     - bandwidth row at every corner; S11 rows to 12 GHz; core_bandwidth on the drawn core.
     - Met: bandwidth 8.18 (ss_hot) GHz; S11 -11.0 (ff_cold) dB (extracted).
   * - F7
     - The +1 A budget ignored JUNCAP2's per-finger limit and stage 2's share.
     - high
     - Rail clamp holds V(VDD); ng m = 100 fingers a hv device; the simulated netlist evaluates
       one finger and multiplies it (the merged extraction keeps each finger's geometry, m = its
       count).
     - esd rows at every corner, with V(VDD), P2 and stage 2's share printed.
     - Met: +2.20 (ss_cold) V and -1.36 (ss_cold) V at the gates; V(VDD) at most 1.19 V; stage 2 carries
       56 to 58 % (not 20 to 35 %). The extracted core's merged and finger-by-finger netlists
       agreed (esd at ss_hot, second revision, design notes).
   * - F8
     - HD3 contributions added as powers.
     - medium
     - Amplitude sum at the worst corner.
     - hd3 at every corner, with HD3 at P2 and at the drains.
     - Met: hd3 -42.0 (ss_hot) dBc; the drains carry nearly all of it (P2 under -80 dBc).
   * - F9
     - Offset judged at tt only.
     - medium
     - The locked offset row lists four corners, 100 samples each.
     - offset row.
     - Met (F5).
   * - F10
     - Model fitted to schematic blocks, compared with the extracted chain.
     - high
     - Fit at each corner from runs of the extracted top; the fit fails if its cascade misses
       the chain's -3 dB point by over 5 %.
     - model_bandwidth row (the model bench at every corner).
     - Met: bw_err_pct 0.99 % at worst (ss_hot); the fits' own cascades within 5 % (the bench
       exits non-zero otherwise).
   * - R1
     - ESD rows met only on the lv clamps' plain card, with no junction series resistance:
       +8.97 / -5.37 V on the RF card.
     - high
     - Every device carrying pulse current on a card with its series resistance (hv cards,
       lv RF card); the gate behind a capacitor (2.3 pF in the third revision, its DC from VGB
       through 1 Mohm) and hv clamps.
     - esd rows at every corner.
     - Met (F7).
   * - R2
     - Gain leaves its window where MOS and passives cross (ss_hot_bcs).
     - high
     - Pair current from a beta multiplier on rppd, so gm tracks the loads.
     - gain row at all five corners; own row gain_mismatch (30 samples at four corners).
     - Met in the third revision (G1): +0.43 (ss_hot_bcs) to +2.01 (ss_hot) dB over the five
       corners, +0.33 dB in the worst of 120 mismatch samples (extracted). The spread over the
       corners, 1.6 dB, is the poly's (the termination alone 0.8 dB at P2).
   * - R3
     - sigma(VCM) 15.5 mV moves the pair's current by sigma 6 %; no row reads it.
     - high
     - Larger reference devices, a replica of six one-finger instances.
     - Own rows vcm_sigma (30 samples, tt), gain_mismatch and hd3_mismatch (30 samples at
       ss_cold, ss_hot, ss_hot_bcs, ff_cold).
     - Met: sigma(VCM) 3.9 mV with the plain driver, drawn (VCM no longer sets the pair's
       current; the replica's mismatch moves it by sigma 3.5 %); gain_mismatch +0.33 dB and
       hd3_mismatch -41.1 dBc (ss_hot) at worst.
   * - R4
     - The model could hide the compression at 1.0 Vppd; RLM by the wrong formula.
     - high
     - RLM by IEEE 802.3 clause 120D.3.1.2 (imapi/eye.py, imapi/fit.py); tanh with a knee order
       fitted up to 1.0 Vppd; the model's HD3 within 1 dB of the transistors' at 0.5 and 1.0 Vppd
       at every corner.
     - Own rows model_hd3_05 and model_hd3_10 of the model bench; pam4_eye on the transistors.
     - Met: 0.05 dB and 0.54 dB at worst; pam4_eye 253 mV at tt; the model's eye RLM at tt
       0.881 against the transistors' 0.870 (eye and eyetr at commit 8e0bc08, the refitted
       model), with the slew-limited pole (design failures, the model's eye RLM).
   * - R5
     - Extraction takes more bandwidth than the design has spare.
     - high
     - 9.4 GHz at ss_hot on the schematic before drawing; the drain node first.
     - bandwidth on the extracted top; core_bandwidth on the drawn core.
     - Met for the second revision (10.68 GHz on the schematic, 8.33 GHz extracted at ss_hot).
       Third revision: 10.3 GHz at ss_hot on the schematic without wiring, 8.18 GHz extracted
       (21 %); the drawing's first cut read 8.05 GHz and the capacitors were resized (design
       failures).
   * - R6
     - Start-up takes about a millisecond.
     - low
     - A figure for the datasheet.
     - startup row (10 mV at 2 ms) at all five corners.
     - Met: VCM within 7.0 uV of its operating point at 2 ms at every corner; within 10 mV
       after 0.74 (ff_cold) to 1.14 ms (ss_cold).
   * - P1
     - Headroom and HD3 are budgeted at 500 mVppd, but RLM is stated at 1.0 Vpp; a tanh
       fitted at 500 mVppd can pass the RLM row while the transistors compress. Held: at
       1.0 Vppd and ss_cold the followers' sinks leave saturation by 61 mV at the negative
       peak and HD3 is -30.6 dBc (schematic), -31.3 dBc (extracted); the pair keeps +140 mV.
     - high
     - The model's tanh fitted to the extracted transfer up to 1.0 Vppd; the model bench fails
       (and ``make model`` with it) when the model's four-level RLM differs from the
       transistors' by more than 0.01.
     - hd3_1v (``make crossings``); the model bench at every corner (rlm_err).
     - Fixed in the model: rlm_err 0.0004 at worst; the model's HD3 at 1.0 Vppd within
       0.54 dB; the eye's RLM at tt 0.011 above the transistors'. The transistors compress
       more with the third revision's gain (HD3 at 1.0 Vppd -26.4 dBc at ss_hot), so pam4_rlm
       misses (0.807 at ss_hot), on the model as on them.
   * - G1
     - A lower current density does not raise the gain-bandwidth product at the drain; XP3 still
       caps the pair's current at ss_hot_bcs.
     - high
     - The gates' DC from their own node VGB (imapi_vgb: a two-finger replica on the beta
       multiplier), VCM on a plain driver; the pair scaled in current (48 fingers, 4.3 mA a side
       at tt); power at most 19 mW at tt.
     - gain, bandwidth and gain_mismatch rows at every corner (the sign-off run); the hd3
       bench's margins (schematic hd3); planted fault vgb_replica_drain_on_vdd (gain).
     - Met: gain +0.43 to +2.01 dB, +0.33 dB at worst over the mismatch samples; bandwidth
       8.18 GHz at ss_hot (the aim of 8.4 GHz missed); power 17.7 mW; the fault is caught. VGB
       alone gave nothing at ss_hot_bcs (the reference's own target was XP3's cap), and a
       constant density failed HD3 (design failures, fifth to seventh gain attempts).
   * - G2
     - More gain ahead of the followers raises their distortion.
     - medium
     - HD3 budgeted with the gain; the sinks at a lower density.
     - hd3 row and hd3_mismatch at every corner, HD3 at the drains printed; schematic hd3.
     - Met, aim missed: -42.0 dBc at ss_hot (drains -42.2 dBc), -41.1 dBc in the worst
       mismatch sample, against the aim of -42 dBc; the sinks keep 53 mV at ss_cold.
   * - G3
     - A larger gate coupling capacitor drives the gate clamps harder; the termination would
       melt in the ESD estimate.
     - high
     - The gate capacitor at 2.3 pF; the datasheet says what the 1 A estimate bounds and what
       it does not; the esd bench prints the termination's current on the extracted core.
     - esd rows at every corner (the sign-off run); iterm_peak_ma and pterm_peak_w.
     - Met: gates +2.20 / -1.36 V at worst, 0.80 V and 0.64 V inside the rows; the termination
       carries 164 to 195 mA, 1.3 to 1.7 W (datasheet, ESD).
   * - G4
     - The S11 gain of the review run came from the inductor's optimum, not from spare
       capacitance.
     - high
     - The coil's series branch chosen by a sweep on the extracted core with the new P2
       (x 1.0 to x 1.4, Q 8 kept), recorded with the f_m formula (imapi_padind, design notes).
     - S11 rows at every corner (the sign-off run); the sweep (design notes, Gain closure).
     - Met, aim missed: x 1.28 (0.644 nH), -11.02 dB at worst (ff_cold; -11.16 dB before the
       blocks were drawn) against the aim of -12 dB;
       f_m 12.3 GHz with C_ESD 477 fF. P2's addition is about 110 fF, over the 90 fF held.
   * - G5
     - The T-coil variant as first drawn reduced to the pi network.
     - high
     - The variant with both pi devices and the gate coupling on the centre tap, the
       termination alone at the coil's end (ip/imapi_top_tcoil.sp, imapi_core_tcoil.sp,
       imapi_tcoil.sp); the coils from the bridged T-coil equations with C the tap's whole
       512 fF, then tuned for the least S11.
     - The variant's sign-off run (``signoff run signoff/imapi_tcoil.toml``, same commit as the
       sign-off run: the sparam, ac, hd3, noise and esd benches at every locked corner, own rows
       at the specification's limits, and the planted fault tcoil_coupling_reversed); the
       datasheet's comparison (``make tcoil``) from it and the sign-off run; the coils' tuning
       (design notes, T-coil variant).
     - Met: the variant's S11 -15.4 dB at worst (ss_hot) to 12 GHz, under -10 dB past 30 GHz at
       every corner; the tuning raised L1 by 24 % and L2 by 15 % and kept k at 0.321 (C_B 59 fF):
       no collapse towards the pi. The variant's own network and core are not drawn (its core
       carries the pi core's extracted wiring); the blocks it shares with the pi are extracted.
   * - G6
     - The gate resistor on VGB makes a high-pass; at 23 kohm its corner was 4.4 MHz.
     - medium
     - 1 Mohm of rhigh: 64 kHz with the 2.5 pF at the gate (at or under 200 kHz).
     - Own row lf_droop (the ac bench's gain at 100 MHz less that at 1 MHz, at most 0.35 dB);
       the eye bench.
     - Met: 0.22 dB at worst (ss_hot_bcs, rhigh's bcs corner, both coupling corners); the
       eye on the transistors 253 mV at tt.
   * - H1
     - A divider cannot keep VCM at the driver's level in power-down: the best fixed ratio misses
       by 126 mV at ss_cold or ff_cold, and the driver, which sources only its shunt current,
       would recharge the link's 2 uF for 0.1 to 0.23 ms; opening the divider at its bottom
       leaves x floating.
     - medium
     - A keeper, always on: the driver's 0.13 VDD ratio from rhigh into a PMOS follower at XM1's
       length and density, n-well on its source, drain on an NMOS diode, with a long-PMOS source
       of its own; in power-down the driver's divider opens at its foot, XP3's gate goes to VDD
       and x to VSS.
     - Own rows keeper_offset (-40 to +80 mV), pd_current and wake_up at every corner (pd and
       wake benches, the sign-off run).
     - Met: keeper offset -16.2 (ss_hot_bcs) to +57.8 (ff_cold) mV, drawn; the keeper draws
       4.6 uA at most (ff_cold, scratch operating point, design notes, Power-down).
   * - H2
     - The wake-up budget used the typical time constant: at ss_cold the gates' rhigh is
       1.46 Mohm and the outputs' common mode needs about 21 us against 20 us.
     - medium
     - The budget is 30 us; the wake bench prints the gates' settling too.
     - Own row wake_up at every corner, with wake_gates_us and wake_gates_5mv_us printed (the
       sign-off run).
     - Met: 19.3 us at worst (ss_cold), 12.4 us at tt; the gates within 5 mV after 20.5 us at
       ss_cold. The outputs' common mode sets it at every corner; VGB is back in 0.48 us at most.
   * - H3
     - The bias block's row asked for a unit at its knee: at V_DS = 0.3 V a unit carries 84 to
       88 uA, outside 100 uA +- 10 %.
     - low
     - The row judges the unit at 0.5 V, where the IP's sinks sit (93.8 to 96.7 uA); the block's
       comment that a unit works from 0.3 V is corrected.
     - The bias block's own row bias_unit in its own configuration (``signoff run
       signoff/imapi_bias.toml``, the drawn and extracted block, every locked corner).
     - Met: 93.8 (ss_cold) to 96.7 (ff_cold) uA; the comment is corrected (ip/imapi_bias.sp).
   * - H4
     - No bench sees the macro's rail straps under the 1 A pulse: extraction is capacitance only,
       and a 150 um TopMetal2 strap (0.83 ohm) would lift the gates near 2.9 V with every row
       green.
     - high
     - The rail clamp at the core's pi-stage edge with straps of at most 0.1 ohm; the assembly
       script prints each strap's resistance; the esd rows run once with them in series; the
       macro, once drawn, is the drawn cell of signoff/imapi.toml with a merged extraction.
     - The macro's configuration and the esd run with the straps in series.
     - Open until the macro is drawn.
   * - H5
     - The power-down budget holds only because no locked corner is fast and hot: about 9.5 uA
       of leakage at ff, 85 C and 1.32 V before the keeper.
     - low
     - pd_current at most 10 uA at the locked corners; ``make crossings`` gives the figure at
       fast and hot and the datasheet states it.
     - Own row pd_current at every corner (the sign-off run); the pd bench at ff, 85 C, 1.32 V
       (``make crossings``).
     - Met at the locked corners: 1.90 (ss_cold) to 4.66 (ff_cold) uA. Fast and hot: 21.1 uA
       (``make crossings`` at commit 474adfd, the blocks drawn; the same judged files as the
       sign-off run), over the locked corners' 10 uA, as the datasheet
       states (Modes): the rail clamp about 7.1 uA and the followers' sinks about 4.1 uA there
       (a scratch operating point of the schematic), more than the review's 9.5 uA estimate.
   * - H (noted)
     - The blocks' extraction loses rfmode = 1: Magic writes none and the kit's netgen setup
       ignores it, so LVS cannot see it, and the rail clamp and the VCM driver's output devices
       would run on the lv card that has no junction series resistance.
     - high
     - The finger merge sets each merged device's card from the schematic (an rfmode that the
       extraction names is set aside) and stops where a schematic RF device finds no merged
       instance.
     - tests/test_merge_fingers.py: the merge on a planted extraction, a planted merged netlist
       that lost it, and every drawn cell's merged netlist against its schematic (``make
       test``); the clamp_vdd and vcm_z rows on the merged blocks.
     - Met: XMC and XP3, XM1, XNX, XM2 run with rfmode=1 in the merged netlists of the sign-off
       run; the tests pass.
   * - M (noted)
     - Shipped model fits predated the circuit: chain f_3dB 9.128 GHz at tt, now 9.049.
     - low
     - ``make model`` at a1703e7 rewrote the five fits and the defaults.
     - ``make model``.
     - Met: within 0.99 %; HD3 0.055 and 0.54 dB.
