"""ac post: gain_db, bw_ghz, gd_ripple_ps and droop_1m_db from ac.raw."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from imapi import ac, bench, raw  # noqa: E402

F_REF = 100e6
F_LOW = 1e6     # the coupling high-passes' droop (design review G6)
GD_BAND = (100e6, 7e9)


def body() -> None:
    p = raw.read_plot(bench.path("ac.raw"), "AC")
    f = p.scale
    va = (p["e1"] - p["e2"]) / 2
    h = (p["outp"] - p["outn"]) / va
    with bench.figure("gain_db"):
        bench.emit("gain_db", ac.gain_db(f, h, F_REF))
    with bench.figure("bw_ghz"):
        bench.emit("bw_ghz", ac.bandwidth(f, h, F_REF) / 1e9)
    with bench.figure("gd_ripple_ps"):
        bench.emit("gd_ripple_ps", ac.gd_ripple(f, h, *GD_BAND) * 1e12)
    with bench.figure("droop_1m_db"):
        bench.emit("droop_1m_db", ac.gain_db(f, h, F_REF) - ac.gain_db(f, h, F_LOW))
    # the chain's inner points, for the review and the model fit
    for tag, (a, b) in (("p2", ("xdut.p2p", "xdut.p2n")), ("op", ("xdut.op", "xdut.on"))):
        hx = (p[a] - p[b]) / va
        with bench.figure(f"gain_{tag}_db"):
            bench.emit(f"gain_{tag}_db", ac.gain_db(f, hx, F_REF))
        with bench.figure(f"bw_{tag}_ghz"):
            bench.emit(f"bw_{tag}_ghz", ac.bandwidth(f, hx, F_REF) / 1e9)


if __name__ == "__main__":
    bench.main(body)
