"""Stand-ins for imapi_top with known answers, and a runner for the project's bench decks.

Each stand-in has imapi_top's ports and the inner nets the benches probe (xdut.p2p,
xdut.p2n, xdut.op, xdut.on, xdut.vcm, the pad models' LS, the ESD stand-in's pair gates
xdut.xc.gp and gn), built from ideal elements, so that every figure has a value known by
hand; their netlists are files in tests/cases. run_bench() runs benches/NAME.sp with plain
ngspice against one of them (the .include lines of the deck point at the stand-in, {vdd}
is a .param) and then the bench's post script on the run folder.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from conftest import ROOT, case

VDD = 1.2

# The stand-ins' netlists, in tests/cases: each file says what it is and what each figure's
# known answer rests on. run_bench() fills in their {gain}, {rout}, {vos} and {rload}.
IDEAL = case("standin_ideal.sp")                    # the ideal path
INVERTED = case("standin_inverted.sp")              # OUTP and OUTN exchanged at the output
CUBIC = case("standin_cubic.sp")                    # OUT = x - x^3 a side
CUBIC_INVERTED = case("standin_cubic_inverted.sp")  # the cubic with OUTP and OUTN exchanged
VCM_20 = case("standin_vcm20.sp")                   # a 20 ohm VCM driver
ESD = case("standin_esd.sp")                        # ideal diodes at pads and P2, a 0.5 ohm clamp
ESD_TCOIL = case("standin_esd_tcoil.sp")            # the T-coil arrangement: diodes at the taps
PD = case("standin_pd.sp")                          # levels that PD sets, through known RCs


@dataclass
class Result:
    folder: str
    log: str
    figures: dict
    stderr: str
    returncode: int


def figures(text: str) -> dict:
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def run_bench(name: str, top: str, folder, params: dict | None = None,
              edit=None) -> Result:
    """Run benches/NAME.sp against the stand-in text top in folder, then its post."""
    params = {"gain": 1, "rload": "1e12", "vos": 0, "rout": "1e-3", **(params or {})}
    deck = open(os.path.join(ROOT, "benches", f"{name}.sp")).read()
    body = top
    for k, v in params.items():
        body = body.replace("{" + k + "}", str(v))
    deck = deck.replace(".include ip/imapi_top.sp", f".include standin.sp\n.param vdd={VDD}")
    if edit:
        deck = edit(deck)
    folder = str(folder)
    with open(os.path.join(folder, "standin.sp"), "w") as fh:
        fh.write(body)
    with open(os.path.join(folder, "run.sp"), "w") as fh:
        fh.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    env = dict(os.environ, HOME=folder)
    env.pop("SIGNOFF_DIR", None)
    sim = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder,
                         env=env, capture_output=True, text=True, timeout=300)
    log = sim.stdout + sim.stderr
    if sim.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise AssertionError(f"ngspice failed on bench {name}:\n{log[-3000:]}")
    figs = figures(sim.stdout)
    post = os.path.join(ROOT, "benches", f"{name}_post.py")
    stderr, rc = "", 0
    if os.path.exists(post):
        res = subprocess.run([sys.executable, post, folder], cwd=ROOT, env=env,
                             capture_output=True, text=True, timeout=120)
        figs.update(figures(res.stdout))
        stderr, rc = res.stderr, res.returncode
    return Result(folder, log, figs, stderr, rc)
