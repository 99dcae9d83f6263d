"""pd post: the keeper's level against the driver's, the supply current in power-down, SDD11 and
S11 in power-down, from the pd deck's five analyses."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from imapi import bench, raw, rf  # noqa: E402

BAND = (10e6, 12e9)
T_AVG = (0.0, 200e-9)


def level(p, name: str) -> float:
    return float(np.real(p[name])[0])


def check_pd(p, high: bool, what: str) -> None:
    """The case drives PD as it claims: above 90 % of V(VDD) when high, under 10 % when low."""
    vdd, vpd = level(p, "vdd"), level(p, "pd")
    if not (vpd > 0.9 * vdd if high else vpd < 0.1 * vdd):
        raise raw.RawError(f"{p.path}: {what}: V(PD) is {vpd:.3g} V with V(VDD) {vdd:.3g} V, "
                           f"not {'high' if high else 'low'}")


def body() -> None:
    on = raw.read_plot(bench.path("pd_on.raw"))
    off = raw.read_plot(bench.path("pd_off.raw"))
    check_pd(on, False, "the driver's operating point")
    check_pd(off, True, "the power-down operating point")
    vcm_drv, vcm_keep = level(on, "xdut.vcm"), level(off, "xdut.vcm")
    bench.emit("vcm_driver_v", vcm_drv)
    bench.emit("vcm_keeper_v", vcm_keep)
    bench.emit("keeper_offset_mv", (vcm_keep - vcm_drv) * 1e3)
    bench.emit("vgb_pd_mv", level(off, "xdut.vgb") * 1e3)
    bench.emit("nbias_pd_mv", level(off, "xdut.nbias") * 1e3)
    bench.emit("vout_pd_v", (level(off, "outp") + level(off, "outn")) / 2)
    tr = raw.read_plot(bench.path("pd_tran.raw"), "Transient")
    t = tr.scale
    if t[-1] < T_AVG[1] * (1 - 1e-9):
        raise raw.RawError(f"{tr.path}: truncated: the transient ends at {t[-1]:.6g} s, before {T_AVG[1]:g} s")
    with bench.figure("pd_current_ua"):
        # the source's current flows into its + node: the supply delivers -I
        i = -np.real(tr["i(vdd)"])
        bench.emit("pd_current_ua", float(np.trapezoid(i, t) / (t[-1] - t[0])) * 1e6)
    dd = raw.read_plot(bench.path("pd_dd.raw"), "AC")
    with bench.figure("pd_sdd11_max_db"):
        s = rf.sdd11(dd["e1"], dd["e2"], dd["p1"], dd["p2"])
        worst, at = rf.max_db(dd.scale, s, *BAND)
        bench.emit("pd_sdd11_max_db", worst)
        bench.emit("pd_sdd11_worst_ghz", at / 1e9)
    se = raw.read_plot(bench.path("pd_se.raw"), "AC")
    with bench.figure("pd_s11p_max_db"):
        rf.check_drive(rf.PortRun(driven=0, emf=[se["e1"], se["e2"]], v=[se["p1"], se["p2"]],
                                  label="pd_se.raw"), ["PADP", "PADN"])
        rf.check_wiring(se["p1"], se["padp"], se["padn"], "1", "PADP", "PADN")
        s11 = 2 * se["p1"] / se["e1"] - 1
        worst, at = rf.max_db(se.scale, s11, *BAND)
        bench.emit("pd_s11p_max_db", worst)
        bench.emit("pd_s11p_worst_ghz", at / 1e9)


if __name__ == "__main__":
    bench.main(body)
