"""vgbramp post: V(VGB) 200 us after the 10 us VDD ramp (at 210 us) against the operating point."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from imapi import bench, raw  # noqa: E402

T_AT = 210e-6
# below this the operating point is the loop's zero-current state, not its working point
V_OP_MIN = 0.3


def body() -> None:
    op = raw.read_plot(bench.path("vgbramp_op.raw"))
    v_op = float(np.real(op["vgb"])[0])
    p = raw.read_plot(bench.path("vgbramp.raw"), "Transient")
    t = p.scale
    if t[-1] < T_AT * (1 - 1e-9):
        raise raw.RawError(f"{p.path}: truncated: the transient ends at {t[-1]:.6g} s, before {T_AT:g} s")
    bench.emit("vgb_op_v", v_op)
    if v_op < V_OP_MIN:
        raise raw.RawError(f"{op.path}: V(VGB) = {v_op:.4g} V at the operating point: the loop's "
                           f"zero-current state, not its working point")
    v = float(np.interp(T_AT, t, np.real(p["vgb"])))
    bench.emit("vgb_ramp_err_mv", abs(v - v_op) * 1e3)


if __name__ == "__main__":
    bench.main(body)
