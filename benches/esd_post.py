"""esd post: gate extremes, V(VDD) and stage 2's share from benches/esd.sp's four runs.

vg_max_v = highest of the pair gates V(GP), V(GN) (inside imapi_amp, behind its gate resistors)
over the two positive cases; vg_min_v = lowest over the two negative cases; vp2_max_v and
vp2_min_v the same at P2P, P2N; vdd_peak_v = highest V(VDD) over all four. stage2_share_pct =
I(LS) of the driven pad's model over the pulse current, averaged over the flat top after
its first 10 ns (20 to 110 ns), the larger of the two positive cases. Each run is checked
to drive the pad and polarity its name says (exchanged pad data are reported).
"""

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
    i_ls = np.real(p[f"i(l.xdut.xl{pad}.ls)"])
    gp, gn = np.real(p["xdut.xc.xa.gp"]), np.real(p["xdut.xc.xa.gn"])
    p2p, p2n = np.real(p["xdut.p2p"]), np.real(p["xdut.p2n"])
    return {
        "vg_max": float(np.maximum(gp, gn).max()),
        "vg_min": float(np.minimum(gp, gn).min()),
        "vp2_max": float(np.maximum(p2p, p2n).max()),
        "vp2_min": float(np.minimum(p2p, p2n).min()),
        "vpad": float((np.real(p[f"pad{pad}"]) * sign).max() * sign),
        "vdd": float(np.real(p["vdd"]).max()),
        "share": float(np.mean(i_ls[flat] / drive[flat])),
    }


def body() -> None:
    r = {c: load(c) for c in CASES}
    bench.emit("vg_max_v", max(r["pos_padp"]["vg_max"], r["pos_padn"]["vg_max"]))
    bench.emit("vg_min_v", min(r["neg_padp"]["vg_min"], r["neg_padn"]["vg_min"]))
    bench.emit("vp2_max_v", max(r["pos_padp"]["vp2_max"], r["pos_padn"]["vp2_max"]))
    bench.emit("vp2_min_v", min(r["neg_padp"]["vp2_min"], r["neg_padn"]["vp2_min"]))
    bench.emit("vdd_peak_v", max(x["vdd"] for x in r.values()))
    bench.emit("stage2_share_pct", 100 * max(r["pos_padp"]["share"], r["pos_padn"]["share"]))
    for c, x in r.items():
        bench.emit(f"vg_{c}_v", x["vg_max"] if c.startswith("pos") else x["vg_min"])
        bench.emit(f"vpad_{c}_v", x["vpad"])
        bench.emit(f"vdd_{c}_v", x["vdd"])
        bench.emit(f"stage2_{c}_pct", 100 * x["share"])


if __name__ == "__main__":
    bench.main(body)
