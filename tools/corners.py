"""The locked corners of signoff/imapi.limits.toml, for the project's own tools."""
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "imapi.limits.toml"


def corners(tool):
    """Every locked corner, by name, in the file's order; a missing file stops TOOL."""
    if not LIMITS.exists():
        sys.exit(f"{tool}: {LIMITS} is missing")
    return {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}


def corner(tool, name):
    """One locked corner; a name that is not one stops TOOL with the list of names."""
    table = corners(tool)
    if name not in table:
        sys.exit(f"{tool}: no corner '{name}' in {LIMITS.name} (corners: {', '.join(table)})")
    return table[name]
