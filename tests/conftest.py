"""pytest set-up: the project root on sys.path (import imapi), the test inputs in tests/cases
(case()), and an ngspice runner."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")


def case(name: str) -> str:
    """The text of tests/cases/NAME: a netlist, deck, model or run file the project writes."""
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck text with ngspice -b in tmp_path; returns the folder. No kit is loaded:
    HOME points at the empty tmp folder and the folder's own .spiceinit sets one thread."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck: str, name: str = "deck.sp"):
        (tmp_path / name).write_text(deck)
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
        env = dict(os.environ, HOME=str(tmp_path))
        env.pop("SPICE_SCRIPTS", None)
        res = subprocess.run([exe, "-b", name], cwd=tmp_path, env=env,
                             capture_output=True, text=True, timeout=120)
        if res.returncode != 0 or "error" in (res.stdout + res.stderr).lower():
            pytest.fail(f"ngspice failed:\n{res.stdout}\n{res.stderr}")
        return tmp_path

    return run
