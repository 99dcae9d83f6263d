"""An RC ladder between two 50 ohm ports, simulated by ngspice and solved exactly.

Ladder: port 1 - R1 - (C1 to ground) - R2 - (C2 to ground) - port 2. Its exact S-parameters
come from the ABCD cascade; its exact bandwidth (S21 3 dB below its 100 MHz value) from a
root search on the exact response. ngspice runs the same two .ac sweeps as the sparam
bench, and imapi turns them into S, bandwidth and a Touchstone file.

Tolerances: S within 0.01 dB and 0.1 degree (ngspice's .ac is exact to rounding here);
bandwidth within 0.1 % (the crossing is interpolated between grid points 1.2 % apart).
"""

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import case
from imapi import ac, raw, rf

R1, C1, R2, C2, Z0 = 30.0, 1.2e-12, 20.0, 0.8e-12, 50.0


def exact_s(f):
    """S of the ladder from its ABCD matrix (series R, shunt C, series R, shunt C)."""
    w = 2j * np.pi * np.asarray(f)
    one, zero = np.ones_like(w), np.zeros_like(w)

    def series(z):
        return np.array([[one, z * one], [zero, one]])

    def shunt(y):
        return np.array([[one, zero], [y, one]])

    m = np.einsum("ij...,jk...->ik...", series(R1), shunt(w * C1))
    m = np.einsum("ij...,jk...->ik...", m, series(R2))
    m = np.einsum("ij...,jk...->ik...", m, shunt(w * C2))
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    den = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / den
    s21 = 2 / den
    s12 = 2 * (a * d - b * c) / den
    s22 = (-a + b / Z0 - c * Z0 + d) / den
    return s11, s21, s12, s22


def exact_bandwidth(f_ref=100e6, drop_db=3.0):
    level = abs(exact_s([f_ref])[1][0]) * 10 ** (-drop_db / 20)
    return brentq(lambda f: abs(exact_s([f])[1][0]) - level, f_ref, 100e9, xtol=1e-3)


@pytest.fixture
def ladder(ngspice):
    d = ngspice(case("rc_ladder.sp").format(r1=R1, c1=C1, r2=R2, c2=C2, z0=Z0))
    runs = []
    for k, name in enumerate(("port1.raw", "port2.raw")):
        p = raw.read_plot(d / name, "AC")
        runs.append(rf.PortRun(k, [p["e1"], p["e2"]], [p["p1"], p["p2"]], name))
    return d, p.scale, runs


def test_s_parameters_match_the_exact_ladder(ladder):
    _, f, runs = ladder
    s = rf.s_matrix(runs, ["P1", "P2"])
    for got, want in zip((s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]), exact_s(f)):
        assert np.max(np.abs(rf.db(got) - rf.db(want))) < 0.01
        assert np.max(np.abs(np.degrees(np.angle(got / want)))) < 0.1


def test_worst_s11_in_band(ladder):
    _, f, runs = ladder
    s = rf.s_matrix(runs, ["P1", "P2"])
    worst, at = rf.max_db(f, s[:, 0, 0], 10e6, 12e9)
    # the exact response on the grid points inside the band and at its two edges
    band = np.concatenate((f[(f >= 10e6) & (f <= 12e9)], [10e6, 12e9]))
    want = rf.db(exact_s(band)[0])
    assert worst == pytest.approx(want.max(), abs=0.01)
    assert at == pytest.approx(band[np.argmax(want)], rel=1e-9)
    with pytest.raises(ValueError, match="does not cover"):
        rf.max_db(f, s[:, 0, 0], 1e6, 12e9)


def test_bandwidth_matches_the_exact_ladder(ladder):
    _, f, runs = ladder
    s = rf.s_matrix(runs, ["P1", "P2"])
    bw = ac.bandwidth(f, s[:, 1, 0], 100e6)
    assert bw == pytest.approx(exact_bandwidth(), rel=1e-3)


def test_ascii_and_binary_raw_agree(ladder):
    d, _, _ = ladder
    b = raw.read_plot(d / "port1.raw")
    a = raw.read_plot(d / "port1_ascii.raw")
    assert a.names == b.names
    for n in b.names:
        assert np.allclose(a[n], b[n], rtol=1e-12, atol=0)


def test_touchstone_round_trip(ladder, tmp_path):
    import skrf

    _, f, runs = ladder
    s = rf.s_matrix(runs, ["P1", "P2"])
    out = rf.write_touchstone(str(tmp_path / "ladder.s2p"), f, s)
    net = skrf.Network(out)
    assert net.nports == 2 and len(net.f) == len(f)
    assert np.allclose(net.s, s, rtol=1e-6, atol=1e-9)
    assert np.allclose(net.z0, Z0)


def test_exact_single_pole():
    """Analytic: H = 1/(1 + j f/fp): the 3 dB point and the group delay tau/(1+(w tau)^2)."""
    fp = 3e9
    f = np.logspace(7, np.log10(40e9), 601)
    h = 1 / (1 + 1j * f / fp)
    # 3.0 dB (not 3.01 dB) below abs(H(100 MHz))
    level = abs(1 / (1 + 1j * 100e6 / fp)) * 10 ** (-3 / 20)
    want = fp * np.sqrt(1 / level**2 - 1)
    assert ac.bandwidth(f, h, 100e6) == pytest.approx(want, rel=1e-3)
    tau = 1 / (2 * np.pi * fp)
    gd = ac.group_delay(f, h)
    exact = tau / (1 + (2 * np.pi * f * tau) ** 2)
    assert np.max(np.abs(gd - exact)[1:-1]) < 1e-3 * tau
    inband = (f >= 100e6) & (f <= 7e9)
    assert ac.gd_ripple(f, h, 100e6, 7e9) == pytest.approx(
        exact[inband].max() - exact[inband].min(), rel=2e-3)
    assert ac.gain_db(f, h, 100e6) == pytest.approx(20 * np.log10(abs(1 / (1 + 1j / 30))), abs=1e-6)


def test_no_crossing_is_an_error_not_the_sweep_end():
    f = np.logspace(7, 10, 100)
    with pytest.raises(ac.MeasureError, match="never falls"):
        ac.bandwidth(f, np.ones_like(f), 100e6)


def test_rise_through_a_shunt_capacitor():
    """A 50 ohm port into C alone: S11 = -jx / (2 + jx), x = w C Z0, so abs(S11) reaches -10 dB
    where x^2 = 0.4 / 0.9 (abs(S11)^2 = 0.1), interpolated on a grid of 200 points a decade."""
    c = 0.5e-12
    f = 10e6 * 10 ** (np.arange(0, 801) / 200)          # 10 MHz to 100 GHz
    x = 2 * np.pi * f * c * Z0
    s11 = -1j * x / (2 + 1j * x)
    want = np.sqrt(0.4 / 0.9) / (2 * np.pi * c * Z0)
    assert rf.rise_through(f, s11, -10.0, 10e6, 30e9) == pytest.approx(want, rel=2e-3)
    # still under -10 dB at the top of a shorter search: no crossing
    assert rf.rise_through(f, s11, -10.0, 10e6, 0.9 * want) is None
    # already over the level at the search's start
    assert rf.rise_through(f, s11, -10.0, 1.1 * want, 30e9) == pytest.approx(1.1 * want)
    with pytest.raises(ValueError, match="does not cover"):
        rf.rise_through(f, s11, -10.0, 1e6, 30e9)
