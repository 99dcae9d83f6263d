"""The step measurements on synthetic waveforms: a damped second-order step of known ring,
an overdamped one, a truncated record and one that has not settled."""

import math

import numpy as np
import pytest

from imapi import step

T_STEP, T_STOP = 10e-9, 610e-9


def uneven_time(t_stop, n, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3, 1.0, n))))
    return t / t[-1] * t_stop


def kick(t, zeta, f_n=20e6, amp=0.012, v0=0.75):
    """A current step into a node held by a loop: the node jumps by amp and is pulled back
    to v0 as an underdamped (zeta < 1) or overdamped second-order system."""
    tau = np.clip(t - T_STEP, 0, None)
    w = 2 * math.pi * f_n
    if zeta < 1:
        x = np.exp(-zeta * w * tau) * np.cos(w * math.sqrt(1 - zeta * zeta) * tau)
    else:
        x = np.exp(-zeta * w * tau)
    return v0 + amp * np.where(t >= T_STEP, x, 0.0)


def test_ring_of_a_damped_cosine():
    # v - v0 = A exp(-a tau) cos(wd tau): the first peak is A at the step; the largest later
    # excursion is the first trough, where tan(wd tau) = -a/wd
    t = uneven_time(T_STOP, 200000)
    zeta = 0.3
    v = kick(t, zeta)
    r = step.ring_pct(t, v, T_STEP, T_STOP)
    q = zeta / math.sqrt(1 - zeta * zeta)
    want = 100 * math.exp(-q * (math.pi - math.atan(q))) * math.cos(math.atan(q))
    assert r["ring_pct"] == pytest.approx(want, rel=2e-3)
    assert r["peak"] == pytest.approx(0.012, rel=1e-3)
    assert r["v_final"] == pytest.approx(0.75, abs=1e-9)


def test_no_ring_without_a_crossing():
    t = uneven_time(T_STOP, 50000)
    r = step.ring_pct(t, kick(t, 2.0), T_STEP, T_STOP)
    assert r["ring_pct"] == 0.0


def test_a_later_peak_on_the_first_side_counts():
    # a fast peak of 9 mV, a small undershoot (it crosses near 2.9 ns), then a slow bump of
    # 3 mV on the first side at 60 ns: the ring is the bump, a third of the first peak
    t = uneven_time(T_STOP, 100000)
    tau = np.clip(t - T_STEP, 0, None)
    v = 0.75 + 0.010 * np.exp(-tau / 1e-9) - 0.001 * np.exp(-tau / 5e-9) \
        + 0.003 * np.exp(-((tau - 60e-9) / 10e-9) ** 2)
    v = np.where(t >= T_STEP, v, 0.75)
    r = step.ring_pct(t, v, T_STEP, T_STOP)
    assert r["peak"] == pytest.approx(0.009, rel=1e-2)
    assert r["ring_pct"] == pytest.approx(100 * 0.003 / 0.009, rel=1e-2)


def test_truncated_record_fails():
    t = uneven_time(T_STOP, 50000)
    v = kick(t, 0.3)
    keep = t <= 300e-9
    with pytest.raises(step.StepError, match="truncated"):
        step.ring_pct(t[keep], v[keep], T_STEP, T_STOP)


def test_sustained_oscillation_is_a_large_ring():
    # hardly damped: it still rings in the last tenth, crossing its mean many times
    t = uneven_time(T_STOP, 200000)
    r = step.ring_pct(t, kick(t, 0.005, f_n=100e6), T_STEP, T_STOP)
    assert r["oscillating"]
    assert r["ring_pct"] > 90


def test_drift_at_the_end_fails_as_unsettled():
    # a slow return that the record cuts short: no ring figure
    t = uneven_time(T_STOP, 50000)
    tau = np.clip(t - T_STEP, 0, None)
    v = np.where(t >= T_STEP, 0.75 + 0.012 * np.exp(-tau / 3e-6), 0.75)
    with pytest.raises(step.StepError, match="not settled"):
        step.ring_pct(t, v, T_STEP, T_STOP)


def test_flat_record_fails():
    t = uneven_time(T_STOP, 1000)
    with pytest.raises(step.StepError, match="does not move"):
        step.ring_pct(t, np.full_like(t, 0.75), T_STEP, T_STOP)


def test_settling_time_of_an_exponential():
    t = uneven_time(2e-3, 100000)
    v = 0.8 * (1 - np.exp(-t / 0.1e-3))
    ts = step.settling_time(t, v, 0.8, 0.01, 0.0, 2e-3)
    assert ts == pytest.approx(0.1e-3 * math.log(80), rel=1e-3)
    with pytest.raises(step.StepError, match="not settled"):
        step.settling_time(t, v, 0.9, 0.01, 0.0, 2e-3)
    with pytest.raises(step.StepError, match="truncated"):
        step.settling_time(t[t < 1e-3], v[t < 1e-3], 0.8, 0.01, 0.0, 2e-3)


def test_ring_about_a_new_level():
    # a driver with 6 ohm of DC resistance: 1 mA lifts the node by 6 mV for good; the edge
    # (100 ps) first takes it 10 mV up, and it rings once below its new level by 0.2 mV (at 10 ns). The
    # level before the step is no peak: the first peak is 4 mV above the new level, the ring
    # a twentieth of it
    t = uneven_time(T_STOP, 200000)
    tau = np.clip(t - T_STEP - 0.1e-9, 0, None)
    v = 0.75 + 0.006 + 0.004 * np.exp(-tau / 1e-9) - 0.0002 * np.exp(-((tau - 10e-9) / 1e-9) ** 2)
    v = np.where(t >= T_STEP + 0.1e-9, v, 0.75 + np.clip(t - T_STEP, 0, None) / 0.1e-9 * 0.010)
    r = step.ring_pct(t, v, T_STEP, T_STOP, t_edge=0.1e-9)
    assert r["peak"] == pytest.approx(0.004, rel=1e-2)
    assert r["v_final"] == pytest.approx(0.756, abs=1e-6)
    assert r["ring_pct"] == pytest.approx(100 * 0.0002 / 0.004, rel=5e-2)
