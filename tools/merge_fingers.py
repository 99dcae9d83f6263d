#!/usr/bin/env python3
# Usage: merge_fingers.py IN.spice OUT.spice [--schematic FILE ...] [--gds CELL.gds]
#   (make extract; design notes, Sign-off on the extracted core)
# Magic's netlist has one instance a finger; the merge gives each device one instance with m = its
# fingers. Magic writes no rfmode, and the kit's netgen setup ignores it, so LVS cannot see it lost:
# with --schematic, every MOS that the schematic runs on the RF card (rfmode=1) gets rfmode=1 back
# on the merged instance of the same model and terminals, every other MOS runs without it (the
# schematic decides, whatever the extraction names), and a schematic RF device that finds no such
# instance stops the merge (design review, round four: the blocks' extraction and rfmode). A merged
# device of a leaf cell takes its schematic name, so that benches probe it as in the schematic
# (@n.xdut.xv.xp3...); where several schematic devices share model and terminals (a replica drawn
# as two instances), their fingers are shared out again, one instance a device. With --gds, the
# resistor bodies' floating nets (on 1e15 ohm) leave the capacitance network by exact Kron reduction.
import argparse
import re
from collections import OrderedDict

MOS = re.compile(r"^(sg13_(?:lv|hv)_(?:nmos|pmos))$", re.I)
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not m:
        raise ValueError(f"cannot read the number '{text}'")
    return float(m.group(1)) * UNIT[m.group(2)]


def mos_key(words: list[str]) -> tuple:
    """A MOS line's model and terminals, drain and source unordered: (model, (d, s), g, b)."""
    d, g, s, b, model = words[1:6]
    return model.lower(), tuple(sorted((d, s))), g, b


def schematic_devices(paths: list[str]) -> list[tuple[str, str, str, tuple, bool]]:
    """(file, subcircuit, instance, key, rf) of every MOS in the schematic files; the key is the
    model and terminals with drain and source unordered (the merge orders them), rf its rfmode=1."""
    found = []
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            raise SystemExit(f"merge_fingers: {error}")
        cell = ""
        for line in text.splitlines():
            words = line.split(";")[0].split()
            if words and words[0].lower() == ".subckt" and len(words) > 1:
                cell = words[1]
            if not words or words[0][0] not in "Xx" or len(words) < 6 or not MOS.match(words[5]):
                continue
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            if params.get("rfmode", "0") not in ("0", "1"):
                raise SystemExit(f"merge_fingers: {path}: rfmode is neither 0 nor 1: {line.strip()}")
            found.append((path, cell, words[0], mos_key(words), params.get("rfmode") == "1"))
    return found


def rf_devices(paths: list[str], devices: list | None = None) -> list[tuple[str, str, tuple]]:
    """(where, instance, key) of every MOS with rfmode=1 in the schematic files (or in devices,
    schematic_devices() of them, already read)."""
    devices = schematic_devices(paths) if devices is None else devices
    return [(f"{path} ({cell})", inst, key) for path, cell, inst, key, rf in devices if rf]


def merge(lines: list[str], rf: list | None = None, names: dict | None = None) -> tuple[list[str], int, int]:
    """Merge the fingers of lines; rf: rf_devices() of the schematic; names: {(cell, key):
    [instances]} of the schematic's devices by cell and key. A merged group whose cell and key match
    one schematic device takes its name (so that a bench probes it as in the schematic); one that
    matches several devices, between which its fingers divide evenly, is written as one instance
    a device, each with its name and share of fingers (separate instances draw their mismatch
    apart, as the schematic's do; copies made with m share one draw)."""
    out, groups, before = [], OrderedDict(), 0
    cell = ""
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            cell = words[1].lower() if words[0].lower() == ".subckt" and len(words) > 1 else ""
        if not words or words[0][0] not in "Xx" or len(words) < 6 or not MOS.match(words[5]):
            out.append(("line", line))
            continue
        before += 1
        d, g, s, b, model = words[1:6]
        params = dict(w.split("=", 1) for w in words[6:])
        if "m" in params or "ng" in params and params["ng"] != "1":
            raise SystemExit(f"merge_fingers: a multiplied device is not a finger: {line.strip()}")
        # the card is the schematic's: an rfmode that the extraction names is set aside (signoff's
        # extraction marks fingers by their gate net, which two devices can share)
        if params.pop("rfmode", "0") not in ("0", "1"):
            raise SystemExit(f"merge_fingers: rfmode is neither 0 nor 1: {line.strip()}")
        flip = s < d
        if flip:
            d, s = s, d
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        geometry = {k: params.pop(k, "0") for k in ("ad", "as", "pd", "ps")}
        key = (cell, model.lower(), d, g, s, b, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = (words[0], [])
            out.append(("group", key))
        groups[key][1].append({k: number(v) for k, v in geometry.items()})
    def key_of(group):                  # its model and terminals, as mos_key() writes them (d < s)
        return group[1], (group[2], group[4]), group[3], group[5]

    # the RF card: each schematic device on it names the merged instances with its model and nets
    rf_keys = {}
    for where, inst, k in rf or []:
        hits = [g for g in groups if key_of(g) == k]
        if not hits:
            raise SystemExit(f"merge_fingers: {where} {inst} runs on the RF card (rfmode=1), and the "
                             f"extraction has no {k[0]} with drain/source {k[1][0]}/{k[1][1]}, gate {k[2]}, "
                             f"bulk {k[3]}")
        for g in hits:
            rf_keys[g] = inst
    # the schematic's names, where a cell's device and its merged instance are each alone with
    # their model and terminals, and the name is free
    used = {line.split()[0].lower() for line in lines if line.split() and line.split()[0][0] in "XxCcRr"}
    rename = {}
    for (cell, k), insts in (names or {}).items():
        hits = [g for g in groups if g[0] == cell.lower() and key_of(g) == k]
        free = all(i.lower() not in used for i in insts)
        if len(hits) == 1 and free and len(groups[hits[0]][1]) % len(insts) == 0:
            rename[hits[0]] = insts
            used.update(i.lower() for i in insts)
    text, written = [], 0
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        name, fingers = groups[item]
        insts = rename.get(item, [name])
        _, model, d, g, s, b, params = item
        n = len(fingers)
        mean = {k: sum(f[k] for f in fingers) / n for k in ("ad", "as", "pd", "ps")}
        for inst in insts:
            words = [inst, d, g, s, b, model] + [f"{k}={v}" for k, v in params]
            words += [f"{k}={mean[k]:.6g}" for k in ("ad", "as", "pd", "ps")] + [f"m={n // len(insts)}"]
            if item in rf_keys:
                words.append("rfmode=1")
            text.append(" ".join(words) + "\n")
            written += 1
    return text, before, written


def lost_rfmode(schematic: list[str], merged: list[str]) -> list[str]:
    """The schematic's RF-card devices (rfmode=1) that a merged netlist runs on another card: for
    each, no instance of its model and terminals, or such an instance without rfmode=1."""
    lost = []
    instances = []
    for line in merged:
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or not MOS.match(words[5]):
            continue
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        instances.append((mos_key(words), params.get("rfmode") == "1"))
    for where, inst, key in rf_devices(schematic):
        hits = [rf for k, rf in instances if k == key]
        if not hits:
            lost.append(f"{where} {inst}: no {key[0]} with these terminals in the merged netlist")
        elif not all(hits):
            lost.append(f"{where} {inst}: merged without rfmode=1 (the lv card with no junction resistance)")
    return lost


# the poly resistors' body layers (PolyRes, and the resistor marker): Magic names a body's net
# after the body's lower-left corner, net_X_Y with '_' for the decimal point
BODY_LAYERS = {(128, 0), (52, 0)}


def body_nets(gds: str, cell: str) -> set[str]:
    """The net names that Magic gives the resistor bodies of CELL in GDS."""
    import gdstk                    # in the venv; only this option needs it
    try:
        lib = gdstk.read_gds(gds)
    except Exception as error:      # gdstk raises plain errors on a missing or broken file
        raise SystemExit(f"merge_fingers: cannot read {gds}: {error}")
    tops = [c for c in lib.cells if c.name == cell]
    if not tops:
        raise SystemExit(f"merge_fingers: {gds} has no cell {cell}")
    flat = tops[0].copy(cell + "_flat").flatten()

    def fmt(v: float) -> str:
        return f"{round(v, 3):g}".replace(".", "_").replace("-", "n")
    return {f"net_{fmt(p.bounding_box()[0][0])}_{fmt(p.bounding_box()[0][1])}"
            for p in flat.polygons if (p.layer, p.datatype) in BODY_LAYERS}


def drop_floating(lines: list[str], bodies: set[str] | None = None) -> tuple[list[str], int]:
    """Eliminate the poly resistors' bodies, which Magic extracts as floating nets of their own (an
    Rfloat of 1e15 ohm to 0 and capacitors), by Kron reduction of the capacitance network: one net
    at a time, its capacitors c_i to its neighbours i give way to c_i c_j / sum(c) between each two
    neighbours i, j. For the transients and AC analyses of the benches this is exact (the net's
    charge is conserved; only the 1e15 ohm's time constant of about a second is lost), and it takes
    the nets whose only conductance is 1e-15 S out of the matrix, where they slowed every transient
    several-fold. bodies: the body nets (body_nets()); other floating nets (a wire that reaches no
    device) stay as they are; None: every floating net. Returns the lines of one subcircuit and the
    count of nets eliminated."""
    floating = [line.split()[1] for line in lines if line.startswith("Rfloat") and line.split()[2] == "0"]
    if bodies is not None:
        floating = [n for n in floating if n in bodies]
    used = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "XxMmRrDdVvIiEeGgLlBb" and not words[0].startswith("Rfloat"):
            used.update(words[1:])
    floating = [n for n in floating if n not in used]
    if not floating:
        return lines, 0
    caps, keep = {}, []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            a, b = words[1], words[2]
            if a == b:
                continue
            key = tuple(sorted((a, b)))
            caps[key] = caps.get(key, 0.0) + number(words[3])
            continue
        if words and words[0].startswith("Rfloat") and words[1] in floating:
            continue
        keep.append(line)
    adj = {}
    for (a, b), c in caps.items():
        adj.setdefault(a, {})[b] = c
        adj.setdefault(b, {})[a] = c
    for n in floating:
        nb = adj.pop(n, {})
        total = sum(nb.values())
        for m in nb:
            adj[m].pop(n, None)
        names = sorted(nb)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                c = nb[a] * nb[b] / total
                adj[a][b] = adj[a].get(b, 0.0) + c
                adj[b][a] = adj[b].get(a, 0.0) + c
    written = []
    for a in sorted(adj):
        for b in sorted(adj[a]):
            if a < b and adj[a][b] > 0:
                written.append(f"Cw{len(written)} {a} {b} {adj[a][b]:.6g}\n")
    end = max(i for i, line in enumerate(keep) if line.lower().startswith(".ends"))
    return keep[:end] + written + keep[end:], len(floating)


def main() -> None:
    ap = argparse.ArgumentParser(description="merge an extraction's MOS fingers; restore rfmode")
    ap.add_argument("inp", metavar="IN.spice")
    ap.add_argument("out", metavar="OUT.spice")
    ap.add_argument("--schematic", nargs="+", default=[], metavar="FILE",
                    help="the cell's schematic files: their rfmode=1 devices get rfmode=1 back")
    ap.add_argument("--gds", default=None, metavar="FILE",
                    help="the cell's GDS: its resistor bodies' floating nets leave by Kron reduction")
    args = ap.parse_args()
    try:
        lines = open(args.inp).readlines()
    except OSError as error:
        raise SystemExit(f"merge_fingers: {error}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise SystemExit(f"merge_fingers: {args.inp} has no .ends (truncated?)")
    devices = schematic_devices(args.schematic)
    rf = rf_devices(args.schematic, devices)
    names = {}
    for _, cell, inst, key, _ in devices:
        names.setdefault((cell, key), []).append(inst)
    text, before, after = merge(lines, rf, names)
    cell = next((line.split()[1] for line in lines if line.lower().startswith(".subckt")), None)
    bodies = body_nets(args.gds, cell) if args.gds else set()
    text, nfloat = drop_floating(text, bodies)
    nrf = sum(1 for line in text if line.rstrip().endswith(" rfmode=1"))
    head = (f"* generated by tools/merge_fingers.py from {args.inp}: {before} MOS fingers as {after} "
            f"instances, {nrf} of them given rfmode=1 back from the schematic; {nfloat} resistor bodies' "
            "floating nets eliminated from the capacitance network\n")
    with open(args.out, "w") as f:
        f.write(head + "".join(line for line in text if not re.match(r"\* \S+, extracted by Magic", line)))
    print(f"merge_fingers: {before} MOS fingers as {after} instances, {nrf} with rfmode=1, "
          f"{nfloat} resistor bodies' floating nets eliminated -> {args.out}")


if __name__ == "__main__":
    main()
