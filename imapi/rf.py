"""S-parameters from port voltages (S_kk = 2 V(p_k)/E_k - 1, S_jk = 2 V(p_j)/E_k), Touchstone through scikit-rf."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class PortSwapError(Exception):
    """The runs do not drive the ports they claim to, or a port is wired to the wrong pad."""


@dataclass
class PortRun:
    """One .ac run: which port it claims to drive, and each port's EMF and voltage."""

    driven: int                 # index of the driven port, 0-based
    emf: list[np.ndarray]       # E_j(f) for every port j
    v: list[np.ndarray]         # V(p_j)(f) for every port j
    label: str = ""


def check_drive(run: PortRun, names: list[str]) -> None:
    """The run must drive its own port and no other: exchanged run data is reported."""
    amp = [float(np.max(np.abs(e))) for e in run.emf]
    k = run.driven
    live = [j for j, a in enumerate(amp) if a > 0]
    if live != [k]:
        drives = ", ".join(names[j] for j in live) or "no port"
        raise PortSwapError(
            f"{run.label or 'run'}: claims to drive {names[k]} but drives {drives}: "
            "the pad data are exchanged"
        )


def check_wiring(v_port: np.ndarray, v_own_pad: np.ndarray, v_other_pad: np.ndarray,
                 port: str, pad: str, other: str) -> None:
    """At the lowest frequency the port node must follow its own pad (the 1 uF between
    them is a short there), not the other pad: a port wired to the wrong pad is reported."""
    d_own = abs(v_port[0] - v_own_pad[0])
    d_other = abs(v_port[0] - v_other_pad[0])
    if not d_own < d_other:
        raise PortSwapError(
            f"port {port} follows {other}, not {pad} (|V-V({pad})| = {d_own:.3g}, "
            f"|V-V({other})| = {d_other:.3g}): the pads are exchanged"
        )


def s_matrix(runs: list[PortRun], names: list[str]) -> np.ndarray:
    """S (nf, n, n) from one run per port, each checked for the port it drives."""
    n = len(names)
    if sorted(r.driven for r in runs) != list(range(n)):
        raise PortSwapError(
            f"need one run driving each of {', '.join(names)}; got runs driving "
            f"{', '.join(names[r.driven] for r in runs)}"
        )
    nf = len(runs[0].v[0])
    s = np.zeros((nf, n, n), dtype=complex)
    for r in runs:
        check_drive(r, names)
        k = r.driven
        ek = np.asarray(r.emf[k], dtype=complex)
        for j in range(n):
            s[:, j, k] = 2 * np.asarray(r.v[j], dtype=complex) / ek - (1.0 if j == k else 0.0)
    return s


def sdd11(e1, e2, v1, v2) -> np.ndarray:
    """SDD11 of a port pair driven in antiphase (E2 = -E1) through equal references: the
    incident common-mode wave is zero, so SDD11 = b_d / a_d = (2 (V1 - V2) - (E1 - E2)) / (E1 - E2),
    whatever the device's symmetry. A drive that is not in antiphase is an error."""
    e1, e2 = np.asarray(e1, dtype=complex), np.asarray(e2, dtype=complex)
    v1, v2 = np.asarray(v1, dtype=complex), np.asarray(v2, dtype=complex)
    ed = e1 - e2
    if np.any(np.abs(ed) == 0) or np.max(np.abs(e1 + e2)) > 1e-9 * np.max(np.abs(ed)):
        raise PortSwapError("SDD11 needs the two ports driven in antiphase (E2 = -E1)")
    return (2 * (v1 - v2) - ed) / ed


def db(x) -> np.ndarray:
    return 20 * np.log10(np.abs(x))


def covers(f, f1: float, f2: float) -> None:
    """A sweep f that does not reach both f1 and f2 is an error."""
    if f[0] > f1 * (1 + 1e-9) or f[-1] < f2 * (1 - 1e-9):
        raise ValueError(f"the sweep {f[0]:g} to {f[-1]:g} Hz does not cover {f1:g} to {f2:g} Hz")


def max_db(f, sjk, f1: float, f2: float) -> tuple[float, float]:
    """Worst (largest) abs(S) in dB over f1 <= f <= f2, and the frequency where it occurs.

    The grid points inside the band count, and so do the band edges: a band edge that is
    not a grid point is interpolated (dB linear in log f). A sweep that does not reach both
    edges is an error.
    """
    f = np.real(np.asarray(f)).astype(float)
    d_all = db(np.asarray(sjk))
    covers(f, f1, f2)
    band = (f >= f1 * (1 - 1e-9)) & (f <= f2 * (1 + 1e-9))
    edges = np.array([f1, f2])
    fs = np.concatenate((f[band], edges))
    ds = np.concatenate((d_all[band], np.interp(np.log(edges), np.log(f), d_all)))
    i = int(np.argmax(ds))
    return float(ds[i]), float(fs[i])


def rise_through(f, sjk, level_db: float, f1: float, f2: float) -> float | None:
    """The first frequency from f1 up to f2 at which abs(S) reaches level_db (dB), interpolated
    (dB linear in log f) between the last grid point below it and the first at or above; f1 itself
    if abs(S) is there already; None if it stays below up to f2. A sweep that does not reach both
    ends is an error."""
    f = np.real(np.asarray(f)).astype(float)
    d = db(np.asarray(sjk))
    covers(f, f1, f2)
    lf, lf1, lf2 = np.log(f), np.log(f1), np.log(f2)
    if np.interp(lf1, lf, d) >= level_db:
        return float(f1)
    inside = np.flatnonzero((f > f1) & (f <= f2 * (1 + 1e-9)) & (d >= level_db))
    if inside.size:
        k = int(inside[0])
        x0, d0 = (lf[k - 1], d[k - 1]) if f[k - 1] >= f1 else (lf1, np.interp(lf1, lf, d))
        return float(np.exp(x0 + (level_db - d0) * (lf[k] - x0) / (d[k] - d0)))
    if np.interp(lf2, lf, d) >= level_db:       # reached between the last grid point and f2
        k = int(np.searchsorted(f, f2))
        x0, d0 = lf[k - 1], d[k - 1]
        d2 = np.interp(lf2, lf, d)
        return float(np.exp(x0 + (level_db - d0) * (lf2 - x0) / (d2 - d0)))
    return None


def write_touchstone(path: str, f, s, z0: float = 50.0, name: str = "imapi",
                     comments: str = "") -> str:
    """Write S (nf, n, n) as a Touchstone file through scikit-rf; returns the file written."""
    import skrf

    freq = skrf.Frequency.from_f(np.real(np.asarray(f)).astype(float), unit="hz")
    net = skrf.Network(frequency=freq, s=np.asarray(s), z0=z0, name=name, comments=comments)
    stem = path[:-4] if path.lower().endswith(f".s{s.shape[1]}p") else path
    net.write_touchstone(stem, form="db")
    return f"{stem}.s{s.shape[1]}p"
