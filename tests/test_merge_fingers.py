import subprocess
import sys
from pathlib import Path

import pytest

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


# rfmode (design review, round four): Magic writes none and netgen ignores it, so the merge gives
# it back from the schematic, and the merged netlists that the sign-off simulates are read here.
RF_SCHEMATIC = ROOT / "tests" / "cases" / "rf_schematic.sp"


def test_merge_gives_rfmode_back_to_the_rf_device_only():
    rf = merge_fingers.rf_devices([str(RF_SCHEMATIC)])
    text, before, after = merge_fingers.merge(case("rf_fingers.spice").splitlines(keepends=True), rf)
    assert (before, after) == (7, 3)
    clamp = [line for line in text if line.startswith("X0 ")][0].split()
    inverter = [line for line in text if line.startswith("X3 ")][0].split()
    assert "rfmode=1" in clamp and "m=3" in clamp
    assert not any(w.startswith("rfmode") for w in inverter)
    assert merge_fingers.lost_rfmode([str(RF_SCHEMATIC)], text) == []


def test_merged_instances_take_the_schematic_names(tmp_path):
    out = tmp_path / "o.spice"
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                          str(ROOT / "tests" / "cases" / "rf_fingers.spice"), str(out),
                          "--schematic", str(RF_SCHEMATIC)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    names = [line.split()[0] for line in out.read_text().splitlines() if line.startswith("X")]
    # the resistor keeps the extraction's name; XA1 and XA2 get a finger each
    assert names == ["XMC", "XMN", "XA1", "XA2", "X5"]


def test_lost_rfmode_is_found():
    lost = merge_fingers.lost_rfmode([str(RF_SCHEMATIC)], case("rf_merged_lost.spice").splitlines())
    assert len(lost) == 1 and "XMC" in lost[0] and "without rfmode=1" in lost[0]


def test_rf_device_missing_from_the_extraction_stops_the_merge(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text("".join(line for line in case("rf_fingers.spice").splitlines(keepends=True)
                           if not line.startswith(("X0 ", "X1 ", "X2 "))))
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(cut),
                          str(tmp_path / "o.spice"), "--schematic", str(RF_SCHEMATIC)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "XMC" in run.stderr and "RF card" in run.stderr


# Every drawn cell's merged netlist (make extract) against its schematic: a device that the
# schematic runs on the RF card must run on it in the netlist that the benches simulate.
DRAWN = {
    "imapi_core": ["imapi_core", "imapi_esd", "imapi_term", "imapi_amp", "imapi_sf"],
    "imapi_clamp": ["imapi_clamp"],
    "imapi_bias": ["imapi_bias"],
    "imapi_vgb": ["imapi_vgb"],
    "imapi_vcm": ["imapi_vcm"],
}


@pytest.mark.parametrize("cell", sorted(DRAWN))
def test_merged_netlists_keep_the_rf_card(cell):
    merged = ROOT / "build" / "extracted" / f"{cell}_merged.spice"
    if not merged.exists():
        pytest.fail(f"{merged} is missing: make extract writes it (make test runs it first)")
    schematic = [str(ROOT / "ip" / f"{name}.sp") for name in DRAWN[cell]]
    assert merge_fingers.lost_rfmode(schematic, merged.read_text().splitlines()) == []


def test_floating_nets_leave_by_kron_reduction():
    text, n = merge_fingers.drop_floating(case("floating_body.spice").splitlines(keepends=True))
    assert n == 2
    assert not any(line.startswith("Rfloat") or "body" in line.split()[1:3] for line in text
                   if line.startswith(("C", "R")))
    caps = {tuple(sorted(line.split()[1:3])): merge_fingers.number(line.split()[3])
            for line in text if line.startswith("Cw")}
    assert caps[("A", "B")] == pytest.approx(1.8e-15 + 0.4e-15 * 0.4e-15 / 1.8e-15, rel=1e-5)
    assert caps[("A", "VSS")] == pytest.approx(0.4e-15 / 1.8, rel=1e-5)
    assert caps[("B", "VSS")] == pytest.approx(0.4e-15 / 1.8, rel=1e-5)
    assert any(line.startswith("X0 ") for line in text) and text[-1].startswith(".ends")


def test_only_resistor_bodies_leave(tmp_path):
    """A body's net is named after its lower-left corner; a floating wire that is no body stays."""
    import gdstk
    lib = gdstk.Library()
    cell = lib.new_cell("cell")
    for line in case("resistor_body.txt").splitlines():
        if line.strip() and not line.startswith("#"):
            layer, datatype, x0, y0, x1, y1 = line.split()
            cell.add(gdstk.rectangle((float(x0), float(y0)), (float(x1), float(y1)),
                                     layer=int(layer), datatype=int(datatype)))
    lib.write_gds(str(tmp_path / "cell.gds"))
    bodies = merge_fingers.body_nets(str(tmp_path / "cell.gds"), "cell")
    assert bodies == {"net_47_21_2"}
    lines = case("floating_body.spice").replace("body2", "wire").replace(" body ", " net_47_21_2 ")
    text, n = merge_fingers.drop_floating(lines.splitlines(keepends=True), bodies)
    assert n == 1
    assert any(line.startswith("Rfloat") and " wire " in line for line in text)
    assert not any("net_47_21_2" in line for line in text if not line.startswith("*"))
