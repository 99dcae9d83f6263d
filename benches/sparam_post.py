"""sparam post: worst S11 of each pad to 12 GHz, where it first reaches -10 dB (to 30 GHz), and\nimapi.s2p (the whole sweep, 10 MHz to 40 GHz) from the two .ac runs."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from imapi import bench, raw, rf  # noqa: E402

PADS = ["PADP", "PADN"]
BAND = (10e6, 12e9)
CROSS = (10e6, 30e9)  # where |S11| first reaches -10 dB: the datasheet's pi against T-coil


def load(k: int, fname: str) -> tuple[object, rf.PortRun]:
    p = raw.read_plot(bench.path(fname), "AC")
    run = rf.PortRun(driven=k, emf=[p["e1"], p["e2"]], v=[p["p1"], p["p2"]], label=fname)
    own, other = ("padp", "padn") if k == 0 else ("padn", "padp")
    rf.check_wiring(p[f"p{k + 1}"], p[own], p[other], f"{k + 1}", PADS[k], PADS[1 - k])
    return p.scale, run


def body() -> None:
    f, run_p = load(0, "sparam_padp.raw")
    f_n, run_n = load(1, "sparam_padn.raw")
    if len(f) != len(f_n) or abs(f[-1] - f_n[-1]) > 1e-6 * f[-1]:
        raise raw.RawError(f"{bench.run_dir()}: the two runs have different frequency grids")
    s = rf.s_matrix([run_p, run_n], PADS)
    env = os.environ
    where = ", ".join(f"{k.lower()} {env['SIGNOFF_' + k]}" for k in ("CORNER", "VDD", "TEMP")
                      if env.get("SIGNOFF_" + k))
    note = (f" imapi pads, port 1 PADP, port 2 PADN, 50 ohm through 1 uF, powered"
            f"{': ' + where if where else ''}")
    out = rf.write_touchstone(bench.path("imapi.s2p"), f, s, comments=note)
    bench.note(f"wrote {out}")
    for name, j in (("s11p_max_db", 0), ("s11n_max_db", 1)):
        with bench.figure(name):
            worst, at = rf.max_db(f, s[:, j, j], *BAND)
            bench.emit(name, worst)
            bench.emit(name.replace("_max_db", "_worst_ghz"), at / 1e9)
        cross = name.replace("_max_db", "_cross_ghz")
        with bench.figure(cross):
            fx = rf.rise_through(f, s[:, j, j], -10.0, *CROSS)
            if fx is None:
                bench.note(f"{cross}: abs(S11) stays under -10 dB up to {CROSS[1] / 1e9:g} GHz")
            else:
                bench.emit(cross, fx / 1e9)


if __name__ == "__main__":
    bench.main(body)
