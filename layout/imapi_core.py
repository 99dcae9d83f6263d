"""Usage: layout/imapi_core.py [--out build/gds] [--build build/layout]  (make gds)"""

import math
import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import (Box, rect, stack, Block, mos, res, cap, column, chain, rhigh_chain, hwire, vwire,  # noqa: E402
                 bus, write, M1, M2, M3, M4, M5, TM1, TM2)

# ---- imapi_esd: XMN sg13_hv_nmos w=2u l=0.45u ng=2 m=50, XMP sg13_hv_pmos w=2u l=0.40u ng=2 m=50
# drawn as rows of 1 um fingers (Magic extracts one device a finger: never one device of 100)
ESD_FINGER_W = 1.0          # um a finger (w / ng)
ESD_N_L, ESD_P_L = 0.45, 0.40
ESD_FINGERS = 100           # ng x m of each device
ESD_ROWS = 4                # rows of ESD_FINGERS / ESD_ROWS fingers, drains on shared IO bars
ESD_BAR = 1.4               # um: rail bars, Metal1 + Metal2 (ESD rule: design notes)
ESD_BAND = 1.4              # um: IO band between two rows, where the drain stacks stand
ESD_PAD = 0.77              # um: drain stack pads, 2 x 2 cuts a level and one TopVia1
ESD_STRAP = 2.6             # um: the array's rail strap, Metal1..TopMetal1
ESD_STRAP_GAP = 2.6         # um: array to rail strap (TopMetal1 plate to strap >= 1.64)

ESD_IO_W = 3.0              # um: TopMetal1 joining the stage's two plates (1 A: design notes)
# ---- imapi_term: XRP, XRN rppd w=10u l=1.655u (P2 to VCM)
TERM_W, TERM_L = 10.0, 1.655
# ---- imapi_amp
LOAD_W, LOAD_L = 17.78, 5.34        # XRLP (VDD to ON), XRLN (VDD to OP) rppd
LOAD_ORDER = "BBAA"                 # halves of w / 2 in parallel over the pair's second row, each
                                    # load on its own drain's side: B = XRLN (OP), A = XRLP (ON)
PAIR_FW, PAIR_L, PAIR_NG = 2.0, 0.13, 48   # XM1, XM2 sg13_lv_nmos w=96u l=0.13u ng=48
PAIR_UNIT = 4                       # fingers a unit: two drains among three sources
PAIR_DUMMY = 2                      # fingers of the dummy at each end of a row
PAIR_ROWS = ("ABBA" * 3, "BAAB" * 3)  # A = XM1 (GP, SP, ON), B = XM2 (GN, SN, OP): two rows of 12
                                    # units (a centroid in both axes), mirrored about their shared
                                    # drain band; neighbours of one device share their source, so
                                    # a row has 6 A-B boundaries (SP-SN stripes side by side)
PAIR_GAP = 0.3                      # um: active to active between devices of a row
TAIL_W, TAIL_L = 26.67, 0.885       # XRT1 (SP to VSS), XRT2 (SN to VSS) rppd
TAIL_ORDER = "ABBA"                 # halves of w / 2 in parallel: A = XRT1, B = XRT2
CS_W, CS_L = 43.2, 45.3             # XCS1, XCS2 cap_cmim w, l (SP, SN to VSS): 2.94 pF, longer than wide
                                    # so that the SP channel beside it stays clear of its plate
CB_W = 39.2                         # XCBP, XCBN cap_cmim w=l (P2 to the gate; MINUS on the gate)
RG_W, RG_L, RG_SEG = 0.5, 310.0, 11 # XRGP, XRGN rhigh (VGB to the gate), in segments (odd: VGB
                                    # end below, gate end above)
CLN_L, CLP_L = 0.45, 0.40           # XSNP, XSNN sg13_hv_nmos; XSPP, XSPN sg13_hv_pmos
CL_FINGERS = 24                     # w=2u ng=2 m=12 each: 24 fingers of 1 um, two rows of 12
CL_BAR, CL_BAND = 0.8, 1.2          # um: the clamps' rail bars (mA) and drain band
# ---- imapi_sf
CC_W = 32.7                         # XCP, XCN cap_cmim w=l (OP, ON to the follower gate)
RB_W, RB_L, RB_SEG = 0.5, 270.5, 9  # XRGP, XRGN rhigh (VDD to the follower gate), in segments
                                    # (odd: VDD end below, gate end above)
SF_W, SF_L, SF_NG = 92.0, 0.13, 46  # XMP, XMN sg13_lv_nmos followers
SK_W, SK_L, SK_NG = 112.0, 0.26, 56 # XSP, XSN sg13_lv_nmos sinks (gate NB2)
BN_W, BN_L, BN_NG = 2.0, 0.26, 1    # XBN sg13_lv_nmos (NBIAS unit into NBP)
BP_W, BP_L, BP_NG = 20.0, 0.5, 2    # XBP (diode), XBQ sg13_lv_pmos mirror (NBP)
BD_W, BD_L, BD_NG = 6.0, 0.26, 3    # XBD sg13_lv_nmos, the local diode (NB2)

TAP_W = 0.8                 # guard-ring diffusion width
GATE_GAP = 0.5              # um: active to gate bar in the pair and the sinks (the drain stripes'
                            # ends face the bar: 0.5 um cuts their coupling to it by a fifth; the
                            # followers keep 0.3, where the longer poly would cost their gate more)


# ------------------------------------------------------------------------------------------
# ESD arrays: rows of hv fingers, sources and gates on rail bars, drains on IO bars
# ------------------------------------------------------------------------------------------

def esd_array(pc, blk, kind, x0, y0):
    """One hv device of the pi stage (kind 'n': to VSS, 'p': to VDD) as ESD_ROWS rows.
    Sources and gates go down or up to rail bars (Metal1 + Metal2) and a rail strap on the right;
    each drain column goes straight up through a via stack to a TopMetal1 plate over the rows,
    which is the IO collector (few, small shapes on the IO net: its capacitance is the pad's).
    Returns (IO plate, rail strap, outer box) in blk's coordinates."""
    per_row = ESD_FINGERS // ESD_ROWS
    if kind == "n":
        dev = pc.get("nmosHV", w=f"{per_row * ESD_FINGER_W:g}u", l=f"{ESD_N_L:g}u", ng=per_row)
    else:
        dev = pc.get("pmosHV", w=f"{per_row * ESD_FINGER_W:g}u", l=f"{ESD_P_L:g}u", ng=per_row)
    c = blk.cell
    a = dev.active
    gap_rail = 0.45            # active edge to the rail bar (poly bar and its contacts between)
    band = ESD_BAND            # IO band between two rows: the drain via stacks
    H = ESD_BAR
    # rows bottom to top: rail, row(d up), band, row(d down), rail, ...
    y = y0 + H + gap_rail
    rails, bands, rows = [Box(x0, y0, x0, y0 + H)], [], []
    for r in range(ESD_ROWS):
        up = r % 2 == 0
        if up:
            tr = blk.place(dev, x0 - a.x0, y - a.y0)
            act = tr(a)
            bands.append(Box(0, act.y1, 0, act.y1 + band))
            y = act.y1 + band
        else:
            tr = blk.place(dev, x0 - a.x0, y + a.y1, mirror_y=True)
            act = tr(a)
            rail = Box(0, act.y1 + gap_rail, 0, act.y1 + gap_rail + H)
            rails.append(rail)
            y = rail.y1 + gap_rail
        rows.append((tr, act, up))
    if ESD_ROWS % 2:
        raise ValueError("ESD_ROWS must be even: rows pair up on shared IO bands")
    xl, xr = x0, x0 + a.w
    rail_strap = Box(xr + ESD_STRAP_GAP, 0, xr + ESD_STRAP_GAP + ESD_STRAP, 0)
    drains = set()
    for (tr, act, up), n in zip(rows, range(ESD_ROWS)):
        b = bands[n // 2]
        rail_y = (act.y0 - gap_rail, act.y0) if up else (act.y1, act.y1 + gap_rail)
        for k, s in enumerate(dev.stripes):
            s = tr(s)
            if k % 2:   # drain stripe through the band
                rect(c, kit.METAL1, Box(s.x0, min(act.y0, b.y0), s.x1, max(act.y1, b.y1)))
                drains.add((s.cx, n // 2))
            else:       # source stripe to the rail bar
                rect(c, kit.METAL1, Box(s.x0, min(rail_y), s.x1, max(rail_y)))
        # gates: fingers run on to a poly bar under the rail bar, contacted to it
        g0, g1 = tr(dev.gates[0]), tr(dev.gates[-1])
        if up:
            pb = Box(g0.x0, act.y0 - gap_rail - 0.40, g1.x1, act.y0 - gap_rail + 0.05)
        else:
            pb = Box(g0.x0, act.y1 + gap_rail - 0.05, g1.x1, act.y1 + gap_rail + 0.40)
        for g in dev.gates:
            g = tr(g)
            rect(c, kit.GATPOLY, Box(g.x0, min(g.y0, pb.y0), g.x1, max(g.y1, pb.y1)))
        rect(c, kit.GATPOLY, pb)
        kit.contacts(c, pb.grow(-0.07))
    # drain via stacks: Metal1 to TopMetal1, 2 x 2 cuts a level, one TopVia1
    p = ESD_PAD / 2
    for xc, n in sorted(drains):
        b = bands[n]
        stack(c, Box(xc - p, b.cy - p, xc + p, b.cy + p), 0, 5, plate=True)
    # rail bars to the right strap
    for b in rails:
        stack(c, Box(xl - 0.2, b.y0, rail_strap.x1, b.y1), 0, 1,
              cuts=Box(xl - 0.2, b.y0, rail_strap.x0 - 0.3, b.y1))
    ylo, yhi = rails[0].y0, rails[-1].y1
    rail_strap = Box(rail_strap.x0, ylo, rail_strap.x1, yhi)
    stack(c, rail_strap, 0, 5)
    plate = Box(xl - 0.5, bands[0].y0 - 0.5, xr + 0.5, bands[-1].y1 + 0.5)
    rect(c, kit.TOPMETAL1, plate)
    # guard ring around the array, joined to the rail strap on Metal1
    inner = Box(xl - 0.8, ylo - 0.6, rail_strap.x1, yhi + 0.6)
    outer = kit.tap_ring(c, inner, TAP_W, "p" if kind == "n" else "n")
    rect(c, kit.THICKGATEOX, outer.grow(0.3))
    if kind == "p":
        rect(c, kit.NWELL, outer.grow(0.7))
    return plate, rail_strap, outer.grow(0.7)


def build_esd(pc):
    """imapi_esd (IO VDD VSS): the NMOS array below, the PMOS array above it, IO on the left."""
    blk = Block("imapi_esd")
    n_io, n_rail, n_box = esd_array(pc, blk, "n", 0, 0)
    p_io, p_rail, p_box = esd_array(pc, blk, "p", 0, n_box.y1 + 3.0)
    c = blk.cell
    # IO: the two plates joined on the left
    io = Box(n_io.x0, n_io.y0, n_io.x0 + ESD_IO_W, p_io.y1)
    rect(c, kit.TOPMETAL1, io)
    blk.ports = {"IO": (kit.TOPMETAL1, io), "VSS": (kit.TOPMETAL1, n_rail), "VDD": (kit.TOPMETAL1, p_rail)}
    blk.box = Box(min(n_box.x0, p_box.x0), n_box.y0, max(n_box.x1, p_box.x1), p_box.y1)
    return blk


def hv_clamp(pc, blk, kind, x1, y0):
    """A gate clamp (kind 'n': sg13_hv_nmos to VSS, 'p': sg13_hv_pmos to VDD, G=S=B on the rail)
    as two rows of CL_FINGERS / 2 fingers of 1 um with their drains on a Metal2 bus in the band
    between them; sources and gates on Metal1 rail bars that join the guard ring. (x1, y0): the
    ring's outer lower-right corner. Returns (drain bus y, ring outer box, outline box)."""
    per_row = CL_FINGERS // 2
    if kind == "n":
        dev = pc.get("nmosHV", w=f"{per_row * ESD_FINGER_W:g}u", l=f"{CLN_L:g}u", ng=per_row)
    else:
        dev = pc.get("pmosHV", w=f"{per_row * ESD_FINGER_W:g}u", l=f"{CLP_L:g}u", ng=per_row)
    c = blk.cell
    a = dev.active
    gap = 0.45                  # active edge to the rail bar (poly bar and its contacts between)
    ax0 = x1 - TAP_W - 0.8 - a.w
    ix0, iy0 = ax0 - 0.8, y0 + TAP_W
    r0 = iy0 + 0.6
    tr0 = blk.place(dev, ax0 - a.x0, r0 + CL_BAR + gap - a.y0)
    act0 = tr0(a)
    band = Box(act0.x0, act0.y1, act0.x1, act0.y1 + CL_BAND)
    tr1 = blk.place(dev, ax0 - a.x0, band.y1 + a.y1, mirror_y=True)
    act1 = tr1(a)
    r1 = act1.y1 + gap
    inner = Box(ix0, iy0, act0.x1 + 0.8, r1 + CL_BAR + 0.6)
    for tr, act, up, rail in ((tr0, act0, True, (r0, r0 + CL_BAR)), (tr1, act1, False, (r1, r1 + CL_BAR))):
        rect(c, kit.METAL1, Box(inner.x0, rail[0], inner.x1, rail[1]))
        for k, s in enumerate(dev.stripes):
            s = tr(s)
            if k % 2:       # drain: into the band, a via to its Metal2 bus
                if up:
                    rect(c, kit.METAL1, Box(s.x0, s.y0, s.x1, band.cy + 0.25))
                else:
                    rect(c, kit.METAL1, Box(s.x0, band.cy - 0.25, s.x1, s.y1))
                if up:
                    kit.via(c, s.cx, band.cy, M1, M2)
            else:           # source: to the rail bar
                rect(c, kit.METAL1, Box(s.x0, min(rail[0], s.y0), s.x1, max(rail[1], s.y1)))
        g0, g1 = tr(dev.gates[0]), tr(dev.gates[-1])
        if up:
            pb = Box(g0.x0, act.y0 - gap - 0.40, g1.x1, act.y0 - gap + 0.05)
        else:
            pb = Box(g0.x0, act.y1 + gap - 0.05, g1.x1, act.y1 + gap + 0.40)
        for g in dev.gates:
            g = tr(g)
            rect(c, kit.GATPOLY, Box(g.x0, min(g.y0, pb.y0), g.x1, max(g.y1, pb.y1)))
        rect(c, kit.GATPOLY, pb)
        kit.contacts(c, pb.grow(-0.07))
    outer = kit.tap_ring(c, inner, TAP_W, "p" if kind == "n" else "n")
    rect(c, kit.THICKGATEOX, outer.grow(0.3))
    if kind == "p":
        rect(c, kit.NWELL, outer.grow(0.7))
        return band.cy, outer, outer.grow(0.7)
    return band.cy, outer, outer.grow(0.3)


# ------------------------------------------------------------------------------------------
# the core: the P half drawn at x < XC, the N half its mirror about x = XC; the pair, its loads
# and tails, VCM, VGB, the rails, the spines and the sinks' local bias are drawn once across the axis
# ------------------------------------------------------------------------------------------

XC = 100.0                          # the vertical axis of symmetry
W_CORE = 2 * XC
Y_ESD = 6.0                         # pi stages above the VSS rail
STAGE_GAP = 3.0                     # um between the stages (their outlines)
EDGE = 2.0                          # TopMetal2 VSS along the core's left and right edges
SPINE = 2.0                         # TopMetal2 spines on the axis: VSS below the pair, VDD above
# between the two stage 2s: the termination at the pad edge, the gate rhigh above it
Y_TERM = 6.6                        # termination body (P2 head below, VCM head above)
X_TERM = XC - 1.0 - TERM_W          # left edge of the P side's termination
Y_FEED = 4.4                        # TopMetal1 from stage 2's IO to the termination, 2 um
X_RG, Y_RG, RG_PITCH = 96.1, 11.2, 1.8   # gate rhigh: the VGB end's segment (the axis side), body
                                    # bottom, pitch; the segments step outward to the gate end
# over the stages: the stages' VDD straps on a bar to the edge strap, the P2 bridge, the gate capacitor
Y_VDDS = 41.5                       # that bar (TopMetal1, 3 um: 1.2 A) and the P2 bridge beside it
X_CB, Y_CB = 9.6, 46.6              # gate capacitor's MIM, lower-left
X_CL1 = 66.0                        # the clamps' ring outer right edge, between the capacitor and the tails
Y_CLN, Y_CLP = 46.3, 57.0           # ring outer bottom: hv NMOS, hv PMOS clamp
Y_GPF = 47.6                        # the gate capacitor's Metal5 out to the GP trunk
# the pair on the axis: tails, two rows about their drain band, the loads over the second row
Y_TAIL = 43.8                       # tail bodies (VSS heads below, SP/SN heads above)
Y_ROW1 = 50.0                       # the first row's active, bottom edge (drains up)
Y_OP, Y_ON = Y_ROW1 + PAIR_FW + 0.45, Y_ROW1 + PAIR_FW + 2.05  # drain buses shared by both rows,
                                    # 1.6 um apart: OP on Metal3, ON on Metal1 (XM1's drain stripes
                                    # run on into it), so the stubs that cross the other bus cross
                                    # it two levels apart (OP-ON coupling counts twice)
Y_ROW2 = Y_ON + 0.75                # the second row's active, bottom edge (drains down)
# sources and gates below the first row and above the second, each half's source next to its own
# gate (SP, GP, SN, GN outward): one P-N pair of neighbouring buses, not three
Y_SP, Y_GP, Y_SN, Y_GN = (Y_ROW1 - GATE_GAP - d for d in (0.9, 1.7, 2.5, 3.3))
Y_SP2, Y_GP2, Y_SN2, Y_GN2 = (Y_ROW2 + PAIR_FW + GATE_GAP + d for d in (0.9, 1.7, 2.5, 3.3))
Y_LOAD = Y_GN2 + 1.2                # load bodies (drain heads below, VDD heads above)
Y_VDDL = Y_LOAD + LOAD_L + 0.28     # the loads' VDD heads, joined across the axis
# where each half meets the pair's nets (P side; the N side mirrored), outward from the rows
X_DD = 80.2                         # OP or ON: Metal3 up the rows' end to the load and the capacitor
X_GT = 79.0                         # GP trunk, Metal4: gate rhigh, gate capacitor, clamps, both GP buses
                                    # (between OP and SP: OP-GP is in phase, OP-SP is not)
X_SS = 77.6                         # SP or SN: Metal3 up the rows' end and out to the tail capacitor
Y_SPR = 68.5                        # SP (Metal3) out from X_SS to the channel beside the capacitors
X_SPC = 51.8                        # SP up that channel to the tail capacitor
Y_RJ1, Y_RJ2 = Y_SP2 - 0.8, Y_LOAD + 0.6   # OP's riser on Metal1 between them (past the top buses)
Y_OPV = 69.6                        # OP's via to TopMetal1 under the coupling capacitor
# the coupling capacitor over the pair's side, the tail capacitor over the gate capacitor
X_CC, Y_CC = 60.9, 78.4             # coupling capacitor's MIM, lower-left (11.6 um between the two;
                                    # its top edge under the follower's gate bar)
X_CS, Y_CS = 6.8, 88.9              # tail capacitor's MIM, lower-left (3.1 um over the gate capacitor)
X_RB, Y_RB, RB_PITCH = 47.6, 95.0, 1.8   # follower gate rhigh under the tail capacitor: the gate
                                    # end's segment (next to the coupling capacitor), body bottom, pitch
# followers, sinks and the local bias at the top, side by side across the axis
Y_SF = 112.6                        # followers' active, their gate bar on the capacitor's top edge
Y_SK = Y_SF + PAIR_FW + 1.8         # sinks' active, 1.8 um over the followers' (short OUT stubs)
Y_OUT = Y_SF + PAIR_FW + 1.1        # OUT bus (Metal3) between the followers' drain comb and the sinks
Y_VSSK = Y_SK + 2.0 + 1.2           # the sinks' VSS bus (Metal2)
X_OUT = 59.3                        # OUT up to the core's top edge (Metal3), beside the sink
Y_BN = Y_SK + 5.0                   # XBD, XBN active
Y_BP = Y_BN + 3.5                   # XBP, XBQ active (10 um fingers)
Y_VDD0 = Y_BP + 11.0                # the VDD rail (TopMetal2, 6 um): the VDD edge strap at 9 TopVia2
Y_VSS0 = Y_VDD0 + 11.0              # the top VSS rail (TopMetal2, 3 um; 5 um from the VDD rail)
Y_TOP = Y_VSS0 + 3.5                # the core's top edge


def stage_ports(esd, ox, oy):
    """Ports of a pi stage placed mirrored (rail straps outside) with origin (ox, oy)."""
    return {k: Box(ox - v[1].x1, oy + v[1].y0, ox - v[1].x0, oy + v[1].y1) for k, v in esd.ports.items()}


def build_half(pc, esd):
    """The P side: two pi stages, termination, gate rhigh, gate capacitor and clamps, tail
    capacitor with the follower gate rhigh under it, coupling capacitor, follower and sink.
    Returns (Block, points)."""
    blk = Block("imapi_half")
    c = blk.cell
    pt = {}
    eb = esd.box
    stages = []
    for x_left in (3.0, 3.0 + eb.w + STAGE_GAP):
        ox, oy = x_left + eb.x1, Y_ESD - eb.y0
        blk.inst(esd, ox, oy, rotation=math.pi, x_reflection=True)
        stages.append(stage_ports(esd, ox, oy))
    pt["stages"] = stages
    for e, name in zip(stages, ("PAD", "P2")):
        # pad-side ports: TopMetal1 from each stage's IO down to the core's edge (1 A)
        io = e["IO"]
        strip = Box(io.x0, 0.0, io.x1, io.y0 + 1.0)
        rect(c, kit.TOPMETAL1, strip)
        pt[name] = strip
        # VSS strap down onto the rail: a TopMetal1 landing with TopVia2 cuts (1 A)
        vs = e["VSS"]
        land = Box(max(0.5, vs.x0 - 3.5), 0.5, vs.x1 + 0.3, vs.y0 + 1.0)
        rect(c, kit.TOPMETAL1, land)
        kit.cut_array(c, kit.TOPVIA2, Box(land.x0, 0.5, land.x1, 5.0).grow(-0.5), 0.9, 1.06)
    # VDD: both stages' straps onto a bar over the stages' tops, which runs up the core's edge under
    # the VSS edge rail (away from the capacitors' TopMetal1) and lands on the VDD rail with 9
    # TopVia2 cuts (1 A; the bar and the edge strap 3 um of TopMetal1 each, 1.2 A)
    vd, vd2 = stages[0]["VDD"], stages[1]["VDD"]
    for v in (vd, vd2):
        rect(c, kit.TOPMETAL1, Box(v.x0, v.y0, v.x1, Y_VDDS + 3.0))
    rect(c, kit.TOPMETAL1, Box(0.5, Y_VDDS, vd2.x1, Y_VDDS + 3.0))
    rect(c, kit.TOPMETAL1, Box(0.5, Y_VDDS, 0.5 + ESD_IO_W, Y_VDD0 + 6.0))
    land = Box(0.5, Y_VDD0, vd.x1 + 2.0, Y_VDD0 + 6.0)
    rect(c, kit.TOPMETAL1, land)
    kit.cut_array(c, kit.TOPVIA2, Box(max(land.x0, EDGE + 2.5), land.y0, land.x1, land.y1).grow(-0.5),
                  0.9, 1.06)
    io2 = stages[1]["IO"]
    # termination XRP: P2 head below on a stack (its share of the event), VCM head above
    rt = pc.get("rppd", w=f"{TERM_W:g}u", l=f"{TERM_L:g}u", b=0)
    (t_p2, t_vcm), _ = res(blk, rt, X_TERM, Y_TERM)
    stack(c, Box(t_p2.x0, Y_FEED, t_p2.x1, t_p2.y1), M1, TM1)
    rect(c, kit.TOPMETAL1, Box(io2.x0, Y_FEED, t_p2.x1, Y_FEED + 2.0))
    pt["VCM"] = t_vcm
    # gate rhigh XRGP: RG_SEG segments in series above the termination, the VGB end below on the
    # axis side (the core's VGB pin), the gate end above under the GP trunk
    v_end, g_end = rhigh_chain(pc, blk, RG_W, RG_L, RG_SEG, X_RG, Y_RG, RG_PITCH)
    xv = v_end.x1 + 0.65
    rect(c, kit.METAL1, Box(v_end.x0, v_end.y0, xv + 0.145, v_end.y1))
    kit.via(c, xv, v_end.cy, M1, M2)
    hwire(c, M2, xv, XC, v_end.cy, 0.4)
    pt["VGB"] = v_end.cy
    rect(c, kit.METAL1, Box(g_end.x0, g_end.y0, X_GT + 0.145, g_end.y1))
    kit.via(c, X_GT, g_end.cy, M1, M4)
    # gate capacitor XCBP over the stages: TopMetal1 (P2) bridged from stage 2's IO along the
    # stages' tops, Metal5 (MINUS) the gate GP
    cb = pc.get("cmim", w=f"{CB_W:g}u", l=f"{CB_W:g}u")
    cb_top, cb_bot = cap(blk, cb, X_CB, Y_CB)
    rect(c, kit.TOPMETAL1, Box(io2.x0, io2.y1 - 1.0, io2.x1, Y_VDDS + 3.0))
    rect(c, kit.TOPMETAL1, Box(cb_top.x1 - 2.0, Y_VDDS, io2.x1, Y_VDDS + 3.0))
    rect(c, kit.TOPMETAL1, Box(cb_top.x1 - 2.0, Y_VDDS, cb_top.x1, cb_top.y0 + 1.5))
    # clamps on GP beside the capacitor: hv NMOS to VSS, hv PMOS to VDD, each in its ring
    yb_n, ring_n, box_n = hv_clamp(pc, blk, "n", X_CL1, Y_CLN)
    yb_p, ring_p, box_p = hv_clamp(pc, blk, "p", X_CL1, Y_CLP)
    if abs(ring_n.x1 - X_CL1) > 0.01 or abs(ring_p.x1 - X_CL1) > 0.01:
        raise ValueError(f"clamp rings {ring_n} {ring_p} do not end at {X_CL1}")
    for yb, ring in ((yb_n, ring_n), (yb_p, ring_p)):
        bus(c, M2, ring.x0 + 1.0, X_GT + 0.145, yb)
        kit.via(c, X_GT, yb, M2, M4)
    # GP trunk (Metal4): the gate rhigh's end, the capacitor's Metal5 plate, the clamps' drains,
    # the pair's two GP buses (and on the N side the GN buses' vias)
    hwire(c, M5, cb_bot.x1 - 1.0, X_GT, Y_GPF, 0.4)
    kit.via(c, X_GT, Y_GPF, M4, M5)
    vwire(c, M4, X_GT, g_end.cy, max(Y_GN2, yb_p))
    rect(c, kit.METAL4, Box(X_GT - 0.145, Y_GN2 - 0.25, X_GT + 0.145, yb_p + 0.25))   # the vias' pads
    pt["GP"] = Box(X_GT - 0.1, Y_VDDS, X_GT + 0.1, Y_VDDS + 1.0)
    # NMOS clamp's ring to the tails' VSS bar (Metal1, met on the axis by the core)
    rect(c, kit.METAL1, Box(ring_n.x1 - TAP_W, Y_TAIL - 0.43, ring_n.x1, ring_n.y0 + TAP_W))
    rect(c, kit.METAL1, Box(ring_n.x1 - TAP_W, Y_TAIL - 0.43, XC - 27.5, Y_TAIL - 0.13))
    # PMOS clamp's ring to the loads' VDD heads (Metal2)
    kit.via(c, ring_p.x1 - TAP_W / 2, ring_p.y1 - TAP_W / 2, M1, M2)
    vwire(c, M2, ring_p.x1 - TAP_W / 2, ring_p.y1 - TAP_W / 2, Y_VDDL, 0.4)
    hwire(c, M2, ring_p.x1 - TAP_W / 2, XC - 19.0, Y_VDDL, 0.4)
    # tail capacitor XCS1 over the gate capacitor: TopMetal1 (SP) from the SP line, Metal5 (VSS)
    # up to the top VSS rail
    cs = pc.get("cmim", w=f"{CS_W:g}u", l=f"{CS_L:g}u")
    cs_top, cs_bot = cap(blk, cs, X_CS, Y_CS)
    # SP line (Metal3): up the rows' end from both SP buses, out past the clamps, up the channel
    # between the capacitors to a stack into the plate
    vwire(c, M3, X_SS, Y_SN - 0.2, Y_SPR, 0.3)
    for y in (Y_SP, Y_SP2):
        kit.via(c, X_SS, y, M2, M3)                                 # meets SP or SN
    hwire(c, M3, X_SPC, X_SS, Y_SPR, 0.3)
    y_spv = cs_bot.y0 + 1.4
    vwire(c, M3, X_SPC, Y_SPR, y_spv, 0.3)
    kit.via(c, X_SPC, y_spv, M3, TM1)
    rect(c, kit.TOPMETAL1, Box(cs_top.x1 - 1.0, y_spv - 0.82, X_SPC + 0.82, y_spv + 0.82))
    xvc = cs_bot.x0 + 0.45                                          # VSS: up to the top rail
    stack(c, Box(cs_bot.x0, cs_bot.y1 - 0.8, cs_bot.x0 + 0.9, cs_bot.y1), M2, M5)
    rect(c, kit.METAL2, Box(xvc - 0.3, cs_bot.y1 - 0.8, xvc + 0.3, Y_VSS0 + 1.5))
    stack(c, Box(xvc - 1.0, Y_VSS0 + 0.3, xvc + 1.0, Y_VSS0 + 2.7), M2, TM2)
    # coupling capacitor XCP: TopMetal1 (OP) down to OP's Metal3, Metal5 (MINUS) the follower gate
    cc = pc.get("cmim", w=f"{CC_W:g}u", l=f"{CC_W:g}u")
    cc_top, cc_bot = cap(blk, cc, X_CC, Y_CC)
    # OP's riser: Metal3 from the drain band, Metal1 across the second row's buses (on the N side
    # SN2 is Metal3) to the load's drain heads, Metal3 on to the capacitor
    kit.via(c, X_DD, Y_ON, M2, M3)                     # meets ON on the N side
    vwire(c, M3, X_DD, Y_OP, Y_RJ1)
    kit.via(c, X_DD, Y_RJ1, M1, M3)
    vwire(c, M1, X_DD, Y_RJ1, Y_RJ2)
    kit.via(c, X_DD, Y_RJ2, M1, M3)
    vwire(c, M3, X_DD, Y_RJ2, Y_OPV)
    kit.via(c, X_DD, Y_OPV, M3, TM1)
    rect(c, kit.TOPMETAL1, Box(X_DD - 0.82, Y_OPV - 0.82, X_DD + 0.82, cc_top.y0 + 1.0))
    # follower gate bias: rhigh from VDD to the gate in RB_SEG segments in series under the tail
    # capacitor (its Metal5 is VSS); the gate end below, next to the coupling capacitor, into its
    # Metal5 plate (Metal2); the VDD end above, out to the VDD edge strap (Metal2)
    g_end, vdd_end = rhigh_chain(pc, blk, RB_W, RB_L, RB_SEG, X_RB, Y_RB, RB_PITCH)
    xg = g_end.x1 + 0.65
    rect(c, kit.METAL1, Box(g_end.x0, g_end.y0, xg + 0.145, g_end.y1))
    kit.via(c, xg, g_end.cy, M1, M2)
    hwire(c, M2, xg, cc_bot.x0 + 0.6, g_end.cy, 0.2)
    kit.via(c, cc_bot.x0 + 0.6, g_end.cy, M2, M5)
    xv = vdd_end.x0 - 0.65
    rect(c, kit.METAL1, Box(xv - 0.145, vdd_end.y0, vdd_end.x1, vdd_end.y1))
    kit.via(c, xv, vdd_end.cy, M1, M2)
    hwire(c, M2, 0.5 + ESD_IO_W / 2, xv, vdd_end.cy, 0.4)
    kit.via(c, 0.5 + ESD_IO_W / 2, vdd_end.cy, M2, TM1)
    # follower XMP: drains to VDD on a Metal1 comb above (the core joins it on the axis), sources
    # to OUT (Metal3), the gate bar below on a stack into the capacitor's Metal5 plate
    sf = pc.get("nmos", w=f"{SF_W:g}u", l=f"{SF_L:g}u", ng=SF_NG)
    x_sf = XC - 0.3 - sf.active.w
    a_f, st_f, gb = mos(blk, sf, x_sf, Y_SF, [None if k % 2 == 0 else (M3, Y_OUT)
                                              for k in range(SF_NG + 1)], ("lo", None, None), ends=True)
    stack(c, Box(cc_bot.x1 - 0.8, cc_bot.y1 - 0.4, cc_bot.x1 - 0.2, gb.y1), M1, M5)
    comb = Box(a_f.x0, a_f.y1 + 0.35, XC, a_f.y1 + 0.65)
    rect(c, kit.METAL1, comb)
    for k, st in enumerate(st_f):
        if k % 2 == 0:
            rect(c, kit.METAL1, Box(st.x0, st.y1 - 0.1, st.x1, comb.y1))
    pt["comb"] = comb
    # sink XSP: drains to OUT (Metal3 down), sources to VSS (Metal2 up), gate bar above (NB2)
    sk = pc.get("nmos", w=f"{SK_W:g}u", l=f"{SK_L:g}u", ng=SK_NG)
    x_sk = XC - 0.3 - sk.active.w
    a_s, _, gs = mos(blk, sk, x_sk, Y_SK, [(M2, Y_VSSK) if k % 2 == 0 else (M3, Y_OUT)
                                           for k in range(SK_NG + 1)], ("hi", None, None), ends=True,
                      gap=GATE_GAP)
    bus(c, M2, X_OUT + 0.4, XC, Y_VSSK)
    bus(c, M3, X_OUT - 0.1, st_f[-2].cx + 0.15, Y_OUT, 0.3)
    pt["NB2"] = gs
    # OUT: Metal3 up to the top edge
    vwire(c, M3, X_OUT, Y_OUT, Y_TOP - 0.1)
    pt["OUT"] = Box(X_OUT - 0.1, Y_TOP - 1.0, X_OUT + 0.1, Y_TOP)
    # VSS: the sinks' bus up to the top VSS rail (Metal2 under the VDD rail), and a substrate
    # tie beside the follower and the sink
    xvs = X_OUT + 2.5
    rect(c, kit.METAL2, Box(xvs - 0.3, Y_VSSK - 0.2, xvs + 0.3, Y_VSS0 + 1.5))
    stack(c, Box(xvs - 1.0, Y_VSS0 + 0.3, xvs + 1.0, Y_VSS0 + 2.7), M2, TM2)
    tie = Box(X_OUT - 1.7, Y_SF - 0.5, X_OUT - 0.9, Y_VSSK)
    kit.tie(c, tie, "p")
    kit.via(c, tie.cx, Y_VSSK - 0.25, M1, M2)
    hwire(c, M2, tie.cx, xvs - 0.3, Y_VSSK - 0.25, 0.4)
    # and a substrate tie along the sink over its VSS bus, on it by Via1 cuts: every part of the
    # follower's and the sink's N+ active within 20 um of a tie (latch-up, LU.b), the end beside
    # the axis 4.5 um short of it (clear of the sinks' local bias)
    strip = Box(a_s.x0, Y_VSSK + 0.1, XC - 4.5, Y_VSSK + 0.9)
    kit.tie(c, strip, "p")
    rect(c, kit.METAL1, Box(strip.x0, Y_VSSK - 0.12, strip.x1, strip.y0))   # 0.22 um to the gate bar (M1.e)
    kit.cut_array(c, kit.VIA1, Box(strip.x0 + 0.3, Y_VSSK - 0.1, strip.x1 - 0.3, Y_VSSK + 0.1), 0.19, 0.29)
    pt["box_p"] = box_p
    return blk, pt


def build_core(pc, esd):
    half, pt = build_half(pc, esd)
    blk = Block("imapi_core")
    c = blk.cell
    blk.inst(half, 0, 0)
    blk.inst(half, 2 * XC, 0, rotation=math.pi, x_reflection=True)

    def mx(b):
        return Box(2 * XC - b.x1, b.y0, 2 * XC - b.x0, b.y1)

    ports = {}
    for name in ("PAD", "P2", "OUT"):
        b = pt[name]
        lay = kit.METAL3 if name == "OUT" else kit.TOPMETAL1
        lb = Box(b.x0, Y_TOP - 1.0, b.x1, Y_TOP) if name == "OUT" else Box(b.x0, 0.0, b.x1, 2.0)
        ports[name + "P"] = (lay, lb)
        ports[name + "N"] = (lay, mx(lb))
    # rails (TopMetal2): VSS along the pad edge, up both side edges and along the top edge; VDD
    # inside the top VSS rail; VSS up the axis to the pair, VDD down the axis to the loads
    rect(c, kit.TOPMETAL2, Box(0.5, 0.5, W_CORE - 0.5, 5.0))
    for x0 in (0.5, W_CORE - 0.5 - EDGE):
        rect(c, kit.TOPMETAL2, Box(x0, 0.5, x0 + EDGE, Y_VSS0 + 3.0))
    rect(c, kit.TOPMETAL2, Box(0.5, Y_VSS0, W_CORE - 0.5, Y_VSS0 + 3.0))
    rect(c, kit.TOPMETAL2, Box(EDGE + 2.5, Y_VDD0, W_CORE - EDGE - 2.5, Y_VDD0 + 6.0))
    ports["VSS"] = (kit.TOPMETAL2, Box(0.5, 0.5, 10.5, 5.0))
    ports["VDD"] = (kit.TOPMETAL2, Box(EDGE + 2.5, Y_VDD0, EDGE + 12.5, Y_VDD0 + 6.0))
    rect(c, kit.TOPMETAL2, Box(XC - SPINE / 2, 0.5, XC + SPINE / 2, Y_TAIL + 3.7))
    rect(c, kit.TOPMETAL2, Box(XC - SPINE / 2, Y_VDDL - 0.15, XC + SPINE / 2, Y_VDD0 + 1.0))
    # VCM: the terminations' heads meet on the axis
    t = pt["VCM"]
    rect(c, kit.METAL1, Box(t.x0, t.y0, 2 * XC - t.x0, t.y1))
    ports["VCM"] = (kit.METAL1, Box(XC - 1.0, t.y0, XC + 1.0, t.y1))
    # VGB: from the pad edge up the axis (Metal2, under the VSS spine) to the gate rhigh's ends
    rect(c, kit.METAL2, Box(XC - 0.2, 0.0, XC + 0.2, pt["VGB"] + 0.2))
    ports["VGB"] = (kit.METAL2, Box(XC - 0.2, 0.0, XC + 0.2, 1.0))
    # ---- the pair: two rows of 4-finger units, the first (PAIR_ROWS[0]) with its drains up, the
    # second (PAIR_ROWS[1]) above it with its drains down onto the same OP and ON buses;
    # neighbours of one device in one active, a 2-finger dummy at each end, one substrate-tie ring ----
    xs_ = {"A": ([], [], []), "B": ([], [], [])}     # drains of both rows; row 1's sources
    rows = []
    for order, y, up in ((PAIR_ROWS[0], Y_ROW1, True), (PAIR_ROWS[1], Y_ROW2, False)):
        ysp, ysn, ygp, ygn = (Y_SP, Y_SN, Y_GP, Y_GN) if up else (Y_SP2, Y_SN2, Y_GP2, Y_GN2)
        side = "lo" if up else "hi"
        runs = []
        for ch in order:
            if runs and runs[-1][0] == ch:
                runs[-1][1] += 1
            else:
                runs.append([ch, 1])
        row = [("D", PAIR_DUMMY)] + [(ch, PAIR_UNIT * n) for ch, n in runs] + [("D", PAIR_DUMMY)]
        devs = [pc.get("nmos", w=f"{PAIR_FW * n:g}u", l=f"{PAIR_L:g}u", ng=n) for _, n in row]
        width = sum(d.active.w for d in devs) + PAIR_GAP * (len(devs) - 1)
        x = kit.snap(XC - width / 2)
        acts = []
        src, gts = {"A": [], "B": []}, {"A": [], "B": []}
        for (ch, ng), dev in zip(row, devs):
            if ch == "D":          # dummy: every terminal on VSS (Metal1)
                a, st, gb = mos(blk, dev, x, y, [None] * (ng + 1), (side, None, None), gap=GATE_GAP)
                rect(c, kit.METAL1, Box(a.x0 + 0.07, min(gb.y0, a.y0), a.x1 - 0.07, max(gb.y1, a.y1)))
            else:
                if ch == "A":      # XM1: sources SP (Metal2), drains ON (Metal1), gate GP (Metal4)
                    sd = [(M2, ysp) if j % 2 == 0 else (M1, Y_ON) for j in range(ng + 1)]
                    g = (side, M4, ygp)
                else:              # XM2: sources SN (Metal3), drains OP (Metal3), gate GN (Metal5)
                    sd = [(M3, ysn) if j % 2 == 0 else (M3, Y_OP) for j in range(ng + 1)]
                    g = (side, M5, ygn)
                a, st, gb = mos(blk, dev, x, y, sd, g, ends=True, tap="drain", gap=GATE_GAP)
                src[ch].extend(s.cx for s in st[0::2])
                xs_[ch][1].extend(s.cx for s in st[1::2])
                gts[ch].append(st[1].cx)
                if up:
                    xs_[ch][0].extend(s.cx for s in st[0::2])
            acts.append(a)
            x = kit.snap(a.x1 + PAIR_GAP)
        rows.append(acts)
        # sources and gates: each net runs to the side where its half meets it (mirrored meeting
        # points): SP and GP left, SN and GN right
        bus(c, M2, X_SS - 0.25, max(src["A"]) + 0.1, ysp)                   # SP
        bus(c, M3, min(src["B"]) - 0.1, 2 * XC - X_SS + 0.25, ysn)          # SN
        bus(c, M4, X_GT - 0.1, max(gts["A"]) + 0.1, ygp)                    # GP, on the trunk
        bus(c, M5, min(gts["B"]) - 0.1, 2 * XC - X_GT + 0.31, ygn)          # GN, onto the trunk
        kit.via(c, 2 * XC - X_GT, ygn, M4, M5)
    (sa, da, _), (sb, db, _) = xs_["A"], xs_["B"]
    bus(c, M3, X_DD - 0.1, max(db) + 0.1, Y_OP, 0.3)              # OP: left
    bus(c, M1, min(da) - 0.1, max(da) + 0.75, Y_ON, 0.3)          # ON: Metal1 over the rows,
    kit.via(c, max(da) + 0.6, Y_ON, M1, M2)                        # then Metal2 out to the right
    bus(c, M2, max(da) + 0.45, 2 * XC - X_DD + 0.145, Y_ON, 0.3)
    # ring: substrate ties around both rows, joined to the dummies
    xa, xb = rows[0][0].x0, rows[0][-1].x1
    inner = Box(xa - 0.8, Y_ROW1 - GATE_GAP - 0.65, xb + 0.8, Y_ROW2 + PAIR_FW + GATE_GAP + 0.65)
    outer = kit.tap_ring(c, inner, TAP_W, "p")
    for acts, yb in ((rows[0], Y_ROW1 - GATE_GAP - 0.18), (rows[1], Y_ROW2 + PAIR_FW + GATE_GAP + 0.18)):
        rect(c, kit.METAL1, Box(inner.x0, yb - 0.18, acts[0].x1 - 0.07, yb + 0.18))
        rect(c, kit.METAL1, Box(acts[-1].x0 + 0.07, yb - 0.18, inner.x1, yb + 0.18))
    # ---- tails: XRT1 (A, SP) and XRT2 (B, SN) as halves in parallel, ABBA under the first row,
    # each head down to its bus in line with a source wire of the same net where one is over it ----
    rt = pc.get("rppd", w=f"{TAIL_W / 2:g}u", l=f"{TAIL_L:g}u", b=0)
    pitch = TAIL_W / 2 + 1.0
    xs = [XC - 2 * pitch + 0.5 + k * pitch for k in range(len(TAIL_ORDER))]
    for x0, ch in zip(xs, TAIL_ORDER):
        (hb, ht), _ = res(blk, rt, x0, Y_TAIL)
        m, yb = (M2, Y_SP) if ch == "A" else (M3, Y_SN)
        inner = [x for x in xs_[ch][0] if ht.x0 + 0.85 <= x <= ht.x1 - 0.85]
        if inner:
            xd = min(inner, key=lambda x: abs(x - ht.cx))
        else:                       # an outer half: its inner end, the bus run out to it
            xd = ht.x1 - 0.85 if ht.cx < XC else ht.x0 + 0.85
            xn = min(xs_[ch][0], key=lambda x: abs(x - xd))
            bus(c, m, min(xd, xn) - 0.3, max(xd, xn) + 0.1, yb)
        stack(c, Box(xd - 0.8, ht.y0, xd + 0.8, ht.y1), M1, m)             # 2.1 mA: three cuts
        rect(c, kit.METALS[m], Box(xd - 0.3, ht.y0, xd + 0.3, yb))
    rect(c, kit.METAL1, Box(xs[0], Y_TAIL - 0.6, xs[-1] + TAIL_W / 2, Y_TAIL - 0.13))   # VSS heads
    y0 = Y_TAIL - 0.6                       # the tails' current into the VSS spine: cut arrays
    column(c, {M1: Box(XC - 0.15, y0, XC + 0.15, outer.y0 + 0.2),
               M2: Box(XC - 0.3, y0, XC + 0.3, Y_SP - 0.5), M3: Box(XC - 0.3, y0, XC + 0.3, Y_SN - 0.5),
               M4: Box(XC - 0.3, y0, XC + 0.3, Y_GP - 0.5), M5: Box(XC - 0.4, y0, XC + 0.4, Y_GN - 0.5),
               TM1: Box(XC - 0.95, Y_TAIL - 0.5, XC + 0.95, Y_TAIL + 3.7),
               TM2: Box(XC - SPINE / 2, Y_TAIL - 0.5, XC + SPINE / 2, Y_TAIL + 3.7)})
    # ---- loads: XRLN (B, OP) on the left and XRLP (A, ON) on the right, each as two halves in
    # parallel over the second row; drain heads below, joined a load (Metal1) and met at the outer
    # end by its drain's riser (its Metal1 section); VDD heads above, joined across the axis ----
    rl = pc.get("rppd", w=f"{LOAD_W / 2:g}u", l=f"{kit.snap(LOAD_L):g}u", b=0)
    pitch = LOAD_W / 2 + 1.0
    xs = [XC - 2 * pitch + 0.5 + k * pitch for k in range(len(LOAD_ORDER))]
    hs = [res(blk, rl, x0, Y_LOAD)[0] for x0 in xs]
    for k0, xr in ((0, X_DD), (2, 2 * XC - X_DD)):
        a, b = hs[k0][0], hs[k0 + 1][0]
        hb = Box(a.x0, a.y0, b.x1, a.y1)
        rect(c, kit.METAL1, hb)
        xe = hb.x0 + 0.3 if xr < XC else hb.x1 - 0.3
        rect(c, kit.METAL1, Box(xr - 0.1, hb.y0, xe, hb.y1) if xr < XC else Box(xe, hb.y0, xr + 0.1, hb.y1))
    vb = Box(hs[0][1].x0, hs[0][1].y0, hs[-1][1].x1, hs[-1][1].y1)
    rect(c, kit.METAL1, vb)
    rect(c, kit.METAL2, vb)
    kit.cut_array(c, kit.VIA1, vb.grow(-0.05), 0.19, 0.29)
    cv = Box(XC - 0.95, vb.y0, XC + 0.95, vb.y1)                             # the loads' 8.4 mA
    column(c, {M2: cv, M3: Box(cv.x0, cv.y0, cv.x1, cv.y0 + 1.9), M4: Box(cv.x0, cv.y0, cv.x1, cv.y0 + 1.9),
               M5: Box(cv.x0, cv.y0, cv.x1, cv.y0 + 1.9), TM1: Box(cv.x0, cv.y0, cv.x1, cv.y0 + 1.9),
               TM2: Box(XC - SPINE / 2, cv.y0, XC + SPINE / 2, cv.y0 + 1.9)})
    # ---- followers' drains (the halves' combs meet on the axis) to the VDD spine; the sinks'
    # gate bars joined across the axis (NB2) ----
    comb = pt["comb"]
    cv = Box(XC - 0.55, comb.y0, XC + 0.55, comb.y0 + 0.9)                # the followers' current
    c1 = Box(cv.x0, comb.y0, cv.x1, comb.y1)                              # clear of the sinks' stripes
    column(c, {M1: c1, M2: c1, M3: cv, M4: cv, M5: cv,
               TM1: Box(XC - 0.95, comb.y0 - 0.5, XC + 0.95, comb.y0 + 1.4),
               TM2: Box(XC - SPINE / 2, comb.y0 - 0.5, XC + SPINE / 2, comb.y0 + 1.4)})
    gs = pt["NB2"]
    rect(c, kit.METAL1, Box(gs.x1 - 0.2, gs.y0, 2 * XC - gs.x1 + 0.2, gs.y1))
    # ---- the sinks' local bias on the axis: XBD (NB2 diode), XBN (NBIAS unit), XBP/XBQ ----
    bd = pc.get("nmos", w=f"{BD_W:g}u", l=f"{BD_L:g}u", ng=BD_NG)
    a_d, st_d, g_d = mos(blk, bd, kit.snap(XC - 0.4 - bd.active.w), Y_BN,
                         [(M2, Y_VSSK) if k % 2 == 0 else None for k in range(BD_NG + 1)],
                         ("lo", None, None), ends=True)
    dd = st_d[1]
    tie = Box(a_d.x0 - 1.1, a_d.y0, a_d.x0 - 0.5, a_d.y1)                 # substrate tie (VSS)
    kit.tie(c, tie, "p")
    kit.via(c, tie.cx, tie.y0 + 0.25, M1, M2)
    vwire(c, M2, tie.cx, tie.y0 + 0.25, Y_VSSK)
    for d in st_d[1::2]:
        rect(c, kit.METAL1, Box(d.x0, g_d.y0, d.x1, d.y0 + 0.1))         # diode
    rect(c, kit.METAL1, Box(g_d.x0, g_d.y0, st_d[-1].x1, g_d.y1))
    rect(c, kit.METAL1, Box(dd.x0, gs.y0, dd.x1, g_d.y1))                 # to the sinks' gates
    bn = pc.get("nmos", w=f"{BN_W:g}u", l=f"{BN_L:g}u", ng=BN_NG)
    a_n, st_n, g_n = mos(blk, bn, XC + 0.4, Y_BN, [(M2, Y_VSSK), None], ("lo", M4, Y_TOP - 0.1),
                         ends=True, tap="end")
    x_nb = g_n.x1 - 0.145
    ports["NBIAS"] = (kit.METAL4, Box(x_nb - 0.1, Y_TOP - 1.0, x_nb + 0.1, Y_TOP))
    bp = pc.get("pmos", w=f"{BP_W:g}u", l=f"{BP_L:g}u", ng=BP_NG)
    x_bp = kit.snap(XC - 2.0 - bp.active.w)
    a_p, st_p, g_p = mos(blk, bp, x_bp, Y_BP, [None] * (BP_NG + 1), ("lo", None, None))
    a_q, st_q, g_q = mos(blk, bp, 2 * XC - x_bp - bp.active.w, Y_BP, [None] * (BP_NG + 1),
                         ("lo", None, None))
    tie = Box(a_p.x0 - 0.3, a_p.y1 + 0.6, a_q.x1 + 0.3, a_p.y1 + 1.3)    # n+ well tie (VDD)
    kit.tie(c, tie, "n")
    rect(c, kit.NWELL, Box(a_p.x0 - 0.7, g_p.y0 - 0.35, a_q.x1 + 0.7, tie.y1 + 0.4))
    for st in (st_p, st_q):
        for s in st[0::2]:                                                 # sources to VDD
            rect(c, kit.METAL1, Box(s.x0, s.y1 - 0.1, s.x1, tie.y0 + 0.1))
    kit.via(c, XC, tie.cy, M1, TM2)
    dp, dq = st_p[1], st_q[1]
    rect(c, kit.METAL1, Box(dp.x0, g_p.y0, dp.x1, dp.y0 + 0.1))           # XBP: diode
    rect(c, kit.METAL1, Box(g_p.x1 - 0.2, g_p.y0, g_q.x0 + 0.2, g_p.y1))  # NBP: XBP, XBQ gates
    dn = st_n[1]                                                           # XBN's drain: NBP
    kit.via(c, dn.cx, dn.y1 - 0.25, M1, M2)
    vwire(c, M2, dn.cx, dn.y1 - 0.25, g_p.cy)
    kit.via(c, dn.cx, g_p.cy, M1, M2)
    y_nb2 = a_d.y1 + 0.55                                                  # XBQ's drain: NB2
    kit.via(c, dq.cx, dq.y0 + 0.25, M1, M3)
    vwire(c, M3, dq.cx, dq.y0 + 0.25, y_nb2)
    hwire(c, M3, dd.cx, dq.cx, y_nb2)
    kit.via(c, dd.cx, dd.y1 - 0.25, M1, M3)
    vwire(c, M3, dd.cx, dd.y1 - 0.25, y_nb2)
    # labels: OP and ON on their buses, the pair's gates GP and GN on their trunks (the esd bench
    # probes them)
    ports["OP"] = (kit.METAL3, Box(X_DD + 0.5, Y_OP - 0.15, X_DD + 1.5, Y_OP + 0.15))
    ports["ON"] = (kit.METAL2, Box(2 * XC - X_DD - 1.5, Y_ON - 0.15, 2 * XC - X_DD - 0.5, Y_ON + 0.15))
    ports["GP"] = (kit.METAL4, pt["GP"])
    ports["GN"] = (kit.METAL4, mx(pt["GP"]))
    blk.ports = ports
    blk.probes = {"GP", "GN"}           # labelled for the esd bench's probes, no ports
    return blk, pt


def main():
    out, pc = kit.command_line()
    esd = build_esd(pc)
    write(esd, os.path.join(out, "imapi_esd.gds"))
    core, _ = build_core(pc, esd)
    kit.save(core, out)


if __name__ == "__main__":
    main()
