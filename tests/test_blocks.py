"""What the kind-models sign-off leaves to the project (signoff's manual, models): that the blocks
are transistors, and that every row of the specification has its bench and figure here.

- Every block in ip/ but the pad model (ideal R, L, C by the specification) has kit devices or
  blocks only: no ideal R, C, L, K, or controlled or independent source.
- Every block listed in signoff/imapi.toml has its file, and each file defines the subcircuit of
  its name with the architecture's ports.
- Every locked row names a bench that signoff/imapi.toml lists, or stands in signoff/pending.
"""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IDEAL = re.compile(r"^[RCLKEGFHBVI]", re.IGNORECASE)
PORTS = {
    "imapi_padind": "PAD P2 VSS",
    "imapi_esd": "IO VDD VSS",
    "imapi_term": "INP INN VCM VSS",
    "imapi_vcm": "VCM NBIAS PD VDD VSS",
    "imapi_vgb": "VGB PD VDD VSS",
    "imapi_amp": "INP INN OP ON GP GN VGB NBIAS VDD VSS",
    "imapi_sf": "OP ON OUTP OUTN NBIAS VDD VSS",
    "imapi_bias": "IREF NBIAS PD VDD VSS",
    "imapi_clamp": "VDD VSS",
    "imapi_core": "PADP PADN P2P P2N OP ON OUTP OUTN VCM VGB NBIAS VDD VSS",
    "imapi_top": "PADP PADN OUTP OUTN IREF PD VDD VSS",
}
NOT_TRANSISTORS = {"imapi_padind"}


def element_lines(path):
    """Element lines of a SPICE file, continuations joined, comments and dot-cards dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def test_blocks_are_transistors():
    bad = []
    for name in PORTS:
        if name in NOT_TRANSISTORS:
            continue
        for line in element_lines(ROOT / "ip" / f"{name}.sp"):
            if not line.startswith(".") and IDEAL.match(line):
                bad.append(f"{name}: {line}")
    assert not bad, "ideal elements in blocks that are transistors:\n" + "\n".join(bad)


def test_blocks_have_their_ports():
    config = tomllib.loads((ROOT / "signoff" / "imapi.toml").read_text())
    for name in config["library"]["cells"]:
        assert name in PORTS, f"{name} is listed in signoff/imapi.toml but is no block of the architecture"
    for name, ports in PORTS.items():
        path = ROOT / "ip" / f"{name}.sp"
        assert path.exists(), f"{path} is missing"
        heads = [l for l in element_lines(path) if l.lower().startswith(".subckt")]
        assert len(heads) == 1, f"{path}: {len(heads)} .subckt lines"
        words = heads[0].split()
        assert words[1] == name, f"{path} defines {words[1]}"
        assert " ".join(words[2:]).upper() == ports, f"{name} ports {words[2:]}, expected {ports}"


def test_every_row_has_a_bench_or_is_pending():
    locked = tomllib.loads((ROOT / "signoff" / "imapi.limits.toml").read_text())["spec"]
    config = tomllib.loads((ROOT / "signoff" / "imapi.toml").read_text())
    benches = {b["name"] for b in config.get("bench", [])}
    pending = {l.split()[0] for l in (ROOT / "signoff" / "pending").read_text().splitlines() if l.strip()}
    missing = [r["name"] for r in locked
               if r["figure"].split(".")[0] not in benches
               and f"imapi:spec:{r['name']}" not in pending
               and not r.get("stretch")]
    assert not missing, f"rows with neither a bench nor a pending line: {missing}"
