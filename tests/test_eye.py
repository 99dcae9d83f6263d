"""The PAM4 stimulus and the eye measurement: a synthetic four-level signal with known levels,
compression and ISI gives its known RLM and eye heights, in either polarity; a short record, a
missing or truncated raw file fail; the committed EMF sources are the generator's."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import standins as si
from imapi import eye, pam4, raw

from conftest import ROOT, case

# Levels x = -0.5, -1/6, 1/6, 0.5 V through y = x - 0.4 x^3: 0.45 and 0.164815 in magnitude.
# ES1 = ES2 = 0.164815/0.45 = 0.366255, RLM = 2 - 3 ES = 0.901235.
Y = [-0.45, -0.1648148148, 0.1648148148, 0.45]
RLM = 0.9012345679
OPEN = [0.2851851852, 0.3296296296, 0.2851851852]
# With ISI, each sample carries 0.05 of the previous symbol's level (spread 0.9 V): every opening
# loses 0.045 V; the level means move too (by the mean of the previous levels), so RLM is not asserted.
ISI = 0.05
OPEN_ISI = [0.2401851852, 0.2846296296, 0.2401851852]


def synthetic(stim, delay, isi=0.0, step=0.5e-12, t_end=None):
    """Flat for the middle half of each symbol (delayed), straight lines between."""
    tp, vp = [0.0], [0.0]
    prev = 0.0
    for i, s in enumerate(stim.sent):
        u = Y[s] + isi * prev
        t0 = stim.t0 + i * stim.period + delay
        tp += [t0 + stim.period / 4, t0 + 3 * stim.period / 4]
        vp += [u, u]
        prev = Y[s]
    t = np.arange(0, t_end or stim.t_end + delay, step)
    return t, np.interp(t, tp, vp)


def test_pattern():
    p = pam4.pattern()
    assert len(p) == 255
    assert [p.count(j) for j in range(4)] == [63, 64, 64, 64]
    assert len(set(zip(p, p[1:] + p[:1]))) == 16        # every transition
    bits = pam4.prbs8(510)
    assert bits[:255] == bits[255:] and sum(bits[:255]) == 128
    assert pam4.standard().measured == tuple(p)


def test_levels_and_edges():
    assert [pam4.level(s) for s in range(4)] == pytest.approx([-0.5, -1 / 6, 1 / 6, 0.5])
    assert pam4.RAMP * 0.6 == pytest.approx(20e-12)
    pts = pam4.standard().points()
    t = [a for a, _ in pts]
    assert t == sorted(t) and pts[0] == (0.0, 0.0)


def test_rlm_formula():
    assert eye.rlm(*Y) == pytest.approx(RLM, abs=1e-9)
    assert eye.rlm(*Y[::-1]) == pytest.approx(RLM, abs=1e-9)
    assert eye.rlm(-3, -1, 1, 3) == pytest.approx(1.0)


@pytest.mark.parametrize("gain,offset", [(1.0, 0.0), (-1.0, 0.6)])
def test_synthetic_eye(gain, offset):
    """Known compression, no ISI, a delay of 2.3 symbols; the inverted copy (levels in
    descending order) gives the same."""
    stim = pam4.standard()
    delay = 2.3 * stim.period
    t, v = synthetic(stim, delay)
    e = eye.measure(t, gain * v + offset, stim)
    assert e.inverting == (gain < 0)
    assert list(e.levels) == pytest.approx([gain * y + offset for y in Y], abs=1e-9)
    assert e.rlm == pytest.approx(RLM, abs=1e-9)
    assert list(e.heights) == pytest.approx(OPEN, abs=1e-9)
    assert delay + stim.period / 4 <= e.delay <= delay + 3 * stim.period / 4


@pytest.mark.parametrize("gain", [1.0, -1.0])
def test_synthetic_eye_isi(gain):
    stim = pam4.standard()
    t, v = synthetic(stim, 0.7 * stim.period, isi=ISI)
    e = eye.measure(t, gain * v, stim)
    assert list(e.heights) == pytest.approx(OPEN_ISI, abs=1e-9)
    assert e.height == pytest.approx(min(OPEN_ISI), abs=1e-9)


def test_short_record_fails():
    stim = pam4.standard()
    t, v = synthetic(stim, 0.0)
    cut = t < stim.start(200)
    with pytest.raises(eye.EyeError, match="does not cover"):
        eye.measure(t[cut], v[cut], stim)


def test_coarse_record_fails():
    stim = pam4.standard()
    t, v = synthetic(stim, 0.0, step=10e-12)
    with pytest.raises(eye.EyeError, match="too coarse"):
        eye.measure(t, v, stim)


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="does not exist"):
        eye.measure_raw(tmp_path / "eye.raw", pam4.standard())


def test_sources_in_ngspice(ngspice):
    """The generated sources give 1.0 Vpp across the matched load: levels +-0.5, +-1/6 V, eyes of
    1/3 V, RLM 1. A truncated copy of the file fails."""
    stim = pam4.standard()
    inc = os.path.join(ROOT, "benches", "pam4_emf.inc")
    d = ngspice(case("pam4_sources_matched.sp").format(inc=inc, tstop=f"{stim.t_end * 1e9:.4f}n"))
    e = eye.measure_raw(d / "eye.raw", stim, "p", "n")
    assert list(e.levels) == pytest.approx([-0.5, -1 / 6, 1 / 6, 0.5], abs=1e-4)
    assert list(e.heights) == pytest.approx([1 / 3] * 3, abs=1e-4)
    assert e.rlm == pytest.approx(1.0, abs=1e-4)
    blob = (d / "eye.raw").read_bytes()
    (d / "cut.raw").write_bytes(blob[: len(blob) // 2])
    with pytest.raises(raw.RawError, match="truncated"):
        eye.measure_raw(d / "cut.raw", stim, "p", "n")


def test_committed_sources_are_generated():
    with open(os.path.join(ROOT, "benches", "pam4_emf.inc")) as fh:
        assert fh.read() == pam4.deck_text(), \
            "benches/pam4_emf.inc differs: python3 -m imapi.pam4 --out benches/pam4_emf.inc"


def _abs_inc(deck):
    return deck.replace(".include benches/pam4_emf.inc",
                        f".include {os.path.join(ROOT, 'benches', 'pam4_emf.inc')}")


def test_eyetr_bench_ideal(tmp_path):
    """Gain 1 from P2 to the outputs: the pads' eye, 1/3 V openings, RLM 1, not inverting."""
    r = si.run_bench("eyetr", si.IDEAL, tmp_path, edit=_abs_inc)
    assert r.returncode == 0, r.stderr
    for name in ("eye_lo_mv", "eye_mid_mv", "eye_hi_mv", "eye_min_mv", "eye_pad_min_mv"):
        assert r.figures[name] == pytest.approx(1000 / 3, abs=0.1)
    assert r.figures["rlm"] == pytest.approx(1.0, abs=1e-3)
    assert r.figures["v3_mv"] == pytest.approx(500, abs=0.1)
    assert "inverting" not in r.stderr


def test_eyetr_bench_cubic_inverted(tmp_path):
    """OUT = x - x^3 a side, x = +-0.25 and +-1/12 V: differential levels +-0.468750 and
    +-0.165509 V, openings 303.241, 331.019, 303.241 mV, ES = 0.353086, RLM = 0.940741; with
    the outputs exchanged, the same, reported as inverting."""
    r = si.run_bench("eyetr", si.CUBIC_INVERTED, tmp_path, edit=_abs_inc)
    assert r.returncode == 0, r.stderr
    assert r.figures["eye_lo_mv"] == pytest.approx(303.241, abs=0.1)
    assert r.figures["eye_mid_mv"] == pytest.approx(331.019, abs=0.1)
    assert r.figures["eye_hi_mv"] == pytest.approx(303.241, abs=0.1)
    assert r.figures["rlm"] == pytest.approx(0.940741, abs=1e-3)
    assert r.figures["v0_mv"] == pytest.approx(468.750, abs=0.1)
    assert "inverting" in r.stderr


def test_eyetr_post_missing_and_truncated(tmp_path):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    post = [sys.executable, os.path.join(ROOT, "benches", "eyetr_post.py"), str(tmp_path)]
    r = subprocess.run(post, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and "eyetr.raw: does not exist" in r.stderr
    stim = pam4.standard()
    t, v = synthetic(stim, 0.0)
    t, v = t[t < stim.start(100)], v[t < stim.start(100)]
    lines = ["Title: cut", "Date: x", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 7", f"No. Points: {len(t)}", "Variables:",
             "\t0\ttime\ttime"] + [f"\t{i + 1}\tv({n})\tvoltage" for i, n in
                                   enumerate(("e1", "e2", "outp", "outn", "padp", "padn"))]
    lines.append("Binary:")
    arr = np.column_stack([t, v / 2, -v / 2, v / 2, -v / 2, v / 2, -v / 2]).astype("<f8")
    (tmp_path / "eyetr.raw").write_bytes(("\n".join(lines) + "\n").encode() + arr.tobytes())
    r = subprocess.run(post, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and "does not cover" in r.stderr
    assert "eye_min_mv" not in r.stdout


def test_eye_command_bench(tmp_path):
    """benches/eye.py on a stand-in model at ss_cold: tanh levels 0.9 * 0.8 tanh(x/0.8) =
    +-0.399312 and +-0.147867 V, RLM = 2 - 3 x 0.370304 = 0.889087; openings 251.445 and
    295.734 mV. Without the .mod file the bench exits non-zero."""
    exe = shutil.which("openvaf")
    if exe is None:
        pytest.fail("openvaf is not on PATH")
    (tmp_path / "model").mkdir()
    (tmp_path / "build" / "model").mkdir(parents=True)
    (tmp_path / "model" / "imapi.va").write_text(case("imapi_standin.va"))
    subprocess.run([exe, str(tmp_path / "model" / "imapi.va"), "-o",
                    str(tmp_path / "build" / "model" / "imapi.osdi")], check=True,
                   capture_output=True, timeout=120)
    run = tmp_path / "run"
    run.mkdir()
    env = dict(os.environ, SIGNOFF_CORNER="ss_cold", SIGNOFF_DIR=str(run), HOME=str(run))
    cmd = [sys.executable, os.path.join(ROOT, "benches", "eye.py"), "--model-root", str(tmp_path)]
    r = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert r.returncode != 0 and "imapi_ss_cold.mod does not exist" in r.stderr
    (tmp_path / "model" / "imapi_ss_cold.mod").write_text(case("imapi_standin_ss_cold.mod"))
    r = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    f = si.figures(r.stdout)
    assert f["rlm"] == pytest.approx(0.889087, abs=1e-4)
    assert f["eye_lo_mv"] == pytest.approx(251.445, abs=0.1)
    assert f["eye_mid_mv"] == pytest.approx(295.734, abs=0.1)
    assert f["eye_hi_mv"] == pytest.approx(251.445, abs=0.1)
    assert f["v3_mv"] == pytest.approx(399.312, abs=0.1)
