"""Swapped ports show: the measurement code reports an inverted output, pads wired to the
wrong port and exchanged run data, and does not turn them into figures."""

import shutil

import numpy as np
import pytest

import standins as si
from imapi import ac, rf
from test_raw_errors import run_post


def test_inverted_output_gives_no_gain(tmp_path):
    r = si.run_bench("ac", si.INVERTED, tmp_path)
    assert r.returncode == 0
    assert "gain_db" not in r.figures  # abs(H) would read 0 dB and pass the row
    assert "output polarity inverted" in r.stderr
    assert r.figures["gain_p2_db"] == pytest.approx(0, abs=1e-3)  # the gates are not inverted


def test_inverted_output_gives_no_hd3_or_noise(tmp_path):
    (tmp_path / "hd3").mkdir()
    (tmp_path / "noise").mkdir()
    r = si.run_bench("hd3", si.INVERTED, tmp_path / "hd3")
    assert "hd3_dbc" not in r.figures and "output polarity inverted" in r.stderr
    r = si.run_bench("noise", si.INVERTED, tmp_path / "noise")
    assert "vn_in_mvrms" not in r.figures and "output polarity inverted" in r.stderr


def test_port_wired_to_the_other_pad(tmp_path):
    """The deck's port 1 on PADN and port 2 on PADP: the post stops and says so."""
    def cross(deck):
        return deck.replace("CC1  p1 padp 1u", "CC1  p1 padn 1u").replace("CC2  p2 padn 1u", "CC2  p2 padp 1u")

    r = si.run_bench("sparam", si.IDEAL, tmp_path, edit=cross)
    assert r.returncode == 1
    assert "port 1 follows PADN, not PADP" in r.stderr and "exchanged" in r.stderr
    assert "s11p_max_db" not in r.figures


def exchange(a, b):
    """Swap two run files in place."""
    tmp = a.with_name("x.raw")
    shutil.move(a, tmp)
    shutil.move(b, a)
    shutil.move(tmp, b)


def test_exchanged_sparam_runs(tmp_path):
    """The run that drove PADN handed in as PADP's (and back): reported, no figure."""
    si.run_bench("sparam", si.IDEAL, tmp_path)
    exchange(tmp_path / "sparam_padp.raw", tmp_path / "sparam_padn.raw")
    res = run_post("sparam_post.py", tmp_path)
    assert res.returncode == 1
    assert "exchanged" in res.stderr
    assert " = " not in res.stdout


def test_exchanged_esd_runs(tmp_path):
    si.run_bench("esd", si.ESD, tmp_path)
    exchange(tmp_path / "esd_pos_padp.raw", tmp_path / "esd_neg_padn.raw")
    res = run_post("esd_post.py", tmp_path)
    assert res.returncode == 1
    assert "esd_pos_padp.raw: does not drive +1 A into PADP alone" in res.stderr
    assert " = " not in res.stdout


def test_s_matrix_rejects_a_run_driving_the_wrong_port():
    one, zero = np.ones(2), np.zeros(2)
    good = rf.PortRun(0, [one, zero], [0.5 * one, zero], "a")
    wrong = rf.PortRun(1, [one, zero], [0.5 * one, zero], "b")  # claims port 2, drives port 1
    with pytest.raises(rf.PortSwapError, match="b: claims to drive PADN but drives PADP"):
        rf.s_matrix([good, wrong], ["PADP", "PADN"])
    with pytest.raises(rf.PortSwapError, match="need one run driving each"):
        rf.s_matrix([good, good], ["PADP", "PADN"])


def test_polarity_check_on_a_transfer_function():
    f = np.logspace(7, 10, 50)
    h = 1 / (1 + 1j * f / 5e9)
    assert ac.gain_db(f, h) == pytest.approx(20 * np.log10(abs(1 / (1 + 1j * 1e8 / 5e9))), abs=1e-3)
    with pytest.raises(ac.PolarityError, match="inverted"):
        ac.gain_db(f, -h)
