"""Usage: layout/imapi_clamp.py [--out build/gds] [--build build/layout]  (make gds)

imapi_clamp (VDD VSS), the RC-triggered rail clamp: XMC as four rows of 125 fingers of 5 um in a
substrate ring, VDD and VSS on TopMetal2 along the bottom edge; the inverter and the resistor
over the array, the capacitor beside it."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import Box, rect, Block, mos, res, via, hwire, vwire, M1, M2, M3, M4, M5, TM1, TM2  # noqa: E402

# ---- XMC sg13_lv_nmos w=2500u l=0.13u ng=500 (RF card): four rows of 125 fingers of 5 um, the
# rows in pairs about a shared drain band, sources on rails below and above each pair
FW, L, NG = 5.0, 0.13, 500
ROWS = 4
PER_ROW = NG // ROWS            # 125 fingers, 126 stripes: even ones sources, odd ones drains
RAIL = 2.4                      # um: source rail (Metal1..Metal5 and its TopMetal1 bar)
BAND = 2.4                      # um: active to active across a pair's drain band
GAP = 0.4                       # um: active to its rail; the gate's poly bar lies under the rail's edge
PB_GAP, PB_H = 0.18, 0.5        # poly bar: at the fingers' end caps, 0.5 um (contacted at both ends)
PAD = 0.7                       # um: active end to the gate contact on the bar's end
TRUNK = 1.6                     # um: active end to the g trunk (Metal2, both sides)
BAR = 3.0                       # um: TopMetal1 bars over the bands and rails
STRAP = 28.0                    # um: the TopMetal2 straps (30 um at most without a slit)
TAP_W = 0.8                     # ring diffusion
RING_GAP = 0.6                  # rails to the ring, in y
AX = 3.2                        # active's left edge (ring outer at x = 0)
# ---- the ESD width rule (design notes, ESD paths): 0.2 A per um^2 of metal cross-section,
# 7.2 mA a Via1..Via4 cut, 35 mA a TopVia1 cut, 162 mA a TopVia2 cut. XMC's 1 A from VDD to its
# drains and from its sources to VSS meets it (plate() and the strap check raise where it fails):
# - a finger's stripe (Metal1 0.16 x 0.42 um: 13 mA) carries at most 4 mA (two fingers of 2 mA);
# - a drain band carries two rows, 0.5 A: Metal1..Metal5 plates 2.04 x 63.9 um with 532 cuts a
#   level on Via1..Via4 (3.8 A), 152 TopVia1 cuts (5.3 A) into a 3 um TopMetal1 bar (1.2 A) and
#   14 TopVia2 cuts into the VDD strap (2.3 A);
# - a source rail carries one row (the outer two, 0.25 A) or two (the inner one, 0.5 A): plates
#   2.4 um wide, 665 cuts a level (4.8 A), 228 TopVia1 (8.0 A), 14 TopVia2 into the VSS strap;
# - along a band or rail to its strap (at most half its current, 0.25 A) the bar and the five
#   plates run in parallel, 10.9 um^2 of metal or more (2.2 A at the rule; the bar alone 1.2 A);
# - the straps and pins: 28 um of TopMetal2 (84 um^2, 16.8 A) each.
J = 0.2
I_CUT = {0: 7.2e-3, 1: 7.2e-3, 2: 7.2e-3, 3: 7.2e-3, 4: 35e-3, 5: 162e-3}
I_ESD = 1.0
# ---- the inverter (XMP sg13_lv_pmos w=40u ng=8, XMN sg13_lv_nmos w=10u ng=2, l=0.13u) over
# the array's left end; the resistor XR (rppd 0.5 x 390 um) as 15 segments of 26 um in series
# beside it; the capacitor XC (cap_cmim 66 x 66 um) right of the array
INV_Y = 40.0                    # both actives' bottom edge
XMN_X, XMP_X = AX, 6.5          # actives' left edges
Y_G = 37.0                      # g line (Metal2): both trunks and the inverter's drains
Y_TIE = 38.2                    # XMP's n+ well tie, bottom edge (0.7 um)
Y_RC = 47.0                     # rc line (Metal3): the gates, the resistor's end, the capacitor
R_W, R_L, R_SEG = 0.5, 390.0, 15
R_X, R_Y, R_PITCH = 17.0, 39.8, 1.6
CAP_W = 66.0
VDD_GAP = 2.0                   # TopMetal2 space: the VSS strap's top to the VDD plate


def array(pc, blk):
    """XMC. Returns (drain bars, source bars, gate pads' y, active box of all rows, ring outer)."""
    c = blk.cell
    dev = pc.get("nmos", w=f"{PER_ROW * FW:g}u", l=f"{L:g}u", ng=PER_ROW)
    a = dev.active
    # rows bottom to top: rail, row (drains up), band, row (drains down), rail, ...
    y = TAP_W + RING_GAP
    rails = [Box(AX, y, AX + a.w, y + RAIL)]
    y = rails[0].y1 + GAP
    rows, bands = [], []
    for r in range(ROWS):
        up = r % 2 == 0
        if up:
            tr = blk.place(dev, AX - a.x0, y - a.y0)
            act = tr(a)
            y = act.y1 + BAND
        else:
            tr = blk.place(dev, AX - a.x0, y + a.y1, mirror_y=True)
            act = tr(a)
            lo = rows[-1][1]
            bands.append(Box(act.x0 + 0.07, lo.y1 + 0.18, act.x1 - 0.07, act.y0 - 0.18))
            rails.append(Box(AX, act.y1 + GAP, AX + a.w, act.y1 + GAP + RAIL))
            y = rails[-1].y1 + GAP
        rows.append((tr, act, up))
    ax0, ax1 = AX, AX + a.w
    pads = []
    for n, (tr, act, up) in enumerate(rows):
        rail = rails[(n + 1) // 2]
        band = bands[n // 2]
        for k, s in enumerate(dev.stripes):
            s = tr(s)
            if k % 2:       # drain: into the band
                rect(c, kit.METAL1, Box(s.x0, min(s.y0, band.cy), s.x1, max(s.y1, band.cy)))
            else:           # source: over the poly bar onto the rail
                rect(c, kit.METAL1, Box(s.x0, min(s.y0, rail.cy), s.x1, max(s.y1, rail.cy)))
        # gate: the fingers run on to a poly bar at their rail side, contacted at both ends
        if up:
            pb = Box(ax0 - PAD - 0.3, act.y0 - PB_GAP - PB_H, ax1 + PAD + 0.3, act.y0 - PB_GAP)
        else:
            pb = Box(ax0 - PAD - 0.3, act.y1 + PB_GAP, ax1 + PAD + 0.3, act.y1 + PB_GAP + PB_H)
        for g in dev.gates:
            g = tr(g)
            rect(c, kit.GATPOLY, Box(g.x0, min(g.y0, pb.y0), g.x1, max(g.y1, pb.y1)))
        rect(c, kit.GATPOLY, pb)
        for xp, xt in ((ax0 - PAD, ax0 - TRUNK), (ax1 + PAD, ax1 + TRUNK)):
            kit.contacts(c, Box(xp - 0.15, pb.cy - 0.15, xp + 0.15, pb.cy + 0.15))
            via(c, xp, pb.cy, M1, M2)
            hwire(c, M2, xt, xp, pb.cy, 0.29)
        pads.append(pb.cy)
    return dev, rails, bands, pads, Box(ax0, rows[0][1].y0, ax1, rows[-1][1].y1)


def build(pc):
    blk = Block("imapi_clamp")
    c = blk.cell
    dev, rails, bands, pads, act = array(pc, blk)
    ax0, ax1 = act.x0, act.x1
    # the guard ring (substrate ties, VSS), joined to the outer rails on Metal1 clear of the pads
    inner = Box(ax0 - 2.4, rails[0].y0 - RING_GAP, ax1 + 2.4, rails[-1].y1 + RING_GAP)
    outer = kit.tap_ring(c, inner, TAP_W, "p")
    for r, pad_y in ((rails[0], pads[0]), (rails[-1], pads[-1])):
        if pad_y > r.cy:
            strip = Box(inner.x0, r.y0, inner.x1, pad_y - 0.25 - 0.2)
        else:
            strip = Box(inner.x0, pad_y + 0.25 + 0.2, inner.x1, r.y1)
        rect(c, kit.METAL1, strip)
    # ---- the pulse's path: the bands (drains) and rails (sources), each a Metal1..Metal5 plate
    # with cut arrays over its length, a TopMetal1 bar on TopVia1 cuts, TopVia2 cuts into its
    # strap: VDD on the left half, VSS on the right half, both down to the bottom edge
    xm = (ax0 + ax1) / 2
    vdd_s = Box(xm - 1.0 - STRAP, 0.0, xm - 1.0, 0.0)          # top set below
    vss_s = Box(xm + 1.0, 0.0, xm + 1.0 + STRAP, rails[-1].cy + BAR / 2 + 1.1)
    ok = []

    def plate(b, net, amps):
        bar = Box(b.x0 - 0.37, b.cy - BAR / 2, b.x1 + 0.37, b.cy + BAR / 2)
        for m in (M1, M2, M3, M4, M5):
            rect(c, kit.METALS[m], b)
        cuts = [kit.cut_array(c, kit.CUTS[m][0], b.grow(-0.05), 0.19, 0.29) for m in (M1, M2, M3, M4)]
        lo, hi = b.grow(-0.1), bar.grow(-0.42)
        cuts.append(kit.cut_array(c, kit.TOPVIA1, Box(max(lo.x0, hi.x0), max(lo.y0, hi.y0),
                                                        min(lo.x1, hi.x1), min(lo.y1, hi.y1)), 0.42, 0.42))
        rect(c, kit.TOPMETAL1, bar)
        s = vdd_s if net == "VDD" else vss_s
        t = bar.grow(-0.5)
        cuts.append(kit.cut_array(c, kit.TOPVIA2, Box(max(t.x0, s.x0 + 0.5), t.y0, min(t.x1, s.x1 - 0.5), t.y1),
                                  0.9, 1.06))
        # the rule: every level's cuts carry the plate's current
        for m, n in enumerate(cuts):
            if n * I_CUT[m] < amps:
                raise ValueError(f"{net} plate {b}: {n} cuts at level {m} for {amps} A")
        if bar.h * kit.THICK[kit.TOPMETAL1] * J < amps:
            raise ValueError(f"{net} bar {bar}: too thin for {amps} A")
        ok.append((net, amps, cuts))

    # each band carries two rows (250 fingers, 0.5 A); the outer rails one row, the inner rail two
    per_row = I_ESD / ROWS
    for b in bands:
        plate(b, "VDD", 2 * per_row)
    for k, r in enumerate(rails):
        plate(Box(r.x0, r.y0, r.x1, r.y1), "VSS", per_row * (1 if k in (0, len(rails) - 1) else 2))
    # the g trunks on both sides, joined by the g line over the ring's top side
    for xt in (ax0 - TRUNK, ax1 + TRUNK):
        vwire(c, M2, xt, pads[0], Y_G, 0.4)
    hwire(c, M2, ax0 - TRUNK, ax1 + TRUNK, Y_G, 0.4)
    # ---- the inverter over the array's left end: XMN's sources down onto the ring, XMP's down to
    # its well tie; the drains down to the g line (Metal2), the gate bars above joined (rc)
    xmn = pc.get("nmos", w="10u", l=f"{L:g}u", ng=2)
    xmp = pc.get("pmos", w="40u", l=f"{L:g}u", ng=8)
    yr = (inner.y1 + outer.y1) / 2
    a_n, _, g_n = mos(blk, xmn, XMN_X, INV_Y, [(M1, yr), (M2, Y_G), (M1, yr)], ("hi", None, None), ends=True)
    y_tie = Y_TIE + 0.35
    a_p, _, g_p = mos(blk, xmp, XMP_X, INV_Y, [(M1, y_tie) if k % 2 == 0 else (M2, Y_G) for k in range(9)],
                      ("hi", M3, Y_RC), ends=True)
    rect(c, kit.METAL1, Box(g_n.x1 - 0.2, g_n.y0, g_p.x0 + 0.2, g_n.y1))
    tie = Box(a_p.x0 - 0.3, Y_TIE, a_p.x1 + 2.6, Y_TIE + 0.7)        # n+ well tie (VDD)
    rect(c, kit.ACTIV, tie)
    rect(c, kit.METAL1, tie)
    kit.contacts(c, tie.grow(-0.07))
    rect(c, kit.NWELL, Box(a_p.x0 - 0.6, tie.y0 - 0.4, tie.x1 + 0.4, g_p.y1 + 0.4))
    via(c, tie.x1 - 1.0, tie.cy, M1, TM2)              # VDD: the inverter's mA, under the VDD strap
    # ---- the resistor: segments side by side rightward, rc at the first one's bottom head, VDD at
    # the last one's top head
    seg = kit.snap(R_L / R_SEG)
    rd = pc.get("rppd", w=f"{R_W:g}u", l=f"{seg:g}u", b=0)
    heads = [res(blk, rd, R_X + k * R_PITCH, R_Y)[0] for k in range(R_SEG)]
    kit.chain(c, heads)
    rc_end, vdd_end = heads[0][0], heads[-1][1]
    via(c, rc_end.cx, rc_end.cy, M1, M3)
    vwire(c, M3, rc_end.cx, rc_end.cy, Y_RC)
    xv2 = vdd_end.x1 + 1.2
    rect(c, kit.METAL1, Box(vdd_end.x0, vdd_end.y0, xv2 + 0.145, vdd_end.y1))
    via(c, xv2, vdd_end.cy - 0.6, M1, TM2)
    rect(c, kit.METAL1, Box(xv2 - 0.145, vdd_end.cy - 0.85, xv2 + 0.145, vdd_end.y1))
    # ---- the capacitor right of the array: Metal5 (VSS) onto a stack on the ring's right side,
    # TopMetal1 (rc) from the rc line
    cp = pc.get("cmim", w=f"{CAP_W:g}u", l=f"{CAP_W:g}u")
    x_cap = outer.x1 + 1.0
    c_top, c_bot = kit.cap(blk, cp, x_cap, outer.y0 + 0.6)
    side = Box(inner.x1, inner.y0 + 1.0, outer.x1, inner.y1 - 1.0)
    kit.stack(c, side, M1, M5)
    rect(c, kit.METAL5, Box(side.x0, side.y0, c_bot.x0 + 1.0, side.y1))
    x_rc = ax1 + 0.8
    hwire(c, M3, g_p.x1 - 0.145, x_rc, Y_RC, 0.3)
    via(c, x_rc, Y_RC, M3, TM1)
    rect(c, kit.TOPMETAL1, Box(x_rc - 0.82, Y_RC - 0.82, c_top.x0 + 2.0, Y_RC + 0.82))
    # ---- TopMetal2: the VSS strap (right half) to the top rail's bar; VDD on the left half and over
    # everything above the VSS strap
    top = c_bot.y1
    vdd_s.y1 = top
    rect(c, kit.TOPMETAL2, vdd_s)
    rect(c, kit.TOPMETAL2, vss_s)
    rect(c, kit.TOPMETAL2, Box(vdd_s.x0, vss_s.y1 + VDD_GAP, vss_s.x1, top))
    # the straps' cross-section for the ampere (TopMetal2, 3 um thick)
    for s in (vdd_s, vss_s):
        if s.w * kit.THICK[kit.TOPMETAL2] * J < I_ESD:
            raise ValueError(f"strap {s} too narrow")
    blk.ports = {"VDD": (kit.TOPMETAL2, Box(vdd_s.x0, 0.0, vdd_s.x1, 6.0)),
                 "VSS": (kit.TOPMETAL2, Box(vss_s.x0, 0.0, vss_s.x1, 6.0))}
    blk.ok = ok
    return blk


def main():
    out, pc = kit.command_line()
    kit.save(build(pc), out)


if __name__ == "__main__":
    main()
