"""The model fit (imapi/fit.py) and its bench (benches/model.py): a synthetic chain with known
gain, poles and coupling corner comes back; a tanh of known size comes back; the static transfer
read from a delayed sine is the tanh's; a missing or truncated raw file fails the bench."""

import importlib.util
import os
import re

import numpy as np
import pytest

from imapi import fit, raw

from conftest import ROOT, case

F = np.logspace(4, np.log10(40e9), 1321)          # the bench's sweep: 10 kHz to 40 GHz, 200 a decade


def test_known_chain_comes_back():
    h = fit.cascade(F, 0.9, [9e9, 16e9, 30e9], 150e3)
    r = fit.fit_linear(F, h)
    assert r["gain"] == pytest.approx(0.9, rel=2e-3)
    assert r["fhp"] == pytest.approx(150e3, rel=2e-2)
    assert r["bw_fit"] == pytest.approx(r["bw"], rel=2e-3)
    assert r["rms_db"] < 0.01
    # the magnitude of the whole band, not only its corner, is the chain's
    hf = fit.cascade(F, r["gain"], r["fp"], r["fhp"])
    band = (F > 1e6) & (F < 2 * r["bw"])
    assert np.max(np.abs(20 * np.log10(np.abs(hf[band] / h[band])))) < 0.05


def test_two_pole_chain_comes_back_with_two_poles():
    h = fit.cascade(F, 1.2, [8e9, 25e9], 200e3)
    r = fit.fit_linear(F, h, n_poles=2)
    assert np.allclose(r["fp"], [8e9, 25e9], rtol=2e-2)
    assert r["gain"] == pytest.approx(1.2, rel=2e-3)


def test_no_corner_in_the_sweep_fails():
    h = fit.cascade(F, 0.9, [900e9, 1e12, 2e12], 150e3)    # -3 dB point above 40 GHz
    with pytest.raises(fit.FitError):
        fit.fit_linear(F, h)


def test_known_tanh_comes_back():
    gain, fp, fhp, vlim = 0.9, [18e9, 18e9, 18e9], 125e3, 0.8
    amps = [0.125, 0.25, 0.375, 0.5]
    hd3 = [fit.hd3_model_db(a, vlim, 1.0, gain, fp, fhp, 1e9) for a in amps]
    rlm = fit.rlm(fit.tanh_levels(0.5, vlim))
    r = fit.fit_tanh(amps, hd3, rlm, 0.5, gain, fp, fhp, 1e9)
    assert r["vlim"] == pytest.approx(vlim, rel=1e-3)
    assert r["nk"] == pytest.approx(1.0, abs=1e-3)
    assert np.allclose(fit.limit([-0.3, 0.0, 0.2], vlim), vlim * np.tanh(np.array([-0.3, 0.0, 0.2]) / vlim))
    # the tanh's own size: HD3 = (a/vlim)^2/12 at small amplitude, before the poles behind it
    x = fit.tanh_harmonics(0.125, vlim)
    assert 20 * np.log10(abs(x[3] / x[1])) == pytest.approx(20 * np.log10((0.125 / vlim) ** 2 / 12), abs=0.1)
    atten = 20 * np.log10(abs(fit.poles([3e9], fp)[0] / fit.poles([1e9], fp)[0]))
    assert hd3[0] == pytest.approx(20 * np.log10(abs(x[3] / x[1])) + atten, abs=1e-6)


def test_sharper_knee_comes_back():
    gain, fp, fhp, vlim, nk = 0.9, [17e9, 17e9, 17e9], 100e3, 0.9, 1.4
    amps = [0.125, 0.25, 0.375, 0.5]
    hd3 = [fit.hd3_model_db(a, vlim, nk, gain, fp, fhp, 1e9) for a in amps]
    rlm = fit.rlm(fit.tanh_levels(0.5, vlim, nk))
    r = fit.fit_tanh(amps, hd3, rlm, 0.5, gain, fp, fhp, 1e9)
    assert r["vlim"] == pytest.approx(vlim, rel=1e-3)
    assert r["nk"] == pytest.approx(nk, rel=1e-3)


def test_rlm_formula():
    assert fit.rlm([-3, -1, 1, 3]) == pytest.approx(1.0)
    # the middle eye 10 % small on both sides: ES = 0.3, RLM = 0.9
    assert fit.rlm([-1, -0.3, 0.3, 1]) == pytest.approx(0.9)
    with pytest.raises(fit.FitError):
        fit.rlm([-1, 0.3, -0.3, 1])


def test_static_transfer_from_a_delayed_sine():
    t = np.arange(0, 8e-9, 1e-12)
    x = 0.5 * np.sin(2 * np.pi * 1e9 * t)
    y = 0.9 * 0.7 * np.tanh(0.5 * np.sin(2 * np.pi * 1e9 * (t - 37e-12)) / 0.7) + 0.02
    lv, peak = fit.sine_levels(t, x, y, 1e9, 5, 8e-9)
    assert peak == pytest.approx(0.5, rel=1e-4)
    assert np.allclose(lv - 0.02, fit.tanh_levels(0.5, 0.7, 1.0, 0.9), atol=2e-4)


def _bench(monkeypatch, run):
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for k, v in (("SIGNOFF_DIR", str(run)), ("SIGNOFF_CORNER", "tt"),
                 ("SIGNOFF_HEADER", str(run / "header.spice")), ("SIGNOFF_NETLIST", str(run / "cells.spice"))):
        monkeypatch.setenv(k, v)
    monkeypatch.setattr(mod.sys, "argv", ["model.py"])
    monkeypatch.setattr(mod, "ngspice", lambda path: None)    # the decks 'ran' and wrote nothing
    return mod


def test_missing_raw_fails_the_bench(tmp_path, monkeypatch, capsys):
    mod = _bench(monkeypatch, tmp_path)
    with pytest.raises(SystemExit) as exc:
        mod.main()
    assert exc.value.code == 1
    assert re.search(r"tr_ac\.raw: does not exist", capsys.readouterr().err)


def test_truncated_raw_fails_the_bench(tmp_path, monkeypatch, capsys, ngspice):
    run = ngspice(case("rc_tr_ac.sp"))
    blob = (run / "tr_ac.raw").read_bytes()
    (run / "tr_ac.raw").write_bytes(blob[: len(blob) - 5000])
    mod = _bench(monkeypatch, run)
    with pytest.raises(SystemExit) as exc:
        mod.main()
    assert exc.value.code == 1
    assert "truncated" in capsys.readouterr().err
    with pytest.raises(raw.RawError):
        mod.transfer("tr_ac.raw")


def test_model_defaults_are_the_tt_fit():
    """model/imapi.va's defaults are model/imapi_tt.mod's values (4 digits)."""
    va = open(os.path.join(ROOT, "model", "imapi.va")).read()
    mod = open(os.path.join(ROOT, "model", "imapi_tt.mod")).read()
    fitted = {k: float(v) for k, v in re.findall(r"^\+ (\w+)=(\S+)", mod, re.M)}
    defaults = {k: float(v) for k, v in re.findall(r"parameter real (\w+)\s*=\s*([-+0-9.eE]+)", va)}
    assert fitted and set(fitted) == set(defaults)
    for k, v in fitted.items():
        assert defaults[k] == pytest.approx(v, rel=5e-4), k


def test_slew_fit_finds_a_known_rate():
    """A compression that rises with sr as 1/(1 + (S/sr)^2) gives back its S."""
    s = 1.3e10
    c = lambda sr: 1 / (1 + (s / sr) ** 2)  # noqa: E731
    got = fit.fit_slew(c(2 * s), c)
    assert got == pytest.approx(2 * s, rel=1e-2)


def test_slew_fit_without_slew_and_out_of_range():
    assert fit.fit_slew(0.999999, lambda sr: 0.99) == fit.SR_MAX
    with pytest.raises(fit.FitError):
        fit.fit_slew(0.01, lambda sr: 0.5)
    with pytest.raises(fit.FitError):
        fit.fit_slew(-1.0, lambda sr: 0.5)
