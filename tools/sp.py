#!/usr/bin/env python3
"""Usage: tools/sp.py [--network pi|tcoil] --corner tt [--temp 27] [--schematic] [--out build/sp]  (make sp)

The sparam bench at one corner through signoff sim, and its Touchstone file (10 MHz to 40 GHz)
copied to OUT: the pi network (signoff/imapi.toml, the core extracted unless --schematic) or the
T-coil variant (signoff/imapi_tcoil.toml, schematic: it is not drawn).
"""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from corners import corner

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"pi": "signoff/imapi.toml", "tcoil": "signoff/imapi_tcoil.toml"}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--network", choices=sorted(CONFIGS), default="pi")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--schematic", action="store_true", help="the core's schematic, not its extraction")
    ap.add_argument("--out", default="build/sp")
    args = ap.parse_args()
    corner("sp", args.corner)
    config = CONFIGS[args.network]
    if args.network == "tcoil" and args.schematic:
        sys.exit("sp: --schematic is for the pi network; the T-coil variant is a schematic already")
    cmd = ["signoff", "sim", config, "sparam", "--corner", args.corner]
    if args.temp is not None:
        cmd += ["--at", f"temp={args.temp:g}"]
    if args.schematic:
        cmd.append("--schematic")
    runs = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.sparam"
    if runs.exists():
        shutil.rmtree(runs)             # a stale Touchstone file must not stand in for this run
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(proc.stdout)
    sys.stderr.write(proc.stderr)
    if proc.returncode != 0:
        sys.exit(f"sp: {' '.join(cmd)} failed")
    found = sorted(runs.rglob("imapi.s2p"))
    if len(found) != 1:
        sys.exit(f"sp: expected one imapi.s2p under {runs}, found {len(found)}")
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    net = "imapi" if args.network == "pi" else "imapi_tcoil"
    name = (f"{net}_{args.corner}" + (f"_{args.temp:g}C" if args.temp is not None else "")
            + ("_schematic" if args.schematic or args.network == "tcoil" else "_extracted") + ".s2p")
    shutil.copy(found[0], out / name)
    print(f"sp: wrote {out / name}")


if __name__ == "__main__":
    main()
