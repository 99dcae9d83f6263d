import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402
from conftest import case  # noqa: E402

NETLIST = case("core_fingers.spice")


def test_fingers_merge_with_their_total_area():
    text, before, after = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert (before, after) == (4, 2)
    merged = [line for line in text if line.startswith("X0 ")][0].split()
    params = dict(w.split("=") for w in merged[6:])
    assert params["m"] == "3" and params["w"] == "1u"
    # X1 is the other way round: its as and ad trade places before the mean.
    total_source = sum(float(params[k]) for k in ("as",)) * 3
    total_drain = float(params["ad"]) * 3
    assert abs(total_source + total_drain - 1.4e-12) < 1e-18
    assert any(line.startswith("X3 ") and "m=1" in line for line in text)
    assert any(line.startswith("X4 ") for line in text) and any(line.startswith("C0 ") for line in text)


def test_truncated_netlist_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(NETLIST.split(".ends")[0])
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(cut), str(tmp_path / "o.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "truncated" in run.stderr


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "o.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "merge_fingers" in run.stderr
