"""The power-down benches (pd, wake) against a stand-in whose levels and time constants are known
(tests/cases/standin_pd.sp), and the ways they must refuse to give a figure."""

import math

import numpy as np
import pytest

import standins as si
from test_raw_errors import run_post


def test_pd_figures(tmp_path):
    r = si.run_bench("pd", si.PD, tmp_path, {"cout": "3n"})
    assert r.returncode == 0, r.stderr
    assert r.figures["keeper_offset_mv"] == pytest.approx(20.0, abs=1e-3)
    assert r.figures["pd_current_ua"] == pytest.approx(5.0, rel=1e-4)
    assert abs(r.figures["vgb_pd_mv"]) < 1e-3
    assert r.figures["vout_pd_v"] == pytest.approx(0.95, abs=1e-6)
    # 100 || 400 ohm against 100 ohm, flat: the 1 uF and 1 pH move it by under 0.01 dB
    assert r.figures["pd_sdd11_max_db"] == pytest.approx(20 * math.log10(1 / 9), abs=0.01)
    # pad P alone: 50 ohm to VCM (1 kohm to ground), 400 ohm and 50 ohm to P2N, P2N on its source
    g = np.zeros((3, 3))
    for a, b, res in ((0, 2, 50), (1, 2, 50), (0, 1, 400), (1, None, 50), (2, None, 1000)):
        g[a, a] += 1 / res
        if b is not None:
            g[b, b] += 1 / res
            g[a, b] -= 1 / res
            g[b, a] -= 1 / res
    z = np.linalg.inv(g)[0, 0]
    assert r.figures["pd_s11p_max_db"] == pytest.approx(20 * math.log10(abs((z - 50) / (z + 50))), abs=0.01)


def test_pd_refuses_a_case_with_pd_low(tmp_path):
    """A deck edited so that PD never rises: the post names the case and prints nothing."""
    r = si.run_bench("pd", si.PD, tmp_path, {"cout": "3n"},
                     edit=lambda d: d.replace("alter VPD dc = $&vpd_hi", "alter VPD dc = 0"))
    assert r.returncode == 1
    assert "the power-down operating point" in r.stderr and "not high" in r.stderr
    assert "keeper_offset_mv" not in r.figures


def gate_settling(tol):
    """The gates: VGB's RC (1 us) then a second RC (2 us): 0.7 (1 - (2 e^-t/2 - e^-t) / (2 - 1))."""
    t = np.linspace(0, 40, 400001)
    err = 0.7 * (2 * np.exp(-t / 2) - np.exp(-t))
    return float(t[np.flatnonzero(err > tol)[-1]])


def test_wake_figures(tmp_path):
    r = si.run_bench("wake", si.PD, tmp_path, {"cout": "3n"})
    assert r.returncode == 0, r.stderr
    assert r.figures["wake_vgb_us"] == pytest.approx(math.log(70), rel=2e-3)
    assert r.figures["wake_vcm_us"] == pytest.approx(2 * math.log(2), rel=2e-3)
    assert r.figures["wake_vocm_us"] == pytest.approx(3 * math.log(40), rel=2e-3)
    assert r.figures["wake_up_us"] == pytest.approx(3 * math.log(40), rel=2e-3)
    assert r.figures["wake_gates_us"] == pytest.approx(gate_settling(0.010), rel=2e-3)
    assert r.figures["wake_gates_5mv_us"] == pytest.approx(gate_settling(0.005), rel=2e-3)


def test_wake_not_settled_gives_no_figure(tmp_path):
    """The outputs' time constant at 30 us: still 0.07 V off at the record's end. The outputs'
    figure and the wake-up figure are not printed; the others are."""
    r = si.run_bench("wake", si.PD, tmp_path, {"cout": "30n"})
    assert r.returncode == 0, r.stderr
    assert "wake_vocm_us" not in r.figures and "wake_up_us" not in r.figures
    assert "not settled" in r.stderr
    assert "wake_vgb_us" in r.figures


def test_wake_without_its_operating_point_fails(tmp_path):
    si.run_bench("wake", si.PD, tmp_path, {"cout": "3n"})
    (tmp_path / "wake_op.raw").unlink()
    res = run_post("wake_post.py", tmp_path)
    assert res.returncode == 1
    assert "wake_op.raw: does not exist" in res.stderr
    assert " = " not in res.stdout
