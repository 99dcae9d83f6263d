"""Usage: layout/imapi_bias.py [--out build/gds] [--build build/layout]  (make gds)

imapi_bias (IREF NBIAS PD VDD VSS): the decoupling capacitor XC on the left, the diode XD, the
link XL and the power-down switch XOB in one substrate-tie ring on its right, right at the
capacitor's IREF tap. VSS along the bottom edge and VDD along the top edge on TopMetal2 (the
block uses no VDD: its rail passes through for the blocks beside it); IREF, NBIAS and PD on the
right edge."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import Box, rect, Block, mos, res, cap, column, hwire, vwire, M1, M2, M3, M4, M5, TM1, TM2  # noqa: E402

# ---- ip/imapi_bias.sp
XD_W, XD_L = 2.0, 0.26      # the diode: one bias unit (w=2u l=0.26u ng=1), drain and gate on IREF
XOB_W, XOB_L = 4.0, 0.13    # the power-down switch, NBIAS to VSS (ng=1)
XL_W, XL_L = 4.0, 0.5       # the link IREF to NBIAS, rppd (about 50 ohm)
XC_W = 40.0                 # the decoupling cap_cmim, w = l (2.4 pF, IREF to VSS)

RAIL = 3.0                  # TopMetal2 rails (VSS below, VDD above): the macro's straps run on
X_MIM, Y_MIM = 1.0, RAIL + 3.0   # the MIM's lower-left; its Metal5 plate reaches 0.6 um further
X_DEV = X_MIM + XC_W + 6.5  # the devices' column, past the capacitor's IREF tap
Y_DEV = 16.0                # XD's active, bottom edge; XL above it, XOB to the right
TAP_W = 0.8


def gate_tab(c, dev, x, y, side, shift=0.0):
    """A one-finger device placed by mos at (x, y): its gate runs on to a contacted poly tab past
    the active's bottom (side 'lo') or top ('hi'), shift um to the right of the finger (clear of a
    source stripe that leaves on that side), Metal1 over it. Returns the Metal1 tab."""
    a = dev.active
    g = dev.gates[0].moved(x - a.x0, y - a.y0)
    act = a.moved(x - a.x0, y - a.y0)
    w, xc = 0.44, g.cx + shift
    if side == "lo":
        tab = Box(xc - w / 2, act.y0 - 0.3 - w, xc + w / 2, act.y0 - 0.3)
    else:
        tab = Box(xc - w / 2, act.y1 + 0.3, xc + w / 2, act.y1 + 0.3 + w)
    rect(c, kit.GATPOLY, Box(g.x0, min(g.y0, tab.y0), g.x1, max(g.y1, tab.y1)))
    rect(c, kit.GATPOLY, Box(min(g.x0, tab.x0), tab.y0, max(g.x1, tab.x1), tab.y1))
    rect(c, kit.GATPOLY, tab)
    kit.contacts(c, tab.grow(-0.07))
    rect(c, kit.METAL1, tab)
    return tab


def build(pc):
    blk = Block("imapi_bias")
    c = blk.cell
    ports = {}
    # ---- XC: top plate (TopMetal1) IREF, bottom plate (Metal5) VSS, joined below the MIM to the
    # VSS rail through a Metal5 tongue, TopMetal1 and TopMetal2
    xc = pc.get("cmim", w=f"{XC_W:g}u", l=f"{XC_W:g}u")
    top, bot = cap(blk, xc, X_MIM, Y_MIM)
    tongue = Box(bot.x0, 0.5, bot.x1, bot.y0 + 0.1)
    column(c, {M5: tongue, TM1: Box(tongue.x0, 0.5, tongue.x1, RAIL + 0.5),
               TM2: Box(tongue.x0, 0.5, tongue.x1, RAIL + 0.5)})
    # ---- the devices: XD (diode) at the bottom, XL over it, XOB on the right
    xd = pc.get("nmos", w=f"{XD_W:g}u", l=f"{XD_L:g}u", ng=1)
    a_d, st_d, _ = mos(blk, xd, X_DEV, Y_DEV, [None, None])
    g_d = gate_tab(c, xd, X_DEV, Y_DEV, "hi")
    xob = pc.get("nmos", w=f"{XOB_W:g}u", l=f"{XOB_L:g}u", ng=1)
    a_o, st_o, _ = mos(blk, xob, X_DEV + 3.6, Y_DEV, [None, None])
    g_o = gate_tab(c, xob, X_DEV + 3.6, Y_DEV, "lo", shift=0.25)
    xl = pc.get("rppd", w=f"{XL_W:g}u", l=f"{XL_L:g}u", b=0)
    (h_i, h_n), body = res(blk, xl, X_DEV - 0.5, Y_DEV + 5.2)
    # ring around the three, its bottom side on the VSS rail's Metal1 line
    inner = Box(X_DEV - 1.6, Y_DEV - 2.2, X_DEV + 5.8, h_n.y1 + 0.8)
    outer = kit.tap_ring(c, inner, TAP_W, "p")
    # sources to the ring's bottom side (VSS)
    for s in (st_d[0], st_o[0]):
        rect(c, kit.METAL1, Box(s.x0, inner.y0 - 0.1, s.x1, s.y1))
    # XD: drain on its gate tab (the diode), the tab up to XL's IREF head
    dd = st_d[1]
    rect(c, kit.METAL1, Box(dd.x0, dd.y0, dd.x1, g_d.y1))
    rect(c, kit.METAL1, Box(g_d.x0, g_d.y0, dd.x1, g_d.y1))
    rect(c, kit.METAL1, Box(g_d.x0, g_d.y0, g_d.x0 + 0.4, h_i.y1))
    # XOB: drain up past XL's end to the level of its NBIAS head, Metal1 across to it
    do = st_o[1]
    rect(c, kit.METAL1, Box(do.x0, do.y0, do.x1, h_n.y1))
    rect(c, kit.METAL1, Box(h_n.x1 - 0.3, h_n.y0, do.x1, h_n.y1))
    x_edge = outer.x1 + 3.0
    # ---- IREF: the top plate's TopMetal1 out to a stack down to Metal2 left of the ring, Metal2
    # over the ring to XL's IREF head; the pin on Metal3 at the right edge, from the same stack
    xi = X_MIM + XC_W + 3.0
    yi = h_i.cy
    rect(c, kit.TOPMETAL1, Box(top.x1 - 1.0, yi - 1.2, xi + 1.2, yi + 1.2))
    kit.via(c, xi, yi, M2, TM1, w=0.62, h=0.62)
    kit.via(c, h_i.x0 + 0.3, yi, M1, M2, w=0.5, h=0.29)
    hwire(c, M2, xi, h_i.x0 + 0.3, yi)
    yi3 = yi - 3.0
    kit.via(c, xi, yi3, M2, M3)
    vwire(c, M2, xi, yi3, yi)
    hwire(c, M3, xi, x_edge, yi3)
    ports["IREF"] = (kit.METAL3, Box(x_edge - 1.0, yi3 - 0.1, x_edge, yi3 + 0.1))
    # ---- NBIAS: from XOB's drain at the head's level up to Metal4, out to the right edge
    yn = h_n.cy
    kit.via(c, do.cx, yn, M1, M4)
    hwire(c, M4, do.cx, x_edge, yn)
    ports["NBIAS"] = (kit.METAL4, Box(x_edge - 1.0, yn - 0.1, x_edge, yn + 0.1))
    # ---- PD: XOB's gate tab (below it) out to the right edge on Metal2
    yp = g_o.cy
    kit.via(c, g_o.cx, yp, M1, M2, w=0.44, h=0.44)
    hwire(c, M2, g_o.cx, x_edge, yp)
    ports["PD"] = (kit.METAL2, Box(x_edge - 1.0, yp - 0.1, x_edge, yp + 0.1))
    # ---- rails: VSS (bottom) and VDD (top) on TopMetal2 across the block; the ring's bottom side
    # down to the VSS rail
    w_blk = x_edge
    rect(c, kit.TOPMETAL2, Box(0.0, 0.5, w_blk, RAIL + 0.5))
    y_top = max(bot.y1, outer.y1) + 2.0
    rect(c, kit.TOPMETAL2, Box(0.0, y_top, w_blk, y_top + RAIL))
    xr = outer.cx
    rect(c, kit.METAL1, Box(xr - 0.8, RAIL + 0.5 - 1.0, xr + 0.8, outer.y0 + TAP_W))
    column(c, {M1: Box(xr - 0.8, 0.5, xr + 0.8, RAIL + 0.5), M2: Box(xr - 0.8, 0.5, xr + 0.8, RAIL + 0.5),
               M3: Box(xr - 0.8, 0.5, xr + 0.8, RAIL + 0.5), M4: Box(xr - 0.8, 0.5, xr + 0.8, RAIL + 0.5),
               M5: Box(xr - 0.8, 0.5, xr + 0.8, RAIL + 0.5), TM1: Box(xr - 1.2, 0.5, xr + 1.2, RAIL + 0.5),
               TM2: Box(xr - 1.2, 0.5, xr + 1.2, RAIL + 0.5)})
    ports["VSS"] = (kit.TOPMETAL2, Box(0.0, 0.5, w_blk, RAIL + 0.5))
    ports["VDD"] = (kit.TOPMETAL2, Box(0.0, y_top, w_blk, y_top + RAIL))
    blk.ports = ports
    return blk


def main():
    out, pc = kit.command_line()
    kit.save(build(pc), out)


if __name__ == "__main__":
    main()
