"""tools/datasheet.py stops with a message that names what is missing: the run, a bench folder, a raw file."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, case

sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402


def fake_run(folder):
    run = datasheet.Run.__new__(datasheet.Run)
    run.folder, run.commit, run.by = folder, "test", "test"
    run.corners, run.benches = ["tt"], ["ac"]
    return run


def test_no_run_folder(tmp_path):
    res = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "datasheet.py"), "--run", str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert "no sign-off run" in res.stderr and str(tmp_path) in res.stderr


def test_missing_bench(tmp_path):
    with pytest.raises(SystemExit, match="has no ac bench at tt"):
        fake_run(tmp_path).plot("ac", "tt", "ac.raw", "AC")


def test_truncated_raw(tmp_path, ngspice):
    made = ngspice(case("rc_ac_sweep.sp"))
    blob = (made / "ac.raw").read_bytes()
    d = tmp_path / "run" / "spec" / "ac" / "tt"
    d.mkdir(parents=True)
    (d / "ac.raw").write_bytes(blob[: len(blob) - 100])
    with pytest.raises(SystemExit, match="ac at tt: .*ac.raw"):
        fake_run(tmp_path / "run").plot("ac", "tt", "ac.raw", "AC")


def test_missing_figure(tmp_path):
    d = tmp_path / "spec" / "ac" / "tt"
    d.mkdir(parents=True)
    (d / "post.log").write_text(case("ac_post_log_without_bw.log"))
    with pytest.raises(SystemExit, match="printed no bw_ghz"):
        fake_run(tmp_path).figure("ac", "tt", "bw_ghz")
