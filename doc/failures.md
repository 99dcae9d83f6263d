# Design failures

Each first cut that missed, with its cause and its fix. Newest last. Figures name the run that made them.

## Headroom of the first operating points (make headroom, ss_cold)

The first check of the architecture's headroom inequality on the ss_cold tables, before any block
was sized, with the plan's first operating points (pair at 78 uA/um, L = 0.13 um; sinks at
10 uA/um, L = 0.5 um; follower at 40 uA/um; VCM's PMOS source at 10 uA/um), failed all three
parts: the pair's V_GS is 0.85 V there, so VCM would be 1.14 V, above VDD; the follower's source
trough sat 0.05 V short of its sink's saturation; the VCM source had no V_SD left. Cause: the
lv NMOS carries only about 30 uA/um at V_GS = 0.7 V at ss_cold, and the PMOS far less. Fix: the
pair runs at a lower current density (a wider device), the tail headroom is small, and the VCM
source is a wide, low-density PMOS; the check is run again on the sized blocks (design notes).

## ESD stage, first cut: one hv device of 100 fingers a side (esd bench, tt)

An sg13_hv_nmos and an sg13_hv_pmos of ng = 100 in one instance each reached 12.6 V at the pair
gates for +1 A. Cause: the kit's non-RF hv cards (sg13g2_hv_nmos_psp, sg13g2_hv_pmos_psp) keep the
bulk and well resistances rbulko = 0.002 ng/w and rwello on, which grow with ng in one instance.
Fix tried: ng = 2, m = 50 (the same 100 fingers as 50 parallel copies): 10.6 V. Still far over
+3.0 V (next note).

## ESD stage, second cut: ng = 2, m = 50 a device (esd bench, tt)

+1 A gave 10.6 V at the gates and -1 A gave -9.2 V (tt; 11.8 / -9.7 V at ss_cold). Cause: the
same hv cards keep the junction series resistances rjunso = rjundo = 5000 l/w on (the lv cards and
the RF switch turn theirs off with rfmode = 0); with l at its least (0.45 um NMOS, 0.40 um PMOS)
a 100 um device has 30 to 45 ohm in series with its drain diode, and resistance times junction
capacitance stays near 1500 ohm fF whatever the finger split. One +-1 A event across two such
stages in parallel leaves the pad several volts above V(VDD) (the hv NMOS breaks down near 10 V
in the model). The review's picture of the junction (finding F7: 1.0 V, linear above ng m IMAX,
about 10 ohm over the finger count) does not hold for these cards. Stage 2 carries 57 % of the
current, not 20 to 35 %, because the inductor's 0.65 ohm is small beside the stages' resistance.
Not fixed: see the third note.

## ESD stage, third attempt: width against the gate limit (scratch trade study, tt)

Scaling both hv devices of every stage by k (the stage capacitance by k): k = 1, 81 fF, 10.6 V;
k = 3, about 240 fF, 5.9 V; k = 10, about 810 fF, 3.26 V; k = 30, about 2.4 pF, 2.36 V. Meeting
+3.0 V takes more than ten times the architecture's 90 fF a stage. By the Bode-Fano bound for a
50 ohm port, |S11| <= -10 dB from DC to 12 GHz allows at most about 0.7 pF of shunt capacitance
behind a single section, and the pi network cannot carry ten times its budget; the S11 rows would
fail first. Analysis and the three attempts above put the ESD rows out of reach with the
specification's sg13_hv MOS stages under this kit's hv model cards. Kept at the 90 fF budget
(S11 met) and listed in signoff/pending with the best figure.

## Pad model, first cut: a floating eddy-current loop (sparam bench, tt)

The eddy-current term was first a shorted loop (L_eddy with its resistance) coupled to L_S and
connected to nothing else: ngspice found the matrix singular, as the loop had no DC path to any
node. Fix: one end of the loop is tied to VSS (it carries no current there).

## VCM driver, first cut: sinks from a stale bias unit (vcmz bench, tt)

VCM came out at 1.14 V and the driver drew 4.7 mA: its sinks were scaled from the first
placeholder bias unit (w = 10 um, l = 0.5 um at 100 uA) while the bias block had moved to
w = 2 um, l = 0.26 um, which carries the same 100 uA in a fifth of the width, so every sink ran
at about four times its current. Fix: each sink is k fingers of the bias unit as imapi_bias
defines it.

## Pair, first cut: too wide for the P2 budget (scratch chain deck, tt)

A 40 um pair put 65 fF on each P2 (Cgd about 21 fF times 1 + 1.4 for the Miller effect, plus
Cgs over 1 + gm R_s), over the 50 to 60 fF the pi network allows. Fix: 36 um in 18 fingers
(60 fF).

## Pair, second cut: a true differential pair on current tails (scratch chain deck, tt)

With ideal current tails and all the degeneration in the resistor between the sources, HD3 was
-40.7 dBc at +3.4 dB, and sinks as tails would cost about 0.22 V of headroom (V_dsat plus the
source swing) that ss_cold does not have. Fix: split rppd tails of 30 ohm (0.074 V) carrying
most of the degeneration, a pseudo-differential pair whose two halves' square-law terms cancel
in the difference: about 4 dB lower HD3 at the same gain.

## Followers, first cut: sinks in triode at ss_cold (hd3 bench, ss_cold)

A 40 um follower at 1.6 mA needed V_GS = 0.76 V at ss_cold (body effect, -40 C), which left its
sink in triode at each negative output peak: -38.9 dBc for the chain. Fix: 72 um at 1.17 mA
(V_GS 0.69 V): -41.4 dBc.

## Chain, first cut: 9 GHz without a zero (ac bench, tt)

The pair's drain pole and the follower left the chain at 9.0 GHz at tt (12.7 GHz from P2 to the
drains). Fix: a 700 fF cap_cmim across each 30 ohm tail puts a zero near 8 GHz that fades the
degeneration at the drain pole: 11.5 GHz, with no peaking at any corner.

## Benches: 'timestep too small' in every transient of imapi_top (hd3, esd, power benches)

Cause: the ideal 1 uF coupling capacitors turn the solver's rounding of the pad voltage (about
1e-16 V) into current errors of C/h times that, above the default abstol of 1 pA at
picosecond steps. Fix: `.options abstol=1e-10` in the transient decks (0.1 nA, far below any
current they read).

## Benches: .noise silently not run (noise bench)

With a `.save` line in the deck, ngspice saved nothing for the noise analysis and said 'no data
saved for Noise analysis; analysis not run'. Fix: the noise deck has no `.save`; and as a
decade .noise sweep stops short of its end frequency, it sweeps to 20 GHz and the post
integrates over exactly 10 MHz to 14 GHz with interpolated band edges.

## Benches: a renamed device voided the hd3 run

`write` with a saved device vector that is not in the netlist stops with an error, so the
placeholder's tail names voided the whole run once the pair lost its sink tails. Fix:
`linearize` before `write` and the post names any listed device it does not find; the device
list names the present devices.

## VCM driver, second cut: an open-loop replica and level shifters (hd3, power benches, tt)

Fitted to the sized pair, the open-loop chain (a diode-connected replica over a resistor, then a
PMOS level shift to the follower's gate) set VCM 52 mV high at tt (+75 mV ff_cold, +21 mV
ss_hot): with the pair on 30 ohm tails (dI/dVCM about 1/93 ohm) the pair drew 2.96 mA a side,
5.9 mA against its 5 mA, and HD3 fell to -35.6 dBc at tt. Cause: the replica and the level-shift
device sat at other V_DS than their originals (DIBL at L = 0.13 um is about 55 mV a volt), on a
narrower rppd whose end resistance does not track the tail's. Fix: a slow loop around a
four-finger replica of the pair half, gate on VCM, over its own tail's rppd geometry (two strings
of nine), whose current is compared with a mirrored reference at the pair's drain voltage; VCM
then holds the pair within 2.42 to 2.49 mA a side at all four corners.

## VCM driver, loop with a plain PMOS mirror (scratch op deck, ss_cold and ff_cold)

The pair current read +5.4 % at ss_cold and -5.4 % at ff_cold: the mirror's input V_SD follows
VDD (the pair's load drop) while its output's follows NBIAS, up to 0.35 V apart over 1.08 to
1.32 V. Fix: a cascode (XPC) that holds the copy's drain near the replica's, and source rppd in
both mirror devices.

## VCM driver, level shift by a resistor (scratch op deck, ss_cold and ff_cold)

A resistor level shift for the sensing PMOS's gate put a bias-unit current into the sensed sum,
and that unit's drain moves with VDD (about 7 %): 1.3 % in the replica current. Fix: an NMOS
follower drives that gate, so no bias current enters the sum. A PMOS diode as the cascode's gate
did not track the pair's resistive load drop either (+8 % pair current at ss_cold); the gate is
now taken from that follower.

## VCM driver, cascode gate on the follower's output (vcmz bench and loop-gain deck, ss_hot)

The cascode's 1.5 pF gate, tied straight to the follower output, moved with the signal and cut
the loop's phase margin to about 50 degrees; VCM's impedance peaked at 23 ohm near 30 MHz at
ss_hot with the sources lifted. Fix: an 18 kohm, 0.94 pF low-pass on that gate: 67 to 70 degrees
at all four corners, worst abs(Z) 16.3 ohm (pads open).

## VCM driver, second stage in triode (scratch op deck, tt)

The second stage first drove the follower's gate directly at about 0.25 V, which left it in
triode with a gain of about 5. Fix: its drain moved to 0.72 V with an NMOS follower down to the
gate.

## VCM driver, cascode n-well on its own source (hd3 bench, tt and ss_cold)

With the cascode's n-well on its source, every hd3 transient stopped at its first step
('timestep too small' on the VDD branch). Fix: the n-well on VDD, and the body effect that adds
cancelled by a 50 mV shift (500 ohm at 100 uA) under the cascode's gate.

## ESD, fourth attempt: a secondary clamp at the pair's gates (esd bench, all four corners)

Fix for the three notes above. The pi stages still leave P2 near 9 to 11 V at +1 A (stage 2
now carries 64 %), but the pair's gates no longer sit on P2: each gate is behind a 50 ohm rppd
(the termination's geometry) with an lv NMOS (G = S = B = VSS) and an lv PMOS (G = S = B = VDD)
of 10 um on the gate. The lv cards carry no junction series resistance (their rfmode switch
turns it off), and a gate-grounded lv device also conducts through its channel once its drain
passes the rail, so the 180 mA that the resistor lets through leaves the gate a volt or so
beyond the rail. A scratch sweep (tt and ss_hot) chose the sizes: 50 ohm with 20 um clamps gave
2.29 V but cost the chain 1.1 GHz; 30 ohm with 10 um clamps gave 2.94 V at ss_hot; 50 ohm with
6 um clamps 3.03 V; 50 ohm with 10 um clamps 2.69 V at ss_hot for 0.9 GHz of bandwidth. With the
last, signoff run (commit a2a38fa) gives +2.31 to +2.69 V and -1.28 to -1.37 V at the gates over the four
corners, and the chain keeps 8.8 GHz at ss_hot. The pi stages, the termination and the VCM
driver still see P2's 9 to 11 V for 100 ns; no row reads that, and the termination then carries
about 0.2 A (18 mA per um of its width).


## Core layout, pi stage: IO on stacked bars (signoff extract, scratch check of imapi_esd)

The first drawn stage collected its drains on Metal1 to Metal5 bars between the rows (1 A in the
stack's cross-section) and carried 69 fF of wiring capacitance on IO beside the devices' own
81 fF. Cause: Magic charges every layer of a stack with its own fringe to the substrate and to the
rail bars beside it. Fix: each drain column goes straight up through a small via stack to a
TopMetal1 plate over the rows, and the rail bars are Metal1 + Metal2 only: 44 fF (PADP 45 fF,
P2P 61 fF with the route to the termination, in the whole core at commit 92212fc).

## Core layout, first extraction: bandwidth (core bench, all five corners)

`signoff sim signoff/imapi_core.toml core --corner tt` on the layout of commit 14c584a gave
7.58 GHz (schematic with estimated wire loads: 9.35 GHz, `signoff sim signoff/imapi.toml ac
--corner tt`). Cause: the drains OP/ON carried 21 to 23 fF of wiring against the 10 fF estimate,
with vias of drain and source side by side in every pair unit (8.7 fF from OP to SN), the
follower gates 21 fF (about 9 fF is the coupling capacitor's Metal5 plate, which the kit's
cap_cmim model leaves out, and which loads the drains through the 1.2 pF), the outputs 23 fF
(follower vias of VDD and OUT side by side) and the pair's gates 24 fF. Attempts:
1. each stripe's via at the end facing its bus (pair units and sinks), the pair units back at
   1.92 um pitch with the gate tap under the drain: 7.74 GHz at tt (uncommitted trial on 14c584a);
2. the followers' drains on a Metal1 comb instead of vias: 7.87 GHz at tt; over the corners
   (commit 92212fc, `signoff run signoff/imapi_core.toml`) 7.87 tt, 7.85 ss_cold, 7.35 ss_hot,
   7.60 ss_hot_bcs, 8.38 ff_cold;
3. sensitivity (the tt deck of that run, by hand, one node's wiring removed at a time): all wiring
   removed gives 10.51 GHz; OP/ON are worth 0.85 GHz, the follower gates 0.69, the outputs 0.44,
   the pair's gates 0.35, P2 0.08 GHz. What a tighter layout could still take from these (shorter
   GP and OP routes, a narrower row) is a few tenths of a GHz, not the 0.65 GHz missing at ss_hot.
Not met: the row needs the schematic's margin (design review R5: 9.4 GHz at ss_hot before
drawing, wire loads as extracted here); listed in signoff/pending.

## Gate protection, the lv clamps on the kit's RF card (esd bench, ss_hot)

The fourth attempt met the rows only because the plain lv card has no junction series
resistance (design review R1). With rfmode = 1 on its four lv clamps and on the rail clamp's
XMC, the esd bench gives +8.97 V and -5.37 V at the gates at ss_hot (scratch run at commit
8401754). Cause: the RF card's RJUNDO = 5000 l/W is 65 ohm for a 10 um clamp, and the 50 ohm
gate resistor lets about 170 mA in from P2's 11 V. Larger clamps cost the gate's pole and the
kit's 4 kV diodes cost 125 fF (review R1: 7.18 GHz). Fix: the gate behind a 1.5 pF capacitor
with a 23 kohm resistor across it, which lets only C dV/dt of the pulse's 10 ns edges through
(next notes and the design notes, ESD).

## Gate protection, coupled gate, first cut: the falling edge unread (esd bench, ss_hot)

With 1.5 pF and 20 kohm, and lv RF clamps of 2 um, the bench read +2.82 V and -1.57 V (scratch,
ss_hot), but it took the gate's minimum over the negative cases only: the positive pulse's
falling edge pulls a coupled gate down by C_b dV/dt too, to -1.61 V there, and the lowest and
highest gate voltage of every case were not compared with the rows. Fix: the esd post takes both
extremes over all four cases (vg_max_v, vg_min_v) and prints each case's swing back
(vg_CASE_back_v); the clamps grew until they hold twice the edge current (next note).

## Gate clamps and rail clamp on the RF card: hd3 stopped at its first step (hd3 bench, tt, ss_cold, ss_hot, ss_hot_bcs)

'timestep too small' at about 1e-14 s (vdd#branch) with the RF card on the rail clamp's XMC alone
(three corners of five), on the gate clamps alone, or on both. Cause: the RF card's
non-quasi-static channel (swnqs = 5; a scratch copy of the card with swnqs = 0 finishes): its
states relax over the first steps from the operating point, the truncation-error control cuts
the step to about 1e-16 s, and there the bench's ideal 1 uF capacitors turn the solver's rounding
into currents that do not converge. vntol, gmin, rshunt, KLU or a finer tstep each passed some
corners and failed others. Fix: the gate clamps are sg13_hv devices (their plain card carries the
junction resistance and has no such channel model), and the hd3 bench turns the error control
off (trtol = 1000) under its fixed 1 ps step ceiling, which sets its accuracy; where both runs
finish (tt, ff_cold) the figures agree to 0.001 dB. Powered transients with a fine step ceiling
(the VCM step and start-up benches still to be built) will meet the same.

## Followers, sinks at the bias unit's density (hd3 bench, ss_cold and ss_hot)

With the gate coupled, the sinks kept +5 mV (ss_cold) and +10 mV (ss_hot) of V_DS - V_dsat at the
500 mVppd trough, against 50 mV (scratch, on the first cut's imapi_sf). Cause: a bias unit at its
own 50 uA/um has V_dsat 0.23 V at ss_cold and 0.30 V at ss_hot, and NBIAS fixes the density.
First fix: a local PMOS copy of one unit into a one-unit diode: 0.90 mA a side, +34 mV at
ss_cold, but the follower's gm fell with it and the chain with it, 8.99 GHz at ss_hot. Fix: a
diode of two units (half the density) and sinks of 32 units: 1.35 mA at ss_hot, +54 mV (ss_cold)
and +65 mV (ss_hot), 9.72 GHz at ss_hot (scratch run, the source resistor still in).

## Gain after the gate coupling (ac bench, ff_cold and ss_hot_bcs)

The gain row now fails at two corners: -0.22 dB at ff_cold (+0.52 dB in the first cut) and
-1.56 dB at ss_hot_bcs (-0.87 dB), commit 5f1bde2. Cause: the gate coupling's divider (0.45 dB),
the resistor between the sources, removed (0.13 dB), and the followers (0.06 dB): 0.6 to 0.75 dB at
every corner. Not mended here: the gain is centred by the pair's current (the VCM driver's loop).
A load 7 % larger gives 0.47 dB back but leaves HD3 at -42.0 dBc and the sinks 48 mV at ss_cold,
and the chain 9.51 GHz at ss_hot_bcs (scratch run on the same commit); so the load stays, and the
row stays in signoff/pending with these figures.

## Core layout for the coupled gates (LVS, DRC; core bench, ss_hot)

First cut of the core with the gate capacitors, hv clamps and the followers' local bias: LVS
found P2P, P2N and VSS one net, and DRC a TopMetal1 notch and a TopMetal2 spacing (scratch
configuration, `--only drc,lvs`). Causes: the gate rhigh's P2 via stood on stage 2's guard ring,
whose outline reaches 1.8 um past its IO strip, and with it the gate capacitor's Metal5 plate
overlapped the stage's drain stacks (P2); the TopMetal1 joining stage 2's IO to the capacitor left
a 1.2 um notch; the 6 um VDD rail wants 5 um to the next TopMetal2 line. Fix: stages 3 um apart,
the capacitors 0.6 um clear of the stage's Metal5, the joint along the IO's whole length, the top
VSS rail 5 um off. The clean cut then read 8.33 GHz at ss_hot (`signoff sim
signoff/imapi_core.toml core --corner ss_hot`): the drain buses ran 0.8 um apart over the row's
ring, and OP-ON coupling (2.7 fF, which counts twice) and the ring under ON cost most of it, with
the two coupling capacitors' plates 1.4 um apart (1.2 fF between the follower gates). Fix: OP
0.8 um and ON 2.4 um above the active, 0.3 um wide, no ring side under them, the coupling
capacitors 5.4 um apart: 8.55 GHz at ss_hot (8.54 GHz with the supply cut arrays added after),
the row met at all five corners (design notes, layout of the core). The first round's miss (7.35 GHz) was met by the schematic's new margin.

## VCM driver, gain as a ratio of resistors: the pair's current cannot lift ss_hot_bcs (ac bench, all five corners)

Design review R2 asks for the gain in 0 to 3 dB with 0.3 dB to spare at every corner. First cut:
the loop's target is one IREF unit, and the gain spans -0.87 dB (ss_hot_bcs) to 2.0 dB (ss_cold).
Second attempt, a sweep of the target with an ideal sink in place of the reference (scratch ac
deck, 55 to 130 uA, pair 1.3 to 3.3 mA a side): at ss_hot_bcs the gain rises only to -0.45 dB
at 130 uA and then falls. At 85 C and 1.08 V the pair's gm saturates with current (12 % more gm
for 32 % more current) while its drains fall, and VDD - VCM leaves the VCM source XP3 50 mV
above V_dsat only up to about 94 uA (2.3 mA a side), where the gain is -1.0 dB. No current
gives 0 dB there with the VCM source in saturation. Third attempt, this cut: the target is a
beta multiplier on rppd (imapi_vcm, XQ*), so the pair's current goes up where the poly is low
and down where it is high or cold. The spread over the corners falls from 2.9 to 1.4 dB
(-1.04 dB at ss_hot_bcs to +0.35 dB at ss_hot, ac bench at commit fa0dee2), with ss_hot_bcs held
at XP3's limit, but the whole window sits low. A scratch trial of the degeneration between the
pair's sources (imapi_amp's XRD from 1 kohm to 50 to 100 ohm) gave +0.9 to +1.4 dB and took the
bandwidth to 7.6 to 7.9 GHz at ss_cold and ss_hot_bcs: not adopted. Not closed: the chain needs
about +1.5 dB at 100 MHz at every corner (pair or followers), or a pair with a lower V_GS so that
VCM sits lower at ss_hot_bcs; the reference's knob (XQR) then sets the centre. Listed in
signoff/pending.

## VCM driver, beta multiplier: start-up pull-down too weak (scratch op deck, ss_cold)

The start-up's pull-down XSN first had its gate on nq at L = 0.5 um. At ss_cold nq sits at
0.28 V (weak inversion at L = 2 um), under XSN's threshold, so st stayed at 0.68 V and XSU fed
about 4 % of the reference current into nq (+0.14 dB of gain). Fix: XSN's gate on nd, the
strong-inversion diode, at the same L = 8 um: st sits at 4 to 8 mV at every corner.

## VCM driver, follower gate sink in triode at the lower VCM (vcmz bench, ss_cold)

With the new reference the pair runs at 1.2 mA a side at ss_cold, VCM at 0.77 V, and the
follower's gate vg at 0.08 V: the one-unit sink XNV was 153 mV into triode, XM1 7 mV, and abs(Z)
with the pads open peaked at 20.8 ohm near 37 MHz. Fix: a 3.2 kohm rppd sink (nothing to leave
saturation), XM2 twice as wide so that x sits lower (XM1 +40 to +60 mV), and the damping
(XRD 20 ohm, XCD 12 pF): 16.8 ohm at worst (scratch vcmz runs, all five corners).

## VCM driver, mismatch: a four-finger replica in one instance (scratch op deck, 30 samples, tt)

With mismatch drawn on the replica alone, sigma(VCM) was 4.6 mV, not the 2.5 mV estimated: the
kit draws w and l once per instance, not per finger (2 nm of l is 1.5 % at L = 0.13 um, 1.7 mV
of VCM), and V_th over 1.04 um2 is 3.8 mV. With the reference from the bias diode as well,
15.5 mV. Fix: six one-finger instances (3.4 mV alone), the reference devices at 128 to 768 um2
(1.25 mV alone); all together 4.0 mV in the scratch run.

## VCM driver, over 3 mA at ff_cold (scratch op deck)

The six-finger replica took the driver to 3.03 mA at ff_cold. Fix: half-width units for the sinks
of the PMOS bias diode and of XNF (50 uA each): 2.81 mA at ff_cold.

## VCM driver on the RF card: hd3 transients stopped at their first step (hd3 bench, 30 samples at ss_cold, ss_hot, ss_hot_bcs)

With XP3, XM1, XNX and XM2 on rfmode = 1, 5 to 9 of 30 mismatch samples a corner stopped at the
first step after the operating point, 10 fs ('timestep too small' on vdd#branch); without the
RF card none did. Changing the devices' L only moved which samples stopped. A first fix, abstol
1 nA against the coupling capacitors' rounding current at that step, cleared 30 samples at
ss_cold in a scratch run, but `signoff run signoff/imapi.toml` at commit fa0dee2 still stopped
15 of 120 samples at ss_hot and ss_hot_bcs and the nominal run at ss_hot_bcs. The step fails
at the relative tolerance: at reltol 1e-4 the RF card's non-quasi-static state does not settle
within it at t = 0. Fix: reltol 5e-4 in the hd3 and vcmstep decks (abstol back at 0.1 nA): none
of 92 samples at the four corners stopped (scratch runs), and HD3 and the headroom margins move
by under 0.001 dB and 1 uV at every corner.

## Startup bench: gear's step collapses at ss_cold (startup bench, ss_cold)

Once VDD passed 0.97 V at ss_cold the step fell under 1 ps and the run did not end within 15
minutes; with XM1 on its standard card it ran in 1.5 s, and abstol 1 nA did not help. Fix:
trapezoidal integration in the startup deck: about 4 minutes a corner, and V(VCM) meets the
operating point to microvolts.

## Gain, fourth attempt: a wider pair against S11 (scratch ac, hd3 and sparam runs, all five corners)

With the VCM source at its limit, the remaining lever was gm at the same headroom: the pair and
its tail scaled by k (width, current and tail zero capacitor times k, tail resistor over k, so
V_GS and VCM stay), the load lowered for the drain pole, the gate coupling scaled with the pair,
the followers' coupling at 2.4 pF and XP3 twice as wide. Scratch runs on the schematic, with the
extracted core's wiring per node (main at 56649f7) as explicit capacitors: at k = 2 (load
92 ohm, gate coupling 3.0 pF) the gain is +0.08 dB (ss_hot_bcs) to +1.58 dB (ss_hot), S11
-10.28 dB and the bandwidth 8.75 GHz at ss_hot, HD3 -41.9 dBc; at k = 2.2 (load 78 ohm,
3.3 pF, tail resistor 0.65 of its scaled value) the gain is +0.67 to +2.21 dB, inside the window
with 0.3 dB to spare, but S11 is -9.81 dB at ss_hot. Cause: the pair's input capacitance, seen
at P2 through the larger coupling capacitor, loads the pi network's last node: S11 goes from
-14 dB (k = 1) to the row's -10 dB as k reaches 2. Not adopted; the core keeps k = 1. What it
would take: P2's capacitance budget given back elsewhere, that is the pi network retuned with a
smaller stage 2 (bounded by the ESD rows), or gain after the pair that costs no input
capacitance (the followers lose about 2 dB to body effect). The gain row stays in
signoff/pending with the extracted figures.

## Extracted core: an hd3 transient over ten minutes (hd3 bench, ss_hot, extracted)

With the core simulated from Magic's netlist, `signoff run signoff/imapi.toml` did not end within
CI's two hours: Magic writes one instance a finger (1,079 MOS fingers, 896 of them the pi
stages' and gate clamps' hv devices), and one hd3 transient at ss_hot ran over 11 minutes on one
core, against 125 such runs with the mismatch rows. Fix: `make extract` merges each device's
fingers (same model, gate, bulk, W, L and drain/source nets) into one instance with m = their
count (tools/merge_fingers.py); the model still evaluates one finger and multiplies it, as the
schematic does, and every wiring capacitor is kept. The same hd3 run takes 25 s and reads the
same operating point (every node within 0.2 mV, the same supply current).

## Model: a plain tanh missed the hot corners' HD3 at 0.5 Vppd (model bench, ss_hot and ss_hot_bcs)

The first fit, vlim tanh(x/vlim) with vlim fitted to the HD3 at four amplitudes and to the RLM at
1.0 Vppd, put the model's HD3 1.54 dB above the transistors' at 0.5 Vppd at ss_hot (1.17 dB at
ss_hot_bcs) and 0.78 dB below at 1.0 Vppd (`make model` at commit 12489f5). Cause: at the hot
corners the chain's HD3 grows by 13.9 dB from 0.5 to 1.0 Vppd, faster than a cubic's 12 dB (the
follower sinks near triode at the 1.0 Vppd troughs), while a tanh grows slower than a cubic. Fix:
a knee order nk on the tanh, u = x (tanh(w)/w)^(1/nk), w = (abs(x)/vlim)^nk (nk = 1 is the
tanh), fitted with vlim: nk 1.00 to 1.17, HD3 within 0.35 and 0.44 dB.

## Model bench: the second sine of one deck ran on a collapsed operating point (model bench, tt)

The transistor deck first ran its sines one after another with `alter` on the two sine sources:
the first ran as the hd3 bench does, but from the second on V(VCM) fell to -0.3 V within the run
and the output fundamental to 1 % of its value (the bench stopped on the output's phase). Fix:
the amplitude as a parameter, `alterparam` and `reset` before each sine, so each starts from a
fresh operating point; the 0.5 Vppd run then equals the hd3 bench's HD3 (-47.294 dBc at tt).

## Model, the eye's RLM at tt 0.018 from the transistors' (eye and eyetr benches, tt)

`make eye` at commit 6ea3fa7: the model's eye reads RLM 0.937 and 230 mV at tt, the transistors'
(eyetr, extracted) 0.919 and 216 mV, against the architecture's 0.01 (Model, eye and datasheet);
the static four-level RLM of the two agree to 0.0006 (model bench). First attempt (scratch copies
of model/imapi.va with the tt fit, `SIGNOFF_CORNER=tt SIGNOFF_DIR=... .venv/bin/python
benches/eye.py --model-root ...`, commit 316bc0f): the tanh moved after the first pole, and after
all three: RLM 0.938 and 0.939, so the order of compression and poles is not the cause. Second
trial: the third pole made slew-limited, dn3/dt = SR tanh((n2 - n3)/(SR tau3)) on the
differential output: SR = 8, 12, 16 and 24 V/ns give RLM 0.849, 0.912, 0.931 and 0.936 and
eyes of 22, 176, 216 and 227 mV. Near 13 to 16 V/ns the model's eye meets the transistors' in
RLM or in height: the missing physics is most likely the followers' slew on the falling edge,
each sink's 1.35 to 1.6 mA into its 100 fF and the follower's own capacitance, which a 1 GHz
sine (2.8 V/ns at 1.0 Vppd) never reaches. Fix: the model's last pole slew-limited
(parameter sr), fitted at each corner so that the model's fundamental at 5 GHz and 1.0 Vppd
compresses as the transistors' does (model bench; 11.2 to 13.6 V/ns over the corners): the eye
then reads RLM 0.921 at tt against the transistors' 0.919 (design notes, the behavioural model).

## Gain, fifth attempt: the gates' DC apart from VCM, alone (scratch ac runs, all five corners)

The runs of this and the next two notes are on the schematic with the extracted core's wiring
(0575f3f) as a capacitor a node, scaled by 0.75 so that the unchanged circuit reads the
extracted figures (-0.80 dB and 9.26 GHz at tt against -0.82 dB and 9.25 GHz; S11 0.6 to
0.8 dB worse than extracted). The pair's gates on VGB through 1 Mohm, VGB from a two-finger
replica fed by the beta multiplier (imapi_vgb), VCM on a plain driver, the pair as it was:
-2.41 dB at ss_hot_bcs, worse than the capped loop's -2.07 dB. Cause: the replica's feed, a PMOS
copy at L = 8 um, left saturation at 1.08 V and 85 C (V_DS - V_dsat -50 mV; 2.02 mA a side).
With the copy at L = 2 um (80 mV of margin) the pair runs at the loop's currents again (1.93,
1.24, 1.88, 2.31, 1.87 mA) and the gain reads -2.07 to -0.52 dB: the beta multiplier's own
target at ss_hot_bcs is 2.31 mA, the current that XP3 used to cap it at, so freeing the pair
from VCM gains nothing there (not the 0.6 dB the plan expected). Kept: the gates' bias no longer
depends on VCM, and the next steps need that.

## Gain, sixth attempt: the pair scaled at constant density (scratch ac, hd3 and sparam runs)

The pair, its tails and tail zero scaled by 2.22 (40 fingers, 4.2 mA a side at tt), the load
re-chosen (95 ohm), the followers and sinks 1.25 times wider at 2.0 mA, the gate coupling 2.3 pF,
the followers' coupling 2.4 pF, the tail capacitors 2.22 pF, the coil's series branch x 1.3: the
gain is +0.77 (ss_hot_bcs) to +2.34 dB (ss_hot), the bandwidth 8.76 GHz at ss_hot, S11
-12.3 dB, but HD3 -40.1 dBc at ss_hot and the followers' sinks 28 mV above V_dsat at ss_cold.
Cause: at a fixed density the load's drop grows with the gain (I R_L = gain x I / G_m), so at
ss_hot the pair's drain trough came within 65 mV of triode, and the outputs swing 1.4 times as
far as before; HD3 follows the output swing at about 2 dB per dB of gain. Not adopted.

## Gain, seventh attempt: a lower density and wider sinks (scratch runs, then commit f79737c)

48 fingers at the same current (gm/I up, V_GS and VGB 40 mV lower), the tails at 540 ohm a
finger, the tail zero at 30 ps, sinks of 60 units on a three-unit diode (two thirds of the
density), the load at 82 ohm: gain +0.61 to +2.15 dB, bandwidth 8.59 GHz at ss_hot, HD3
-41.7 dBc at ss_hot (-42.0 at ss_cold), the pair 128 mV and the sinks 52 mV above V_dsat at
their worst, S11 -11.6 dB at 12 GHz with the coil x 1.28 (the sweep of x 1.15 to 1.45 had its
best there). A reference on rhigh, whose corners spread 2.5 times as far as rppd's, was tried
for a flatter gain (+0.80 dB at ss_hot_bcs) and not adopted: it rests on rhigh's corner
following rppd's, and at ss_hot_bcs its 6.6 mA a side took the pair to 20 mV from triode and
HD3 to -40.6 dBc. The gain's spread over the corners (1.5 dB) is the poly's: the loads, the
tails and the termination (0.8 dB at P2 alone) move with the rppd corner, and the beta
multiplier's current only partly follows. This cut is the one drawn (next notes).

## vcmstep: the ring of a driver with a DC resistance (vcmstep bench, every corner)

With the plain VCM driver the 1 mA step leaves VCM 6.4 mV higher for good (its DC resistance;
the loop's integrator used to take the step back to zero). The bench then read a ring of 72 %
at tt: the ring function took the record from the step's start, where the node still sits
6.4 mV below its final value, as the first peak. Cause: the measurement, not the circuit (the
node rises to a peak 4.2 mV above its new level and undershoots it by 0.2 mV). Fix: the response
is read from the end of the stimulus's 100 ps edge (imapi/step.py, t_edge; a test with a step to
a new level): 5.3 % at tt, 8.6 % at ss_hot_bcs with the damping resistor at 20 ohm; at 28 ohm the
ring is 3.4 to 6.9 % and abs(Z) 17.5 ohm at worst (vcm_impedance, at most 20 ohm).

## esd bench: the termination's current on the extracted core (esd bench)

The bench read the termination's current from its resistors' power, which an extracted core's
renumbered devices do not offer, so the extracted runs printed none. Fix: the deck measures one
termination's resistance at DC (1 mA through both in series, unpowered) and the post divides
V(P2) - V(VCM) by it, on the schematic and the extraction alike; it prints the peak power too.

## VCM driver, plain: sigma(VCM) 12.6 mV (offset bench, 30 samples at tt)

The plain driver's first fixed gate voltage was a copy of the PMOS bias line's 50 uA into a
3.2 kohm rppd: sigma(VCM) 12.6 mV at tt against the vcm_sigma row's 5 mV (scratch run on the
schematic with estimated wiring). Cause: the current came through the half-width unit XNPB
(1 x 0.26 um, about 7 mV of V_th sigma) and the bias diode, about 5 % of current sigma, 8 mV of
vg. Fix: vg from a divider of two rppd (26 and 4 kohm): 3.8 mV at tt, 3.2 to 4.2 mV at the other
corners; VCM now follows VDD by 0.13 of it, which only moves the pads' bias.

## Core layout for the gain closure: 8.05 GHz at ss_hot (signoff run signoff/imapi_core.toml)

The first drawing of the new core passed DRC and LVS and read core_bandwidth 8.05 GHz at ss_hot
(8.90 tt, 8.21 ss_cold, 8.32 ss_hot_bcs, 9.67 ff_cold), 0.6 % over the row, against 8.59 GHz on
the schematic with the estimated wiring. Cause: the wiring came out well over the estimate, most
of it fixed by the devices themselves (Magic on test structures of the drawn devices): OP and ON
31 fF (the 48-finger pair's stripes 9.8 fF, the 40 um coupling capacitor's top plate 8 fF), the
follower gates 30 fF (the capacitor's Metal5 plate 16.7 fF), the outputs 32 fF, the pair's gates
55 fF. Fix, on the extracted netlist first (scratch copies with the capacitor sizes changed and
their plates scaled): the followers' coupling from 2.4 to 1.6 pF (its plate loads the drain
through it; 0.1 dB of gain) and the tail zero from 2.67 to 2.94 pF: 8.25 GHz at ss_hot after the
redraw, gain +0.42 to +2.00 dB, HD3 -41.86 dBc. A 20 % larger follower and sink gave 0.08 GHz
for 0.8 mW, and 9 % more pair current (XQR) 0.05 GHz for 1 dB of HD3 at ss_hot: not adopted.
The aim of 8.4 GHz at ss_hot is missed by 0.15 GHz.

## Followers' sinks 1.4 mV short of the headroom budget (hd3 bench, schematic, ss_cold)

With 60 sink fingers (2.0 mA a side) the sinks kept 48.6 mV of V_DS - V_dsat at the 500 mVppd
trough at ss_cold (`signoff sim signoff/imapi.toml hd3 --schematic`, commit 85a0cad), against
the architecture's 50 mV; the extracted core, with a little less gain, would swing less, but the
device names that give the margin exist only on the schematic. Fix: 56 fingers on the same
diode (1.87 mA): 53.2 mV at ss_cold, 57.4 mV at ss_hot. It cost 0.07 GHz at ss_hot (8.18 GHz,
extracted) and 0.2 ps of group-delay ripple.

## esd bench: no raw file on the extracted core once it saved the variant's probes (esd bench, tt)

To serve the T-coil variant as well, the esd deck first wrote every saved vector with a bare
`write` (the variant has the coil L1 and the ends ENDP, ENDN; the π has LS). On the π's extracted
core every case then failed, "no writable vector found": the gate networks' device probes
(`@c...[i]`, `@n...[power]`) of a netlist that lacks those devices are empty vectors, and one empty
vector voids a bare `write` (a missing node or branch is dropped at parse time and does no harm).
Fix: `remzerovec` after each analysis, then the bare `write`; the extracted π reads as before
(+2.04 / -1.30 V at tt), and the post still reports the gate current as not measured there.

## T-coil variant: the flat-delay coils lose the bandwidth row (scratch sparam and ac runs)

Coils from the bridged T-coil equations at ζ = √3/2 (k = 1/2, L1 = L2 = 0.427 nH, C_B = 42.7 fF,
for a flat group delay at the tap) cut the variant's group-delay ripple by 1.3 to 2.1 ps at four
corners but gave a bandwidth of 7.82 GHz at ss_cold and 7.70 GHz at ss_hot, under the 8 GHz row
(the variant's configuration with only the coil's values changed, at commit 4fa4e83 with the
variant's files uncommitted). Cause: the flat-delay response rolls off earlier at the tap, and the
chain after the gates has no margin to give. Fix: the variant keeps the flat-magnitude start
(ζ = 1/√2), tuned for S11 (design notes, T-coil variant).

## Power-down: a large gate on PD took the IP into power-down in the unpowered pulse (esd bench, tt)

The first cut of the gate bias's power-down turned the kick's weak pull-up XSP (0.5 x 40 um)
off by putting its gate on PD. In the esd bench, unpowered with PD on 100 Mohm, its 20 um2 of
gate coupled PD up with VDD on the pulse's 10 ns rise, the IP went into power-down in the pulse
(VGB pulled to VSS) and the gates' back swing after the +1 A pulse deepened from -1.297 to
-1.389 V at tt (`signoff sim signoff/imapi.toml esd --corner tt`, the files of commit 82dddee
with the power-down blocks uncommitted; still 0.61 V inside the row). Cause: a logic input that
nothing holds in an unpowered test follows whatever gate capacitance couples it to VDD. Fix: XSP's
gate back on VSS, and a small PMOS XSE (0.5 x 0.13 um) in series whose gate is PD; PD then loads
about 16 fF, and the back swing reads -1.297 V again, as before the power-down work.

## VCM driver drawn: vcm_z 20.3 and 21.0 ohm at ss_cold and ss_hot (signoff run signoff/imapi_vcm.toml, commit f52a8a2 with the driver's files uncommitted)

The first drawing of the VCM driver read worst abs(Z(VCM)) of 19.18, 20.31, 20.98, 18.56 and
17.43 ohm at tt, ss_cold, ss_hot, ss_hot_bcs and ff_cold (the block's own row, at most 20 ohm,
1 mA AC into VCM with the two terminations on it and their far ends open), and its schematic
already missed at ss_hot (20.38 ohm). Cause: with the far ends open nothing on the pad side damps
the follower's inductive output against the 12 pF, which the top's vcmz bench never shows (P2 is
loaded there through the pi stages even with the pads lifted: 17.4 ohm at ss_hot); the drawing
adds about 0.6 ohm (x's 30 fF of wiring +0.2, the output devices as single fingers +0.17, pg's
wiring +0.06, VCM's 145 fF -0.2, schematic trials). Fix: the damping resistor XRD from 28 to
24 ohm (rppd l 1.9 to 1.6 um): the drawn driver then reads 17.3 ohm at tt and 18.9 ohm at
ss_hot (signoff run of commit 9e73119), and the top's vcmstep ring stays at 0.10 % at ss_hot.

## Rail clamp drawn: TopMetal2 straps over 30 um wide (DRC, Slt.c.TM2)

The clamp's first VDD and VSS straps were 34 um of TopMetal2, and the kit's deck asks a TopMetal2
shape wider than 30 um to be slit. Fix: straps of 28 um (16.8 A of the ESD width rule each).

## Gate bias drawn: mirror gate bars open, rail columns 1.9 um apart (DRC and LVS)

The mirrors' gate bars first stopped short of the via pad under their last stripe: an M1.b notch
of 0.045 um, and LVS saw the bars as nets of their own. Fix: each bar runs on under that stripe.
The replica ring's VSS column stood 0.05 um from the t bus on Metal2 (M2.b): its Metal2 to Metal5
levels moved above the bus. Two VSS rail columns 1.9 um apart broke TopVia2 and TopMetal1 spacing
(TV2.b, TM1.b): the start-up devices' tie strip now joins the last XQN row's column on Metal1.

## Drawn blocks: the merge refused signoff's extraction of the clamp ("already names rfmode")

signoff's extraction of the clamp wrote rfmode=1 on its fingers (it marks them by their gate
net), and the finger merge, written for Magic's netlist that names none, stopped on it; an
extraction that marks fingers by gate net would also mark a plain device that shares the gate
(the VCM driver's XNPB and XNX share NBIAS). Fix: the merge sets the extraction's rfmode aside and
takes the card from the schematic, and a test reads every merged netlist for it.

## Bias mirror drawn: IREF and PD shorted to VSS (signoff run signoff/imapi_bias.toml --only drc,lvs)

The first drawing ran IREF on Metal1 across the substrate-tie ring to the link's head, and put
XOB's one-finger gate tab on the source stripe that runs down to the ring: LVS found IREF and PD
shorted to VSS (the substrate's net), and DRC two Metal1 spacings at the diode's tab. Fix: IREF
crosses the ring on Metal2, XOB's tab stands 0.25 um to the drain side of its finger, and the
diode's drain and gate tab are one Metal1 shape.

## Blocks extracted: the sign-off run took 32 minutes (make signoff at commit b88c4e1, hd3 at 75 to 117 s a run)

With the four blocks extracted the hd3 transient went from 25 s to about 80 s a run (117 s at tt
with eight runs sharing the cores), and the sign-off of imapi_top had not left its 120 hd3
mismatch samples after 25 minutes. Cause: the extraction keeps each poly resistor's body as a net
of its own, held only by an Rfloat of 1e15 ohm to 0 and a few capacitors; the VCM driver's
divider rows have 66 of them, and nets whose only conductance is 1e-15 S slowed every step
(trials on the tt run's deck: the VCM driver as its schematic 25 s, its extraction without the
floating nets' capacitors 33 s, with only those 72 s). Fix: the finger merge eliminates floating
nets by Kron reduction of the capacitance network, exact for the benches' transients and AC
sweeps: hd3 at tt in 18 s with the same figures (-45.105 dBc; `signoff sim signoff/imapi.toml hd3
--corner tt`, the files of commit 3a04652). Its first form eliminated every floating net, and the
planted fault vcm_cap_only, whose deleted devices leave floating wiring, then kept 146 of Magic's
327 fF and signoff refused the netlist (sign-off run at 3a04652): only the resistor bodies go now,
found by the net name that Magic gives a body's corner in the GDS.

## Drawing four cells at once: a KLayout run lost its PCell library (fresh-clone CI, make extract)

With `make gds` drawing four cells at a time, one KLayout run stopped with "No such file or
directory: '/tmp/bondpad_code_pre.py'" in the kit's PCell library and the gate bias was not drawn
(the fresh-clone CI run at commit 9bac94a). Cause: the kit's library writes its preprocessed
modules into the temporary folder under fixed names and removes them, so runs at once delete each
other's files. Fix: each KLayout run of layout/kit.py gets a temporary folder of its own (TMPDIR);
two drawings from an empty cache then ran clean, their GDS byte for byte the serial drawing's.

## Core drawn: the N side's follower and sink 23.2 um from a substrate tie (latch-up, LU.b)

A check of the kit's rule LU.b on each part of the N+ active (no point of N+ active outside the
n-well farther than 20 um from a substrate tie) found two parts of the core beyond it: the middle
of the N side's follower and sink, 23.2 um from the nearest tie. Their ties were the one beside
each follower and sink at the outer end and, on the P side only, the local bias's tie on the
axis; the kit's deck passes an active as a whole once any of it is within 20 um of a tie, so the
sign-off's DRC passed. Fix: a p+ tie along each sink over its VSS bus, on the bus by Via1 cuts;
the farthest point of N+ active from a tie is then 8.2 um (a scratch gdstk measurement: N+ active
outside the n-well less the ties grown by a round offset, the offset bisected; imapi_core from
`make gds` at the commit of this note), and `signoff run signoff/imapi_core.toml` passes there.

## Core drawn: the sink's tie strip 0.19 um from the gate bar on Metal1 (M1.e)

The Metal1 of each sink's p+ tie strip, drawn down over its Via1 cuts to the VSS bus, stood
0.19 um from the sink's gate bar along 31.6 um; both are wider than 0.3 um, so the kit's rule M1.e
asks 0.22 um (0.19 um meets only M1.b, 0.18 um). The kit deck's M1.e is a shielded separation of
Metal1 against its own wide part, and the wide part's edges, lying on Metal1's own, shield the
pair, so the sign-off's DRC passed. Fix: the strip's Metal1 ends 0.03 um higher, 0.22 um from the
gate bar, and at least 0.025 um round the Via1 cuts. A scratch unshielded separation of Metal1
against its wide part at the kit's values of M1.e (KLayout's Region.separation_check) finds the two
places before the fix; after it, the same at the kit's values of M1.e, M1.f, Mn.e and Mn.f on
Metal1 to Metal5 finds no pair in any drawn cell (`make gds` at the commit of this note).
