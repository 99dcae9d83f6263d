"""Harmonics by DFT over whole cycles, and noise integration over an exact band."""

import math

import numpy as np
import pytest

from conftest import case
from imapi import ac, harm

K_B = 1.380649e-23


def uneven_time(t_stop, n, seed=1):
    """A sorted, uneven time grid like a simulator's (fixed seed)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, n)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t / t[-1] * t_stop


def test_known_third_harmonic_on_an_uneven_grid():
    f0 = 1e9
    t = uneven_time(8e-9, 12000)
    x = 0.3 + np.sin(2 * np.pi * f0 * t) + 0.01 * np.sin(2 * np.pi * 3 * f0 * t + 0.4) \
        + 0.003 * np.cos(2 * np.pi * 2 * f0 * t)
    a = harm.harmonics(t, x, f0, n_cycles=5, n_harm=3)
    assert abs(a[0]) == pytest.approx(0.3, abs=1e-4)
    assert abs(a[1]) == pytest.approx(1.0, rel=1e-4)
    assert abs(a[2]) == pytest.approx(0.003, rel=1e-2)
    assert harm.hd_dbc(t, x, f0, 3, n_cycles=5) == pytest.approx(-40.0, abs=0.01)


def test_window_outside_the_run_is_an_error():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(harm.HarmonicError, match="not inside the run"):
        harm.harmonics(t, np.sin(2 * np.pi * 1e9 * t), 1e9, n_cycles=5)


def test_coarse_step_is_an_error():
    t = np.linspace(0, 10e-9, 101)  # 100 ps steps cannot resolve 3 GHz
    with pytest.raises(harm.HarmonicError, match="too coarse"):
        harm.harmonics(t, np.sin(2 * np.pi * 1e9 * t), 1e9, n_cycles=5, n_harm=3)


def test_white_and_flicker_noise_integrals():
    f = np.logspace(6, 11, 501)
    assert ac.integrate_psd(f, np.full_like(f, 2e-18), 10e6, 14e9) == pytest.approx(2e-18 * (14e9 - 10e6), rel=1e-4)
    assert ac.integrate_psd(f, 1e-9 / f, 10e6, 14e9) == pytest.approx(1e-9 * math.log(1400), rel=1e-6)


def test_rc_noise_from_ngspice(ngspice):
    """kT/C-type noise of R || C over a band: 4kTR/(2 pi R C) [atan(2 pi f R C)] from f1 to f2."""
    r, c, temp = 1e3, 1e-12, 300.15
    d = ngspice(case("rc_noise.sp").format(r=r, c=c))
    from imapi import raw

    p = raw.read_plot(d / "noise.raw", "Noise")
    got = ac.integrate_psd(p.scale, np.abs(p["onoise_spectrum"]) ** 2, 10e6, 14e9)
    w = 2 * math.pi * r * c
    want = 4 * K_B * temp * r / w * (math.atan(w * 14e9) - math.atan(w * 10e6))
    assert got == pytest.approx(want, rel=2e-3)
