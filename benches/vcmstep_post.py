"""vcmstep post: the ring of V(VCM) after the 1 mA step."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from imapi import bench, raw, step  # noqa: E402

T_STEP = 10e-9
T_EDGE = 0.1e-9   # the deck's current step rises in 100 ps
T_STOP = 610e-9


def body() -> None:
    p = raw.read_plot(bench.path("vcmstep.raw"), "Transient")
    t, v = p.scale, np.real(p["xdut.vcm"])
    with bench.figure("ring_pct"):
        r = step.ring_pct(t, v, T_STEP, T_STOP, t_edge=T_EDGE)
        bench.emit("ring_pct", r["ring_pct"])
        bench.emit("vcm_peak_mv", r["peak"] * 1e3)
        bench.emit("vcm_t_peak_ns", (r["t_peak"] - T_STEP) * 1e9)
        bench.emit("vcm_final_shift_mv", (r["v_final"] - float(np.interp(T_STEP, t, v))) * 1e3)
        if r["oscillating"]:
            bench.note("ring_pct: V(VCM) still oscillates at the end of the record")


if __name__ == "__main__":
    bench.main(body)
