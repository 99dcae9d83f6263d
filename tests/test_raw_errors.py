"""A missing, empty, truncated or foreign ngspice file fails with an error that names the
file and says what is wrong; so does a missing vector or plot. A post script given such a
run folder exits non-zero with that message (which voids the run in signoff)."""

import os
import subprocess
import sys

import pytest

from imapi import raw

from conftest import ROOT, case


@pytest.fixture
def files(ngspice):
    return ngspice(case("rc_tran_ac_raw.sp"))


def test_good_files_read(files):
    for name in ("tran.raw", "tran_ascii.raw", "ac.raw", "ac_ascii.raw"):
        p = raw.read_plot(files / name)
        assert p.names[1:] == ["v(a)", "v(b)"]
        assert len(p.scale) > 5
        assert p.is_complex == name.startswith("ac")


def test_missing_file(tmp_path):
    f = tmp_path / "nothing.raw"
    with pytest.raises(raw.RawError, match="nothing.raw: does not exist"):
        raw.read(f)


def test_empty_file(tmp_path):
    f = tmp_path / "empty.raw"
    f.write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty.raw: is empty"):
        raw.read(f)


@pytest.mark.parametrize("name", ["tran.raw", "ac.raw"])
def test_truncated_binary(files, name):
    blob = (files / name).read_bytes()
    cut = files / f"cut_{name}"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(raw.RawError, match=rf"cut_{name}: truncated: .* declares \d+ points but the file holds \d+"):
        raw.read(cut)


@pytest.mark.parametrize("name", ["tran_ascii.raw", "ac_ascii.raw"])
def test_truncated_ascii(files, name):
    text = (files / name).read_bytes()
    cut = files / f"cut_{name}"
    cut.write_bytes(text[: int(len(text) * 0.7)])
    with pytest.raises(raw.RawError, match=rf"cut_{name}: truncated"):
        raw.read(cut)


def test_truncated_header(files):
    blob = (files / "tran.raw").read_bytes()
    cut = files / "cut_header.raw"
    cut.write_bytes(blob[: blob.index(b"Variables:") + 14])
    with pytest.raises(raw.RawError, match="cut_header.raw: truncated"):
        raw.read(cut)


def test_not_a_raw_file(tmp_path):
    f = tmp_path / "log.raw"
    f.write_text(case("ngspice_log_not_raw.raw"))
    with pytest.raises(raw.RawError, match="log.raw: not an ngspice raw file"):
        raw.read(f)


def test_missing_vector_names_file_and_vector(files):
    p = raw.read_plot(files / "ac.raw")
    with pytest.raises(raw.RawError, match=r"ac.raw: plot 'AC Analysis' has no vector 'v\(outp\)' \(it has: frequency, v\(a\), v\(b\)\)"):
        p["v(outp)"]
    assert p["a"] is p["v(a)"]  # a bare node name finds v(node)


def test_missing_plot(files):
    with pytest.raises(raw.RawError, match="tran.raw: has no plot 'AC'"):
        raw.read_plot(files / "tran.raw", "AC")


def run_post(script, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), str(folder)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("script,missing", [
    ("ac_post.py", "ac.raw"),
    ("sparam_post.py", "sparam_padp.raw"),
    ("noise_post.py", "noise_ac.raw"),
    ("hd3_post.py", "hd3.raw"),
    ("esd_post.py", "esd_pos_padp.raw"),
    ("vcmz_post.py", "vcmz.raw"),
])
def test_post_fails_on_a_missing_file(tmp_path, script, missing):
    res = run_post(script, tmp_path)
    assert res.returncode == 1
    assert f"{missing}: does not exist" in res.stderr
    assert " = " not in res.stdout  # no figure printed


def test_post_fails_on_a_truncated_file(files, tmp_path):
    blob = (files / "ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(blob[: len(blob) // 2])
    res = run_post("ac_post.py", tmp_path)
    assert res.returncode == 1
    assert "ac.raw: truncated" in res.stderr
    assert " = " not in res.stdout
