"""Usage: layout/imapi_vgb.py [--out build/gds] [--build build/layout]  (make gds)

imapi_vgb (VGB PD VDD VSS), the pair's gate bias, bottom to top: the beta multiplier's NMOS
(XQN1 among XQN2, common centroid, end dummies) with XQR beside it; the start-up and power-down
devices on a channel of Metal2 tracks; the PMOS mirror (XQP1 and XQP2 interdigitated with end
dummies, between rows of XQP4) with XCV over it; at the top edge, which faces the core's pair, the
replica (two pair fingers, drawn as the core draws the pair) beside its share of the tail."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import Box, rect, Block, mos, res, cap, column, chain, hwire, vwire, M1, M2, M3, M4, M5, TM1, TM2  # noqa: E402

# ---- ip/imapi_vgb.sp sizes
QP_FW, QP_L = 8.0, 2.0          # XQP1, XQP2 (ng=16 each), XQP4 (ng=176): 8 um fingers at 2 um
QP4_ROW = 44                    # XQP4 as four rows of 44 fingers
QP_ORDER = "ABBA" * 4           # the XQP1/XQP2 row's 16 drains: A = XQP1 (pb, diode), B = XQP2 (nq)
QN_FW, QN_L = 6.0, 2.0          # XQN1 (ng=16), XQN2 (ng=128): 6 um fingers at 2 um
QN_ROW = (("N2", 8), ("N1", 2), ("N2", 16), ("N1", 2), ("N2", 8))   # a row; four rows alike:
                                # XQN1's 16 fingers as 8 units of 2 spread among XQN2's 128, the
                                # units placed symmetrically about the row's centre (common centroid)
QN_ROWS = 4
QN_DUMMY = 2                    # fingers of the XQN rows' end dummies (gate on VSS)
QR_W, QR_L = 2.0, 38.0          # XQR rppd, one body, upright
RT_W, RT_L, RT_N = 10.0, 0.885, 9   # XRT1..XRT9 rppd in series
RT_PITCH = RT_W + 1.0
CV_W = 30.0                     # XCV cap_cmim
PAIR_FW, PAIR_L = 2.0, 0.13     # XMR1, XMR2: the pair's fingers
PAIR_DUMMY = 2                  # as in the core: a 2-finger dummy at each end
GATE_GAP = 0.5                  # um: active to gate bar, as in the core's pair
# ---- drawing
GAP = 0.3                       # um: active to active between devices of a row
BAR_GAP = 0.3                   # um: active to gate bar in the mirrors and the small devices
TAP_W = 0.8                     # guard-ring diffusion width
STRIP = 0.6                     # um: tap strip between rows (diffusion, one contact row)
X_L = 5.0                       # the PMOS rows' left active edge
RAIL = 3.0                      # TopMetal2 rails: VDD on the left edge, VSS on the right and top edges
X_C1, X_C2, X_C3 = 111.6, 112.6, 113.6   # spines right of the rows: pb (Metal3), nq (Metal4), VGB (Metal2)
X_VSS = 115.0                   # the VSS rail's left edge
W_BLK = X_VSS + RAIL + 0.5
Y_N0 = 2.5                      # the first XQN row's active
N_PITCH = 9.0
Y_SN = 39.2                     # the small NMOS devices' active (their tap strip below)
Y_TR = 48.7                     # the channel's first track
TR_PITCH = 0.7
TRACKS = ("VSS", "PD", "pdb", "st", "sp", "nq", "pb", "VGB")   # bottom to top; VGB on top, where its
                                # spine (Metal2) comes down from the mirror and crosses no track
Y_SP = 55.0                     # the small PMOS devices' active (their tap strip above)
Y_P0 = 59.6                     # the first PMOS row's active
P_PITCH = 11.0
P_ROWS = ("Q4", "Q4", "Q12", "Q4", "Q4")   # XQP1/XQP2 between XQP4's rows
X_CV, Y_CV = 76.0, 71.0         # XCV's MIM, lower-left: over the PMOS rows 1 to 3
Y_RING = 115.5                  # the replica's ring, outer bottom
Y_RT = 116.5                    # tail bodies
X_RT = 6.0                      # the last tail unit's left edge (its VSS end)


def rail_column(c, x0, x1, yc, lo=M1):
    """A column from METALS[lo] to TopMetal2 (a rail) centred at yc, 2 um tall."""
    b = Box(x0, yc - 1.0, x1, yc + 1.0)
    column(c, {m: b for m in range(lo, TM2 + 1)})


def bar(c, gates, y, side, gap, x1=None):
    """A contacted poly bar (Metal1 over it) joining gate fingers below ('lo') or above ('hi')
    an active whose edge is at y; x1: the bar runs on to there (under the last stripe, for a via)."""
    x1 = gates[-1].x1 if x1 is None else x1
    if side == "lo":
        pb = Box(gates[0].x0, y - gap - 0.36, x1, y - gap)
    else:
        pb = Box(gates[0].x0, y + gap, x1, y + gap + 0.36)
    for g in gates:
        rect(c, kit.GATPOLY, Box(g.x0, min(g.y0, pb.y0), g.x1, max(g.y1, pb.y1)))
    rect(c, kit.GATPOLY, pb)
    kit.contacts(c, Box(pb.x0 + 0.08, pb.y0 + 0.1, pb.x1 - 0.08, pb.y1 - 0.1))
    rect(c, kit.METAL1, pb)
    return pb


def dummy(blk, dev, x, y, side, tie_y):
    """A dummy with every terminal on one Metal1 blanket, run on to the rail at tie_y."""
    c = blk.cell
    a, st, gb = mos(blk, dev, x, y, [None] * (len(dev.gates) + 1), (side, None, None), gap=BAR_GAP)
    rect(c, kit.METAL1, Box(a.x0 + 0.07, min(gb.y0, a.y0, tie_y), a.x1 - 0.07, max(gb.y1, a.y1, tie_y)))
    return a


def gates_of(dev, x, y):
    """dev's gate fingers with its active's lower-left corner at (x, y)."""
    return [g.moved(x - dev.active.x0, y - dev.active.y0) for g in dev.gates]


# ------------------------------------------------------------------------------------------
# XQN1, XQN2: four rows alike, the gate bar (nq) below each, XQN1's drains down onto it (diode);
# XQN1's sources and the dummies up to a substrate-tie strip (VSS), XQN2's drains (pb, Metal2) and
# sources (sq, Metal3) up to buses over the strip
# ------------------------------------------------------------------------------------------

def build_qn(pc, blk, pt):
    c = blk.cell
    dv = {n: pc.get("nmos", w=f"{QN_FW * n:g}u", l=f"{QN_L:g}u", ng=n) for n in {n for _, n in QN_ROW} | {QN_DUMMY}}
    width = sum(dv[n].active.w for _, n in QN_ROW) + 2 * dv[QN_DUMMY].active.w + GAP * (len(QN_ROW) + 1)
    x0 = kit.snap(X_L + QP4_ROW * 2.38 + 0.3 - width)       # right edge in line with the PMOS rows
    strips = []
    for r in range(QN_ROWS):
        y = Y_N0 + r * N_PITCH
        tap = Box(x0, y + QN_FW + 0.6, x0 + width, y + QN_FW + 0.6 + STRIP)
        y_bus = y + QN_FW + 1.6
        x = x0
        a = dummy(blk, dv[QN_DUMMY], x, y, "lo", tap.cy)
        x = kit.snap(a.x1 + GAP)
        gates, pb_x, sq_x, n1_d, last = [], [], [], [], None
        for tag, n in QN_ROW:
            dev = dv[n]
            if tag == "N2":         # sources sq (Metal3), drains pb (Metal2)
                sd = [(M3, y_bus) if k % 2 == 0 else (M2, y_bus) for k in range(n + 1)]
            else:                   # sources VSS (Metal1 up to the strip), drains nq (down to the bar)
                sd = [(M1, tap.cy) if k % 2 == 0 else None for k in range(n + 1)]
            a, st, _ = mos(blk, dev, x, y, sd, None, ends=True)
            gates += gates_of(dev, x, y)
            for k, s in enumerate(st):
                if tag == "N2":
                    (sq_x if k % 2 == 0 else pb_x).append(s.cx)
                elif k % 2:
                    n1_d.append(s)
            last = st[-1]
            x = kit.snap(a.x1 + GAP)
        a = dummy(blk, dv[QN_DUMMY], x, y, "lo", tap.cy)
        gb = bar(c, gates, y, "lo", BAR_GAP, last.cx + 0.2)
        for s in n1_d:
            rect(c, kit.METAL1, Box(s.x0, gb.y0, s.x1, s.y0 + 0.1))
        # nq: the bar up to Metal4 under the last XQN2 stripe (a source, clear of the bar) and out to the spine
        kit.via(c, last.cx, gb.cy, M1, M4)
        hwire(c, M4, last.cx, X_C2, gb.cy)
        kit.tie(c, tap, "p")
        rect(c, kit.METAL1, Box(tap.x1, tap.y0, W_BLK - 0.75, tap.y1))
        strips.append(tap)
        # pb (Metal2) out to its spine on the right, sq (Metal3) to its spine on the left
        kit.bus(c, M2, min(pb_x) - 0.15, X_C1 + 0.15, y_bus)
        kit.via(c, X_C1, y_bus, M2, M3)
        kit.bus(c, M3, pt["x_sq"] - 0.15, max(sq_x) + 0.15, y_bus)
        pt.setdefault("y_pb", []).append(y_bus)
        pt.setdefault("y_nq", []).append(gb.cy)
        pt.setdefault("y_sq", []).append(y_bus)
    pt["qn_x0"] = x0
    return strips


# ------------------------------------------------------------------------------------------
# the PMOS mirror: rows with the gate bar (pb) below, sources up to a well-tie strip (VDD), drains
# up to a Metal2 bus over the strip: VGB (XQP4) or nq (XQP2); XQP1's drains down onto the bar
# ------------------------------------------------------------------------------------------

def build_qp(pc, blk, pt):
    c = blk.cell
    q4 = pc.get("pmos", w=f"{QP_FW * QP4_ROW:g}u", l=f"{QP_L:g}u", ng=QP4_ROW)
    q12 = pc.get("pmos", w=f"{QP_FW * 2 * len(QP_ORDER):g}u", l=f"{QP_L:g}u", ng=2 * len(QP_ORDER))
    qd = pc.get("pmos", w=f"{QP_FW:g}u", l=f"{QP_L:g}u", ng=1)
    x_r = X_L + q4.active.w
    strips = []
    for r, kind in enumerate(P_ROWS):
        y = Y_P0 + r * P_PITCH
        tap = Box(X_L - 0.3, y + QP_FW + 0.6, x_r + 0.3, y + QP_FW + 0.6 + STRIP)
        y_bus = y + QP_FW + 1.7
        if kind == "Q4":
            sd = [(M1, tap.cy) if k % 2 == 0 else (M2, y_bus) for k in range(QP4_ROW + 1)]
            a, st, _ = mos(blk, q4, X_L, y, sd, None, ends=True)
            gates = gates_of(q4, X_L, y)
            drains = [s.cx for s in st[1::2]]
            net = "VGB"
        else:
            w12 = 2 * qd.active.w + 2 * GAP + q12.active.w
            x = kit.snap(X_L + (q4.active.w - w12) / 2)
            a = dummy(blk, qd, x, y, "lo", tap.cy)
            x = kit.snap(a.x1 + GAP)
            sd = []
            for k in range(len(q12.gates) + 1):
                if k % 2 == 0:
                    sd.append((M1, tap.cy))
                else:
                    sd.append(None if QP_ORDER[k // 2] == "A" else (M2, y_bus))
            a, st, _ = mos(blk, q12, x, y, sd, None, ends=True)
            gates = gates_of(q12, x, y)
            dummy(blk, qd, kit.snap(a.x1 + GAP), y, "lo", tap.cy)
            drains = [s.cx for k, s in enumerate(st) if k % 2 and QP_ORDER[k // 2] == "B"]
            a_st = [s for k, s in enumerate(st) if k % 2 and QP_ORDER[k // 2] == "A"]
            net = "nq"
        last = st[-1]               # a source stripe: clear of the bar
        gb = bar(c, gates, y, "lo", BAR_GAP, last.cx + 0.2)
        if kind != "Q4":
            for s in a_st:          # XQP1: diode
                rect(c, kit.METAL1, Box(s.x0, gb.y0, s.x1, s.y0 + 0.1))
        kit.via(c, last.cx, gb.cy, M1, M3)
        hwire(c, M3, last.cx, X_C1, gb.cy)
        kit.tie(c, tap, "n")
        rect(c, kit.METAL1, Box(0.75, tap.y0, tap.x0, tap.y1))
        strips.append(tap)
        if net == "VGB":
            kit.bus(c, M2, min(drains) - 0.15, X_C3 + 0.15, y_bus)
        else:
            kit.bus(c, M2, min(drains) - 0.15, X_C2 + 0.15, y_bus)
            kit.via(c, X_C2, y_bus, M2, M4)
        pt.setdefault("y_vgb" if net == "VGB" else "y_nqp", []).append(y_bus)
        pt.setdefault("y_pbp", []).append(gb.cy)
    pt["qp_x1"] = x_r
    return strips


# ------------------------------------------------------------------------------------------
# start-up and power-down: the NMOS below a channel of Metal2 tracks, the PMOS above it; each
# terminal on its own Metal3 stub to its track
# ------------------------------------------------------------------------------------------

SMALL_N = (  # name, w, l, drain net, gate net, source net (VSS: down to the strip)
    ("XON", 1.0, 0.13, "nq", "PD", "VSS"),
    ("XSU", 1.0, 0.5, "pb", "st", "nq"),
    ("XSN", 8.0, 8.0, "st", "VGB", "VSS"),
    ("XOS", 0.5, 0.13, "st", "PD", "VSS"),
    ("XIN", 0.5, 0.13, "pdb", "PD", "VSS"),
    ("XOV", 2.0, 0.13, "VGB", "PD", "VSS"),
)
SMALL_P = (  # name, w, l, drain net, gate net, source net (VDD: up to the strip)
    ("XSP", 0.5, 40.0, "sp", "VSS", "VDD"),
    ("XSE", 0.5, 0.13, "st", "PD", "sp"),
    ("XIP", 1.0, 0.13, "pdb", "PD", "VDD"),
    ("XOP", 2.0, 0.13, "pb", "pdb", "VDD"),
)
X_SN0 = 12.0                    # the small NMOS devices from here rightward
X_SP0 = 50.0                    # the small PMOS devices from here rightward


def build_small(pc, blk, pt):
    c = blk.cell
    ty = {n: Y_TR + k * TR_PITCH for k, n in enumerate(TRACKS)}
    stubs = {n: [] for n in TRACKS}
    segs = []
    tap_n = Box(X_SN0 - 2.0, Y_SN - 1.2, X_SP0 - 2.0, Y_SN - 1.2 + STRIP)
    x = X_SN0
    for name, w, l, d, g, s in SMALL_N:
        dev = pc.get("nmos", w=f"{w:g}u", l=f"{l:g}u", ng=1)
        sd = [(M1, tap_n.cy) if s == "VSS" else (M3, ty[s]), (M3, ty[d])]
        a, st, gb = mos(blk, dev, x, Y_SN, sd, ("hi", M3, ty[g]), ends=True, tap="end", gap=BAR_GAP)
        if s != "VSS":
            stubs[s].append(st[0].cx)
            segs.append((st[0].cx, a.y1, ty[s]))
        stubs[d].append(st[1].cx)
        segs.append((st[1].cx, a.y1, ty[d]))
        stubs[g].append(gb.x1 - 0.145)
        segs.append((gb.x1 - 0.145, gb.cy, ty[g]))
        x = kit.snap(gb.x1 + 1.0)
    if x > X_SP0 - 3.0:
        raise ValueError(f"the small NMOS devices run to {x}")
    kit.tie(c, tap_n, "p")
    rect(c, kit.METAL1, Box(tap_n.x1, tap_n.y0, W_BLK - 0.75, tap_n.y1))
    # VSS for XSP's gate: from the strip's left end up to its track
    xv = tap_n.x0 + 0.4
    kit.via(c, xv, tap_n.cy, M1, M3)
    vwire(c, M3, xv, tap_n.cy, ty["VSS"])
    stubs["VSS"].append(xv)
    segs.append((xv, tap_n.cy, ty["VSS"]))
    # the PMOS, bars below
    x = X_SP0
    tops = []
    for name, w, l, d, g, s in SMALL_P:
        dev = pc.get("pmos", w=f"{w:g}u", l=f"{l:g}u", ng=1)
        a0 = dev.active
        tops.append(Y_SP + a0.h)
        x = kit.snap(x)
        sd = [None if s == "VDD" else (M3, ty[s]), (M3, ty[d])]
        a, st, gb = mos(blk, dev, x, Y_SP, sd, ("lo", M3, ty[g]), ends=True, tap="end", gap=BAR_GAP)
        if s != "VDD":
            stubs[s].append(st[0].cx)
            segs.append((st[0].cx, a.y0, ty[s]))
        else:
            pt.setdefault("vdd_src", []).append(st[0])
        stubs[d].append(st[1].cx)
        segs.append((st[1].cx, a.y0, ty[d]))
        stubs[g].append(gb.x1 - 0.145)
        segs.append((gb.x1 - 0.145, gb.cy, ty[g]))
        x = gb.x1 + 1.0
    if x > X_C1 - 1.5:
        raise ValueError(f"the small PMOS devices run to {x}")
    tap_p = Box(X_L - 0.3, max(tops) + 0.6, pt["qp_x1"] + 0.3, max(tops) + 0.6 + STRIP)
    kit.tie(c, tap_p, "n")
    rect(c, kit.METAL1, Box(0.75, tap_p.y0, tap_p.x0, tap_p.y1))
    for s in pt["vdd_src"]:
        rect(c, kit.METAL1, Box(s.x0, s.y1 - 0.1, s.x1, tap_p.y1))
    # the stubs must not meet: Metal3 at least 0.5 um apart where their spans overlap
    for i, (xa, ya0, ya1) in enumerate(segs):
        for xb, yb0, yb1 in segs[i + 1:]:
            if abs(xa - xb) < 0.5 and min(max(ya0, ya1), max(yb0, yb1)) > max(min(ya0, ya1), min(yb0, yb1)) - 0.5:
                raise ValueError(f"stubs at x {xa} and {xb} meet")
    # the tracks: each from its first stub to its last, the spines' tracks out to them, PD to the left edge
    ends = {"pb": X_C1, "nq": X_C2, "VGB": X_C3, "PD": 0.15}
    for n in TRACKS:
        for xs in stubs[n]:
            kit.via(c, xs, ty[n], M2, M3)
        xs = stubs[n] + ([ends[n]] if n in ends else [])
        hwire(c, M2, min(xs), max(xs), ty[n], 0.3)
    kit.via(c, X_C1, ty["pb"], M2, M3)
    kit.via(c, X_C2, ty["nq"], M2, M4)
    pt["y_vgb_tr"] = ty["VGB"]
    pt["PD"] = Box(0.0, ty["PD"] - 0.15, 1.0, ty["PD"] + 0.15)
    return tap_n, tap_p


def build_replica(pc, blk, pt):
    """XMR1, XMR2 as the core draws the pair: one active of two 2 um fingers (sources t outside,
    drain VGB between), a 2-finger dummy at each end, the gate bar GATE_GAP below, a substrate-tie
    ring. The drain runs down onto the bar (diode) and up to the top edge (Metal3)."""
    c = blk.cell
    fin = pc.get("nmos", w=f"{2 * PAIR_FW:g}u", l=f"{PAIR_L:g}u", ng=2)
    dmy = pc.get("nmos", w=f"{PAIR_DUMMY * PAIR_FW:g}u", l=f"{PAIR_L:g}u", ng=PAIR_DUMMY)
    y = kit.snap(Y_RING + TAP_W + 0.65 + 0.36 + GATE_GAP)
    w_all = 2 * dmy.active.w + fin.active.w + 2 * GAP
    xa = kit.snap(X_C3 - 0.85 - TAP_W - 0.8 - w_all)
    y_t = y + PAIR_FW + 0.45
    acts = []
    x = xa
    a, _, gb0 = mos(blk, dmy, x, y, [None] * (PAIR_DUMMY + 1), ("lo", None, None), gap=GATE_GAP)
    rect(c, kit.METAL1, Box(a.x0 + 0.07, gb0.y0, a.x1 - 0.07, a.y1))
    acts.append((a, gb0))
    x = kit.snap(a.x1 + GAP)
    a, st, gb = mos(blk, fin, x, y, [(M2, y_t), None, (M2, y_t)], ("lo", None, None), ends=True, gap=GATE_GAP)
    d = st[1]
    rect(c, kit.METAL1, Box(d.x0, gb.y0, d.x1, d.y0 + 0.1))
    x_vgb = d.cx
    kit.via(c, x_vgb, y - 0.25, M1, M3)
    x = kit.snap(a.x1 + GAP)
    a, _, gb1 = mos(blk, dmy, x, y, [None] * (PAIR_DUMMY + 1), ("lo", None, None), gap=GATE_GAP)
    rect(c, kit.METAL1, Box(a.x0 + 0.07, gb1.y0, a.x1 - 0.07, a.y1))
    acts.append((a, gb1))
    inner = Box(xa - 0.8, Y_RING + TAP_W, a.x1 + 0.8, y + PAIR_FW + 0.65)
    outer = kit.tap_ring(c, inner, TAP_W, "p")
    # the dummies' blankets to the ring's sides at the bar
    (a0, g0), (a1, g1) = acts
    rect(c, kit.METAL1, Box(inner.x0, g0.y0, a0.x1 - 0.07, g0.y1))
    rect(c, kit.METAL1, Box(a1.x0 + 0.07, g1.y0, inner.x1, g1.y1))
    pt["ring"] = outer
    pt["x_vgb"] = x_vgb
    pt["y_t"] = y_t
    pt["t_x"] = (st[0].cx, st[2].cx)
    pt["vgb_y0"] = y - 0.25
    return outer


def build(pc):
    blk = Block("imapi_vgb")
    c = blk.cell
    pt = {}
    # ---- XQR: upright on the left, sq (top) to the XQN rows' sq buses, VSS (bottom) to the strip below
    pt["x_sq"] = 8.6
    qr = pc.get("rppd", w=f"{QR_W:g}u", l=f"{QR_L:g}u", b=0)
    (h_vss, h_sq), _ = res(blk, qr, X_L, 1.8)
    bot = Box(8.0, 0.6, 110.0, 0.6 + STRIP)                    # substrate-tie strip under the XQN rows
    kit.tie(c, bot, "p")
    rect(c, kit.METAL1, Box(h_vss.x0, bot.y0, W_BLK - 0.75, bot.y1))
    rect(c, kit.METAL1, Box(h_vss.x0, bot.y0, h_vss.x1, h_vss.y1))
    n_strips = build_qn(pc, blk, pt)
    kit.via(c, h_sq.cx, h_sq.cy, M1, M3)
    hwire(c, M3, h_sq.cx, pt["x_sq"], h_sq.cy, 0.3)
    vwire(c, M3, pt["x_sq"], min(pt["y_sq"]), h_sq.cy, 0.3)
    p_strips = build_qp(pc, blk, pt)
    tap_n, tap_p = build_small(pc, blk, pt)
    # ---- spines: pb (Metal3) from the top PMOS bar to the lowest XQN bus, nq (Metal4) from XQP2's
    # bus to the lowest XQN bar, VGB (Metal2) from its channel track to the top
    vwire(c, M3, X_C1, min(pt["y_pb"]), max(pt["y_pbp"]), 0.3)
    vwire(c, M4, X_C2, min(pt["y_nq"]), max(pt["y_nqp"]), 0.3)
    ring = build_replica(pc, blk, pt)
    y_vj = ring.y1 + 0.6                                      # VGB: the spine over to the replica
    vwire(c, M2, X_C3, pt["y_vgb_tr"], y_vj, 0.3)
    hwire(c, M2, pt["x_vgb"], X_C3, y_vj, 0.3)
    # ---- tails: nine units in series leftward from the replica; t (unit 0's lower head) from the
    # replica's sources, the last unit's upper head to the VSS rail
    rt = pc.get("rppd", w=f"{RT_W:g}u", l=f"{RT_L:g}u", b=0)
    x_u0 = ring.x0 - 1.0 - RT_W
    heads = [res(blk, rt, x_u0 - k * RT_PITCH, Y_RT)[0] for k in range(RT_N)]
    if heads[-1][0].x0 < X_RT - 0.1:
        raise ValueError(f"the tail runs to {heads[-1][0].x0}")
    chain(c, heads)
    h_t = heads[0][0]
    x_t = h_t.x1 - 1.0
    hwire(c, M2, x_t, pt["t_x"][1], pt["y_t"], 0.3)
    vwire(c, M2, x_t, h_t.cy, pt["y_t"], 0.4)
    kit.stack(c, Box(x_t - 0.8, h_t.y0, x_t + 0.8, h_t.y1), M1, M2)
    h_v = heads[-1][1]
    # ---- VGB: the drain up to the top edge; XCV over the PMOS rows
    top = ring.y1 + 4.4
    vwire(c, M3, pt["x_vgb"], pt["vgb_y0"], top - 0.1)
    kit.via(c, pt["x_vgb"], y_vj, M2, M3)
    cv = pc.get("cmim", w=f"{CV_W:g}u", l=f"{CV_W:g}u")
    cv_top, cv_bot = cap(blk, cv, X_CV, Y_CV)
    y_cv = pt["y_vgb"][1]                                     # the bus of the second XQP4 row
    x_cv = X_C1 - 0.9
    kit.via(c, x_cv, y_cv, M2, TM1)
    rect(c, kit.TOPMETAL1, Box(cv_top.x1 - 1.0, y_cv - 0.82, x_cv + 0.82, y_cv + 0.82))
    y_m5 = cv_bot.y1 - 1.5
    rect(c, kit.METAL5, Box(cv_bot.x1 - 1.0, y_m5 - 0.6, W_BLK - 0.75, y_m5 + 0.6))
    rail_column(c, X_VSS + 0.25, W_BLK - 0.75, y_m5, lo=M5)
    # ---- rails: VDD (TopMetal2) on the left edge, VSS on the right and top edges
    y_top_rail = top - RAIL - 0.5
    rect(c, kit.TOPMETAL2, Box(0.5, 0.5, 0.5 + RAIL, y_top_rail - 3.0))
    rect(c, kit.TOPMETAL2, Box(X_VSS, 0.5, X_VSS + RAIL, top - 0.5))
    rect(c, kit.TOPMETAL2, Box(X_RT, y_top_rail, X_VSS + RAIL, top - 0.5))
    for s in p_strips + [tap_p]:
        rail_column(c, 0.75, 0.5 + RAIL - 0.25, s.cy)
    for s in n_strips:
        rail_column(c, X_VSS + 0.25, W_BLK - 0.75, s.cy)
    # the small NMOS devices' strip on Metal1 down to the last XQN row's column
    rect(c, kit.METAL1, Box(X_VSS + 0.25, n_strips[-1].cy, W_BLK - 0.75, tap_n.y1))
    rail_column(c, X_VSS + 0.25, W_BLK - 0.75, 1.5)
    # the replica's ring and the tail's VSS end up to the top rail
    rv = Box(ring.x0, ring.y1 - TAP_W, ring.x0 + 2.4, y_top_rail + 2.0)
    hi = Box(rv.x0, ring.y1 - 0.3, rv.x1, ring.y1 + 1.6)        # over the t bus, clear of it
    column(c, {M1: Box(rv.x0, rv.y0, rv.x1, hi.y1), M2: hi, M3: hi, M4: hi, M5: hi,
               TM1: Box(rv.x0, hi.y0, rv.x1, y_top_rail + 2.0),
               TM2: Box(rv.x0, y_top_rail, rv.x1, y_top_rail + 2.0)})
    tv = Box(h_v.x0, h_v.y0, h_v.x0 + 2.4, h_v.y1 + 2.2)
    rect(c, kit.METAL1, Box(tv.x0, h_v.y0, tv.x1, tv.y1))
    column(c, {M1: Box(tv.x0, tv.y1 - 2.0, tv.x1, tv.y1), M2: Box(tv.x0, tv.y1 - 2.0, tv.x1, tv.y1),
               M3: Box(tv.x0, tv.y1 - 2.0, tv.x1, tv.y1), M4: Box(tv.x0, tv.y1 - 2.0, tv.x1, tv.y1),
               M5: Box(tv.x0, tv.y1 - 2.0, tv.x1, tv.y1), TM1: Box(tv.x0, tv.y1 - 2.0, tv.x1, y_top_rail + 2.0),
               TM2: Box(tv.x0, tv.y1 - 2.0, tv.x1, y_top_rail + 2.0)})
    # the wells: one NWell over the small PMOS devices and the mirror's rows
    rect(c, kit.NWELL, Box(X_L - 1.0, Y_SP - 1.2, pt["qp_x1"] + 1.0, max(pt["y_vgb"]) + 0.6))
    blk.ports = {
        "VGB": (kit.METAL3, Box(pt["x_vgb"] - 0.1, top - 1.0, pt["x_vgb"] + 0.1, top)),
        "PD": (kit.METAL2, pt["PD"]),
        "VDD": (kit.TOPMETAL2, Box(0.5, 0.5, 0.5 + RAIL, 10.5)),
        "VSS": (kit.TOPMETAL2, Box(X_VSS, 0.5, X_VSS + RAIL, 10.5)),
    }
    return blk


def main():
    out, pc = kit.command_line()
    kit.save(build(pc), out)


if __name__ == "__main__":
    main()
