"""Usage: layout/png.py GDS [GDS ...] PNG [--window x0,y0,x1,y1]  (make png)

One GDS: its top cell drawn alone. Several: their top cells side by side at one scale, each with its
name and size (the blocks' plot)."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn bottom to top: (GDS layer, datatype), colour, alpha, name
LAYERS = [
    ((31, 0), "#c8e6c9", 0.5, "NWell"),
    ((1, 0), "#2e7d32", 0.7, "Activ"),
    ((5, 0), "#c62828", 0.7, "GatPoly"),
    ((128, 0), "#6a1b9a", 0.7, "PolyRes"),
    ((8, 0), "#1565c0", 0.35, "Metal1"),
    ((10, 0), "#00897b", 0.3, "Metal2"),
    ((30, 0), "#f9a825", 0.3, "Metal3"),
    ((50, 0), "#8d6e63", 0.3, "Metal4"),
    ((67, 0), "#5e35b1", 0.3, "Metal5"),
    ((36, 0), "#ec407a", 0.5, "MIM"),
    ((126, 0), "#ff7043", 0.25, "TopMetal1"),
    ((134, 0), "#78909c", 0.25, "TopMetal2"),
]


def top_cell(path, name=None):
    try:
        lib = gdstk.read_gds(path)
    except Exception as error:      # gdstk raises plain errors on a missing or broken file
        raise SystemExit(f"png.py: cannot read {path}: {error}")
    cells = [c for c in lib.top_level() if name in (None, c.name)]
    if not cells:
        raise SystemExit(f"png.py: {path} has no top cell{' ' + name if name else ''}")
    return cells[0].copy(cells[0].name + "_flat").flatten(), cells[0].name


def draw(ax, flat, name, window=None, labels=True):
    by = {}
    for p in flat.polygons:
        by.setdefault((p.layer, p.datatype), []).append(p.points)
    (x0, y0), (x1, y1) = flat.bounding_box()
    w, h = x1 - x0, y1 - y0
    if window:
        x0, y0, x1, y1 = window
    for key, colour, alpha, lname in LAYERS:
        if key in by:
            ax.add_collection(PolyCollection(by[key], facecolors=colour, edgecolors="none",
                                             alpha=alpha, label=lname))
    if labels:
        for lab in flat.labels:
            if lab.texttype == 25:
                ax.annotate(lab.text, lab.origin, fontsize=6, ha="center", va="center", color="black")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{name}: {w:.1f} x {h:.1f} um", fontsize=8)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("files", nargs="+", metavar="GDS ... PNG")
    ap.add_argument("--cell", default=None)
    ap.add_argument("--dpi", type=int, default=110)
    ap.add_argument("--window", default=None, help="x0,y0,x1,y1 in um: draw only this part (one GDS)")
    a = ap.parse_args()
    if len(a.files) < 2:
        ap.error("give at least one GDS and the PNG")
    *gds, png = a.files
    cells = [top_cell(p, a.cell) for p in gds]
    window = tuple(float(v) for v in a.window.split(",")) if a.window else None
    if len(cells) == 1:
        flat, name = cells[0]
        (x0, y0), (x1, y1) = flat.bounding_box()
        if window:
            x0, y0, x1, y1 = window
        fig, ax = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0) + 0.6))
        draw(ax, flat, name, window)
        ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6)
    else:
        # side by side at one scale: each panel as wide as its cell
        sizes = [c.bounding_box() for c, _ in cells]
        widths = [(b[1][0] - b[0][0]) for b in sizes]
        height = max(b[1][1] - b[0][1] for b in sizes)
        fig, axes = plt.subplots(1, len(cells), figsize=(10, 10 * height / sum(widths) + 1.2),
                                 gridspec_kw={"width_ratios": widths})
        for ax, (flat, name) in zip(axes, cells):
            draw(ax, flat, name, labels=False)
            (bx0, by0), _ = flat.bounding_box()
            ax.set_ylim(by0, by0 + height)
        axes[-1].legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6)
    fig.tight_layout()
    fig.savefig(png, dpi=a.dpi)


if __name__ == "__main__":
    main()
