# imapi design notes

How the first cut was sized, and the checks made before and after. Each block's file carries the
reason for each device's size; this page gathers what crosses blocks. Figures name their run.

## gm/ID tables

`make tables` (tools/gmid.py) sweeps sg13_lv_nmos and sg13_lv_pmos at each locked corner: V_GS from
0 to 1.32 V at |V_DS| = 0.6 V, L of 0.13, 0.18, 0.26, 0.3, 0.5 and 1 um, V_SB of 0, 0.3 and 0.5 V
(NMOS), W = 10 um in two fingers; per-um current, gm/ID, V_th, V_dsat and capacitances, with the
gate capacitance counted as cgg + cgsol + cgdol (the overlaps are about 1 fF/um and dominate the
gate at L = 0.13 um). It also writes the sg13_hv junctions (drain swept -1.5 to 3.3 V, G = S = B = 0)
per finger, which showed the ESD problem below before any stage was simulated in the chain: ten
2 um fingers of hv PMOS carry under 1 mA a finger at 3.3 V.

What the tables said that set the design (ss_cold unless noted):
- the lv NMOS carries only about 30 uA/um at V_GS = 0.70 V at ss_cold (L = 0.13 um), and the
  PMOS far less: a pair at the plan's current density would need V_GS = 0.85 V;
- the gate of an L = 0.13 um NMOS is about 1.45 fF/um, of which Cgd is about 0.5 fF/um: a
  wide pair costs P2 its S11 budget through Cgd times 1 + A;
- a sink at 50 uA/um and L = 0.26 um needs V_dsat of about 0.23 V by the model's V_dsat.

## Headroom: the architecture's stacked inequality (make headroom)

`python3 tools/headroom.py --corner CORNER` evaluates, on the tables of that corner, at the
operating points written at its top: the pair's gate peak minus V_th against its drain trough;
the follower's source trough against its sink's V_dsat + 0.05 V; VDD - VCM against the VCM
source's V_sd,sat + 0.05 V; and the load drop against twice the drain swing.

**Before sizing** (the plan's first operating points: pair 78 uA/um, sinks as tails at 10 uA/um and
L = 0.5 um, follower 40 uA/um, VCM source 10 uA/um), at ss_cold all three parts failed: the pair's
V_GS was 0.85 V, VCM 1.14 V (above VDD), the follower's source trough 0.05 V short of its sink's
saturation, the VCM source without any V_SD. That run is the first note of the design failures.
It set the three choices that followed: split rppd tails of 30 ohm (0.074 V, against about
0.22 V for a sink at V_dsat plus the source swing), a pair at about 68 uA/um with most of its
degeneration in the tails, and a low-density (about 2 uA/um) wide PMOS as the VCM driver's source.

**On the sized blocks** (`python3 tools/headroom.py --corner C`, the script as committed with this
page, whose operating points are the blocks' own: the follower at 1.58 mA in 72 um, the sinks at
the local diode's 25 uA/um, the VCM source at 1.75 mA in 900 um):

| corner | pair: gate peak - V_th vs drain trough | follower sink | VDD - VCM vs V_sd,sat + 0.05 | load drop vs 2 x 0.18 V |
|---|---|---|---|---|
| ss_cold | 0.495 <= 0.548 V, holds (+53 mV) | 0.229 vs 0.212 V, fails (-16 mV) | 0.179 <= 0.207 V, holds (+28 mV) | 0.352 vs 0.360 V, fails (-8 mV) |
| tt | holds (+182 mV) | holds (+159 mV) | holds (+199 mV) | fails (-8 mV) |
| ss_hot | holds (+46 mV) | fails (-15 mV) | holds (+17 mV) | fails (-8 mV) |
| ff_cold | holds (+304 mV) | holds (+327 mV) | holds (+375 mV) | fails (-8 mV) |

The tables take the follower's V_SB as 0.5 V and the output peak as 150 mV; the transistors
have their source near 0.42 V and 143 mV of peak at ss_cold. The hd3 bench reads each device's
own V_DS - V_dsat over the cycle, and that is the figure the budget is held to (below). The load
drop stays 8 mV short of twice the nominal drain swing, which the pair's margin in the hd3 bench
(+90 mV at ss_hot) covers.

**The follower sinks.** In the first cut the sinks were bias units (2 um, L = 0.26 um, 100 uA)
at their own density, 50 uA/um: V_dsat 0.23 V at ss_cold and 0.30 V at ss_hot (the device's vdss
at the operating point), which left them 5 mV and 10 mV from triode at the 500 mVppd trough
(hd3 bench, ss_cold and ss_hot). At a fixed gate voltage from NBIAS the density is fixed, so
imapi_sf now makes its own: one unit's 100 uA, turned by a PMOS mirror, into a diode of two
units, and sinks of 32 units on that diode (16 x 100 uA, 20 to 28 uA/um over the corners).
V_dsat falls to 0.17 to 0.23 V. The same copy at the unit's density (sinks at 0.9 mA) gave
34 mV at ss_cold but 8.99 GHz at ss_hot: the follower's current is the chain's bandwidth (below),
so the sinks carry 1.27 to 1.81 mA (1.58 mA at tt, 13.4 mW in all) and the width pays for the
margin, 38 fF on each output. hd3 bench, `signoff sim signoff/imapi.toml hd3 --corner C` at
commit 5f1bde2:

| corner | HD3 out / at the drains (dBc) | pair margin | sink margin | follower margin |
|---|---|---|---|---|
| tt | -47.1 / -47.2 | +265 mV | +200 mV | +346 mV |
| ss_cold | -43.2 / -43.7 | +108 mV | +54 mV | +404 mV |
| ss_hot | -43.1 / -43.5 | +90 mV | +65 mV | +341 mV |
| ss_hot_bcs | -47.4 / -47.9 | +204 mV | +88 mV | +367 mV |
| ff_cold | -48.9 / -48.8 | +451 mV | +344 mV | +358 mV |

HD3 at ss_cold is now the pair's own (-43.7 dBc at the drains, -44.5 dBc at its sources; the
gate coupling adds nothing, -92 dBc at the gate, from a scratch rerun of the same deck); the
follower adds 0.5 dB. It scales with the output amplitude, and so with the gain (below): the
same blocks with a load 7 % larger read -42.0 dBc.

## Gain, bandwidth and the P2 budget (second revision)

This section, and the ESD and VCM sections below, describe the second revision (18-finger pair,
gates on P2, the VCM loop) with its figures; the third revision's changes are in Gain closure.

The pair (36 um, 2.46 mA a side, gm/ID 6.5 at tt) puts about 60 fF on its gate, which P2 sees
through the 1.5 pF coupling; with stage 2 (about 81 fF) and the termination, P2 carries about
150 fF and the pad about 120 fF. The pi network (L = 0.50 nH net, from the specification's f_m
formula at f_m = 15.4 GHz) keeps its own bandwidth to
P2 near 23 GHz; S11 is worst near 0.5 to 0.7 GHz, where the VCM driver's impedance peaks, not at
12 GHz. imapi_top adds estimated wire loads (20 fF on each P2, 10 fF on each drain and output)
until the core is drawn.

**Gain** (ac bench at commit 5f1bde2, schematic): the chain is split gate coupling -0.45 dB, pair
+2.7 dB, drain to output -1.96 dB (coupling -0.4 dB, follower -1.5 dB) at tt.

| corner | gain_db | gain_op_db (to the drains) | bw_ghz | gd_ripple_ps | S11 worst (dB) | noise (mVrms) |
|---|---|---|---|---|---|---|
| tt | 0.22 | 2.17 | 10.95 | 3.2 | -18.3 | 0.316 |
| ss_cold | 1.32 | 3.16 | 10.65 | 4.3 | -16.3 | 0.255 |
| ss_hot | 0.34 | 2.36 | 9.92 | 3.3 | -15.8 | 0.340 |
| ss_hot_bcs | -1.56 | 0.54 | 9.81 | 2.7 | -19.3 | 0.394 |
| ff_cold | -0.22 | 1.66 | 11.85 | 3.4 | -21.6 | 0.290 |

Against the first cut the chain lost 0.6 to 0.75 dB at every corner: 0.45 dB to the gate
coupling, 0.13 dB to the resistor between the sources (removed: with it HD3 was 0.3 dB worse
and the bandwidth 0.2 GHz lower), and about 0.06 dB in the followers. The gain row is centred by
the pair's current (the VCM driver's loop); the gain's resistor ratio is unchanged here. A load
7 % larger gives the 0.47 dB back (0.69 dB at tt, 0.26 dB at ff_cold) but costs 0.3 GHz (9.51 GHz
at ss_hot_bcs), HD3 -42.0 dBc and sink margin 48 mV at ss_cold (scratch run, same commit).

**Bandwidth.** At ss_hot the chain's poles are: P2, 23 GHz (the pi network, the termination and
the coupled gate; bw_p2_ghz); the drains, R_L = 157 ohm (wcs) against about 72 fF (the pair's
Cgd and junction 22 fF, the follower's Cgd 30 fF through its coupling, the wiring 10 fF, the
rest the load and the coupling's fringe), 14 GHz; the followers, gm 12.9 mS against about 170 fF
(100 fF of load, 10 fF of wiring, the sink's 38 fF, the follower's own source and bootstrapped
gate), 12 GHz. The tails' zero (700 fF across 30 ohm, 7.6 GHz against gm R = 0.48) lifts the pair
near the two poles without peaking (under 0.06 dB at every corner). How 8.80 GHz at ss_hot became
9.92 GHz (ac bench, ss_hot; scratch runs, then commit 5f1bde2):

| change | bw_ghz at ss_hot |
|---|---|
| first cut (50 ohm and lv clamps at the gate) | 8.80 |
| gate coupled through 1.5 pF, hv clamps: the gate's 40 GHz pole gone | 9.70 |
| sinks from the local diode at 1.35 mA (ss_hot) with 64 um of sink | 9.72 |
| no resistor between the sources | 9.93 |
| hv clamps of 24 fingers (commit 5f1bde2) | 9.92 |

The worst corner is ss_hot_bcs, 9.81 GHz. The follower is the lever with the most left in it:
every 20 % of its current is about 0.7 GHz, and its V_GS with it the sinks' margin. A larger tail
capacitor buys bandwidth at the cost of group delay: 0.76 pF gave 10.1 GHz at ss_hot and 5.2 ps
of ripple at ss_cold, over the 5 ps stretch row.

## Gain closure (third revision)

The second revision met every binding row on the extracted core but the gain: -2.03 dB
(ss_hot_bcs) to -0.50 dB (ss_hot) against 0 to +3 dB (sign-off run at 6d0c21c). The sections
above describe that design; this one says what changed and why. The aims beyond the locked
limits were: gain +0.3 to +2.7 dB in the nominal run and in every mismatch sample, bandwidth
8.4 GHz or more at ss_hot, S11 -12 dB or better, HD3 -42 dBc or better, the gates 0.3 V inside
both ESD limits, power 19 mW or less at tt. The attempts are in the design failures (fifth to
seventh gain attempts); the figures of the final circuit are at the end of this section.

**How the design was searched.** The search ran on the schematic with the extracted core's
wiring (0575f3f) as one capacitor a node, scaled by 0.75: with that scale the unchanged circuit
read -0.80 dB and 9.26 GHz at tt, -0.48 dB and 8.40 GHz at ss_hot (extracted: -0.82 dB, 9.25
GHz; -0.50 dB, 8.33 GHz), and S11 0.6 to 0.8 dB worse than extracted. The scratch netlists are
not committed; the circuit as committed was then drawn, extracted and signed off.

### The pair's gate bias, VGB (review G1, G6)

The gates take their DC from their own node VGB through 1 Mohm of rhigh each, no longer from P2
through 23 kohm. With the resistor on P2 the gate followed P2 at DC and VCM set the pair's
current (through R_T + 1/gm, about 90 ohm: 10 mV of VCM was 4 % of the current); on VGB the
resistor and the coupling capacitor form a high-pass, at 1/(2 pi x 1 Mohm x 2.5 pF) = 64 kHz
(rhigh's corners move it from 51 to 85 kHz), under the review's 200 kHz, and VCM no longer
touches the pair's current.

VGB is made by imapi_vgb: two fingers of the pair device (w = 2 um, l = 0.13 um, each its own
instance), drain on gate, over 270 ohm, which is 24 times the tail's 11.25 ohm, fed with 11
copies of the beta multiplier's current. The pair half (48 fingers) then runs at 24 times the
replica's current: the same finger, density, L and tail resistance a finger, so VGB is the
pair's gate voltage for that current at every corner. The beta multiplier (XQN1 : XQN2 = 1 : 8
at L = 2 um, XQR = 4.9 kohm of rppd) moved here from the VCM driver unchanged but for its PMOS
mirror: at L = 8 um its copy into the replica left saturation at 1.08 V and 85 C (design
failures), at L = 2 um and the same area it keeps 80 mV. The current it sets goes as
1/R(XQR) and so rises where the poly of the loads and tails is low.

The replica's mismatch: sigma(V_th) of one finger is about 7.6 mV, 5.4 mV for two, which moves
VGB by as much and the pair's current by 5.4 mV / (R_T + 1/gm) = 5.4 mV / 35 ohm, about 3.5 %;
the degenerated pair's G_m moves by about a third of that, sigma 0.05 to 0.11 dB of gain
(30 samples, below). Six fingers would halve it for 0.5 mA more.

VGB is a capacitive node with no DC load; no loop drives it (the diode-connected replica is a
one-stage bias, like the bias mirror), so it needs no stability row of its own. A 1.35 pF cmim
holds it above 1 MHz; its noise reaches both gates alike, as common mode. Start-up: at rest VGB
is low, the weak pull-up XSP holds st high and XSU pulls current from pb into nq; once VGB
rises XSN pulls st down (the startup bench starts every node at zero).

**What it gave** (fifth attempt): nothing at ss_hot_bcs. The beta multiplier's own target there
is 2.31 mA a side, which is where XP3 used to cap the pair; the plan's 0.6 dB was not there. It
is kept because the next steps need the pair's current free of VCM: the pair now draws 4 to
5 mA a side, which no VCM level could have set at 1.08 V.

### VCM on a plain driver

With no current to set, VCM only biases the pads, P2 and the terminations. imapi_vcm keeps the
second revision's output stage (XP3 feeding VCM, the follower XM1 with its n-well on VCM, XNX
and the shunt XM2; output resistance about 1/(gm1 gm2 R_x), 6.4 ohm at DC) with its gate vg at
a fixed 0.13 VDD from two rppd (26 and 4 kohm). VCM = vg + V_SG(XM1): 0.72 V at tt to 0.82 V at
ss_cold, where XP3 keeps 140 mV of V_DS - V_dsat at the 500 mVppd peaks. The slow loop, its
replica, its mirrors and its Miller capacitor are gone (0.7 mA less). The damping resistor in
series with the 12 pF grew from 20 to 28 ohm: a 1 mA step now leaves VCM 6.4 mV higher for good
(no integrator), rises to a peak about 4 mV above that within 0.1 ns and rings by under 1 %;
abs(Z) with the pads open peaks at 17.3 ohm. The first fixed gate voltage, a mirrored 50 uA into
a resistor, spread VCM by sigma 12.6 mV; the divider gives 3.8 mV (design failures).

### The pair: width and current, then density (review G1, G2)

At the drain the high-frequency gain is close to G_m/(omega C_D), so the gain-bandwidth product
comes from current. Scaled at constant density (the sixth attempt: 40 fingers, 4.2 mA a side,
95 ohm loads) the chain reached +0.77 to +2.34 dB with the bandwidth held, but HD3 fell to
-40.1 dBc at ss_hot: at a fixed density the load's drop is gain x I / G_m, so it grows with the
gain, and at 1.08 V and 85 C the drain trough came within 65 mV of triode; and HD3 grows by about
2 dB for each dB of gain, as the outputs swing further. The pair therefore runs at a lower
density: 48 fingers (96 um) at the same 4.2 mA, gm/ID about 7 instead of 6.5, V_GS and VGB about
40 mV lower, and the same tail resistance a finger (11.25 ohm, gm R_T about 0.5). The loads are
82 ohm (0.34 V of drop at tt), the tail zero 2.67 pF (R C = 30 ps): a larger zero capacitor gave
both more bandwidth and less group-delay ripple here (2.22 against 1.8 pF: 8.77 against
8.50 GHz, ripple 4.3 against 5.5 ps at worst).

The pair is pseudo-differential, as before: each half a common-source stage on its own rppd
tail, no sinks. A sink would need V_dsat plus the source swing, about 0.22 V, where the tail
needs 47 mV; the two halves' square-law terms cancel in the difference, and at the same gain the
split tails measured about 4 dB lower HD3 than a pair on ideal current tails with its
degeneration between the sources (design failures, the pair's second cut).

HD3 in the final circuit is the pair's: at ss_cold the drains read about -42.5 dBc and the
sources -43.9 dBc (a scratch hd3 run on the schematic with the estimated wiring), so the drain side (the output conductance of an L = 0.13 um device with the
larger swing) adds about 1.4 dB; the followers add 0.2 to 0.5 dB. A longer pair (L = 0.15 um)
gave 0.2 dB at equal gain, not worth its capacitance.

### The followers and their sinks (review G2)

The outputs swing 1.4 times as far as before, which took the sinks from 70 mV to 28 mV above
V_dsat at the ss_cold trough. The sinks are now 60 units (120 um, L = 0.26 um) on a three-unit
local diode, two thirds of the previous density, at 2.0 mA a side at tt; the followers are 92 um
at the previous density. The follower's coupling is 2.4 pF against about 60 fF at its gate
(-0.2 dB), with the same 880 kohm to VDD: 74 kHz. The body effect (gmb/gm about 0.1, 0.8 dB) and
the output conductances (about 0.6 dB) remain: the isolbox would put about 100 fF on each output.

Offset: the followers' gates take no DC current, so the bias resistors set no offset; the output
offset is the followers' V_GS mismatch and the sinks' current mismatch over gm (the local bias
is common to both sinks), divided by the gain.

### The coil retuned for P2's capacitance (review G4)

The larger pair and gate coupling put about 110 fF more on each P2 than the second revision
(the pair's Miller capacitance, Cgd x (1 + A) with A about 1.6, is most of it), a little over the
plan's 90 fF. The net L was chosen by a sweep of the pad model's series branch (L_S, L_eddy and
its loss, R_S, L_0, R_0 scaled together, so Q stays 8 at 10 GHz) on the extracted core with the
new P2 in place (sparam and ac benches, scratch copies of the pad model, at commit d1c2753):

| scale of the branch | net L at 10 GHz | worst S11 to 12 GHz over the corners | bandwidth at ss_hot |
|---|---|---|---|
| x 1.0 | 0.503 nH | -9.67 dB (ss_hot) | 8.25 GHz |
| x 1.1 | 0.553 nH | -10.46 dB (ss_hot) | 8.26 GHz |
| x 1.2 | 0.604 nH | -11.18 dB (tt) | 8.26 GHz |
| x 1.28 (chosen) | 0.644 nH | -11.16 dB (ff_cold) | 8.25 GHz |
| x 1.4 | 0.704 nH | -10.74 dB (ff_cold) | 8.22 GHz |

The worst point sits at the 12 GHz band edge from x 1.2 up. With the node capacitances of the
extracted core at tt (the coil open, 2 GHz): 140 fF at the pad and 337 fF at P2, C_ESD = 477 fF,
and L = 0.644 nH, the specification's formula gives f_m = (1/pi) sqrt(1/(L C_ESD) -
1/(R^2 C_ESD^2)) = (1/pi) sqrt(3.26e21 - 1.76e21) = 12.3 GHz, just above the band edge
(the next section gives the arithmetic). The aim of -12 dB is missed by 0.8 dB: the P2 addition is
about 20 fF over the 90 fF the review allowed, and the pad's own 45.7 fF of wiring stays.

### The pad model (imapi_padind)

The pad and the inductor stacked under it are the project's lumped model, ideal R, L, C and K (the
kit has no inductor model); it sits between the pad's stage 1 and P2's stage 2 and is not drawn.

**Series branch** (PAD to P2): L_S with the eddy-current loop of the pad plate above the coil, then
the skin branch R_S || (R_0 + L_0). L_eddy is a shorted secondary (LE, closed by RE) coupled to LS
by KE, not a negative series inductor: a negative L would be a constant that only renames part of
L_S (ngspice accepts one in AC and transient), while the eddy currents take inductance away and add
loss as the frequency rises; the coupled loop does that and stays passive at every frequency and in
the 1 A transients. Skin: at low frequency the current uses the whole conductor (R_0 + L_0 in
parallel with R_S, DC resistance 0.83 ohm); at high frequency it is pushed into R_S. The branch's
series impedance (ngspice AC of the branch alone):

| f | R (ohm) | L (nH) | Q |
|---|---|---|---|
| 10 MHz | 0.83 | 0.724 | |
| 1 GHz | 0.93 | 0.722 | 4.9 |
| 5 GHz | 2.71 | 0.686 | 8.0 |
| 10 GHz | 5.02 | 0.644 | 8.1 (the specification's Q = 8 at 10 GHz) |
| 12 GHz | 5.68 | 0.633 | 8.4 |

**C_B**, 8 fF across the series branch: the coil's turn-to-turn and pad-to-coil capacitance
(self-resonance with L_S far above the band, 1/(2 pi sqrt(0.64 nH x 8 fF)) = 70 GHz). **Pad
branch**: C_P1 (pad plate to substrate, 35 fF of the 40 fF allowed) in series with the substrate,
R_P || C_P2: 35 fF at low frequency, 16 fF well above 1/(2 pi R_P C_P2) = 13 GHz.

**Net L** from the specification's match-frequency formula, f_m = (1/pi) sqrt(1/(L C_ESD) -
1/(R^2 C_ESD^2)) with R = 50 ohm, and the node capacitances of the extracted core at tt (coil open,
2 GHz): 140 fF at the pad (stage 1, the pad branch, wiring) and 337 fF at P2 (stage 2, the
termination, the pair behind its 2.3 pF coupling, wiring), C_ESD = 477 fF (456 fF at ff_cold to
495 fF at ss_hot); L <= R^2 C_ESD = 1.19 nH. The net 0.644 nH at 10 GHz gives 1/(L C_ESD) =
3.26e21 s^-2 and 1/(R^2 C_ESD^2) = 1.76e21 s^-2: f_m = 12.3 GHz, just above the 12 GHz band edge.
It was chosen by the sweep of the whole series branch in the previous section (x 1.28 of the
second revision's 0.50 nH).

### Gate coupling and clamps (review G3)

The coupling capacitor is 2.3 pF (39.2 um square), the review's ceiling, against about 0.25 pF
at the gate: -0.8 dB. The hv clamps are unchanged (24 fingers of 1 um each way). A larger
capacitor passes more of P2's 10 ns edges: the gates reach -1.38 to -1.48 V on the positive
pulse's falling edge with the estimated wiring, and -1.21 to -1.36 V on the extracted core (the
sign-off run below), 0.64 V inside -2.0 V. The gate
resistor now runs to VGB, not P2, so on the pulse's 100 ns top it no longer feeds the gate from
P2's 10 to 12 V.

### Figures of the third revision

`signoff run signoff/imapi.toml` at commit 3bc5e71 (every locked corner, the core extracted and
its fingers merged; verdict PASS; the only uncommitted change was to the design failures' text),
and `signoff run signoff/imapi_core.toml` at the same commit (PASS; core_bandwidth 9.05 GHz at tt,
8.33 ss_cold, 8.17 ss_hot, 8.45 ss_hot_bcs, 9.84 ff_cold):

| corner | gain (dB) | bw (GHz) | GD ripple (ps) | S11 worst (dB) | HD3 (dBc) | noise (mVrms) | gates max / min (V) | termination peak (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.78 | 9.05 | 3.90 | -11.2 | -45.1 | 0.218 | +2.04 / -1.30 | 164 |
| ss_cold | 1.81 | 8.33 | 5.11 | -11.5 | -42.3 | 0.191 | +2.21 / -1.36 | 167 |
| ss_hot | 2.01 | 8.18 | 4.79 | -11.4 | -42.0 | 0.230 | +2.18 / -1.34 | 168 |
| ss_hot_bcs | 0.43 | 8.45 | 5.52 | -11.4 | -44.8 | 0.259 | +2.12 / -1.26 | 192 |
| ff_cold | 1.19 | 9.84 | 4.31 | -11.2 | -46.9 | 0.203 | +1.93 / -1.21 | 169 |

Power 17.7 mW at tt, 14.7 mA (the pair 8.7 mA, the followers 3.8 mA and their bias 0.2 mA, the VCM
driver 1.8 mA, the gate bias 0.2 mA, IREF 0.1 mA). Mismatch, 30 samples at ss_cold, ss_hot, ss_hot_bcs and ff_cold: the gain 0.37 to
2.15 dB (sigma 0.05 to 0.11 dB), HD3 -41.06 dBc at worst (ss_hot); sigma(VCM) 4.0 mV at tt; the
offset 5.1 mV at worst of 500 samples. lf_droop 0.22 dB at worst (ss_hot_bcs, where rhigh's bcs
corner lifts both high-pass corners). The VCM step rings by 0.12 % at worst, abs(Z) of VCM with
the pads open 17.4 ohm at worst, XP3 140 mV above V_dsat at ss_cold. The model holds the
transistors' bandwidth within 0.99 % and their HD3 within 0.06 dB (0.5 Vppd) and 0.54 dB
(1.0 Vppd); the transistor eye at tt is 253 mV. Planted faults caught: vcm_cap_only (s11_padp),
vcm_no_damping (vcm_stability), vgb_replica_drain_on_vdd (gain), no_tail_zero (bandwidth), and
p2_labels_swapped (LVS, the core's sign-off).

Headroom at the 500 mVppd peaks (schematic, `signoff sim signoff/imapi.toml hd3 --schematic
--corner C --samples 0` at commit 3bc5e71 for ss_cold and ss_hot, 85a0cad for the others, whose
sinks had 60 fingers), least V_DS - V_dsat in mV: the pair 311 (ss_cold), 123 (ss_hot), 143
(ss_hot_bcs); the sinks 53 (ss_cold), 57 (ss_hot), 80 (ss_hot_bcs, 60 fingers); the followers
312 and more; XP3 140 and more; XNX 185 and more.

Against the aims: the gain (+0.43 to +2.01 dB nominal, +0.37 dB in the worst sample) and the
gates (0.79 and 0.64 V inside the ESD rows) and the power (17.7 mW) meet theirs; the bandwidth at
ss_hot (8.18 against 8.4 GHz), S11 (-11.2 against -12 dB) and HD3 (-42.0 dBc nominal, -41.1 dBc
in the worst mismatch sample, against -42 dBc) miss them, and every binding row holds. The
stretch rows miss as before: group-delay ripple 5.52 ps at ss_hot_bcs, RLM 0.804 on the model at
ss_hot (the higher gain compresses more at 1.0 Vppd).

## T-coil variant (the specification's later work; review G5)

The specification names a T-coil variant of the same input for comparison. It keeps every device
and changes only the network between each pad and the pair. Design review G5 showed that a T-coil
with only stage 1 on its centre tap and P2 (stage 2, the termination, the coupling) on its end
collapses into the π: the end's capacitance alone limits S11, and tuning drives L1 and k to zero.
So the variant has nothing on the pad, both π stages of the pad and the pair's 2.3 pF coupling on
the centre tap, and the 50 Ω termination alone at the coil's end: the classic arrangement, in
which a bridged T-coil with a load C on its tap presents R_T at its input at every frequency.

### The files

- `ip/imapi_tcoil.sp` (PAD TAP END VSS): the pad branch of imapi_padind, coil 1 from the pad to the
  tap and coil 2 from the tap to the end, each with imapi_padind's series-branch form scaled with
  its inductance (eddy loop LE = 0.2 L, RE = 16 ohm/nH, KE 0.3; skin branch RS = 6.797 ohm/nH, L0 =
  0.2 L, R0 = 1.6 ohm/nH), so that each keeps Q 8.1 at 10 GHz and reads 1.006 L there; K12 couples
  the two main windings, series-aiding from the pad through the tap to the end; C_B from the pad to
  the end. Coil 1 carries the whole ESD current (DC 0.77 ohm).
- `ip/imapi_core_tcoil.sp` (P2P P2N ENDP ENDN OP ON OUTP OUTN VCM VGB NBIAS VDD VSS): the π core's
  blocks rearranged. The taps are named P2P and P2N, so that the benches' probes of P2 (the ac
  bench's gain at the pair's input, the hd3 bench's, the esd bench's P2 and its gate network) read
  the same node as in the π; the ends are ENDP and ENDN, where the esd bench reads the
  termination's current.
- `ip/imapi_top_tcoil.sp`: imapi_top's ports and blocks, the T-coil pad models and the variant's
  core. `signoff/imapi_tcoil.toml` gives it to the π's decks as the cell imapi_top, through
  `build/tcoil/imapi_top.sp`, the same file with its subcircuit renamed (`make tcoil-top`), so
  the five benches and their posts serve both networks unchanged; the esd deck saves the π's coil
  LS and the variant's L1 and the variant's ends, and ngspice keeps what the netlist has
  (`remzerovec` drops the empty vectors of devices that are not there).

**Wiring.** Not drawn, the variant's core carries on each net one capacitor to VSS: the sum of
every wiring capacitor that the π core's extraction (`make extract`, layout of 3bc5e71) puts on
the same net. The tap takes the π's PAD net (45.66 fF: stage 1's plate and drain stacks) and its
P2 net (67.65 fF: stage 2, the bridge to the gate capacitor and the feed to the termination) whole,
113.3 fF; the end 10 fF held for the termination's head and a feed from the coil (not a net of
the π's extraction; its feed is inside P2's 67.65 fF, which the tap keeps too); the gates 55.9 and
55.4 fF; the drains 30.6 fF each plus the followers' gates, 25.7 fF each, placed on the drains
(the 1.6 pF coupling between them is a short in band); the outputs 31.3 fF. The tails' 55 fF sit
inside imapi_amp on 2.94 pF and are left out (2 %).

This basis is not the π's extraction: lumped to VSS, a coupling between two nets that move
together (OP to its own follower's gate, 2.9 fF) counts whole, and couplings to nets that move
against it count once. On it the π itself reads lower than extracted. A scratch configuration
(not committed: signoff/imapi.toml with the core's cell given as imapi_core.sp carrying the same
per-net capacitors, PAD 45.66 and P2 67.65 fF in place of the tap's sum; `signoff sim ... ac
--corner` the five corners, at commit 4fa4e83 with this section's files uncommitted) gave the
π's bandwidth 8.81 / 8.13 / 8.01 / 8.26 / 9.52 GHz (tt / ss_cold / ss_hot / ss_hot_bcs /
ff_cold) against 9.05 / 8.33 / 8.18 / 8.45 / 9.84 GHz extracted, its gain 0.08 to 0.11 dB higher,
and its group-delay ripple 3.51 / 4.78 / 4.47 / 5.59 / 3.24 ps against 3.90 / 5.11 / 4.79 / 5.52 /
4.31 ps. The variant's bandwidth is therefore likely 0.17 to 0.32 GHz short of what its
extraction would give, and its gain about 0.1 dB over.

### The coils: from the equations to the tuning

**The tap's capacitance.** An AC current into one tap of the variant's core with the coils
removed (the taps' DC from VCM through 1 Mohm; the schematic with the wiring above), read as
Im(Y)/ω at 2 GHz (a scratch deck): both stages and the pair behind its coupling 398 fF at tt (392
at ff_cold to 404 at ss_hot), with the tap's 113.3 fF of wiring C = 512 fF at tt (505 to 517 fF). That is
200 fF more than the architecture's 280 to 310 fF: the pair is wider and its coupling larger
since the plan (gain closure), and the wiring was extracted since.

**The equations.** For R_T = 50 ohm and ζ = 1/√2 (flat magnitude, k = 1/3): L1 = L2 = (R_T² C/4)
(1 + 1/(4ζ²)) = 0.48 nH, M = (R_T² C/4)(1 - 1/(4ζ²)) = 0.16 nH, C_B = C/(16ζ²) = 64 fF; pad to end
L1 + L2 + 2M = R_T² C = 1.28 nH. For ζ = √3/2 (flat group delay, k = 1/2): L1 = L2 = 0.427 nH,
M = 0.213 nH, C_B = 42.7 fF.

**The tuning.** Nelder-Mead (scipy) on L1, L2, k and C_B, each coil's loss scaled with its L, the
objective the worst |S11| at pad P from 10 MHz to 12 GHz over the five corners (the sparam
bench's deck and band, parameterised scratch copies of the variant's netlists run by plain
ngspice with signoff's corner headers; they read within 0.02 dB of `signoff sim` at the start
and the end). The steps that lowered the worst, worst corner ss_hot throughout:

| evaluation | L1 (nH) | L2 (nH) | k | C_B (fF) | worst S11, tt / ss_cold / ss_hot / ss_hot_bcs / ff_cold (dB) |
|---|---|---|---|---|---|
| 1, the equations (ζ = 1/√2) | 0.480 | 0.480 | 0.333 | 64.0 | -16.74 / -14.94 / **-14.67** / -19.07 / -19.64 |
| 2 | 0.504 | 0.480 | 0.333 | 64.0 | -17.07 / -15.16 / **-14.90** / -19.46 / -19.96 |
| 9 | 0.521 | 0.455 | 0.361 | 63.4 | -16.22 / -15.37 / **-15.09** / -16.74 / -16.85 |
| 28 | 0.551 | 0.494 | 0.332 | 58.5 | -16.45 / -15.44 / **-15.17** / -17.28 / -17.43 |
| 40 | 0.580 | 0.528 | 0.316 | 56.9 | -16.23 / -15.49 / **-15.22** / -17.14 / -17.27 |
| 72 (kept; 200 evaluations in all) | 0.597 | 0.553 | 0.321 | 58.9 | -16.02 / -15.35 / **-15.25** / -16.73 / -16.81 |

The worst at ss_hot sits at two places that the coils trade: a broad hump near 2 to 4 GHz (the
equations' worst, at 3.3 GHz) and the rise towards 12 GHz (the kept coils' worst, at 12 GHz). Under
the hump lies a floor that no coil reaches: in a single-ended drive the VCM driver's impedance (up
to 17.4 ohm, vcmz bench) adds to the termination, and the input reads 63 to 65 ohm from 100 MHz to
1 GHz at tt (S11 -18.2 to -19.3 dB), in the π as in the variant. The tuning gained 0.6 dB at
ss_hot and gave up 2.3 to 2.8 dB at the fast corners, which keep 6.7 dB of margin or more. It raised L1 by 24 % and
L2 by 15 % over the equations and left k near 1/3 and C_B near C/8: **it did not drive L1 or the
coupling towards zero**, the collapse of review G5; pad to end the coils hold 1.52 nH against
R_T² C = 1.28 nH, C_B 8 % under C/8. The equations leave out the pad's own branch (35 fF) and the
end's 10 fF. The kept values
are in ip/imapi_tcoil.sp (0.597 and 0.553 nH, k 0.321, 59 fF).

The flat-delay start (ζ = √3/2), in the variant's sign-off configuration with only the coil's
values changed (scratch, the sparam and ac benches at the five corners): worst S11 -14.69 dB
(ss_hot), bandwidth 8.68 / 7.82 / 7.70 / 8.51 / 9.78 GHz and group-delay ripple 4.36 / 5.30 / 4.98
/ 4.49 / 3.82 ps, against the kept coils' 9.27 / 8.26 / 8.12 / 9.22 / 10.56 GHz and 5.95 / 6.58 /
6.25 / 4.30 / 5.87 ps (the variant's sign-off run, datasheet). It buys 1.3 to 2.1 ps of ripple at
four corners (0.2 ps worse at ss_hot_bcs) with 0.4 to 0.8 GHz of bandwidth, and the bandwidth row
would fail at ss_cold and ss_hot (against 8 GHz): the kept coils stay at the flat-magnitude point.

**The planted fault.** Coil 2 wound the wrong way round (K12 at -0.321, `tests/faults/
tcoil_coupling_reversed.patch`): the coils' mutual inductance subtracts, the network no longer
presents 50 ohm at the pad, and S11 at pad P reads -4.3 to -4.5 dB over the five corners; the
variant's s11_padp row catches it.

The comparison of the two networks, from one sign-off commit, is in the datasheet (T-coil variant).

## The bias mirror (imapi_bias)

100 uA from VDD into IREF sets NBIAS through one bias unit, sg13_lv_nmos w = 2 um, l = 0.26 um,
diode-connected: NBIAS is 0.64 V at tt, 0.71 V at ss_cold, 0.70 V at ss_hot, 0.60 V at ff_cold.
Every NMOS sink of the IP (the followers' sinks through their local three-unit diode, the VCM
driver's XNX and XNPB) is k such fingers. L = 0.26 um: the follower sinks hang on the 100 fF
outputs, and a sink's overlap and drain junction (about 0.7 fF per um of width, whatever L) must
stay near 17 fF at 1.2 mA; at L = 0.5 um the same current would take 2.5 times the width;
0.26 um is twice the minimum, for matching and DIBL. A unit carries 93.8 to 96.7 uA at
V_DS = 0.5 V, where the IP's sinks sit; at 0.3 V it is at its knee and carries 84 to 88 uA
(design review H3, which corrected the block's old comment that a unit works from 0.3 V). In
power-down XOB (4 um) pulls NBIAS to VSS; IREF's current, if its source is still on, goes
through the 50 ohm link and XOB to VSS, NBIAS about 20 mV, and every sink is off.

## Power-down (fourth revision)

The figures of this section are from the sign-off run of commit 7814899 (`signoff run
signoff/imapi.toml`, the pd, wake and startup benches on the extracted core, every locked corner)
unless a scratch run is named.

PD is a VDD-level CMOS input, active high (architecture, Power-down). It reaches three blocks;
the core is untouched, so its drawing and extraction stand. The gate bias and the VCM driver
each make their own pdb with a minimum inverter. PD's load is about 16 fF of gates (a scratch
.ac of the pin on the schematic: 15.5 to 16.2 fF at tt, ss_cold and ff_cold).

**Bias.** XOB, above.

**Gate bias (imapi_vgb).** XOP pulls pb to VDD (the mirrors XQP1, XQP2 and the replica's feed
XQP4 off), XON pulls nq to VSS (XQN1, XQN2 off), XOV pulls VGB to VSS (the pair off; its gates
follow through their 1 Mohm). The kick must neither fight these nor fail to restart the loop:
XOS holds st at VSS in power-down, so XSU is off while XOP and XON hold the zero-current state,
and the pull-up XSP (0.5 x 40 um, gate on VSS) reaches st through a small PMOS XSE whose gate is
PD. When PD falls, XSP and XSE lift st in tens of ns, XSU pulls pb down into nq and the loop
runs; once VGB is up XSN pulls st down again. VGB is back within 10 mV 0.10 to 0.42 us after
PD's edge (wake bench). A first cut put XSP's own gate on PD; its 20 um2 of gate coupled PD up
with VDD in the unpowered esd bench (PD on 100 Mohm) and took the IP into power-down mid-pulse
(design failures).

**VCM driver (imapi_vcm).** The divider opens at its foot: XOD (20 um, about 30 ohm on, under
1 % of XRV's 4 kohm, its spread under 0.1 mV of VCM) sits between XRV and VSS, so vg rises to
VDD and XM1 is off. XOG pulls XP3's gate line pg to VDD, XOX pulls x (the shunt's gate) to VSS;
NBIAS at VSS turns XNX and XNPB off. No node floats (review H1): vg at VDD through XRU, pg at
VDD, x and the divider's foot defined, VCM held by the keeper.

**The keeper (review H1).** The driver's level is vg + V_SG(XM1), 0.13 VDD plus a PMOS V_SG at
7.8 uA/um (0.75 mA in 96 um), 0.716 V at ff_cold to 0.816 V at ss_cold. The keeper copies that:
the same 0.13 VDD ratio from two rhigh (XRK1 660 um, XRK2 100 um at 0.5 um wide, 0.30 to
0.67 uA over the corners), into a PMOS follower XKF at XM1's length (0.13 um) and about its
density (w = 0.26 um at about 2 uA), n-well on its source (VCM), its drain on an
NMOS diode XKD so that it sits near a V_GS above VSS as XM1's drain sits on x (with its drain
on VSS the follower reads about 19 mV lower: its V_SD is then 0.4 V larger and DIBL lowers its
threshold). Its current source XKS is a long PMOS (0.5 x 5.9 um) with its gate on VSS, always on.

How the source was chosen (scratch operating-point decks on the files of commit 82dddee with
the new blocks uncommitted, five corners, followers beside the driver on nodes of their own):
with an ideal current the follower tracks the driver within 22 mV over the five corners
(2 uA: -8.8, -0.8, -0.9, -1.1 and -22.4 mV, drain on VSS), and its level moves by about 90 mV
for each factor of e in current. No current without a reference is constant. Candidates over
the corners: the long PMOS with its gate on VSS 0.85 to 2.45 uA (slow and hot lowest, fast and
cold highest); an rhigh from VDD to VCM 0.81 to 2.59 uA (it carries VDD - VCM, smallest at
ss_cold); a PMOS mirror of (VDD - V_SG)/R_rhigh 1.29 to 3.19 uA (rhigh's +-25 % on top). Their
offsets spread 53 to 65 mV; a small beta multiplier would give PTAT/R, 1.9 times over the
temperature range, no better, and a start-up of its own. The long PMOS is the simplest and
carries no resistor corner (ss_hot and ss_hot_bcs read alike). At 6.8 um it gave -28 to
+42 mV (centre +7 mV, 12 mV inside the -40 mV limit at ss_hot); at 5.9 um (+15 % current)
-18 to +55 mV, centred at the window's +20 mV.

Why the window is -40 to +80 mV (architecture, Power-down): on wake-up the driver takes VCM from
the keeper's level through the link's 2 uF of common-mode capacitance behind 25 + 25 ohm (the
benches' sources and the terminations). Above the driver's level the driver sinks through its
6.4 ohm, and V(VCM) starts 6.4/56.4 of the offset away, 6 mV at +55 mV, decaying in 113 us;
below it the driver sources only up to its shunt current (0.65 to 1.15 mA), which -40 mV
(0.7 mA) would reach.

**Supply current in power-down.** What stays on is the keeper, its source 1.34 to 3.94 uA and its
divider 0.30 to 0.67 uA (4.55 uA at most, ff_cold, against the 5 uA budget), and leakage, 0.003
(ss_cold) to 1.33 uA (ss_hot_bcs) (a scratch operating point of the schematic, five corners, at
this revision's circuit): 1.90 uA at ss_cold to 4.67 uA at ff_cold in all (pd bench). In
normal operation the keeper and the switches add about 3 uW (power 17.687 mW at tt in the
sign-off run of 7814899, 17.684 mW in that of 8b260ee).

**Wake-up (review H2).** From PD's falling edge, IREF's source on throughout (its current went
to VSS in power-down): NBIAS returns in tens of ns, the loop of the gate bias restarts and VGB
settles within half a microsecond; V(VCM) moves by the keeper's offset through the driver's
6.4 ohm in tens of ns. What takes time is the pair's gates, which follow VGB through their
1 Mohm and 2.5 pF, and the outputs' common mode, which the pair's drains pass on through the
followers' coupling (880 kohm, 1.66 pF): 7.4 us at ss_hot_bcs to 19.3 us at ss_cold (the
review's estimate 14 us at tt and 21 us at ss_cold; 12.4 us at tt here), under the 30 us row.
The gates reach 5 mV 0.4 to 1.2 us after the outputs' common mode reaches 10 mV.

**The kick and the start-up row.** With XSU left out (the planted fault vgb_no_kick) the
10 us ramp from zero still starts the loop: pb starts at 0 V with every node, so the PMOS
mirrors conduct while VDD rises, and VGB is within 10 mV of its operating point 8.1 to 8.9 us
into the ramp over the five corners, as with the kick (the fault's startup runs in the sign-off
run of commit 7814899). The loop's zero-current state is a true one only from power-down (pb held
at VDD, nq at VSS): there, without the kick, the loop restarts from leakage after 3.6 to 3.7 us at
ss_hot and ss_hot_bcs, 8.5 us at tt, 41 us at ff_cold and not within 50 us at ss_cold (the wake
runs of vgb_no_kick_wake in the same run), so the same patch planted against wake_up is caught
(at ss_cold and ff_cold); the startup_vgb entry stays a listed miss in signoff/pending. The
startup_vgb row's operating point is found with `.nodeset v(xdut.vgb) = 0.75` (the working
values are 0.69 to 0.81 V), so a loop stuck at zero current cannot read as settled; in the
sign-off run VGB meets it to 23 uV at most (ss_hot_bcs) at 2 ms.

**PD released after a supply ramp.** PD held high through the ramp and released within the
keeper's charging time of the link capacitors is a start-up, not a wake-up: VCM then starts from
wherever the keeper has brought the link, and the driver charges it as in the startup row (0.74
to 1.15 ms to 10 mV). Below its level the keeper sources only its source's current, 1.34 to
3.94 uA, so from zero it takes C V(VCM) / I: 0.39 s at ff_cold to 1.10 s at ss_hot with the
benches' 2 uF in common mode (the architecture's plan said tens of milliseconds).

**IREF absent with PD low** (a fault condition, not a mode; scratch operating points, five
corners, at the circuit of this revision): NBIAS sits at 0 to 29 mV, every sink is off; the
pair stays on from VGB (the gate bias needs no IREF) and the supply carries 5.8 to 10.6 mA; the
outputs rise to VDD less a threshold, 0.81 to 1.07 V, and pass no signal; the VCM driver's
divider still runs but XP3 and XNX have no bias, x rises and the shunt pulls VCM down to 0.25 to
0.38 V, where the pads sit too.

## ESD: the gate behind a capacitor, and the kit's junction resistance

The specification fixes each stage as an sg13_hv NMOS (G = VSS) and an sg13_hv PMOS (G = VDD)
conducting through their drain junctions. The kit's hv cards keep the bulk network on: RJUNDO =
5000 l/W in series with the drain junction, and RWELL = 0.001 to 0.002 ng/W. With l at its
least, a device's forward resistance times its junction capacitance is fixed, about 1500 ohm fF
(PMOS) and 3100 ohm fF (NMOS). At the architecture's 90 fF a stage the stages have tens of ohms,
and 1 A leaves P2 near +10 to +12 V and -9 to -10 V. Meeting +3.0 V at P2 would take about ten
times the capacitance, past the Bode-Fano bound for S11 (design failures, the three ESD notes).
The rows bound the pair's gates, so the protection is at the gates.

**Every device that carries pulse current runs on a card with its junction series resistance**
(review R1): the pi stages and the gate clamps on the hv cards (which carry it in their plain
card), the rail clamp's XMC on the lv RF card (rfmode = 1; the plain lv card has none). The
first cut's lv gate clamps met the rows only on the plain lv card; on rfmode = 1 they give
+8.97 V and -5.37 V at ss_hot (design failures).

**The gate network.** The pulse is slow in RF terms: 10 ns edges and a 100 ns top. A capacitor
C_b from P2 to the gate, with a resistor R_g across it, is a divider C_b / (C_b + C_g) for the
signal (flat: 0.45 dB with 1.5 pF against the gate's 80 fF) and a current limiter for the pulse:
R_g carries (V_P2 - V_g) / R_g on the top, C_b carries C_b dV_P2/dt on the edges. With
R_g = 23 kohm and C_b = 1.5 pF, that is 0.4 mA and about 3 mA, and small clamps hold the gate.
The resistor alone would need to be 2 to 3 kohm to hold a few mA at 12 V, and that with the
gate's 80 fF is a pole near 0.8 GHz; the kit's 4 kV diodes at 50 ohm meet the rows (+2.80 /
-1.36 V) but put 125 fF on the gate and leave 7.18 GHz (review R1). A second resistor and clamp
section has the same trade twice. The capacitor removes the gate pole that the first cut's 50 ohm
made (about 1 GHz of the chain), and the gate's DC is VCM through R_g (corner 4.4 MHz).

The clamps are the pi stage's hv devices, 24 fingers of 1 um each (94 and 83 ohm of junction
resistance, 20 fF together on the gate). They hold +3.0 V up to 7 mA and -2.0 V up to 9 mA with
V(VDD) at 1.24 V (ss_hot, scratch DC sweep): twice the pulse's edge current. A gate coupled by a
capacitor also swings back on the falling edge: the positive pulse's pulls it below VSS, and
that, not the negative pulse, sets vg_min at every corner; the esd bench therefore reads both
extremes over all four cases.

The current split at +1 A into PADP, ss_hot, on the flat top: stage 2 carries 58 %, stage 1
42 %; the termination 184 mA (into VCM, which the VCM driver passes to VDD); the gate network
0.4 mA (3.2 mA on the edges); the rail clamp the whole pulse, V(VDD) 1.24 V. esd bench,
`signoff sim signoff/imapi.toml esd --corner C` at commit 5f1bde2:

| corner | vg_max_v | vg_min_v | P2 max / min (V) | V(VDD) peak | stage 2 | gate node peak | termination peak |
|---|---|---|---|---|---|---|---|
| tt | +2.04 | -1.21 | 10.6 / -9.2 | 1.10 V | 57 % | 3.1 mA | 171 mA |
| ss_cold | +2.18 | -1.27 | 11.8 / -9.7 | 1.18 V | 57 % | 3.4 mA | 176 mA |
| ss_hot | +2.19 | -1.28 | 12.1 / -9.7 | 1.24 V | 58 % | 3.2 mA | 184 mA |
| ss_hot_bcs | +2.20 | -1.19 | 11.9 / -9.5 | 1.24 V | 59 % | 2.6 mA | 214 mA |
| ff_cold | +1.92 | -1.10 | 9.8 / -8.7 | 1.01 V | 57 % | 2.9 mA | 171 mA |

Margins to the rows: 0.80 V and 0.72 V at worst. Still open, and no row reads it: P2, the pi
stages, the termination (up to 214 mA, 21 mA per um of its width) and the gate capacitor
(10 V across it) see P2's 9 to 12 V for 100 ns (the VCM driver holds VCM near +2.0 V and -2.3 V:
VCM, ESD below); a real part would want the
termination, the hv junctions and the MIM's rating looked at against their own limits. For the
layout: the gate clamps are MOS devices that Magic extracts (no ESD-diode device is used).

## VCM: a replica of the pair half in a loop, with a beta multiplier as its target (second revision)

Replaced in the third revision by VGB and a plain driver (Gain closure); kept for the reasoning
that carried over (the beta multiplier, the output stage, its ESD paths).

The pair's tails are resistors, so its current follows VCM through R_tail + 1/gm, about 90 ohm:
10 mV of VCM is 4 % of the pair's current, and with it gain and HD3. The VCM driver therefore
does not copy a voltage: a slow loop sets the gate of a super source follower so that a replica
of the pair half (six of its fingers, each its own instance, gate on VCM, over three of its tail
resistors in series) carries a set share of a reference current, its drain held near the pair's
drains. Above the loop the follower (output resistance 1/(gm1 gm2 R_x)) and a damped 12 pF
branch hold the node. Figures below: `signoff run signoff/imapi.toml` at commit fa0dee2 (rows
of the ac, vcmz, offset, startup, esd, noise, power and sparam benches), `signoff sim
signoff/imapi.toml BENCH --corner C` for the benches changed after it, and scratch operating-point
and loop-gain decks on the same netlist where named.

**Which reference (design review R2).** The pair's gain is R_L gm/(1 + gm R_T). The first cut
took one IREF unit as the target, so gm followed the MOS corner while R_L and R_T followed the
poly: -0.87 dB at ss_hot_bcs to 2.0 dB at ss_cold. The target is now a beta multiplier (XQN1 and
XQN2, 1 : 8, L = 2 um, at 10 to 18 uA; the difference of their V_GS across the rppd XQR), whose
current is about n U_T ln 8 / R(XQR): it rises where the poly is low and falls where it is
cold. A strong-inversion copy (XQP3, XQND, XNH at L = 8 um) carries it into the loop. The pair
then runs at (scratch operating point, a side) 1.86 mA at tt, 1.24 mA at ss_cold, 1.89 mA at
ss_hot, 2.32 mA at ss_hot_bcs and 1.71 mA at ff_cold, with VCM at 0.754, 0.770, 0.806, 0.843
and 0.699 V. The gain spans -1.04 dB (ss_hot_bcs) to +0.35 dB (ss_hot): 1.4 dB against the
first cut's 2.9 dB, but below the window (design failures, VCM driver, gain as a ratio of
resistors).

Why ss_hot_bcs stays low: with an ideal current in place of the reference (scratch sweep, 55 to
130 uA), the gain there rises only to -0.45 dB at 3.3 mA a side and then falls, because at
85 C and 1.08 V the pair's gm saturates with current while its drains fall; and the VCM source
XP3 keeps 50 mV of V_DS - V_dsat only while VCM stays under about 0.85 V, 2.3 mA a side, where
the chain gives -1.0 dB. The reference is set to that limit at ss_hot_bcs (XP3 +63 mV at the
500 mVppd peaks, hd3 bench). The chain must find about +1.5 dB at 100 MHz at every corner (pair
or followers), or a pair whose V_GS is lower, before the gain row can close; the same gains then
sit in 0.45 to 1.85 dB.

**The knob.** The pair's current goes as 1/R(XQR) (rppd w = 2 um, l = 38 um, 4.9 kohm at tt).
10 % more current (XQR about 10 % shorter) moves the gain by +0.2 to +0.4 dB over the corners
and VCM up by about 20 to 26 mV, which at ss_hot_bcs costs XP3 the same in margin: with the
chain as it is, XQR cannot be shortened; once the chain gains, it can set the centre.

**Mismatch (design review R3).** sigma(VCM) over 30 samples at tt is 3.97 mV (vcm_sigma row,
offset bench). Scratch runs with mismatch drawn on one group at a time: the replica 3.4 mV (its
V_th, and w and l drawn once per instance: hence six one-finger instances), the reference chain
1.25 mV (XQN1 at 192 um2, the PMOS mirror at 256 um2 each, XQND and XNH at 128 and 640 um2, XQR
2 um wide), the rest 1.1 mV. The bias diode of imapi_bias no longer enters VCM. More replica
fingers would lower it further, at 0.14 to 0.19 mA a finger pair against the 3 mA budget.

**Loop and impedance.** Loop broken at the replica's gates (scratch loop-gain deck): crossover
12 to 22 MHz, 67 to 77 degrees of phase margin over the five corners, pads on their sources or
lifted. Worst abs(Z) with the pads open 16.8 ohm (ss_hot_bcs, near 0.65 GHz; vcm_impedance row).
A 1 mA step into VCM rings by 0.4 to 1.3 % (vcmstep bench, vcm_stability row); its first peak,
10 to 12 mV, comes 0.11 ns after the step.

**Headroom at the lower VCM.** At ss_cold the follower's gate vg sits at 0.09 V: its sink is a
3.2 kohm rppd, and XM2 (160 um) is wide so that x sits low enough for XM1 (V_DS - V_dsat +57 mV
at ss_cold, +54 mV at ff_cold at the operating point). The replica's sense devices XPR and XPM
sit near their V_dsat (-17 to +76 mV over the corners): they are matched at nearly equal V_SD,
which holds the ratio, and carry no signal.

**Current.** The driver draws 2.65 mA at tt, 2.08 at ss_cold, 2.46 at ss_hot, 2.62 at ss_hot_bcs
and 2.81 mA at ff_cold (scratch operating point), under its 3 mA.

**Start-up.** The beta multiplier has a zero-current state; XSP, XSN and XSU kick it out and are
off once nd rises (st at 4 to 8 mV). From zero, VDD and IREF up in 10 us, VCM charges the
benches' two 1 uF coupling capacitors through XP3 and settles within 10 mV of its operating
point in 0.61 ms (ff_cold) to 0.95 ms (ss_hot_bcs); at 2 ms it is within microvolts at every
corner (startup row); the rail clamp peaks at 0.16 to 8.4 uA during the ramp.

**ESD.** In the +-1 A events VCM does not follow P2: XM1 turns on, lifts x to VCM, and XM2's
channel holds VCM near +2.0 V, taking 155 mA to VSS (XP3's drain diode 7 mA to VDD); at -1 A VCM
sits near -2.3 V, XM2 carries 98 mA and XNX and XM1's junctions 3 mA (scratch esd deck with
current probes, ss_hot). XP3, XM1, XNX and XM2 run on the RF card. The esd rows hold: +2.71 V
(ss_hot_bcs) and -1.37 V (tt) at the gates.

## Layout of the core

`make gds` runs `layout/imapi_core.py` (gdstk, in the venv): every device is the kit's PCell from
KLayout's SG13_dev library, drawn one KLayout run a device by `layout/pcell.py` into
`build/layout/pcells/`, and placed and wired by coordinates; `layout/kit.py` holds the layers, the
few rules the wiring uses, via stacks and guard rings. Device sizes and counts are named constants
at the top of the script beside their schematic names. `make layout` then runs
`signoff/imapi_core.toml`: the kit's KLayout DRC, Magic and netgen LVS, capacitance extraction and
the `core` bench (the ac bench's circuit with the extracted core and the other blocks as
schematics). `make png` draws `doc/imapi_core.png` from the GDS.

Floorplan of the third revision (199.0 x 150.4 um, 29 930 um2 of 40 000; the P half drawn, the N
half its mirror about the vertical axis, so P and N see the same wiring): along the pad edge the
VSS rail (TopMetal2) with the PADP, P2P, VGB, VCM, P2N and PADN pins; per side stage 1 under its
pad pin and stage 2 under its P2 pin, rail straps outside and IO toward the axis, both stages'
VDD straps joined by a 3 um TopMetal1 bar over their tops that runs up the side edge to the VDD
rail (nine TopVia2 cuts, 1.2 A). Between the two stage 2s the terminations (VCM heads meeting on
the axis) and the 310 um gate rhigh from VGB in eleven segments. Over the stages the gate
capacitors, fed from stage 2's IO by a short TopMetal1 bridge, their Metal5 (MINUS) the gate;
over those the tail capacitors, with the followers' gate rhigh under them. On the axis: the
tails (ABBA), the pair in two rows of four-finger units (ABBA / BAAB, dummies at both ends, one
tie ring) about a shared drain band (OP on Metal3, ON on Metal1, OP-ON 0.9 fF), the loads (BBAA)
over the second row; between each gate capacitor and the tails the two hv clamps, each in its
guard ring. Above the pair the coupling capacitors, 11.6 um apart, each follower on its
capacitor's top edge with its sink just above, a p+ tie beside each follower and sink at its
outer end and another along each sink over its VSS bus (every part of an N+ active within 20 um
of a substrate tie, latch-up rule LU.b), the sinks' local bias on the axis, then the VDD and VSS
rails along the top edge. The second revision's floorplan (199 x 134.5 um) is described
by the items below where they still hold.

- pi stages: each hv device is four rows of 25 fingers of 1 um (the schematic's 100 fingers;
  Magic extracts one device a finger). Sources and gates go to Metal1 + Metal2 rail bars and a rail
  strap; each drain column goes straight up through a 2 x 2 via stack to a TopMetal1 plate over
  the rows, the stage's IO. Every hv array sits in its own guard ring (p+ to VSS around the NMOS,
  n+ in the n-well to VDD around the PMOS) inside one ThickGateOx.
- gate clamps: each two rows of 12 fingers of 1 um (the schematic's ng=2 m=12), drains on a
  Metal2 bus in the band between the rows, sources and gates on Metal1 rail bars that join the
  guard ring (p+ to VSS, or n+ in the n-well to VDD), ThickGateOx over each; the NMOS clamp's ring
  meets the tails' VSS heads, the PMOS clamp's ring a load's VDD head.
- pair: 18 units of two 2 um fingers in the order ABBAABBAABBAABBAAB; neighbouring units of one
  device share an active (a four-finger device around a common source), so the row is ten devices
  and a dummy unit at each end (every terminal on VSS), 27.3 um long (38 um with each unit in its
  own active). The centroids of the two halves are 0.11 unit apart. A p+ tie runs along the row's
  bottom and ends, none under the drain buses. Sources and gates go down (SP Metal2, SN Metal3,
  GP Metal4, GN Metal5), drains up: OP on Metal3 0.8 um above the active, ON on Metal2 1.6 um
  above OP, 0.3 um wide; each via stands at the end of its stripe that faces its bus.
- loads and tails: each resistor as two halves of half its width in parallel (w=4u and w=5u,
  the same length), in the order ABBA over (loads) and under (tails) the row's centre, each head a
  short via to its bus. Interdigitation costs nothing measurable here: the same floorplan with
  each resistor's halves side by side (AABB) gave 8.553 GHz at ss_hot against 8.551 GHz (scratch
  variant of the script, core bench, commit 1a01425), since both drain buses span the row anyway.
- followers and sinks: one 36-finger follower and one 32-finger sink a side, side by side across
  the axis; the followers' drains on a Metal1 comb to the VDD spine, sources and sink drains on
  the OUT bus (Metal3) between the rows, OUT on Metal3 up to the top edge; the gate bar below the
  follower on a stack straight into the coupling capacitor's Metal5 plate. The sinks' gates (NB2)
  meet on the axis under XBD; XBN, XBP and XBQ stand above, the PMOS pair in its n-well.
- supply current: where the tails' 4.9 mA, the loads' 4.9 mA, the followers' 3.2 mA and each
  sink's 1.6 mA join a spine or rail, and on the load and tail heads (1.2 mA each), Via1 to Via4
  are arrays of 2 to 20 cuts a level rather than single cuts (the followers' and sinks' TopVia1
  and TopVia2 stay one or two cuts); the pair's own stripes keep one cut each (0.27 mA at most).
  The kit's current-density limits are not in its decks here, so no check holds these against
  them.
- Labels on metal in the top cell: every port, OP and ON, and the pair's gates GP and GN on their
  trunks (the core-level nets that the esd bench probes as xdut.xc.gp and xdut.xc.gn).

**ESD width rule.** Metal and cuts on a path of the 1 A, 100 ns event carry at most 0.2 A per
um^2 of cross-section (2e7 A/cm^2). Adiabatic heating of aluminium (rho about 3e-8 ohm m,
c about 2.4e6 J/(m^3 K)) reaches its melting point (about 630 K above ambient) in 100 ns at about
7e7 A/cm^2; the rule stays a factor 3.5 below that in current, 12 in heat. With the kit's metal
thicknesses (Metal1 0.42, Metal2 to Metal5 0.49, TopMetal1 2.0, TopMetal2 3.0 um) that is
2.5 um of TopMetal1 or 1.7 um of TopMetal2 for 1 A, and 7.2 mA a Via1 to Via4 cut
(0.19 um square), 35 mA a TopVia1 cut, 162 mA a TopVia2 cut. As drawn: each pad and P2 port is
3.0 um of TopMetal1 from the core's edge into the stage's IO plate (1.2 A); the stage's IO plates
are TopMetal1 over the rows; each stage's VSS strap lands on the VSS rail with six TopVia2 cuts
(0.97 A) and its VDD strap (2.6 um of TopMetal1, 1.04 A) lands on the VDD rail with nine
(1.46 A); the rails are TopMetal2 2 to 6 um wide. P2 reaches the termination (up to 214 mA, ESD
above) on 2 um of TopMetal1 (0.8 A) and a stack over the head's 10 um width (84 cuts a level,
0.6 A; 11 TopVia1 cuts, 0.38 A). The gate capacitor's TopMetal1 joins stage 2's IO along its
length; the gate network's 3.4 mA at most (ESD above) takes one cut a level into the gate rhigh,
the clamps' Metal2 drain buses and the 0.2 um Metal4 trunk (20 mA). Inside an array each drain
column carries 1/26 of the device's current: at the simulated share of stage 2 (64 %, design
failures, ESD) that is 25 mA, 6.2 mA a cut of its 2 x 2 stacks; the full 1 A into one stage would
put 9.6 mA on each, a third over the rule, and 38 mA on its one TopVia1 cut, a tenth over.

**Extraction, third revision** (`make extract` at commit d1c2753, 860 fF of wiring in all; the
sizes in brackets are the first drawing's, with the 40 um coupling capacitor): wiring capacitance
a node in fF, the second revision's beside it:

| node | third revision | second revision | what most of it is (Magic on test structures of the drawn devices) |
|---|---|---|---|
| PADP | 45.7 | 45.5 | stage 1's IO plate and its drain stacks |
| P2P | 67.6 | 62.7 | stage 2, the bridge to the gate capacitor and the feed to the termination |
| OP | 30.6 | 17.7 | the 48-finger pair's drain-source stripes 9.8 fF, the coupling capacitor's top plate (8 fF at 40 um) |
| follower gate | 25.7 (30.3) | 19.9 | the coupling capacitor's Metal5 plate (16.7 fF at 40 um; the kit's cap_cmim model has none), the gate poly and bar 6 fF |
| pair gate (GP) | 55.9 | 36.6 | the gate capacitor's plate, the gate poly, the clamps, couplings to SP, VDD and P2 |
| OUTP | 32.2 | 22.5 | the follower's and sink's stripes 19 fF |
| SP | 55.0 | 24 | the tail capacitor's plate, the source buses |

The aims given for the drawing (P2 70, GP 45, OP 24, OUT 26, follower gate 26 fF) were met only
at P2: the rest is fixed by the device sizes, as the test structures show. The bandwidth costs
about 40 MHz a fF on OP-ON, OP-GN and between the follower gates, which the drawing cut hardest.
core_bandwidth after the capacitor resizing: in the sign-off figures below.

## Sign-off on the extracted core

The netlist and the merge hold for both revisions; the figures in this section are the second
revision's (the third revision's: Gain closure, Figures of the third revision).

**The simulated netlist.** `make extract` runs `signoff extract signoff/imapi_core.toml
imapi_core` (Magic, capacitance) and `tools/merge_fingers.py`, which writes each device's
fingers as one instance with m = their count: Magic writes one instance a finger, 1,079 MOS
fingers, 896 of them the pi stages' and gate clamps' hv devices, all off in operation. Merged
fingers share model, gate, bulk, W, L and drain/source nets; ad/as and pd/ps are averaged after
putting each finger the same way round, so the drawn junction totals stay; every wiring
capacitor is copied. The kit's card evaluates one finger and multiplies it (mult = m), so
JUNCAP2's per-finger limit (design review F7) still counts per finger. `signoff/imapi.toml`
names the result as the core's `extracted` netlist, which signoff matches to the schematic and
to Magic's capacitance before any bench runs. Mismatch: the kit draws w and l once an instance,
so a merged device sees one draw, as the schematic's multi-finger instance does, where Magic's
netlist would average one draw a finger; V_th mismatch scales with m in both. Against Magic's
netlist, the same decks (commit 56649f7, layout unchanged since):

| run | Magic's netlist (a finger an instance) | merged | run time, one core |
|---|---|---|---|
| hd3 at tt: hd3_dbc / at the drains / at P2 | -47.294 / -47.207 / -94.090 dBc | -47.294 / -47.207 / -94.114 dBc | 11.5 min / 25 s |
| esd at ss_hot: vg_max_v / vg_min_v / P2 max / P2 min | +2.1449 / -1.1909 / 11.248 / -9.4432 V | +2.1449 / -1.1905 / 11.248 / -9.4432 V | 7 min (eight runs sharing the cores) / 17 s |
| operating point at ss_hot (172 nodes) | | every node within 0.2 mV, the same supply current | |

(`signoff sim signoff/imapi.toml hd3 --corner tt` and `esd --corner ss_hot` before and after
the `extracted` key; the merged esd run is the sign-off run's.) With the merged core the whole
sign-off takes 12 minutes of simulation on eight cores; with Magic's netlist it did not end in
CI's two hours (design failures).

**Figures on the extracted core.** `bash .ci/run` on a fresh clone of commit 811898e (17 min 11 s
in all, 99 min of CPU; `signoff run signoff/imapi.toml`, every locked corner, verdict OPEN):

| corner | gain_db | bw_ghz | gd_ripple_ps | gain to the drains (dB) | bw_p2_ghz | S11 worst (dB) | hd3_dbc | noise (mVrms) | vcm Z open (ohm) | ring (%) | settle (ms) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.82 | 9.25 | 2.37 | 1.22 | 22.1 | -14.1 | -47.3 | 0.333 | 14.6 | 0.66 | 0.75 |
| ss_cold | -0.78 | 8.59 | 2.24 | 1.14 | 22.0 | -13.0 | -43.8 | 0.293 | 15.1 | 0.43 | 0.90 |
| ss_hot | -0.50 | 8.33 | 2.69 | 1.60 | 21.8 | -12.8 | -45.4 | 0.351 | 15.8 | 0.67 | 0.89 |
| ss_hot_bcs | -2.03 | 8.54 | 5.11 | 0.17 | 21.8 | -14.7 | -48.2 | 0.396 | 16.8 | 1.26 | 0.95 |
| ff_cold | -1.61 | 10.08 | 3.28 | 0.36 | 22.3 | -15.5 | -48.2 | 0.316 | 13.4 | 0.62 | 0.61 |

ESD, same run, at the gates (max / min), P2 and V(VDD): tt +2.02 / -1.17 V, ss_cold +2.17 /
-1.23 V, ss_hot +2.14 / -1.19 V, ss_hot_bcs +2.13 / -1.12 V, ff_cold +1.93 / -1.09 V; P2 +9.3 to
+11.2 V and -8.4 to -9.4 V; V(VDD) 1.00 to 1.20 V; stage 2 carries 57 to 59 %. Offset 9.53 mV at
worst (ff_cold, sample 92 of 100); power 11.8 mW at tt; the startup row's error is under 3 nV
at 2 ms, and the rail clamp peaks at 0.2 to 9.5 uA during the ramp. Mismatch (30 samples):
sigma(VCM) 3.03 mV at tt; the gain moves by sigma 0.04 to 0.09 dB, to -2.12 dB at worst
(ss_hot_bcs); HD3 -43.5 dBc at worst (ss_cold). The gain row misses at every corner (design
failures, four attempts; signoff/pending); group_delay_ripple, a stretch row, reads 5.11 ps at
ss_hot_bcs against 5 ps.

**Headroom at the 500 mVppd peaks** (the schematic, whose device names the hd3 post reads:
`signoff sim signoff/imapi.toml hd3 --schematic --corner tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold
--samples 0` at commit 811898e), least V_DS - V_dsat over the cycles, in mV:

| corner | pair (XM1, XM2) | sinks (XSP, XSN) | followers | VCM source XP3 | XNX | hd3_dbc |
|---|---|---|---|---|---|---|
| tt | 404 | 208 | 361 | 291 | 207 | -46.7 |
| ss_cold | 408 | 72 | 444 | 185 | 317 | -43.2 |
| ss_hot | 234 | 68 | 354 | 101 | 180 | -44.8 |
| ss_hot_bcs | 242 | 89 | 370 | 63 | 176 | -47.5 |
| ff_cold | 608 | 355 | 376 | 488 | 238 | -47.7 |

Every device keeps the 50 mV that the review asks for. HD3 is -43.2 dBc on the schematic and
-43.8 dBc extracted at ss_cold, inside the review's aim of -43 dBc. The bandwidth on the schematic
(no wire loads, protection included; `signoff sim signoff/imapi.toml ac --schematic --corner
ss_hot,tt --samples 0` at commit a809a3f) is 10.68 GHz at ss_hot and 11.78 GHz at tt, above the
review's 9.4 GHz aim; extraction takes 22 % of it at ss_hot (8.33 GHz), more than the 5 to 15 %
the review assumed. Of the aims, only the gain row is missed.

## The drawn blocks (fourth revision)

The rail clamp, the bias mirror, the gate bias and the VCM driver are drawn as the core is: one
gdstk script a block in `layout/` (`imapi_clamp.py`, `imapi_bias.py`, `imapi_vgb.py`,
`imapi_vcm.py`) over `layout/kit.py`, which now also holds the wiring helpers that the core's
script had (a block being drawn, a MOS with its stripes and gate bar wired to buses, resistor and
MIM placement, via columns, the GDS writer). Each places the kit's PCells with the schematic's
sizes and wires them by coordinates, with no router. Every port is labelled on its metal with a
pin shape (the metal's pin datatype), which Magic's LEF abstract takes as the pin; the core's
probe labels GP and GN are text alone, so they are no pins.

**What each drawing keeps.** The rail clamp carries 1 A for 100 ns: XMC is four rows of 125
fingers of 5 um about two shared drain bands, sources on three rails, and every metal and cut of
the pulse's path meets the ESD width rule (0.2 A/um2, 7.2 mA a Via1 to Via4 cut; the script counts
the cuts a level and stops where a level falls short: 532 cuts a level on a drain band of 0.5 A,
152 TopVia1 and 14 TopVia2 cuts into its strap), up to two 28 um TopMetal2 straps that are the
block's VDD and VSS pins on its long edge, where the macro will meet the core's pi stages. The
gate bias matches what sets VGB: XQN1's sixteen fingers as eight units of two spread among XQN2's
128 about each row's centre, in four like rows with end dummies; XQP1 and XQP2 interdigitated in
one row (ABBA) between XQP4's rows; XQR one 2 um wide body; the replica's two fingers drawn as the
pair's are (2 um at 0.13 um, gate bar 0.5 um from the active, 2-finger dummies, a tie ring) on the
edge that will face the pair, beside its nine tail units drawn as the core's tail halves. The VCM
driver matches its ratio: XRU and XRV as one row of 5 um rppd units (20 and 3, XRV's spread among
XRU's, a dummy at each end), the keeper's XRK1 and XRK2 as one row of 20 um rhigh units (33 and
5) beside it; the output devices are rows of fingers hanging from the VCM bus on the top edge
(XM1 and the keeper's follower in their own well on VCM), VCM's bus, XM2's drain vias and its VSS
bar sized for the 0.16 A of the +1 A event. The bias mirror is small: the diode, the link and the
power-down switch in one tie ring beside the 2.4 pF.

**The merge, for the blocks.** `make extract` runs each cell's extraction in its own
configuration and `tools/merge_fingers.py` with the cell's schematic. Three things came with the
blocks. First, rfmode: Magic writes none and the kit's netgen setup ignores it, so LVS cannot see
it lost, and the clamp's XMC and the VCM driver's XP3, XM1, XNX and XM2 would fall to the lv card
that has no junction resistance (design review, round four); the merge sets each merged device's
card from the schematic (an rfmode that the extraction names is set aside: signoff's extraction
marks fingers by their gate net, which XNX shares with the plain XNPB), stops where a schematic RF
device finds no merged instance, and a test reads every merged netlist for it. Second, names: a
block's merged device takes its schematic name (XP3, XMC), so that benches probe it as in the
schematic (the hd3 bench's margin of XP3, the startup bench's clamp current); where two schematic
instances share model and terminals (the replica's XMR1 and XMR2) their fingers are shared out
again, one instance each, so that their mismatch is drawn apart as the schematic's is. Third,
floating nets: the extraction keeps each poly resistor's body as a net of its own on an Rfloat of
1e15 ohm, 142 of them in the five cells (66 in the VCM driver's divider rows); they made every
transient several times slower (design failures), and the merge eliminates them by Kron reduction
of the capacitance network, exact for the benches (hd3 at tt -45.105 dBc before and after,
`signoff sim signoff/imapi.toml hd3 --corner tt` at commits b88c4e1 and 3a04652); only the bodies
go (found by the net name that Magic gives a body's corner in the GDS), so that a wire that
reaches no device keeps its capacitance.

**The blocks' own rows** (each configuration's limits file, the project's own, at the five locked
corners; the bench instantiates the extracted block and loads it as the IP does):

| block | row | bench |
|---|---|---|
| rail clamp | V(VDD) at most 1.65 V for +1 A into VDD (10 ns rise, 100 ns), unpowered | `benches/clamp.sp` |
| bias mirror | one bias unit at V_DS = 0.5 V carries 90 to 110 uA (review H3) | `benches/biasunit.sp` |
| gate bias | V(VGB) within 10 mV of its operating point 200 us after a 10 us VDD ramp from zero, the two gate rhigh and coupling capacitors on VGB | `benches/vgbramp.sp` |
| VCM driver | abs(Z(VCM)) at most 20 ohm from 10 MHz to 12 GHz, 1 mA AC, the two terminations on VCM with their far ends open | `benches/vcmzb.sp` |

The VCM driver's row is the hardest of the four: with the terminations' far ends open nothing
damps the follower's inductive output, where the top's vcmz bench still has P2's load. The first
drawing read 20.3 and 21.0 ohm at ss_cold and ss_hot (its schematic 20.4 at ss_hot); the damping
resistor XRD went from 28 to 24 ohm, which the vcmstep ring allows (design failures). Each block's
size, area and row at every corner are in the datasheet's Layout section, generated from the
blocks' own sign-off runs.

**Planted faults on drawn blocks.** A fault that patches a drawn block patches its script too and
rebuilds (`build = "make extract"`; the Makefile redraws and re-extracts only the cells whose
script or schematic changed): pd_sense_inverted and vgb_no_kick change the gate bias's table of
small devices, vgb_replica_drain_on_vdd runs the replica's drain to the PMOS rows' well tie,
vcm_cap_only places only XRD's and XCD's PCells, vcm_no_damping joins XRD's heads. The new layout
fault vcm_divider_swapped (signoff/imapi_vcm.toml) takes the follower gate from the wrong
junction of the divider row: LVS fails on vg and vb.

## Crossings and 1.0 Vppd

`make crossings` at commit 3315885 (tools/crossings.py writes a configuration with the benches
and cells of signoff/imapi.toml and no rows; runs outside CI), extracted core:

| bench | ff_hot_lowv (ff, bcs, 1.08 V, 85 C) | ff_cold_wcs (ff, wcs, 1.32 V, -40 C) |
|---|---|---|
| ac: gain_db / bw_ghz / gd_ripple_ps | -1.68 / 9.25 / 5.25 | -0.27 / 9.60 / 2.30 |
| hd3_dbc (500 mVppd) | -47.1 | -45.9 |
| sparam: S11 worst, P / N (dB) | -15.1 / -15.1 | -13.4 / -13.4 |
| noise vn_in_mvrms | 0.383 | 0.286 |
| vcmz: worst abs(Z), pads open (ohm) | 15.6 | 14.3 |
| vcmstep ring_pct | 1.13 | 0.35 |
| offset bench: V(VCM) (mV) | 736 | 670 |
| hd3_1v: HD3 at 1.0 Vppd (dBc) | -33.3 | -35.1 |

At the crossings every row holds as at the locked corners, except the gain, low as at every
corner (the gain row's pending entry covers it), and the group-delay ripple, a stretch row, at
5.25 ps at ff_hot_lowv (5.11 ps at ss_hot_bcs): neither is a new miss, so no row was added.
The first cut's 2.37 dB at ff with wcs passives is now -0.27 dB: the beta multiplier moved the
spread, and the whole window sits low.

**1.0 Vppd** (the amplitude of the RLM row; second review of the plan, case 1): hd3_1v at tt
-35.1 dBc and at ss_cold -31.3 dBc (extracted); on the schematic -34.5 and -30.6 dBc, with the
pair 152 and 140 mV above V_dsat, and the followers' sinks +77 mV at tt but -61 mV at ss_cold,
in triode at the negative output peak. The transistors compress at 1.0 Vppd, most at ss_cold,
so the model's tanh is fitted up to 1.0 Vppd and held to the transistors there (signoff/pending,
model).

## Benches and their figures

The stimulus and figure definitions common to all benches are the architecture's (Bench
conventions); each deck's title line names its case and its second line how it is run. What the
decks and their post scripts add:

- **ac** (ac.raw): EMFs +1 and -1, so V_a = 1 V. gain_db is printed only if H is not inverted
  at 100 MHz (an exchanged output or pad pair is reported, not accepted); the same figures at P2
  (bw_p2_ghz) and at OP/ON (gain_op_db) are printed for the review. **core** is the same circuit
  and post under signoff/imapi_core.toml, with the other blocks included as schematics.
- **sparam** (sparam_padp.raw, sparam_padn.raw): port 1 is PADP, port 2 PADN; each port's
  reference plane is the node after its 50 ohm, so the 1 uF to the pad (the module's coupling
  capacitor) belongs to the device; the undriven port is its own source at zero EMF. With port k
  driven, S_kk = 2 V(p_k)/E_k - 1 and S_jk = 2 V(p_j)/E_k. The post checks that each run drives
  the pad it claims, prints the worst abs(S11), abs(S22) from 10 MHz to 12 GHz and writes the
  two-port as imapi.s2p (Touchstone, scikit-rf) in the run folder.
- **hd3** (hd3.raw): EMFs +-0.25 V in antiphase (V_a 500 mVppd); 3 ns to settle, then 5 whole
  cycles at a fixed 1 ps step ceiling. The DFT over those cycles is resampled on an even grid
  (512 points a cycle), so harmonic k sits on bin 5k and needs no window:
  X_k = (2/N) sum x(t_n) exp(-j 2 pi k f0 t_n), HD_k = 20 log10(abs(X_k)/abs(X_1)). The output
  must be in phase with V_a. margin_NAME_v is the least abs(V_DS) - abs(V_dsat) over the cycles
  of every device the deck saves (schematic names only).
- **noise** (noise.raw, noise_ac.raw): the sources' 50 ohm are noisy at the run's temperature,
  the EMFs are not; one .ac point gives H(100 MHz); vn_in_mvrms = sqrt(integral of the output
  density over exactly 10 MHz to 14 GHz)/abs(H), also vn_out_mvrms. The kit's rppd makes its own
  4kTR (checked in a one-resistor .noise deck), so no resistor needs an added source.
- **offset**: vos_mv as in the conventions, from the sample's own .ac point; also the output
  offset and V(VCM) at the operating point (vcm_mv, whose spread is the VCM driver's mismatch).
- **esd** (esd_CASE.raw, and esd_CASE_i.raw resampled on an even 50 ps grid, where `linearize`
  skips a listed device that is not in the netlist with a warning and `write` would stop): four
  transients (alterparam and reset between them), +1 A into PADP and PADN, then -1 A; VSS = 0,
  the other pad open, 150 ns each. vg_max_v and vg_min_v are the extremes of V(GP) and V(GN)
  over all four cases (a gate coupled through a capacitor swings back on the falling edge);
  vp2_max_v and vp2_min_v the same at P2P and P2N; vdd_peak_v; stage2_share_pct is I(LS) of
  the driven pad's model over the pulse current, averaged from 20 to 110 ns, the larger of the
  two positive cases; igate_peak_ma (gate capacitor plus gate resistor current) and
  iterm_peak_ma (termination resistor), each from power over voltage. A current that stays zero
  while its device sees a voltage (ngspice writes zeros for a device not in the netlist) is
  reported and not printed; each case is checked to drive the pad and polarity its name says.
- **power**: mean of V(VDD) I(VDD) over 200 ns from the operating point.
- **vcmstep** (vcmstep.raw): the step at 10 ns, the run to 610 ns (crossover 10 to 30 MHz).
  The final value is the mean over the last tenth of the record, which must have settled; the
  first peak is the largest deviation before V(VCM) first crosses it; ring_pct as in the
  conventions (0 % if it never crosses). Also vcm_peak_mv, vcm_t_peak_ns and vcm_final_shift_mv.
- **vcmz** (vcmz.raw, two plots): Z = V(xdut.vcm)/1 mA. Run 1 with the pads on their sources
  (the 2 x 100 ohm through terminations and sources shunt the driver: at most about 50 ohm),
  zvcm_max_ohm and zvcm_fmax_ghz; run 2 with the sources lifted (1 Tohm), so that below the
  pads' capacitance the driver is seen alone, zvcm_open_max_ohm and zvcm_open_fmax_ghz; also
  each run's value at 10 MHz.
- **startup** (startup_op.raw, startup.raw): the operating point at the full supply (found with
  `.nodeset v(xdut.vgb) = 0.75`, near VGB's working value), then 2 ms with uic from 0 V at a
  100 ns step ceiling. vcm_err_mv = abs(V(VCM) at 2 ms minus the operating point's) and
  vgb_err_mv the same for V(VGB); vcm_settle_ms and vgb_settle_ms, the time after which each
  stays within 10 mV of it;
  idd_err_pct, the supply current at 2 ms against the operating point's; clamp_peak_ma, the
  rail clamp's largest drain current.
- **pd** (pd_on.raw, pd_off.raw, pd_tran.raw, pd_dd.raw, pd_se.raw): the operating point with PD
  low (the driver's level, vcm_driver_v), then PD at VDD with IREF's source off (the keeper's
  level, vcm_keeper_v; keeper_offset_mv is their difference; vgb_pd_mv, nbias_pd_mv, vout_pd_v);
  pd_current_ua, the mean of -I(VDD) over 200 ns of transient from that point; then .ac in
  power-down from 10 MHz to 12 GHz with the EMFs in antiphase: with the incident common-mode wave
  zero, SDD11 = (2 (V(p1) - V(p2)) - (E1 - E2)) / (E1 - E2) exactly, whatever the symmetry
  (pd_sdd11_max_db, the worst over the band); then pad P alone, S11 = 2 V(p1)/E1 - 1
  (pd_s11p_max_db, printed, not judged). The post checks that each case drives PD as it claims.
- **wake** (wake_op.raw, wake.raw): the reference operating point with PD low, found with
  `.nodeset v(xdut.vgb) = 0.75`; the transient starts from PD's value at time zero (high), the
  power-down operating point, and PD falls in 100 ps at 1 us (IREF on throughout); 51 us at a
  10 ns step ceiling. wake_vgb_us, wake_vcm_us and wake_vocm_us: from PD's edge (its 50 % point)
  until each of V(VGB), V(VCM) and (V(OUTP) + V(OUTN))/2 stays within 10 mV of the reference;
  wake_up_us, the largest; wake_gates_us and wake_gates_5mv_us, the later of the two gates at
  10 and 5 mV. A node still outside its band at the record's end gives no figure.

The post scripts share imapi/bench.py: a post reads the deck's files in $SIGNOFF_DIR (or the
folder given as its argument) and prints `name = number`; a figure that can't be measured is not
printed (its row then fails as not measured) and the reason goes to stderr (post.log); a missing,
empty or truncated raw file stops the post with a non-zero exit, which voids the run.

## HD3 against amplitude

`make crossings` also runs hd3_amp, the hd3 deck with the EMFs' amplitude as a parameter
(V_a = 2 ea), at every locked corner: `signoff sim build/crossings/crossings.toml hd3_amp --corner
tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold --at ea=0.05,0.125,0.25,0.375,0.5 --out build/crossings/runs_amp`
at commit a4715bb, extracted core. hd3_dbc in dBc:

| V_a (Vppd) | tt | ss_cold | ss_hot | ss_hot_bcs | ff_cold |
|---|---|---|---|---|---|
| 0.1 | -75.3 | -71.8 | -73.9 | -76.6 | -76.1 |
| 0.25 | -59.4 | -55.9 | -57.8 | -60.6 | -60.2 |
| 0.5 | -47.3 | -43.8 | -45.4 | -48.2 | -48.2 |
| 0.75 | -40.2 | -36.7 | -37.6 | -40.5 | -41.4 |
| 1.0 | -35.1 | -31.3 | -31.6 | -34.6 | -36.8 |

The 0.5 Vppd column equals the sign-off run's hd3 row at every corner. Up to 0.5 Vppd HD3 rises as
the cube's 40 dB a decade (15.9 dB from 0.1 to 0.25 Vppd at tt, 12.1 dB from 0.25 to 0.5); from 0.5
to 1.0 Vppd it rises 12.2 dB at tt, 12.5 dB at ss_cold and 13.8 dB at ss_hot. At 1.0 Vppd ss_hot
(-31.6 dBc) is as compressed as ss_cold (-31.3 dBc), where the follower sinks are in triode at the
output trough (Crossings and 1.0 Vppd, above); the margins at ss_hot at 1.0 Vppd were not read
(they need the schematic run). The model's tanh has to be held to the transistors at both corners.

## PAM4 eye: the stimulus, the measurement, the eyetr and eye benches

**Stimulus** (imapi/pam4.py; architecture, Bench conventions). PRBS8 (x^8 + x^6 + x^5 + x^4 + 1,
seeded with ones) read over two periods gives 510 bits; each pair, first bit the more significant,
is one Gray-coded symbol (00, 01, 11, 10 -> 0, 1, 2, 3). 255 being odd, every bit is once the high
and once the low bit: 255 symbols, 63 zeros and 64 of each other level, all 16 transitions, runs of
at most 4. 14 GBd; each edge a straight ramp of 33.3 ps from the symbol boundary (20 ps from 20 to
80 %). Symbol s puts pad P's EMF at -0.5 + s/3 V and pad N's at its negative: 1.0 Vpp differential
across the matched 100 ohm (V_a = EMF_P). The EMFs stay at 0 V for 200 ps (the operating point, the
pattern's middle), then run the pattern's last 16 symbols, the 255 measured ones and its first 8:
20.13 ns. The PWL points are written inline into benches/pam4_emf.inc (`make pam4`), which both eye
decks include; a test holds the committed file equal to the generator's text.

**Measurement** (imapi/eye.py). Every measured symbol is sampled at its start plus one common delay,
tried from 0 to 4 symbol periods in steps of a 64th of a period (1.1 ps), which takes in the chain's
delay and the phase. At each delay the samples fall into four groups by symbol; with the levels
ascending (an inverting output turned over), each of the three eyes is the least sample of the upper
level less the greatest of the lower, and the delay kept is the one whose least eye is largest. The
level means V0 to V3 are the groups' means there, and RLM follows IEEE 802.3 clause 120D.3.1.2
(V_mid = (V0 + V3)/2, ES1 = (V1 - V_mid)/(V0 - V_mid), ES2 = (V2 - V_mid)/(V3 - V_mid),
RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2)). A record that ends before the last symbol's longest
delay, or whose step is coarser than a 16th of a period, is an error, not a figure.

**eyetr** (benches/eyetr.sp, the pam4_eye row): imapi_top with the core extracted, the hd3 bench's
sources and loads, a 1 ps step ceiling, 42 s at tt on one core. `signoff sim signoff/imapi.toml
eyetr --corner C` at commit 21e11bf (extracted core unless noted); the row holds at tt only, the other
corners are for the model's fit:

| corner | eye_min_mv | eyes lo / mid / hi (mV) | rlm | V3 (mV) | delay (ps) |
|---|---|---|---|---|---|
| tt | 216.3 | 216.3 / 256.4 / 216.6 | 0.919 | 404.0 | 91.5 |
| tt, schematic (`--schematic`) | 258.4 | 258.6 / 295.8 / 258.4 | 0.914 | 430.9 | 83.7 |
| ss_cold | 177.4 | 177.4 / 238.3 / 177.9 | 0.871 | 381.7 | 94.9 |
| ss_hot | 185.4 | 185.4 / 238.6 / 186.2 | 0.885 | 398.3 | 93.8 |
| ss_hot_bcs | 173.2 | 173.3 / 204.0 / 173.2 | 0.921 | 345.8 | 91.5 |
| ff_cold | 220.0 | 220.4 / 248.6 / 220.0 | 0.936 | 379.4 | 89.3 |

The pam4_eye row (at least 50 mV at tt) is met with 216 mV; `signoff run signoff/imapi.toml` at commit 6b3e794 (23 min on the shared machine, verdict OPEN: gain, gain_mismatch and model_bandwidth pending) read the same 216.331 mV. The transistors' RLM is 0.87 to 0.94,
under the stretch row's 0.95 at every corner, lowest at ss_cold, where hd3_1v reads -31.3 dBc; a
model that holds the transistors' compression reads the same, so pam4_rlm is expected to miss on
it. The step ceiling: the same deck at 0.5 and 2 ps (scratch copies, tt) gives 216.8 and
215.4 mV and RLM 0.9184 both times, against 216.3 mV and 0.9185 at 1 ps. The architecture's figures
of the first cut's schematic at tt (RLM 0.87, eyes 82, 151 and 82 mV) come from a circuit that has
since changed (gain, bandwidth, headroom) and a measurement that is not in the project, so they are
not compared here.

**eye** (benches/eye.py, a command bench; the stretch row pam4_rlm): benches/eye.sp, the same
sources and loads around the fitted model (`N1 padp padn outp outn 0 imapi_fit`), with
model/imapi_<corner>.mod in its include line and build/model/imapi.osdi (also loaded in every
simulation by the configuration's [spice] osdi). It prints rlm, the three eyes and the level
means, and exits non-zero when a file is missing or the compiled model is older than
model/imapi.va; its plumbing is also tested on a small model compiled with openvaf (tests).
`make eye` at commit 87e5807 (eyetr at tt, eye at the five corners; the model with its
slew-limited pole, the behavioural model below):

| corner | model: rlm | model: eye_min_mv | transistors (eyetr): rlm / eye_min_mv |
|---|---|---|---|
| tt | 0.921 | 195.5 | 0.919 / 216.3 |
| ss_cold | 0.878 | 148.1 | 0.871 / 177.4 (eyetr at 21e11bf) |
| ss_hot | 0.891 | 164.6 | 0.885 / 185.4 (same) |
| ss_hot_bcs | 0.925 | 167.3 | 0.921 / 173.2 (same) |
| ff_cold | 0.938 | 206.9 | 0.936 / 220.0 (same) |

The model's RLM lies within 0.003 of the transistors' at tt (the architecture asks 0.01) and
within 0.007 at the other corners; its eyes are 6 to 20 % smaller (the model is pessimistic in
height). Before the slew-limited pole the model read 0.937 at tt (design failures).
pam4_rlm (stretch, at least 0.95) misses at every corner on the model, as on the transistors.

**The eye against the model, and the sampling phase.** A trial of the eye bench on the fitted model
at commit 12489f5 of its own work (model/imapi.va and the tt and ss_cold fits of `make model`,
copied to a scratch folder; `signoff sim` of a scratch copy of signoff/imapi.toml whose eye command
adds `--model-root` for that folder, `eye --corner tt,ss_cold`) read RLM 0.937 at tt and 0.904 at
ss_cold, eyes 230 and 207 mV, against the transistors' 0.919 and 0.871: 0.018 and 0.033 apart,
where the architecture asks for 0.01 at tt. The fit's four-level RLM from its static transfer
(0.9358 against the transistors' 0.9359 at tt) does not see it: the transistors' eye levels move with
the sampling phase, the model's hardly. From the same eyetr and eye records (the level means at the
best delay moved by -15, -8, 0, +8 and +15 ps):

| record | RLM at those delays | RLM from symbols after two equal ones |
|---|---|---|
| transistors, tt | 0.901, 0.908, 0.919, 0.930, 0.938 | 0.925 |
| model, tt | 0.937, 0.937, 0.937, 0.939, 0.942 | 0.933 |
| transistors, ss_cold | 0.845, 0.855, 0.871, 0.891, 0.904 | 0.885 |
| model, ss_cold | 0.905, 0.903, 0.904, 0.909, 0.915 | 0.896 |

RLM rising with the delay means that the transistors' outer levels settle later than the inner
ones: a compression that depends on the signal's recent history (at ss_cold the followers' sinks
also leave saturation at the negative peaks at 1.0 Vppd, section Crossings and 1.0 Vppd), which a
static tanh before linear poles does not carry. Trials with a slew-limited pole in the model (13 to 16 V/ns on the differential output bring its eye to the transistors') point to the followers' slew on the falling edge, which a 1 GHz sine never reaches (design failures, the model's eye RLM); the model now carries it as a slew-limited pole (the behavioural model, below).

## The behavioural model (model/imapi.va) and its fit

**Equations.** x = V(PADP,PADN), with each pad on 50 ohm to a held common mode vcm; the
compression u = x (tanh(w)/w)^(1/nk), w = (abs(x)/vlim)^nk, which is vlim tanh(x/vlim) at
nk = 1; gain, then three real poles n_k + tau_k dn_k/dt = n_(k-1) (tau_k = 1/(2 pi fp_k)), the
last one slew-limited, dn_3/dt = sr tanh((n_2 - n_3)/(sr tau_3)), which is the plain pole while
its rate stays well under sr (the followers' sinks discharging their loads on the falling edge); the
followers' coupling corner as the signal less its low-pass at fhp; ideal outputs vocm +- y/2,
so that the 100 fF loads and the followers' output poles sit inside the fitted poles.

**Fit** (benches/model.py, imapi/fit.py), at each corner on the extracted top in the ac and hd3
benches' fixture: gain = abs(H) at 100 MHz; the three poles by least squares on abs(H) in dB from
100 MHz to 1.3 f_3dB with the -3 dB point weighted ten times; fhp at the low -3 dB point; vlim and
nk by least squares on HD3 at V_a = 0.25, 0.5, 0.75 and 1.0 Vppd (1 GHz; 0.5 and 1.0 weighted
fully, the others by a tenth) and on the four-level RLM at 1.0 Vppd. The transistors' RLM is read
from the 1.0 Vppd sine: harmonics 0 to 9 over five cycles, each turned back by k times the
fundamental's phase, cosine parts only (rising and falling halves averaged), the transfer taken
at the input's +-peak and +-peak/3; the model's is its static u(x). The slew rate sr is found
last, by bisection on log(sr) (14 steps from 1 to 10,000 V/ns, a model run a step): the model's
fundamental at 5 GHz and V_a = 1.0 Vppd over its small-signal gain there equals the
transistors' (their 5 GHz run over their AC gain). A 1 GHz sine never reaches the limit
(2.8 V/ns at 1.0 Vppd against 11 to 14 V/ns), so the fits above are unchanged by it. The least-squares poles come
out coincident at every corner (three equal real poles, the flattest cascade of real poles; rms
0.06 to 0.14 dB over the band). Where the chain's HD3 grows faster than a cubic's between 0.5 and
1.0 Vppd (the hot corners: 13.9 dB per doubling at ss_hot against 12 dB), nk rises above 1.

**Figures.** `make model` at commit a8a5ddc (`signoff sim signoff/imapi.toml model --corner
tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold -j 2`; 66 to 80 s a corner on one core):

| corner | f_3dB tr / model (GHz) | bw_err (%) | gain tr = model (dB) | fp (GHz, x3) | fhp (kHz) | vlim (V) | nk | HD3 0.5 Vppd tr / model (dBc) | HD3 1.0 Vppd tr / model (dBc) | RLM tr / model |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.252 / 9.282 | 0.33 | -0.821 | 18.24 | 125 | 1.033 | 1.023 | -47.29 / -47.33 | -35.09 / -35.37 | 0.9360 / 0.9356 |
| ss_cold | 8.588 / 8.623 | 0.41 | -0.779 | 16.95 | 80 | 0.804 | 1.058 | -43.83 / -43.87 | -31.34 / -31.70 | 0.9004 / 0.9001 |
| ss_hot | 8.331 / 8.364 | 0.40 | -0.498 | 16.44 | 106 | 0.761 | 1.166 | -45.42 / -45.44 | -31.56 / -32.00 | 0.9055 / 0.9051 |
| ss_hot_bcs | 8.541 / 8.556 | 0.17 | -2.029 | 16.81 | 208 | 0.915 | 1.133 | -48.19 / -48.21 | -34.63 / -34.99 | 0.9338 / 0.9334 |
| ff_cold | 10.083 / 10.102 | 0.19 | -1.611 | 19.85 | 156 | 1.159 | 1.000 | -48.24 / -48.59 | -36.80 / -36.84 | 0.9466 / 0.9460 |

The slew rates, `make model` at commit 37f3b4a (every other figure of the table unchanged): sr =
13.2 V/ns at tt, 11.2 at ss_cold, 12.5 at ss_hot, 12.4 at ss_hot_bcs and 13.6 at ff_cold.

model_bandwidth 0.41 % at worst (10 % allowed); the model's HD3 within 0.35 dB of the
transistors' at 0.5 Vppd and 0.44 dB at 1.0 Vppd (1 dB allowed); RLM within 0.0006 (0.01
allowed). The HD3 at 0.5 Vppd equals the hd3 row's (-47.294 dBc at tt, -43.8 at ss_cold). At
1.0 Vppd the transistors' four-level RLM is 0.900 at ss_cold and 0.906 at ss_hot: the
compression the stretch row pam4_rlm (0.95) will see on the model; the model does not hide it.

**Planted fault** no_tail_zero (tests/faults/no_tail_zero.patch: the pair's 700 fF tail
capacitors left out of schematic and layout; `make extract` rebuilds the copy's GDS and
extraction). Scratch runs on a patched copy at commit 12489f5: bandwidth 9.25 -> 7.58 GHz at tt,
8.33 -> 6.77 GHz at ss_hot (7.03 to 8.46 GHz over the five corners: the bandwidth row fails at
four), and at tt the fitted poles move from 18.06 to 14.88 GHz (-18 %) while the gain stays
(-0.821 dB); the model follows the slower chain (bw_err 0.11 %).

## What the model and eye code computes

The definitions behind the model and eye benches' figures, as their code implements them.

**imapi/pam4.py**: the PAM4 stimulus of the eye benches, for the model and the transistors alike.

PRBS8 (x^8 + x^6 + x^5 + x^4 + 1, Fibonacci register seeded with ones, period 255 bits) read
twice in a row gives 510 bits; each pair of them, first bit the more significant, is one
Gray-coded symbol (00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3). 255 is odd, so the two periods make
255 symbols in which every bit is once the high and once the low bit of a symbol: the 2^8-1
symbol pattern. 14 GBd; each edge is a straight ramp of 20 ps / 0.6 = 33.3 ps, so 20 ps from
20 % to 80 %, starting at the symbol boundary.

Levels: symbol s puts the EMF of pad P at -0.5 + s/3 V and that of pad N at the negative of it.
Into the matched pads (50 ohm each, source and load) the differential voltage at the pads is then
half the differential EMF, -0.5 to +0.5 V: 1.0 Vpp across the 100 ohm load, V_a = EMF_P.

Time line of the deck: the EMFs sit at 0 V (the operating point's value, the pattern's middle)
for LEAD, then PREFIX symbols (the pattern's last ones, so that the first measured symbol has its
true history), the 255 measured symbols, and TAIL symbols (the pattern's first ones) so that the
last measured symbol is followed for the chain's delay.

    python3 -m imapi.pam4 --out benches/pam4_emf.inc     writes the deck's two EMF sources

**imapi/eye.py**: pAM4 eye of a sampled differential output: level means, eye heights, RLM.

Each measured symbol k is sampled at start(k) + d, one common delay d for all symbols, tried on a
grid of period/PHASES from 0 to max_delay (the chain's delay and the best phase in one search).
At each d the samples fall in four groups by symbol value; with the levels in ascending order
(an inverting output is turned over first), the three vertical openings are

    eye_j = min(samples of level j+1) - max(samples of level j),    j = 0, 1, 2,

and d is the one where the least of the three is largest. Level means V0..V3 (symbol order, as
the output gives them) are the means of each group at that d; RLM after IEEE 802.3, clause
120D.3.1.2:

    V_mid = (V0 + V3)/2,   ES1 = (V1 - V_mid)/(V0 - V_mid),   ES2 = (V2 - V_mid)/(V3 - V_mid),
    RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2).

A record that does not cover every measured symbol at the longest delay tried, or whose time
step is too coarse for the phase grid, raises EyeError; a missing or broken raw file raises
raw.RawError.

**benches/eyetr_post.py**: eyetr post: the PAM4 eye of benches/eyetr.sp's eyetr.raw (imapi/eye.py).

Prints eye_min_mv (the least of the three eye heights at the best common phase), eye_lo_mv,
eye_mid_mv, eye_hi_mv, rlm (IEEE 802.3 clause 120D.3.1.2), the level means v0_mv..v3_mv, the
best sampling delay after each symbol's start (delay_ps), and the same eye at the pads
(rlm_pad, eye_pad_min_mv): the stimulus as the pad network passes it. An inverting output is
reported and measured as it is.

**benches/eye.py**: eye command bench: the PAM4 stimulus through the fitted model at the corner $SIGNOFF_CORNER.

Runs benches/eye.sp in $SIGNOFF_DIR with model/imapi_<corner>.mod in its first include line and
build/model/imapi.osdi (make model-osdi) loaded, then prints rlm (the pam4_rlm row), eye_min_mv,
eye_lo_mv, eye_mid_mv, eye_hi_mv, the level means v0_mv..v3_mv and delay_ps (imapi/eye.py).
A missing or stale model file, an ngspice error or an unreadable eye.raw exits non-zero.

    SIGNOFF_CORNER=tt SIGNOFF_DIR=DIR .venv/bin/python benches/eye.py [--model-root ROOT]

--model-root: the folder that holds model/ and build/model/ (default: the project root).

**imapi/fit.py**: the behavioural model's fit (model/imapi.va) to runs of the transistors.

Linear part, as the model and the bench fixture give it (H = V(OUTP,OUTN)/V_a):

    H(f) = F(f) * gain * HP(f) * prod_k 1/(1 + j f/fp_k),   HP(f) = (j f/fhp)/(1 + j f/fhp)
    F(f) = (j w R C)/(1 + j w R C),  R = 2 rin, C = the fixture's 1 uF (each pad's source)

Compression, ahead of the poles, x = V(PADP,PADN): a tanh with a knee order nk,

    u = x * (tanh(w)/w)^(1/nk),  w = (abs(x)/vlim)^nk        (nk = 1: u = vlim tanh(x/vlim))

Four-level RLM (IEEE 802.3 clause 120D.3.1.2) of levels V0 < V1 < V2 < V3:

    V_mid = (V0 + V3)/2,  ES1 = (V1 - V_mid)/(V0 - V_mid),  ES2 = (V2 - V_mid)/(V3 - V_mid)
    RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2)

Every step that can't give its figure raises FitError, never a default.

**benches/model.py**: model: the command bench that fits model/imapi.va to the extracted top at one corner.

Run by signoff (signoff/imapi.toml, bench model) once a corner, from the project root, with
$SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_CORNER set; ngspice finds the
compiled model through signoff's start-up file ($SPICE_USERINIT_DIR).

1. benches/model_tr.sp on the transistors: AC from 10 kHz to 40 GHz; 1 GHz sines of V_a = 0.25,
   0.5, 0.75 and 1.0 Vppd (8 ns from the operating point, DFT over the last 5 cycles).
2. Fit (imapi/fit.py): gain at 100 MHz and three real poles to abs(H) from 100 MHz to 1.3 f_3dB,
   the -3 dB point held; fhp at the low -3 dB point; the tanh's vlim and knee order nk to the
   HD3 at the four amplitudes (0.5 and 1.0 Vppd weighted fully, the others by a tenth) and to
   the four-level RLM at 1.0 Vppd.
3. Writes the fit as fit_<corner>.mod in the run folder.
4. benches/model_va.sp on the model: the same AC and sines.

The transistors' four-level RLM (rlm_tr) is taken from the 1 GHz sine of V_a = 1.0 Vppd: the
output's harmonics 0 to 9 over the 5 cycles, each turned back by k times the fundamental's phase
(the chain's delay removed), and only their cosine parts summed, which averages the rising and
falling halves of the cycle; the transfer is read at the input's -peak, -peak/3, +peak/3 and
+peak. At 1 GHz every pole of the chain is over 8 GHz, so the third harmonic sees nearly the
fundamental's delay. The model's (rlm_model) is that of its static transfer, gain u(x)
at the same four input levels (peak 0.5 V); rlm_model_sine is the model's run read
as the transistors' are.

Prints (name = number): gain_tr_db, gain_model_db (100 MHz); bw_tr_ghz, bw_fit_ghz (the fit's
cascade), bw_model_ghz (the model's run), bw_err_pct and fit_bw_err_pct (abs, against the
transistors); hd3_tr_05_dbc, hd3_model_05_dbc, hd3_err_05_db, and the same at 1.0 Vppd (_10_);
rlm_tr, rlm_model, rlm_model_sine, rlm_err; the fitted parameters. When every check below
holds, fit_<corner>.mod becomes imapi_<corner>.mod, which make model copies to model/.

Exits non-zero (a failed run) on: a failed simulation or a missing or truncated raw file, a fit
that does not converge, a fitted cascade whose -3 dB point misses the chain's by over 5 %,
a compiled model whose HD3 strays over 0.5 dB from the fit's own prediction, and rlm_err > 0.01
(the project's rule: the model's four-level RLM within 0.01 of the transistors').
