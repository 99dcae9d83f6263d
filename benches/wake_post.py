"""wake post: the wake-up from power-down, from PD's falling edge until V(VGB), V(VCM) and the
outputs' common mode each stay within 10 mV of the reference operating point; the pair's gates'
settling too."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from imapi import bench, raw, step  # noqa: E402

T_STOP = 51e-6
TOL = 10e-3
TOL_GATES = 5e-3     # the gates' settling that the outputs' common mode needs (design review H2)
PD_START_MAX = 0.05  # V(VGB) at the start: the transient must begin in power-down


def body() -> None:
    op = raw.read_plot(bench.path("wake_op.raw"))
    p = raw.read_plot(bench.path("wake.raw"), "Transient")
    t = p.scale
    if t[-1] < T_STOP * (1 - 1e-9):
        raise raw.RawError(f"{p.path}: truncated: the transient ends at {t[-1]:.6g} s, before {T_STOP:g} s")
    ref = {n: float(np.real(op[n])[0]) for n in ("vdd", "pd", "xdut.vgb", "xdut.vcm", "outp", "outn",
                                                   "xdut.xc.gp", "xdut.xc.gn")}
    if ref["pd"] > 0.1 * ref["vdd"]:
        raise raw.RawError(f"{op.path}: the reference operating point has PD at {ref['pd']:.3g} V, not low")
    vpd, vdd = np.real(p["pd"]), np.real(p["vdd"])
    if vpd[0] < 0.9 * vdd[0] or float(np.real(p["xdut.vgb"])[0]) > PD_START_MAX:
        raise raw.RawError(f"{p.path}: the transient does not start in power-down (V(PD) {vpd[0]:.3g} V, "
                           f"V(VGB) {float(np.real(p['xdut.vgb'])[0]):.3g} V)")
    low = np.flatnonzero(vpd < 0.5 * vdd)
    if low.size == 0 or np.any(vpd[low[0]:] > 0.5 * vdd[low[0]:]):
        raise raw.RawError(f"{p.path}: PD does not fall once and stay low")
    k = int(low[0])
    t_edge = float(t[k - 1] + (vpd[k - 1] - 0.5 * vdd[k - 1]) / (vpd[k - 1] - vpd[k]) * (t[k] - t[k - 1]))
    bench.emit("vgb_op_v", ref["xdut.vgb"])
    vocm = (np.real(p["outp"]) + np.real(p["outn"])) / 2
    waves = {"vgb": (np.real(p["xdut.vgb"]), ref["xdut.vgb"]),
             "vcm": (np.real(p["xdut.vcm"]), ref["xdut.vcm"]),
             "vocm": (vocm, (ref["outp"] + ref["outn"]) / 2)}
    settled = {}
    for name, (v, target) in waves.items():
        with bench.figure(f"wake_{name}_us"):
            settled[name] = (step.settling_time(t, v, target, TOL, t_edge, T_STOP) - t_edge) * 1e6
            bench.emit(f"wake_{name}_us", settled[name])
    if len(settled) == len(waves):
        bench.emit("wake_up_us", max(settled.values()))
    for tol, name in ((TOL, "wake_gates_us"), (TOL_GATES, "wake_gates_5mv_us")):
        with bench.figure(name):
            bench.emit(name, max((step.settling_time(t, np.real(p[g]), ref[g], tol, t_edge, T_STOP) - t_edge)
                                 for g in ("xdut.xc.gp", "xdut.xc.gn")) * 1e6)


if __name__ == "__main__":
    bench.main(body)
