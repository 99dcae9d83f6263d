"""Step and start-up transients: the ring of a step response (architecture, Bench conventions), settling time."""

from __future__ import annotations

import numpy as np


class StepError(Exception):
    """A transient that can't give the figure: truncated, unsettled, or with no step in it."""


def _check(t, v, t_from: float, t_stop: float) -> tuple[np.ndarray, np.ndarray]:
    t = np.real(np.asarray(t)).astype(float)
    v = np.real(np.asarray(v)).astype(float)
    if t.ndim != 1 or t.size != v.size or t.size < 3 or np.any(np.diff(t) <= 0):
        raise StepError("time must be one increasing vector of at least three points, as long as the waveform")
    if t[-1] < t_stop * (1 - 1e-9):
        raise StepError(f"truncated: the record ends at {t[-1]:.6g} s, before the deck's {t_stop:.6g} s")
    if t[0] > t_from:
        raise StepError(f"the record starts at {t[0]:.6g} s, after {t_from:.6g} s")
    keep = t <= t_stop * (1 + 1e-12)
    return t[keep], v[keep]


def final_value(t, v, t_from: float, t_stop: float, tail: float = 0.1) -> float:
    """Mean of v over the last `tail` of [t_from, t_stop] (time-weighted)."""
    t, v = _check(t, v, t_from, t_stop)
    t0 = t_stop - tail * (t_stop - t_from)
    w = t >= t0
    if w.sum() < 2:
        raise StepError(f"fewer than two points in the last {tail:.0%} of the record")
    return float(np.trapezoid(v[w], t[w]) / (t[w][-1] - t[w][0]))


def ring_pct(t, v, t_step: float, t_stop: float, settle_tol: float = 0.02,
             t_edge: float = 0.0) -> dict[str, float]:
    """Ring of a step response at t_step, with the record read up to t_stop.

    The response is read from the end of the stimulus's edge, t_step + t_edge: a node whose
    final value differs from its level before the step (a driver with a finite DC resistance)
    would otherwise count its own pre-step level as the first peak.
    Returns ring_pct, peak (the first peak's deviation from v_f, signed, V), v_final, t_peak
    and oscillating. A record still moving at its end (over its last tenth it strays from v_f
    by more than settle_tol of the first peak) is an oscillation if it crosses v_f at least
    twice there (a drift crosses it once), and its ring is then measured the same way (v_f
    is its mean); otherwise it is a StepError (not settled), as are a truncated record and a waveform that does not
    move after the step.
    """
    t, v = _check(t, v, t_step, t_stop)
    v_f = final_value(t, v, t_step, t_stop)
    after = t >= t_step + t_edge
    ta, d = t[after], v[after] - v_f
    big = np.max(np.abs(d))
    if not big > 0:
        raise StepError("the waveform does not move after the step")
    # sign of the response: the side it leaves to first by half of its largest deviation
    first = int(np.argmax(np.abs(d) >= 0.5 * big))
    s = np.sign(d[first])
    # the first crossing of the final value after that
    cross = np.nonzero(s * d[first:] <= 0)[0]
    end = first + int(cross[0]) if cross.size else d.size
    k = int(np.argmax(s * d[:end]))
    peak = float(d[k])
    tail = ta >= t_stop - 0.1 * (t_stop - t_step)
    stray = float(np.max(np.abs(d[tail])))
    oscillating = False
    if stray > settle_tol * abs(peak):
        # still moving at the end: a sustained oscillation (it keeps crossing its mean) has a
        # ring of its own amplitude; a drift (a deck too short for the loop) has no figure
        crossings = int(np.count_nonzero(np.diff(np.sign(d[tail])) != 0))
        if crossings < 2:
            raise StepError(
                f"not settled: over the last tenth of the record it strays {stray:.3g} V from its "
                f"final value, over {settle_tol:.0%} of the first peak ({abs(peak):.3g} V)")
        oscillating = True
    ring = float(np.max(np.abs(d[end:])) / abs(peak) * 100) if cross.size else 0.0
    return {"ring_pct": ring, "peak": peak, "v_final": v_f, "t_peak": float(ta[k]),
            "oscillating": oscillating}


def settling_time(t, v, v_target: float, tol: float, t_from: float, t_stop: float) -> float:
    """Last time in [t_from, t_stop] at which abs(v - v_target) exceeds tol, after which it
    stays within tol to the end; t_from if it never leaves. Raises StepError if it is outside
    tol at the end of the record (not settled) or the record is truncated."""
    t, v = _check(t, v, t_from, t_stop)
    w = t >= t_from
    t, e = t[w], np.abs(v[w] - v_target)
    if e[-1] > tol:
        raise StepError(f"not settled: {e[-1]:.3g} V from the target at the end of the record, over {tol:.3g} V")
    out = np.nonzero(e > tol)[0]
    if out.size == 0:
        return float(t[0])
    i = int(out[-1])
    # interpolate the last crossing into the band
    t0, t1, e0, e1 = t[i], t[i + 1], e[i], e[i + 1]
    return float(t0 + (e0 - tol) / (e0 - e1) * (t1 - t0)) if e0 != e1 else float(t1)
