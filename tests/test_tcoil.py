"""tools/tcoil.py: the area estimate's spiral solves its own formula, and a missing run stops the
comparison with a message that names it."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import tcoil  # noqa: E402


@pytest.mark.parametrize("l_h", [0.3e-9, 0.64e-9, 1.5e-9, 3e-9])
def test_spiral_holds_its_inductance(l_h):
    n, d_out, d_in = tcoil.spiral(l_h)
    got, d_in2 = tcoil.wheeler(n, d_out)
    assert got == pytest.approx(l_h, rel=1e-4)
    assert d_in2 == pytest.approx(d_in)
    assert d_in >= tcoil.HOLLOW * d_out
    # the smallest footprint: no other number of turns that keeps the hollow centre is smaller
    for m in [k / 2 for k in range(3, 17)]:
        lo, hi = 5e-6, 2e-3
        for _ in range(80):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if tcoil.wheeler(m, mid)[0] < l_h else (lo, mid)
        if tcoil.wheeler(m, hi)[1] >= tcoil.HOLLOW * hi:
            assert hi >= d_out * (1 - 1e-6)


def test_more_inductance_needs_more_area():
    assert tcoil.spiral(1.5e-9)[1] > tcoil.spiral(0.64e-9)[1]


def test_element_values_of_the_netlists():
    assert tcoil.element("ip/imapi_tcoil.sp", "K12") > 0
    assert 0.1e-9 < tcoil.element("ip/imapi_tcoil.sp", "L1") < 2e-9
    with pytest.raises(SystemExit, match="has no element LX"):
        tcoil.element("ip/imapi_tcoil.sp", "LX")


def test_no_tcoil_run(tmp_path):
    res = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "tcoil.py"), "--pi", str(tmp_path),
                          "--tcoil", str(tmp_path)], capture_output=True, text=True)
    assert res.returncode != 0
    assert "no sign-off run" in res.stderr and str(tmp_path) in res.stderr
