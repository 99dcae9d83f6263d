"""vcmzb post: worst abs(Z) of the drawn VCM driver's output, loaded by the two terminations."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from imapi import bench, raw  # noqa: E402

I_AC = 1e-3
BAND = (10e6, 12e9)


def body() -> None:
    plots = [p for p in raw.read(bench.path("vcmz.raw")) if p.plotname.lower().startswith("ac")]
    if len(plots) != 1:
        raise raw.RawError(f"{bench.path('vcmz.raw')}: expected 1 AC plot, found {len(plots)}")
    p = plots[0]
    f = p.scale
    z = np.abs(p["vcm"]) / I_AC
    band = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
    if not band.any() or f[0] > BAND[0] * (1 + 1e-9) or f[-1] < BAND[1] * (1 - 1e-9):
        raise raw.RawError(f"{bench.path('vcmz.raw')}: the sweep does not cover 10 MHz to 12 GHz")
    i = int(np.argmax(np.where(band, z, -np.inf)))
    bench.emit("zvcm_max_ohm", float(z[i]))
    bench.emit("zvcm_fmax_ghz", float(f[i] / 1e9))
    bench.emit("zvcm_10meg_ohm", float(z[0]))


if __name__ == "__main__":
    bench.main(body)
