"""Usage: layout/imapi_vcm.py [--out build/gds] [--build build/layout]  (make gds)

imapi_vcm (VCM NBIAS PD VDD VSS): the decoupling XCD (two MIMs) along the bottom over the VSS rail;
above them the keeper's rhigh divider and the driver's rppd divider, each one row of equal units
with the smaller resistor's units spread among the larger's and a dummy at each end, and the
follower gate's capacitor XCG; at the top the output devices as rows of fingers hanging from the
VCM bus on the top edge: XP3 on the left in the VDD well with the bias and power-down PMOS under
its VDD bar, XM1 and the keeper's follower XKF in their own well on VCM, the shunt XM2 on its VSS
bar with the small NMOS under that bar, and XRD between VCM and the TopMetal1 strap down to XCD.
VDD on TopMetal2 along the left edge, VSS along the bottom and right edges, NBIAS and PD on Metal4
at the right edge. ESD (design notes, ESD paths): 0.16 A into VCM leaves through XM2's channel and
the output devices' junctions; VCM's bus, XM2's drain vias and its VSS bar are sized at 0.2 A/um^2
of metal cross-section and 7.2 mA a via cut."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import Box, rect, stack, via, Block, res, cap, column, hwire, vwire, M1, M2, M3, M4, M5, TM1, TM2  # noqa: E402

# ---- ip/imapi_vcm.sp (sizes as there)
XP3 = dict(w="900u", l="0.3u", ng=90)       # pmos, VCM from VDD, gate pg
XM1 = dict(w="96u", l="0.13u", ng=16)       # pmos follower, source and well VCM, gate vg, drain x
XM2 = dict(w="160u", l="0.13u", ng=40)      # nmos shunt, VCM to VSS, gate x
XNX = dict(w="16u", l="0.26u", ng=8)        # nmos, x to VSS, gate NBIAS
XNPB = dict(w="1u", l="0.26u", ng=1)        # nmos, pg to VSS, gate NBIAS
XPD = dict(w="25u", l="0.3u", ng=5)         # pmos diode on pg
XOD = dict(w="20u", l="0.13u", ng=4)        # nmos, the divider's foot vb, gate pdb
XIP = dict(w="1u", l="0.13u", ng=1)         # PD inverter, pmos
XIN = dict(w="0.5u", l="0.13u", ng=1)       # PD inverter, nmos
XOG = dict(w="2u", l="0.13u", ng=1)         # pmos, pg to VDD in power-down
XOX = dict(w="1u", l="0.13u", ng=1)         # nmos, x to VSS in power-down
XKS = dict(w="0.5u", l="5.9u", ng=1)        # keeper's source, pmos, gate VSS
XKF = dict(w="0.26u", l="0.13u", ng=1)      # keeper's follower, pmos, well on VCM
XKD = dict(w="0.5u", l="0.5u", ng=1)        # keeper's diode, nmos
RD_W, RD_L = 20.0, 1.6                      # XRD rppd (VCM to cd)
CD_W = 64.0                                 # XCD cap_cmim 64 x 64, m=2: two MIMs
CG_W = 18.0                                 # XCG cap_cmim (vg to VSS)
# the dividers as equal units: XRU 1 x 100 um and XRV 1 x 15 um rppd in 5 um units (20 and 3);
# XRK1 0.5 x 660 um and XRK2 0.5 x 100 um rhigh in 20 um units (33 and 5). U, V, K, J: a unit of
# XRU, XRV, XRK1, XRK2; D a dummy (both heads on VSS). The smaller resistor's units stand evenly
# among the larger's, so that a gradient across the row moves both alike.
DIV_UNIT, DIV_ORDER = 5.0, "DUUUUUVUUUUUVUUUUUVUUUUUD"
KEEP_UNIT, KEEP_ORDER = 20.0, "DKKKJKKKKKKKJKKKKKKJKKKKKKKJKKKKKKKJKKKD"
DIV_PITCH, KEEP_PITCH = 2.0, 1.8

# ---- floorplan (um)
W = 141.0                   # the block's width
RAIL = 3.0                  # TopMetal2 rails: VSS along the bottom and right edges, VDD the left
MIM_Y, MIM_AX, MIM_BX = 7.0, 6.0, 72.4     # XCD's two MIMs, lower-left corners
STRIP = Box(4.5, 71.0, 137.0, 72.6)        # Metal5 over the MIMs' bottom plates: VSS for band 1
KEEP_X, KEEP_Y = 8.0, 75.3  # keeper divider: first unit's body, lower-left
DIV_X, DIV_Y = 8.0, 99.8    # driver divider
CG_X, CG_Y = 84.0, 73.0     # XCG's MIM, lower-left (its Metal5 plate on the strip)
YA = 116.0                  # XP3's active, bottom edge (XM1, XM2 and XKF tops in line with its top)
X_P3, X_M1, X_KF, X_M2 = 6.0, 71.3, 81.4, 85.0
X_RD = 110.5                # XRD's body, left edge
# Metal4 tracks under the output rows: each net's Metal3 drops meet its track
TRACK = {"NBIAS": YA - 3.4, "PD": YA - 4.2, "pdb": YA - 5.0, "pg": YA - 5.8, "vg": YA - 6.6,
         "vb": YA - 7.4, "vk": YA - 8.2, "kd": YA - 9.0}
TAP_W = 0.8


# ------------------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------------------

def fet(blk, dev, x, y):
    """dev with its active's lower-left at (x, y): (active, source/drain stripes, gates)."""
    a = dev.active
    tr = blk.place(dev, x - a.x0, y - a.y0)
    uniq = []
    for s in sorted((tr(s) for s in dev.stripes), key=lambda b: b.x0):
        if not uniq or abs(s.x0 - uniq[-1].x0) > 1e-3:
            uniq.append(s)
    return tr(a), uniq, [tr(g) for g in dev.gates]


def to_bar(c, s, y):
    """A stripe's Metal1 run on to y (a Metal1 bar there)."""
    rect(c, kit.METAL1, Box(s.x0, min(s.y0, y), s.x1, max(s.y1, y)))


def riser(c, s, m, y, up, cuts=1):
    """A via at the stripe's end that faces y, and a wire on metal m to y. cuts=2: two Via1 cuts in
    line along the stripe (a Metal2 wire 0.29 um wide), for an ESD current."""
    if cuts == 1:
        yv = s.y1 - 0.25 if up else s.y0 + 0.25
        via(c, s.cx, yv, M1, m)
        vwire(c, m, s.cx, yv, y)
        return
    pad = Box(s.cx - 0.145, s.y1 - 0.96, s.cx + 0.145, s.y1) if up else \
        Box(s.cx - 0.145, s.y0, s.cx + 0.145, s.y0 + 0.96)
    rect(c, kit.METAL1, pad)
    rect(c, kit.METAL2, Box(pad.x0, min(pad.y0, y), pad.x1, max(pad.y1, y)))
    kit.cut_array(c, kit.VIA1, pad.grow(-0.05, -0.15), 0.19, 0.29)


def gate_bar(c, gates, act, side, left=0.0, right=0.0):
    """The fingers joined by a contacted poly bar 0.3 um past the active's bottom ('lo') or top
    ('hi'), Metal1 over it, extended left or right for a tap. Returns the bar."""
    if side == "lo":
        pb = Box(gates[0].x0 - left, act.y0 - 0.66, gates[-1].x1 + right, act.y0 - 0.3)
    else:
        pb = Box(gates[0].x0 - left, act.y1 + 0.3, gates[-1].x1 + right, act.y1 + 0.66)
    for g in gates:
        rect(c, kit.GATPOLY, Box(g.x0, min(g.y0, pb.y0), g.x1, max(g.y1, pb.y1)))
    rect(c, kit.GATPOLY, pb)
    kit.contacts(c, Box(pb.x0 + 0.08, pb.y0 + 0.1, pb.x1 - 0.08, pb.y1 - 0.1))
    rect(c, kit.METAL1, pb)
    return pb


def gate_tab(c, g, act, xc, gap=0.3):
    """A one-finger gate run down to a contacted poly tab centred at xc, gap under the active;
    Metal1 over the tab. Returns the tab."""
    w = 0.44
    tab = Box(xc - w / 2, act.y0 - gap - w, xc + w / 2, act.y0 - gap)
    rect(c, kit.GATPOLY, Box(g.x0, tab.y0, g.x1, g.y1))
    rect(c, kit.GATPOLY, Box(min(g.x0, tab.x0), tab.y0, max(g.x1, tab.x1), tab.y1))
    kit.contacts(c, tab.grow(-0.07))
    rect(c, kit.METAL1, tab)
    return tab


def drop(c, x, y, m, net, taps):
    """From a terminal on metal m at (x, y) down (or up) on Metal3 to its net's Metal4 track."""
    t = TRACK[net]
    via(c, x, y, m, M3)
    vwire(c, M3, x, y, t)
    via(c, x, t, M3, M4)
    taps.setdefault(net, []).append(x)


# ------------------------------------------------------------------------------------------
# resistor rows
# ------------------------------------------------------------------------------------------

def res_row(pc, blk, dev, x0, y0, pitch, order):
    """One row of equal resistor units, bodies from (x0, y0) at the pitch: each unit's
    (bottom head, top head)."""
    return [res(blk, dev, x0 + k * pitch, y0)[0] for k in range(len(order))]


def stub(c, h, y, m):
    """A head's Metal1 stub to y and a via there up to metal m."""
    rect(c, kit.METAL1, Box(h.cx - 0.145, min(h.y0, y), h.cx + 0.145, max(h.y1, y)))
    via(c, h.cx, y, M1, m)


def series(c, heads, pos, m, tracks):
    """Join the units at positions pos (left to right) in series: links alternate between the top
    heads and the bottom heads, the first on top. Neighbours join on Metal1; a link that passes
    over units of the other resistor runs on metal m on that side's track (tracks: {'top': y,
    'bot': y}). Returns the two free heads: (first's bottom, last's free side and head)."""
    for i in range(len(pos) - 1):
        a, b = pos[i], pos[i + 1]
        side = 1 if i % 2 == 0 else 0
        ha, hb = heads[a][side], heads[b][side]
        if abs(b - a) == 1:
            rect(c, kit.METAL1, Box(ha.x0, ha.y0, hb.x1, ha.y1))
        else:
            y = tracks["top" if side else "bot"]
            stub(c, ha, y, m)
            stub(c, hb, y, m)
            hwire(c, m, ha.cx, hb.cx, y)
    free = len(pos) % 2                 # the last unit's free side: the other side of its link
    return heads[pos[0]][0], (free, heads[pos[-1]][free])


def pin_out(c, h, side, m, tracks, x):
    """A free head out on metal m along its side's track to x. Returns (x, track y)."""
    y = tracks["top" if side else "bot"]
    stub(c, h, y, m)
    hwire(c, m, h.cx, x, y)
    return x, y


def dummies(c, heads, order):
    """Each dummy's heads joined over its body (Metal1)."""
    out = []
    for k, ch in enumerate(order):
        if ch == "D":
            hb, ht = heads[k]
            rect(c, kit.METAL1, Box(hb.x0, hb.y0, hb.x1, ht.y1))
            out.append(Box(hb.x0, hb.y0, hb.x1, ht.y1))
    return out


def tracks_of(heads):
    hb, ht = heads[0]
    return ({"bot": hb.y0 - 0.65, "top": ht.y1 + 0.65},      # the larger resistor's links (Metal2)
            {"bot": hb.y0 - 1.45, "top": ht.y1 + 1.45})      # the smaller's (Metal3)


# ------------------------------------------------------------------------------------------
# the block
# ------------------------------------------------------------------------------------------

def build(pc):
    blk = Block("imapi_vcm")
    c = blk.cell
    taps = {}
    act_top = YA + 10.0                      # the output rows' actives end here
    bus = Box(4.8, act_top + 1.16, X_RD + RD_W, act_top + 3.16)     # VCM (Metal2 + Metal3)
    H = bus.y1

    # ---- rails: VSS along the bottom and right edges, VDD along the left edge (TopMetal2)
    rect(c, kit.TOPMETAL2, Box(0.5, 0.5, W - 0.5, 0.5 + RAIL))
    rect(c, kit.TOPMETAL2, Box(W - 0.5 - RAIL, 0.5, W - 0.5, H - 0.5))
    rect(c, kit.TOPMETAL2, Box(0.5, 6.0, 0.5 + RAIL, H - 0.5))
    x_vdd = 0.5 + RAIL / 2

    # ---- XCD: two MIMs, top plates (TopMetal1) cd, bottom plates (Metal5) VSS on tongues down to
    # the rail; the plates joined between them; Metal5 strip over their tops (band 1's VSS)
    cd = pc.get("cmim", w=f"{CD_W:g}u", l=f"{CD_W:g}u")
    tops = []
    for x0 in (MIM_AX, MIM_BX):
        top, bot = cap(blk, cd, x0, MIM_Y)
        tops.append(top)
        t = Box(bot.x0 + 2.0, 0.5, bot.x1 - 2.0, bot.y0 + 0.2)
        column(c, {M5: t, TM1: Box(t.x0, 0.5, t.x1, 0.5 + RAIL), TM2: Box(t.x0, 0.5, t.x1, 0.5 + RAIL)})
    rect(c, kit.TOPMETAL1, Box(tops[0].x1 - 0.5, 30.0, tops[1].x0 + 0.5, 36.0))
    rect(c, kit.METAL5, STRIP)

    # ---- keeper divider (rhigh): XRK1 VDD to vk, XRK2 vk to VSS
    ku = pc.get("rhigh", w="0.5u", l=f"{KEEP_UNIT:g}u", b=0)
    kh = res_row(pc, blk, ku, KEEP_X, KEEP_Y, KEEP_PITCH, KEEP_ORDER)
    t_big, t_small = tracks_of(kh)
    k1 = [k for k, ch in enumerate(KEEP_ORDER) if ch == "K"]
    k2 = [k for k, ch in enumerate(KEEP_ORDER) if ch == "J"]
    k1_vdd, (s1, k1_end) = series(c, kh, k1, M2, t_big)
    k2_vss, (s2, k2_end) = series(c, kh, k2, M3, t_small)
    pin_out(c, k1_vdd, 0, M2, t_big, x_vdd)                           # VDD: to the left rail
    via(c, x_vdd, t_big["bot"], M2, TM2)
    x_vss = 5.0                                                        # VSS drop on the left
    pin_out(c, k2_vss, 0, M3, t_small, x_vss)
    # vk: XRK1's free top meets XRK2's on the smaller's track, out to the right
    stub(c, k1_end, t_small["top"], M3)
    x_vk = KEEP_X + len(KEEP_ORDER) * KEEP_PITCH + 0.3
    pin_out(c, k2_end, s2, M3, t_small, x_vk)
    vwire(c, M3, x_vk, t_small["top"], TRACK["vk"])
    via(c, x_vk, TRACK["vk"], M3, M4)
    taps.setdefault("vk", []).append(x_vk)
    dk = dummies(c, kh, KEEP_ORDER)
    stub(c, kh[0][0], t_small["bot"], M3)                              # left dummy on the VSS pin
    d = kh[-1][0]                                                      # right dummy: down to the strip
    rect(c, kit.METAL1, Box(d.cx - 0.145, STRIP.cy, d.cx + 0.145, d.y1))
    via(c, d.cx, STRIP.cy, M1, M5)

    # ---- driver divider (rppd): XRU VDD to vg, XRV vg to vb
    du = pc.get("rppd", w="1u", l=f"{DIV_UNIT:g}u", b=0)
    dh = res_row(pc, blk, du, DIV_X, DIV_Y, DIV_PITCH, DIV_ORDER)
    t_big, t_small = tracks_of(dh)
    u = [k for k, ch in enumerate(DIV_ORDER) if ch == "U"]
    v = [k for k, ch in enumerate(DIV_ORDER) if ch == "V"][::-1]      # from the right
    u_vdd, (su, u_end) = series(c, dh, u, M2, t_big)
    v_mid, (sv, v_end) = series(c, dh, v, M3, t_small)
    pin_out(c, u_vdd, 0, M2, t_big, x_vdd)                            # VDD: to the left rail
    via(c, x_vdd, t_big["bot"], M2, TM2)
    # the middle node: XRU's free end meets XRV's on the smaller's track (bottom), out to the right;
    # XRV's far end (its top, on the left) out to the left
    stub(c, u_end, t_small["bot"], M3)
    mid = pin_out(c, v_mid, 0, M3, t_small, DIV_X + len(DIV_ORDER) * DIV_PITCH + 1.0)
    far = pin_out(c, v_end, sv, M3, t_small, DIV_X - 1.5)
    vg_pin, vb_pin = mid, far
    for net, (x, y) in (("vg", vg_pin), ("vb", vb_pin)):
        vwire(c, M3, x, y, TRACK[net])
        via(c, x, TRACK[net], M3, M4)
        taps.setdefault(net, []).append(x)
    for b in dummies(c, dh, DIV_ORDER):                                # dummies: Metal5 down to the strip
        via(c, b.cx, b.cy, M1, M5)
        vwire(c, M5, b.cx, b.cy, STRIP.cy)

    # ---- XCG (vg to VSS): its Metal5 plate on the strip, its top plate up to the vg track
    cg = pc.get("cmim", w=f"{CG_W:g}u", l=f"{CG_W:g}u")
    cg_top, _ = cap(blk, cg, CG_X, CG_Y)
    xg, yg = cg_top.cx, cg_top.y1 + 3.2
    rect(c, kit.TOPMETAL1, Box(xg - 0.82, cg_top.y1 - 1.0, xg + 0.82, yg))
    via(c, xg, yg, M3, TM1)
    vwire(c, M3, xg, yg, TRACK["vg"])
    via(c, xg, TRACK["vg"], M3, M4)
    taps["vg"].append(xg)

    # ---- XP3: 90 fingers of 10 um, drains up to the VCM bus, sources down onto the VDD bar (an
    # n+ tie of its well), gate bar on top (pg) with its tap at the right end
    p3 = pc.get("pmos", **XP3)
    a3, st3, g3 = fet(blk, p3, X_P3, YA)
    vdd_bar = Box(0.5, YA - 2.0, a3.x1 + 0.4, YA - 0.3)
    stack(c, vdd_bar, M1, M2, cuts=Box(0.8 + RAIL, vdd_bar.y0, vdd_bar.x1, vdd_bar.y1))
    kit.tie(c, Box(a3.x0, YA - 1.45, a3.x1, YA - 0.75), "n")
    column(c, {m: Box(0.5, YA - 2.5, 0.5 + RAIL, YA + 0.2) for m in range(M1, TM2 + 1)})
    for k, s in enumerate(st3):
        if k % 2:
            riser(c, s, M2, bus.cy, up=True)
        else:
            to_bar(c, s, vdd_bar.cy)
    pb3 = gate_bar(c, g3, a3, "hi", right=1.2)
    x_pg = pb3.x1 - 0.145
    via(c, x_pg, pb3.cy, M1, M3)
    # ---- the bias and power-down PMOS under the VDD bar, in XP3's well: sources up onto the bar
    y_small = YA - 2.3                                   # their actives' top edge
    y_pg = YA - 8.6                                      # pg bus (Metal2) under them
    ks = pc.get("pmos", **XKS)
    a, st, g = fet(blk, ks, 7.0, y_small - ks.active.h)
    to_bar(c, st[0], vdd_bar.cy)
    via(c, st[1].cx, st[1].cy, M1, M3)                   # XKS's drain: up to the VCM bus
    vwire(c, M3, st[1].cx, st[1].cy, bus.cy)
    tab = gate_tab(c, g[0], a, g[0].cx)                  # its gate: VSS, down the left side
    via(c, tab.cx, tab.cy, M1, M3)
    hwire(c, M3, x_vss, tab.cx, tab.cy)
    vwire(c, M3, x_vss, tab.cy, STRIP.cy)
    via(c, x_vss, STRIP.cy, M3, M5)
    ip = pc.get("pmos", **XIP)
    a, st, g = fet(blk, ip, 15.0, y_small - ip.active.h)
    to_bar(c, st[0], vdd_bar.cy)
    riser(c, st[1], M2, TRACK["pdb"], up=False)          # pdb
    via(c, st[1].cx, TRACK["pdb"], M2, M4)
    taps.setdefault("pdb", []).append(st[1].cx)
    tab = gate_tab(c, g[0], a, g[0].cx - 0.5)
    drop(c, tab.cx, tab.cy, M1, "PD", taps)
    og = pc.get("pmos", **XOG)
    a, st, g = fet(blk, og, 17.5, y_small - og.active.h)
    to_bar(c, st[0], vdd_bar.cy)
    riser(c, st[1], M2, y_pg, up=False)                  # pg
    x_pg0 = st[1].cx
    tab = gate_tab(c, g[0], a, g[0].cx - 0.5)
    drop(c, tab.cx, tab.cy, M1, "pdb", taps)
    pd_ = pc.get("pmos", **XPD)
    a, st, g = fet(blk, pd_, 20.0, y_small - pd_.active.h)
    for k, s in enumerate(st):
        if k % 2:
            riser(c, s, M2, y_pg, up=False)
        else:
            to_bar(c, s, vdd_bar.cy)
    pb = gate_bar(c, g, a, "lo")
    via(c, st[1].cx, pb.cy, M1, M2)                      # diode: gate on its drain (pg)
    hwire(c, M2, x_pg0 - 0.1, x_pg + 0.1, y_pg, 0.4)
    vwire(c, M3, x_pg, pb3.cy, y_pg)
    via(c, x_pg, y_pg, M2, M3)
    via(c, x_pg, TRACK["pg"], M3, M4)
    taps.setdefault("pg", []).append(x_pg)
    rect(c, kit.NWELL, Box(X_P3 - 0.5, a.y0 - 0.5, a3.x1 + 0.31, a3.y1 + 0.31))

    # ---- XM1 and XKF in their well on VCM: sources up to the bus, XM1's drains down onto the x
    # bar, XM1's gate bar on top (vg) with its tap at the right end; XKF's gate (vk) and drain (kd)
    # down to their tracks
    m1 = pc.get("pmos", **XM1)
    a1, st1, g1 = fet(blk, m1, X_M1, act_top - m1.active.h)
    xbar = Box(a1.x0, a1.y0 - 1.3, a1.x1 + 0.3, a1.y0 - 0.8)
    stack(c, xbar, M1, M2)
    for k, s in enumerate(st1):
        if k % 2:
            to_bar(c, s, xbar.cy)
        else:
            riser(c, s, M2, bus.cy, up=True)
    pb1 = gate_bar(c, g1, a1, "hi", right=1.2)
    drop(c, pb1.x1 - 0.145, pb1.cy, M1, "vg", taps)
    wt = Box(a1.x0 - 1.2, a1.y0, a1.x0 - 0.6, a1.y1)     # well tie (VCM)
    kit.tie(c, wt, "n")                                  # its Via1 cuts along the tie: the well's
    rect(c, kit.METAL2, Box(wt.x0, wt.y0, wt.x1, bus.cy))    # junction carries ESD current
    kit.cut_array(c, kit.VIA1, wt.grow(-0.05), 0.19, 0.29)
    kf = pc.get("pmos", **XKF)
    a, st, g = fet(blk, kf, X_KF, act_top - kf.active.h)
    riser(c, st[0], M2, bus.cy, up=True)
    tab = gate_tab(c, g[0], a, g[0].cx - 0.5, gap=0.6)
    drop(c, tab.cx, tab.cy, M1, "vk", taps)
    drop(c, st[1].cx, st[1].cy, M1, "kd", taps)
    rect(c, kit.NWELL, Box(wt.x0 - 0.4, a1.y0 - 0.31, a.x1 + 0.4, a1.y1 + 0.31))

    # ---- XM2: drains up to the bus (two cuts each: the ESD current), sources down onto the VSS
    # bar (a p+ tie, Metal1 and Metal2, out to the right rail), gate bar on top (x) with its tap at
    # the left end, down on Metal2 to the x bar and the x track
    m2 = pc.get("nmos", **XM2)
    a2, st2, g2 = fet(blk, m2, X_M2, act_top - m2.active.h)
    vss_bar = Box(a2.x0 - 0.2, a2.y0 - 2.1, W - 0.5, a2.y0 - 0.3)
    stack(c, vss_bar, M1, M2, cuts=Box(vss_bar.x0, vss_bar.y0, W - 0.8 - RAIL, vss_bar.y1))
    kit.tie(c, Box(a2.x0 - 0.2, a2.y0 - 1.4, W - 4.5, a2.y0 - 0.6), "p")
    column(c, {m: Box(W - 0.5 - RAIL, vss_bar.y0 - 0.4, W - 0.5, vss_bar.y1 + 0.4) for m in range(M1, TM2 + 1)})
    for k, s in enumerate(st2):
        if k % 2:
            riser(c, s, M2, bus.cy, up=True, cuts=2)
        else:
            to_bar(c, s, vss_bar.cy)
    pb2 = gate_bar(c, g2, a2, "hi", left=1.2)
    x_x = pb2.x0 + 0.145
    y_xt = YA - 2.6                                      # x track (Metal2) under the small NMOS
    via(c, x_x, pb2.cy, M1, M2)
    vwire(c, M2, x_x, pb2.cy, y_xt)
    hwire(c, M2, xbar.x1 - 0.2, x_x, xbar.cy, 0.4)

    # ---- the small NMOS under XM2's VSS bar: sources up onto it, gates below, drains down
    y_n = vss_bar.y0 - 0.3                               # their actives' top edge
    nx = pc.get("nmos", **XNX)
    a, st, g = fet(blk, nx, 86.0, y_n - nx.active.h)
    for k, s in enumerate(st):
        if k % 2:
            riser(c, s, M2, y_xt, up=False)
            x_last = s.cx
        else:
            to_bar(c, s, vss_bar.cy)
    pb = gate_bar(c, g, a, "lo")
    drop(c, st[2].cx, pb.cy, M1, "NBIAS", taps)
    ox = pc.get("nmos", **XOX)
    a, st, g = fet(blk, ox, 92.6, y_n - ox.active.h)
    to_bar(c, st[0], vss_bar.cy)
    riser(c, st[1], M2, y_xt, up=False)
    hwire(c, M2, x_x - 0.1, st[1].cx + 0.1, y_xt, 0.4)
    tab = gate_tab(c, g[0], a, g[0].cx - 0.5)
    drop(c, tab.cx, tab.cy, M1, "PD", taps)
    for size, x, drain, gate in ((XNPB, 95.0, "pg", "NBIAS"), (XIN, 97.4, "pdb", "PD")):
        dev = pc.get("nmos", **size)            # source on the VSS bar, drain and gate to their tracks
        a, st, g = fet(blk, dev, x, y_n - dev.active.h)
        to_bar(c, st[0], vss_bar.cy)
        riser(c, st[1], M2, TRACK[drain], up=False)
        via(c, st[1].cx, TRACK[drain], M2, M4)
        taps[drain].append(st[1].cx)
        tab = gate_tab(c, g[0], a, g[0].cx - 0.5)
        drop(c, tab.cx, tab.cy, M1, gate, taps)
    od = pc.get("nmos", **XOD)
    a, st, g = fet(blk, od, 99.8, y_n - od.active.h)
    for k, s in enumerate(st):
        if k % 2:
            riser(c, s, M2, TRACK["vb"], up=False)
            via(c, s.cx, TRACK["vb"], M2, M4)
            taps["vb"].append(s.cx)
        else:
            to_bar(c, s, vss_bar.cy)
    pb = gate_bar(c, g, a, "lo")
    drop(c, st[2].cx, pb.cy, M1, "pdb", taps)
    kd = pc.get("nmos", **XKD)
    a, st, g = fet(blk, kd, 103.5, y_n - kd.active.h)
    to_bar(c, st[0], vss_bar.cy)
    riser(c, st[1], M2, TRACK["kd"], up=False)
    via(c, st[1].cx, TRACK["kd"], M2, M4)
    taps["kd"].append(st[1].cx)
    tab = gate_tab(c, g[0], a, g[0].cx)                  # diode: its gate on its drain
    via(c, tab.cx, tab.cy, M1, M2)
    hwire(c, M2, tab.cx, st[1].cx, tab.cy, 0.5)

    # ---- XRD under the bus at the right: its top head on VCM, its bottom head on a stack to the
    # TopMetal1 strap down to XCD's right plate
    rd = pc.get("rppd", w=f"{RD_W:g}u", l=f"{RD_L:g}u", b=0)
    (hb, ht), body = res(blk, rd, X_RD, bus.y0 - 0.8 - RD_L)
    j = Box(ht.x0, ht.y0, ht.x1, bus.y0 + 0.3)
    stack(c, j, M1, M2)
    sb = Box(hb.x0, hb.y1 - 1.7, hb.x1, hb.y1)
    stack(c, sb, M1, TM1)
    rect(c, kit.TOPMETAL1, Box(sb.x0 + 2.5, tops[1].y1 - 0.5, sb.x1 - 2.5, sb.y1))

    # ---- VCM bus, and the Metal4 tracks between their drops (NBIAS and PD on to the right edge)
    stack(c, bus, M2, M3)
    for net, xs in taps.items():
        x1 = W - 0.15 if net in ("NBIAS", "PD") else max(xs) + 0.145
        hwire(c, M4, min(xs) - 0.145, x1, TRACK[net], 0.3)

    blk.ports = {
        "VCM": (kit.METAL2, Box(bus.cx - 1.0, bus.y0, bus.cx + 1.0, bus.y1)),
        "NBIAS": (kit.METAL4, Box(W - 1.0, TRACK["NBIAS"] - 0.15, W, TRACK["NBIAS"] + 0.15)),
        "PD": (kit.METAL4, Box(W - 1.0, TRACK["PD"] - 0.15, W, TRACK["PD"] + 0.15)),
        "VDD": (kit.TOPMETAL2, Box(0.5, H - 10.5, 0.5 + RAIL, H - 0.5)),
        "VSS": (kit.TOPMETAL2, Box(0.5, 0.5, 10.5, 0.5 + RAIL)),
    }
    blk.box = Box(0, 0, W, H)
    return blk


def main():
    out, pc = kit.command_line()
    kit.save(build(pc), out)


if __name__ == "__main__":
    main()
