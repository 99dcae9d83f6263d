"""startup post: V(VCM) and V(VGB) at 2 ms against the operating point, their settling, the supply
current and the rail clamp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from imapi import bench, raw, step  # noqa: E402

T_STOP = 2e-3
TOL = 10e-3
CLAMP = "i(@n.xdut.xk.xmc.nsg13_lv_nmos[ids])"


def body() -> None:
    op = raw.read_plot(bench.path("startup_op.raw"))
    idd_op = float(np.real(op["i(vdd)"])[0])
    p = raw.read_plot(bench.path("startup.raw"), "Transient")
    t = p.scale
    if t[-1] < T_STOP * (1 - 1e-9):
        raise raw.RawError(f"{p.path}: truncated: the transient ends at {t[-1]:.6g} s, before {T_STOP:g} s")
    for name, node in (("vcm", "xdut.vcm"), ("vgb", "xdut.vgb")):
        v_op = float(np.real(op[node])[0])
        v = np.real(p[node])
        bench.emit(f"{name}_op_v", v_op)
        with bench.figure(f"{name}_err_mv"):
            bench.emit(f"{name}_err_mv", abs(float(v[-1]) - v_op) * 1e3)
        with bench.figure(f"{name}_settle_ms"):
            bench.emit(f"{name}_settle_ms", step.settling_time(t, v, v_op, TOL, float(t[0]), T_STOP) * 1e3)
    with bench.figure("idd_err_pct"):
        idd = float(np.real(p["i(vdd)"])[-1])
        bench.emit("idd_err_pct", (idd / idd_op - 1) * 100)
    with bench.figure("clamp_peak_ma"):
        bench.emit("clamp_peak_ma", float(np.max(np.abs(np.real(p[CLAMP])))) * 1e3)


if __name__ == "__main__":
    bench.main(body)
