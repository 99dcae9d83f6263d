"""The project's bench decks and post scripts, run against stand-ins whose answers are known
by hand (tests/cases/, read by tests/standins.py): each figure the specification judges is checked once."""

import math

import numpy as np
import pytest

import standins as si
from test_raw_errors import run_post

K_B, Q_E = 1.380649e-23, 1.602176634e-19
T = 300.15  # ngspice's default 27 C


def test_sparam_ideal_load(tmp_path):
    """50 ohm to an ideal VCM behind 1 uF and 1 pH: |S11| is the 1 pH's at 12 GHz."""
    r = si.run_bench("sparam", si.IDEAL, tmp_path)
    assert r.returncode == 0, r.stderr
    f = np.logspace(7, np.log10(12e9), 2001)
    z = 1 / (2j * np.pi * f * 1e-6) + 2j * np.pi * f * 1e-12 + 50
    want = 20 * np.log10(np.abs((z - 50) / (z + 50))).max()
    assert r.figures["s11p_max_db"] == pytest.approx(want, abs=0.01)
    assert r.figures["s11n_max_db"] == pytest.approx(want, abs=0.01)
    assert r.figures["s11p_worst_ghz"] == pytest.approx(12.0)
    assert (tmp_path / "imapi.s2p").exists()


def test_sparam_sees_the_vcm_driver(tmp_path):
    """A 20 ohm VCM driver: Z_in = 50 + 20 || (50 + 50) = 66.7 ohm, |S11| = -16.9 dB."""
    r = si.run_bench("sparam", si.VCM_20, tmp_path)
    zin = 50 + 1 / (1 / 20 + 1 / 100)
    want = 20 * math.log10((zin - 50) / (zin + 50))
    assert r.figures["s11p_max_db"] == pytest.approx(want, abs=0.01)
    assert r.figures["s11n_max_db"] == pytest.approx(want, abs=0.01)


def test_ac_gain_pole_and_group_delay(tmp_path):
    """Gain 1.5 into one pole at 10 GHz (rout x 100 fF)."""
    fp = 10e9
    rout = 1 / (2 * math.pi * fp * 100e-15)
    r = si.run_bench("ac", si.IDEAL, tmp_path, {"gain": 1.5, "rout": rout})
    assert r.returncode == 0, r.stderr
    h100 = 1.5 / abs(1 + 1j * 100e6 / fp)
    assert r.figures["gain_db"] == pytest.approx(20 * math.log10(h100), abs=1e-3)
    # 3.0 dB below abs(H(100 MHz))
    level = 10 ** (-3 / 20) * h100 / 1.5
    assert r.figures["bw_ghz"] == pytest.approx(fp * math.sqrt(1 / level**2 - 1) / 1e9, rel=1e-3)
    # the pole's delay tau/(1+(w tau)^2), plus the 1 uF coupling's high pass into 50 + 50 ohm,
    # wc/(wc^2+w^2) with wc = 1/(100 ohm x 1 uF): 0.025 ps at 100 MHz
    tau, wc = 1 / (2 * math.pi * fp), 1 / (100 * 1e-6)

    def gd(f):
        w = 2 * math.pi * f
        return tau / (1 + (w * tau) ** 2) + wc / (wc**2 + w**2)

    assert r.figures["gd_ripple_ps"] == pytest.approx((gd(100e6) - gd(7e9)) * 1e12, abs=0.005)
    assert r.figures["gain_p2_db"] == pytest.approx(0.0, abs=1e-3)


def test_noise_of_the_source_and_termination(tmp_path):
    """Each side 50 || 50 ohm: 4kT x 50 ohm differential over 10 MHz to 14 GHz."""
    r = si.run_bench("noise", si.IDEAL, tmp_path)
    assert r.returncode == 0, r.stderr
    want = math.sqrt(4 * K_B * T * 50 * (14e9 - 10e6)) * 1e3
    assert r.figures["vn_in_mvrms"] == pytest.approx(want, rel=1e-3)
    # twice the gain: twice the output noise, the same input-referred noise
    (tmp_path / "g2").mkdir()
    r2 = si.run_bench("noise", si.IDEAL, tmp_path / "g2", {"gain": 2})
    assert r2.figures["vn_out_mvrms"] == pytest.approx(2 * want, rel=1e-3)
    assert r2.figures["vn_in_mvrms"] == pytest.approx(want, rel=1e-3)


def test_hd3_of_a_cubic(tmp_path):
    """OUT = x - x^3 a side, x = 125 mV peak: HD3 = (A^2/4) / (1 - 3 A^2/4)."""
    r = si.run_bench("hd3", si.CUBIC, tmp_path)
    assert r.returncode == 0, r.stderr
    a = 0.125
    assert r.figures["hd3_dbc"] == pytest.approx(20 * math.log10((a**2 / 4) / (1 - 3 * a**2 / 4)), abs=0.01)
    assert r.figures["hd3_p2_dbc"] < -100  # the gates see the linear network only
    assert "not in the netlist" in r.stderr  # the stand-in has none of the listed devices


def test_hd3_of_a_linear_path(tmp_path):
    r = si.run_bench("hd3", si.IDEAL, tmp_path)
    assert r.figures["hd3_dbc"] < -100
    assert r.figures["hd3_fund_mvpk"] == pytest.approx(250, rel=1e-3)


def test_offset(tmp_path):
    """5 mV at the output over a gain of 2: 2.5 mV at the input."""
    r = si.run_bench("offset", si.IDEAL, tmp_path, {"gain": 2, "vos": 5e-3})
    assert r.figures["vos_mv"] == pytest.approx(2.5, rel=1e-4)
    assert r.figures["vos_out_mv"] == pytest.approx(5.0, rel=1e-4)


def test_power(tmp_path):
    """100 ohm across 1.2 V plus the 100 uA reference from VDD: 14.52 mW."""
    r = si.run_bench("power", si.IDEAL, tmp_path, {"rload": 100})
    assert r.figures["p_mw"] == pytest.approx(1.2**2 / 100 * 1e3 + 1.2 * 0.1, rel=1e-4)


def test_vcm_impedance(tmp_path):
    """A 20 ohm driver: 20 || 50 ohm with the pads on their sources, 20 ohm with them lifted."""
    r = si.run_bench("vcmz", si.VCM_20, tmp_path)
    assert r.figures["zvcm_max_ohm"] == pytest.approx(1 / (1 / 20 + 1 / 50), rel=1e-3)
    assert r.figures["zvcm_open_max_ohm"] == pytest.approx(20, rel=1e-3)


def loop_current(r_loop):
    """The current through the terminations, r_loop in all, from the driven side's two diodes at
    (1 A - i_t) / 2 each to the other side's at i_t / 2: i_t = (kT/q) ln(((1 - i_t) / 2 / Is + 1) /
    (i_t / 2 / Is + 1)) / r_loop, by fixed-point iteration."""
    vt = K_B * T / Q_E
    i_t = 1e-3
    for _ in range(60):
        i_t = vt * math.log(((1 - i_t) / 2 / 1e-14 + 1) / (i_t / 2 / 1e-14 + 1)) / r_loop
    return i_t


def assert_half_amp_diodes(r):
    """Two equal ideal diodes share each 1 A pulse (0.5 A each, Vd = (kT/q) ln(0.5 A / Is + 1)) and
    the 0.5 ohm clamp sets V(VDD) = 0.5 V: the gates reach 0.5 V + Vd and -Vd."""
    assert r.returncode == 0, r.stderr
    vd = K_B * T / Q_E * math.log(0.5 / 1e-14 + 1)
    assert r.figures["vdd_peak_v"] == pytest.approx(0.5, abs=1e-3)
    assert r.figures["vg_max_v"] == pytest.approx(0.5 + vd, abs=2e-3)
    assert r.figures["vg_min_v"] == pytest.approx(-vd, abs=2e-3)


def test_esd_of_ideal_diodes(tmp_path):
    """Equal diodes at the pad and P2, 0.5 ohm clamp: half the current each, V(VDD) = 0.5 V."""
    r = si.run_bench("esd", si.ESD, tmp_path)
    assert_half_amp_diodes(r)
    assert r.figures["stage2_share_pct"] == pytest.approx(50, abs=0.3)
    for case in ("pos_padp", "pos_padn", "neg_padp", "neg_padn"):
        assert f"vg_{case}_v" in r.figures
    # the stand-in has no gate network: no current is printed as zero
    assert "igate_peak_ma" not in r.figures
    assert "igate_peak_ma: not measured" in r.stderr
    # the terminations: 50 ohm each; between the driven side's diodes at (1 A - i_t) / 2 and the
    # other side's at i_t / 2, i_t = V / 100 ohm with V the difference of their diode voltages
    i_t = loop_current(100)
    assert r.figures["rterm_ohm"] == pytest.approx(50, rel=1e-3)
    # VCM sits midway: V(P2) - V(VCM) over one termination is i_t
    assert r.figures["iterm_peak_ma"] == pytest.approx(1e3 * i_t, rel=2e-2)


def test_esd_of_the_tcoil_arrangement(tmp_path):
    """The T-coil variant's top: the whole pulse through coil 1, the terminations read at the coils'
    ends (ENDP, ENDN), not at the taps that the variant names P2."""
    r = si.run_bench("esd", si.ESD_TCOIL, tmp_path)
    assert_half_amp_diodes(r)
    assert r.figures["coil1_share_pct"] == pytest.approx(100, abs=0.1)
    assert "stage2_share_pct" not in r.figures
    i_t = loop_current(120)
    assert r.figures["rterm_ohm"] == pytest.approx(50, rel=1e-3)
    assert r.figures["iterm_peak_ma"] == pytest.approx(1e3 * i_t, rel=2e-2)


def test_esd_without_its_dc_run_fails(tmp_path):
    """The termination's resistance comes from the deck's DC run: without esd_rterm.raw the post
    stops, names the file and prints no figure."""
    si.run_bench("esd", si.ESD, tmp_path)
    (tmp_path / "esd_rterm.raw").unlink()
    res = run_post("esd_post.py", tmp_path)
    assert res.returncode == 1
    assert "esd_rterm.raw: does not exist" in res.stderr
    assert " = " not in res.stdout
