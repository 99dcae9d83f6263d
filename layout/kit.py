"""SG13G2 layers, the few rules the core's wiring uses, and gdstk drawing helpers."""

import argparse
import datetime
import hashlib
import json
import math
import os
import subprocess
import tempfile

import gdstk

# layer: (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
NAMES = {METAL1: "M1", METAL2: "M2", METAL3: "M3", METAL4: "M4", METAL5: "M5",
         TOPMETAL1: "TM1", TOPMETAL2: "TM2"}
# metal thickness (um), for the ESD width rule (design notes, ESD paths)
THICK = {METAL1: 0.42, METAL2: 0.49, METAL3: 0.49, METAL4: 0.49, METAL5: 0.49,
         TOPMETAL1: 2.0, TOPMETAL2: 3.0}

# cut between metal i and i+1: (layer, size, space, enclosure below, enclosure above)
CUTS = {
    0: (VIA1, 0.19, 0.29, 0.05, 0.05),
    1: (VIA2, 0.19, 0.29, 0.05, 0.05),
    2: (VIA3, 0.19, 0.29, 0.05, 0.05),
    3: (VIA4, 0.19, 0.29, 0.05, 0.05),
    4: (TOPVIA1, 0.42, 0.42, 0.10, 0.42),
    5: (TOPVIA2, 0.90, 1.06, 0.50, 0.50),
}
CONT_SIZE, CONT_SPACE = 0.16, 0.20
MIN_WIDTH = {METAL1: 0.16, METAL2: 0.2, METAL3: 0.2, METAL4: 0.2, METAL5: 0.2,
             TOPMETAL1: 1.64, TOPMETAL2: 2.0}

GRID = 0.005
# layers of a PCell that the core keeps: labels, pin shapes and the substrate marker go
KEEP_DATATYPE = {0}
DROP_LAYERS = {40, 63}


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = snap(min(x0, x1)), snap(min(y0, y1))
        self.x1, self.y1 = snap(max(x0, x1)), snap(max(y0, y1))

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def rect(cell, layer, b):
    cell.add(gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=layer[0], datatype=layer[1]))


def cut_array(cell, layer, b, size, space):
    """As many cuts of size at pitch size + space as fit in box b, centred."""
    pitch = size + space
    nx = max(1, int((b.w - size) // pitch + 1 + 1e-6))
    ny = max(1, int((b.h - size) // pitch + 1 + 1e-6))
    if b.w < size - 1e-6 or b.h < size - 1e-6:
        raise ValueError(f"no room for a {size} um cut in {b}")
    x0 = snap(b.cx - ((nx - 1) * pitch + size) / 2)
    y0 = snap(b.cy - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(cell, layer, Box(x, y, x + size, y + size))
    return nx * ny


def stack(cell, b, lo, hi, cuts=None, plate=False):
    """Metal on every layer from lo to hi (indices into METALS) over box b, joined by cut arrays
    inside box cuts (default b) sized to each layer's enclosure. plate: the top layer is a larger
    plate drawn elsewhere (not drawn here; its enclosure is the plate's). Returns the cuts a level."""
    counts = []
    cuts = b if cuts is None else cuts
    for i in range(lo, hi + (0 if plate else 1)):
        rect(cell, METALS[i], b)
    for i in range(lo, hi):
        layer, size, space, enc_lo, enc_hi = CUTS[i]
        enc = enc_lo if (plate and i == hi - 1) else max(enc_lo, enc_hi)
        counts.append(cut_array(cell, layer, cuts.grow(-enc), size, space))
    return counts


def via(cell, x, y, lo, hi, w=0.29, h=0.5):
    """A small stacked via at (x, y) from METALS[lo] to METALS[hi], one cut a level, with pads
    large enough for the cut enclosures and the minimum metal area. Pads of a TopVia grow."""
    for i in range(lo, hi + 1):
        pw, ph = w, h
        if i >= 4 and hi >= 5:          # Metal5 under a TopVia1: 0.42 + 2 x 0.1
            pw, ph = max(w, 0.62), max(h, 0.62)
        if i == 5:                      # TopMetal1: minimum width
            pw = ph = 1.64 if hi == 5 else 1.9
        if i == 6:
            pw = ph = 2.0
        rect(cell, METALS[i], Box(x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2))
    for i in range(lo, hi):
        layer, size, space, _, _ = CUTS[i]
        rect(cell, layer, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def wire(cell, layer, x0, y0, x1, y1, w):
    """A straight wire of width w from (x0, y0) to (x1, y1), ends extended by w / 2."""
    h = w / 2
    rect(cell, layer, Box(min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h))


def contacts(cell, b):
    """Contact array in box b (the box is what encloses the cuts, on both sides)."""
    return cut_array(cell, CONT, b, CONT_SIZE, CONT_SPACE)


def label(cell, layer, text, x, y):
    """Port label: a text on the metal's pin datatype (2) and text datatype (25)."""
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=2))
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


def ring(cell, inner, width, layer, top=True):
    """A ring of the given width around box inner, on one layer; top=False leaves its top side
    open (a U)."""
    o = inner.grow(width)
    rect(cell, layer, Box(o.x0, o.y0, o.x1, inner.y0))
    if top:
        rect(cell, layer, Box(o.x0, inner.y1, o.x1, o.y1))
    rect(cell, layer, Box(o.x0, inner.y0, inner.x0, inner.y1))
    rect(cell, layer, Box(inner.x1, inner.y0, o.x1, inner.y1))


def tie(cell, b, kind):
    """A straight tie in box b: diffusion with contacts and Metal1, p+ (kind 'p', a substrate tie)
    or n+ (kind 'n', a well tie, to be drawn inside an NWell)."""
    rect(cell, ACTIV, b)
    if kind == "p":
        rect(cell, PSD, b.grow(0.03))
    rect(cell, METAL1, b)
    contacts(cell, b.grow(-0.07))


def tap_ring(cell, inner, width, kind, top=True):
    """Guard ring around box inner: diffusion with contacts and Metal1, p+ (kind 'p', a substrate
    tie) or n+ (kind 'n', a well tie, to be drawn inside an NWell). top=False: no top side."""
    ring(cell, inner, width, ACTIV, top)
    ring(cell, inner, width, METAL1, top)
    if kind == "p":
        ring(cell, inner.grow(-0.03), width + 0.06, PSD, top)
    o = inner.grow(width)
    e = 0.07
    sides = [Box(o.x0, o.y0, o.x1, inner.y0),
             Box(o.x0, inner.y0 + width, inner.x0, inner.y1 - (width if top else 0)),
             Box(inner.x1, inner.y0 + width, o.x1, inner.y1 - (width if top else 0))]
    if top:
        sides.append(Box(o.x0, inner.y1, o.x1, o.y1))
    for b in sides:
        contacts(cell, b.grow(-e))
    return o


class PCells:
    """The kit's PCells, each generated once by KLayout into build/layout/pcells/ and read back."""

    def __init__(self, build_dir):
        self.dir = os.path.join(build_dir, "pcells")
        os.makedirs(self.dir, exist_ok=True)
        self.cache = {}
        here = os.path.dirname(os.path.abspath(__file__))
        self.script = os.path.join(here, "pcell.py")

    def get(self, pcell, **params):
        params = {k: str(v) for k, v in params.items()}
        key = json.dumps([pcell, params], sort_keys=True)
        if key in self.cache:
            return self.cache[key]
        tag = hashlib.sha1(key.encode()).hexdigest()[:10]
        name = f"{pcell}_{tag}"
        path = os.path.join(self.dir, name + ".gds")
        if not os.path.exists(path):
            env = dict(os.environ)
            env["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
            # a file of this process's own until it is whole: blocks drawn at once may ask for one PCell
            tmp = f"{path}.{os.getpid()}.tmp.gds"
            cmd = ["klayout", "-zz", "-r", self.script, "-rd", f"pcell={pcell}", "-rd", f"name={name}",
                   "-rd", "params=" + json.dumps(params, sort_keys=True), "-rd", f"out={tmp}"]
            # the kit's library writes its preprocessed modules under the temporary folder by fixed
            # names: each KLayout run gets a folder of its own, so that runs at once do not meet
            with tempfile.TemporaryDirectory(prefix="pcell-") as scratch:
                env["TMPDIR"] = scratch
                r = subprocess.run(cmd, env=env, capture_output=True, text=True)
            if r.returncode != 0 or not os.path.exists(tmp):
                raise RuntimeError(f"klayout failed on {pcell} {params}:\n{r.stdout}\n{r.stderr}")
            os.replace(tmp, path)
        lib = gdstk.read_gds(path)
        src = [c for c in lib.cells if c.name == name][0]
        cell = gdstk.Cell(name)
        seen = set()
        for p in src.polygons:
            if p.layer in DROP_LAYERS or p.datatype not in KEEP_DATATYPE:
                continue
            k = (p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist())))
            if k in seen:
                continue
            seen.add(k)
            cell.add(p.copy())
        dev = Device(cell, pcell, params)
        self.cache[key] = dev
        return dev


class Device:
    """A PCell's cell and the geometry the wiring needs: the active box, the source/drain Metal1
    stripes (left to right) and the gate fingers (left to right)."""

    def __init__(self, cell, pcell, params):
        self.cell, self.pcell, self.params = cell, pcell, params

        def boxes(layer):
            out = []
            for p in cell.polygons:
                if (p.layer, p.datatype) == layer:
                    (x0, y0), (x1, y1) = p.bounding_box()
                    out.append(Box(x0, y0, x1, y1))
            return out

        self.boxes = boxes
        bb = cell.bounding_box()
        self.bbox = Box(bb[0][0], bb[0][1], bb[1][0], bb[1][1])
        act = boxes(ACTIV)
        self.active = max(act, key=lambda b: b.w * b.h) if act else None
        self.stripes = sorted(boxes(METAL1), key=lambda b: b.x0)
        self.gates = sorted(boxes(GATPOLY), key=lambda b: b.x0)


# ------------------------------------------------------------------------------------------
# a block being drawn, and the wiring of its devices
# ------------------------------------------------------------------------------------------

class Block:
    """A cell being drawn, with its devices referenced from the PCell cells."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.subcells = set()

    def place(self, dev, x, y, mirror_y=False, rot90=False):
        """Place a Device with its origin at (x, y); mirror_y flips it top to bottom, rot90 turns
        it a quarter counter-clockwise ((u, v) -> (-v, u)). Returns the box transform."""
        ref = gdstk.Reference(dev.cell, (x, y), x_reflection=mirror_y,
                              rotation=math.pi / 2 if rot90 else 0)
        self.cell.add(ref)
        self.subcells.add(dev.cell)

        def tr(b):
            if rot90:
                return Box(-b.y1 + x, b.x0 + y, -b.y0 + x, b.x1 + y)
            if mirror_y:
                return Box(b.x0 + x, -b.y1 + y, b.x1 + x, -b.y0 + y)
            return b.moved(x, y)

        return tr

    def inst(self, block, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(block.cell, (x, y), rotation=rotation, x_reflection=x_reflection))
        self.subcells.add(block.cell)
        self.subcells |= block.subcells


M1, M2, M3, M4, M5, TM1, TM2 = range(7)
WIDTH = {M1: 0.2, M2: 0.2, M3: 0.2, M4: 0.2, M5: 0.2, TM1: 1.64, TM2: 2.0}


def hwire(c, m, x0, x1, y, w=None):
    wire(c, METALS[m], x0, y, x1, y, w or WIDTH[m])


def vwire(c, m, x, y0, y1, w=None):
    wire(c, METALS[m], x, y0, x, y1, w or WIDTH[m])


def bus(c, m, x0, x1, y, h=0.4):
    rect(c, METALS[m], Box(x0, y - h / 2, x1, y + h / 2))


def mos(blk, dev, x, y, sd, gate=None, ends=False, tap="end", gap=0.30):
    """dev with its active's lower-left corner at (x, y). sd[k], for each source/drain stripe
    left to right: None (Metal1 only) or (metal, bus y): a via from the stripe up to that metal and
    a wire on it to the bus. gate: (side 'lo'|'hi', metal, bus y): the fingers meet a contacted
    poly bar on that side, Metal1 over it, a via and a wire to the bus; tap 'end': the via stands
    past the last finger, 'mid': at the bar's middle, 'drain': under the first drain stripe (clear
    of the source wires that leave on the bar's side); gap: active to bar. ends: each stripe's via sits at the end
    that faces its bus, so that vias of two nets never stand side by side. A plan on Metal1 runs the
    stripe itself on to the bus.
    Returns (active, stripes, gate bar)."""
    c = blk.cell
    a = dev.active
    tr = blk.place(dev, x - a.x0, y - a.y0)
    act = tr(a)
    stripes = [tr(s) for s in dev.stripes]
    # the PCell may repeat a stripe: keep one a position
    uniq = []
    for s in stripes:
        if not uniq or abs(s.x0 - uniq[-1].x0) > 1e-3:
            uniq.append(s)
    stripes = uniq
    if len(sd) != len(stripes):
        raise ValueError(f"{dev.pcell}: {len(stripes)} stripes, plan for {len(sd)}")
    for s, plan in zip(stripes, sd):
        if plan is None:
            continue
        m, yb = plan
        if m == M1:         # the stripe itself runs on to a Metal1 bus
            rect(c, METAL1, Box(s.x0, min(s.y0, yb - 0.15), s.x1, max(s.y1, yb + 0.15)))
            continue
        yv = s.cy
        if ends:
            yv = s.y1 - 0.25 if yb > s.cy else s.y0 + 0.25
        via(c, s.cx, yv, M1, m)
        vwire(c, m, s.cx, yv, yb)
    pb = None
    if gate:
        side, m, yb = gate
        gates = [tr(g) for g in dev.gates]
        if side == "lo":
            pb = Box(gates[0].x0, act.y0 - gap - 0.36, gates[-1].x1, act.y0 - gap)
        else:
            pb = Box(gates[0].x0, act.y1 + gap, gates[-1].x1, act.y1 + gap + 0.36)
        for g in gates:
            rect(c, GATPOLY, Box(g.x0, min(g.y0, pb.y0), g.x1, max(g.y1, pb.y1)))
        if m is not None and m > M1 and tap == "end":   # past the last finger, clear of stripes
            pb = Box(pb.x0, pb.y0, pb.x1 + 1.2, pb.y1)
        rect(c, GATPOLY, pb)
        contacts(c, Box(pb.x0 + 0.08, pb.y0 + 0.1, pb.x1 - 0.08, pb.y1 - 0.1))
        rect(c, METAL1, pb)
        if m is not None and m > M1:
            xt = {"end": pb.x1 - 0.145, "mid": pb.cx, "drain": stripes[1].cx}[tap]
            via(c, xt, pb.cy, M1, m)
            vwire(c, m, xt, pb.cy, yb)
    return act, stripes, pb


def column(c, boxes):
    """A via stack whose levels differ in size: boxes maps a metal index to its box; every two
    adjacent levels are joined by as many cuts as their overlap holds (a supply current's path)."""
    for m, b in boxes.items():
        rect(c, METALS[m], b)
    for m in sorted(boxes):
        if m + 1 not in boxes:
            continue
        layer, size, space, enc_lo, enc_hi = CUTS[m]
        lo, hi = boxes[m].grow(-enc_lo), boxes[m + 1].grow(-enc_hi)
        cut_array(c, layer, Box(max(lo.x0, hi.x0), max(lo.y0, hi.y0), min(lo.x1, hi.x1),
                                    min(lo.y1, hi.y1)), size, space)


def res(blk, dev, x, y, rot90=False):
    """A resistor PCell with its body's lower-left at (x, y); rot90 lays it on its side.
    Returns its two heads (Metal1 boxes): bottom then top, or (rot90) right then left."""
    body = dev.boxes((128, 0))[0] if dev.boxes((128, 0)) else dev.boxes((52, 0))[0]
    if rot90:
        tr = blk.place(dev, x + body.y1, y - body.x0, rot90=True)
    else:
        tr = blk.place(dev, x - body.x0, y - body.y0)
    heads = sorted(dev.boxes(METAL1), key=lambda b: b.y0)
    return [tr(h) for h in heads], tr(body)


def cap(blk, dev, x, y):
    """A cap_cmim PCell with its MIM's lower-left at (x, y): (top plate TM1 box, bottom M5 box)."""
    mim = dev.boxes((36, 0))[0]
    tr = blk.place(dev, x - mim.x0, y - mim.y0)
    return tr(dev.boxes(TOPMETAL1)[0]), tr(dev.boxes(METAL5)[0])


def chain(c, heads):
    """Join resistor segments in series (Metal1): tops of 0-1, bottoms of 1-2, and so on."""
    for k in range(len(heads) - 1):
        a_, b_ = (heads[k][1], heads[k + 1][1]) if k % 2 == 0 else (heads[k][0], heads[k + 1][0])
        rect(c, METAL1, Box(a_.x0, min(a_.y0, b_.y0), b_.x1, max(a_.y1, b_.y1)))


def rhigh_chain(pc, blk, w, length, nseg, x0, y0, pitch):
    """An rhigh of w x length as nseg equal segments in series, side by side leftward from the
    body at (x0, y0), pitch apart. nseg is odd, so the ends are at opposite edges: returns (the
    first segment's bottom head, the last segment's top head)."""
    if nseg % 2 == 0:
        raise ValueError("an rhigh chain needs an odd number of segments: one end below, one above")
    seg = round(length / nseg / 0.005) * 0.005
    dev = pc.get("rhigh", w=f"{w:g}u", l=f"{seg:.3f}u", b=0)
    heads = [res(blk, dev, x0 - k * pitch, y0)[0] for k in range(nseg)]
    chain(blk.cell, heads)
    return heads[0][0], heads[-1][1]


def write(blk, path, labels=True):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = blk.cell.copy(blk.cell.name)
    if labels:
        probes = getattr(blk, "probes", ())
        for name, (layer, b) in blk.ports.items():
            if name in probes:      # a net that benches probe, no port: a text label alone
                top.add(gdstk.Label(name, (b.cx, b.cy), layer=layer[0], texttype=25))
                continue
            label(top, layer, name, b.cx, b.cy)
            # the pin's shape (the metal's pin datatype): Magic's LEF abstract takes it as the pin
            top.add(gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=layer[0], datatype=2))
    lib.add(top, *top.dependencies(True))
    # a fixed date in the header: the same script writes the same bytes, so a run's hash of
    # the GDS names the layout, not the hour it was written
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))


def command_line():
    """A drawn cell's script's options (--out build/gds, --build build/layout): (the GDS folder,
    made if missing, and the kit's PCells cached under the build folder)."""
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("--build", default="build/layout")
    args = ap.parse_args()
    os.makedirs(args.out, exist_ok=True)
    return args.out, PCells(args.build)


def save(blk, out):
    """Write blk as OUT/NAME.gds (NAME its cell's) and print its size."""
    write(blk, os.path.join(out, blk.cell.name + ".gds"))
    (x0, y0), (x1, y1) = blk.cell.bounding_box()
    print(f"{blk.cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
