"""esd post: gate extremes, V(VDD), stage 2's share and the currents from the four esd cases."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from imapi import bench, raw, rf  # noqa: E402

CASES = {  # case: (driven pad, sign)
    "pos_padp": ("p", +1),
    "pos_padn": ("n", +1),
    "neg_padp": ("p", -1),
    "neg_padn": ("n", -1),
}
FLAT = (20e-9, 110e-9)
I_PULSE = 1.0
V_SEEN = 0.1  # V: a resistor with more than this across it carries a current that shows


def resistor_current(p: raw.Plot, device: str, a: np.ndarray, b: np.ndarray):
    """Current from node a to node b through a resistor, from its power; None if absent."""
    name = f"@n.{device}.nr1[power]"
    if not p.has(name):
        return None
    pw = np.real(p[name])
    v = a - b
    seen = np.abs(v) > V_SEEN
    if seen.any() and not np.any(pw[seen] != 0):
        return None  # zeros written for a device that is not there
    i = np.zeros_like(v)
    ok = np.abs(v) > 1e-6
    i[ok] = pw[ok] / v[ok]
    return i


def capacitor_current(p: raw.Plot, device: str, a: np.ndarray, b: np.ndarray):
    """Current from node a into the capacitor towards b; None if absent."""
    name = f"i(@c.{device}.c1[i])"
    if not p.has(name):
        return None
    i = np.real(p[name])
    dv = np.abs(np.diff(a - b))
    if dv.max() > V_SEEN and not np.any(i != 0):
        return None
    return i


def term_nodes(p: raw.Plot) -> tuple[str, str]:
    """The terminations' nodes: the coils' ends in the T-coil variant (ENDP, ENDN), else P2."""
    if p.has("xdut.endp") and p.has("xdut.endn"):
        return "xdut.endp", "xdut.endn"
    return "xdut.p2p", "xdut.p2n"


def termination_ohm() -> float:
    """One termination's resistance, from the deck's DC run: 1 mA through both in series."""
    p = raw.read_plot(bench.path("esd_rterm.raw"), "Operating Point")
    a, b = term_nodes(p)
    r = float(np.real(p[a][0] - p[b][0])) / 2e-3
    if not 30 < r < 70:
        raise raw.RawError(f"esd_rterm.raw: termination {r:.4g} ohm, not near 50 ohm: the DC "
                           "run did not pass its 1 mA through the terminations")
    return r


def load(case: str) -> dict:
    pad, sign = CASES[case]
    p = raw.read_plot(bench.path(f"esd_{case}.raw"), "Transient")
    t = p.scale
    ip, in_ = np.real(p["i(@ipp[current])"]), np.real(p["i(@ipn[current])"])
    drive = ip if pad == "p" else in_
    other = in_ if pad == "p" else ip
    flat = (t >= FLAT[0]) & (t <= FLAT[1])
    # the run must drive its own pad with the pulse of its own sign, and not the other
    if not (np.allclose(drive[flat], sign * I_PULSE, rtol=1e-3) and np.max(np.abs(other)) == 0):
        raise rf.PortSwapError(
            f"esd_{case}.raw: does not drive {sign * I_PULSE:+g} A into PAD{pad.upper()} alone: "
            "the pad data are exchanged or the pulse is wrong"
        )
    # the coil from the pad: the pi's LS (stage 2's share) or the variant's L1 (both stages')
    coil = next((c for c in ("ls", "l1") if p.has(f"i(l.xdut.xl{pad}.{c})")), None)
    if coil is None:
        raise raw.RawError(f"esd_{case}.raw: no current of the pad model's coil (LS or L1)")
    i_ls = np.real(p[f"i(l.xdut.xl{pad}.{coil})"])
    gp, gn = np.real(p["xdut.xc.gp"]), np.real(p["xdut.xc.gn"])
    p2p, p2n = np.real(p["xdut.p2p"]), np.real(p["xdut.p2n"])
    out = {
        "vg_max": float(np.maximum(gp, gn).max()),
        "vg_min": float(np.minimum(gp, gn).min()),
        "vp2_max": float(np.maximum(p2p, p2n).max()),
        "vp2_min": float(np.minimum(p2p, p2n).min()),
        "vpad": float((np.real(p[f"pad{pad}"]) * sign).max() * sign),
        "vdd": float(np.real(p["vdd"]).max()),
        "share": float(np.mean(i_ls[flat] / drive[flat])),
        "coil": coil,
        "igate": None,
    }
    pi = raw.read_plot(bench.path(f"esd_{case}_i.raw"), "Transient")
    gp, gn = np.real(pi["xdut.xc.gp"]), np.real(pi["xdut.xc.gn"])
    p2p, p2n = np.real(pi["xdut.p2p"]), np.real(pi["xdut.p2n"])
    ig = []
    for side, p2, g in (("p", p2p, gp), ("n", p2n, gn)):
        ir = (resistor_current(pi, f"xdut.xc.xa.xrg{side}", np.real(pi["xdut.vgb"]), g)
              if pi.has("xdut.vgb") else None)
        ic = capacitor_current(pi, f"xdut.xc.xa.xcb{side}", p2, g)
        if ir is not None and ic is not None:
            ig.append(float(np.abs(ir + ic).max()))
    if len(ig) == 2:
        out["igate"] = max(ig)
    # across a termination: V(P2) - V(VCM) (the variant: V(END) - V(VCM)), on the schematic and
    # the extraction alike
    vcm = np.real(p["xdut.vcm"])
    out["vterm"] = float(max(np.abs(np.real(p[n]) - vcm).max() for n in term_nodes(p)))
    return out


def body() -> None:
    r = {c: load(c) for c in CASES}
    r_term = termination_ohm()
    bench.emit("vg_max_v", max(x["vg_max"] for x in r.values()))
    bench.emit("vg_min_v", min(x["vg_min"] for x in r.values()))
    bench.emit("vp2_max_v", max(r["pos_padp"]["vp2_max"], r["pos_padn"]["vp2_max"]))
    bench.emit("vp2_min_v", min(r["neg_padp"]["vp2_min"], r["neg_padn"]["vp2_min"]))
    bench.emit("vdd_peak_v", max(x["vdd"] for x in r.values()))
    # the share of the pulse through the pad model's coil: stage 2's in the pi network, both
    # stages' in the T-coil variant (its coil 1)
    share = "stage2" if r["pos_padp"]["coil"] == "ls" else "coil1"
    bench.emit(f"{share}_share_pct", 100 * max(r["pos_padp"]["share"], r["pos_padn"]["share"]))
    vals = [x["igate"] for x in r.values()]
    if any(v is None for v in vals):
        bench.note("igate_peak_ma: not measured: the netlist lacks the gate network's devices (an "
                   "extracted core's devices are renumbered; the schematic run prints it)")
    else:
        bench.emit("igate_peak_ma", 1e3 * max(vals))
    i_term = max(x["vterm"] for x in r.values()) / r_term
    bench.emit("rterm_ohm", r_term)
    bench.emit("iterm_peak_ma", 1e3 * i_term)
    bench.emit("pterm_peak_w", i_term * i_term * r_term)
    for c, x in r.items():
        pos = c.startswith("pos")
        # the extreme in the pulse's own sense, and the swing back on its falling edge
        bench.emit(f"vg_{c}_v", x["vg_max"] if pos else x["vg_min"])
        bench.emit(f"vg_{c}_back_v", x["vg_min"] if pos else x["vg_max"])
        bench.emit(f"vpad_{c}_v", x["vpad"])
        bench.emit(f"vdd_{c}_v", x["vdd"])
        bench.emit(f"{share}_{c}_pct", 100 * x["share"])
        if x["igate"] is not None:
            bench.emit(f"igate_{c}_ma", 1e3 * x["igate"])


if __name__ == "__main__":
    bench.main(body)
