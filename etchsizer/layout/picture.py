"""A picture of each cell as drawn: diffusion, poly, contacts, li1, met1 and npc over the row, with its
pin labels (reports/cells/<cell>.png, committed: a cell is read faster from its picture).

    python -m etchsizer pictures [OUT]      # default: reports/cells
"""
from __future__ import annotations

import sys
from pathlib import Path

from .. import cells as C
from .. import spec as S
from . import stick as L

FOLDER = S.REPO / "reports" / "cells"

# layer -> (colour, opacity), drawn in this order (bottom first)
STYLE = {
    "nwell": ("#f2e6a0", 0.35), "diff": ("#3a9d3a", 0.45), "poly": ("#d62728", 0.55),
    "licon": ("#111111", 0.85), "li1": ("#1f5fd6", 0.35), "mcon": ("#ff8c00", 0.9),
    "met1": ("#8e44ad", 0.30),
}


def plot(cell, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon, Rectangle
    d = L.draw(cell)
    h = S.spec()["template"]["row_height"]
    fig, ax = plt.subplots(figsize=(1.6 + 1.9 * d.width, 1.9 * h + 0.9))
    for layer, (colour, alpha) in STYLE.items():
        for r in d.on(layer):
            ax.add_patch(Rectangle((r.x0, r.y0), r.x1 - r.x0, r.y1 - r.y0, color=colour, alpha=alpha, lw=0))
    for layer, points in d.polygons:
        ax.add_patch(Polygon(points, fill=False, ec="#8c564b", ls="--", lw=0.8))
    for layer, text, x, y in d.labels:
        if layer == "li1_label":
            ax.annotate(text, (x, y), fontsize=8, weight="bold", ha="center", va="center",
                        bbox=dict(boxstyle="round,pad=0.15", fc="white", alpha=0.8, lw=0))
    ax.add_patch(Rectangle((0, 0), d.width, h, fill=False, ec="black", lw=0.8))
    handles = [Patch(color=c, alpha=a, label=n) for n, (c, a) in STYLE.items()]
    handles.append(Patch(fill=False, ec="#8c564b", ls="--", label="npc"))
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    ax.set_xlim(-0.25, d.width + 0.25)
    ax.set_ylim(-0.35, h + 0.35)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    sites = round(d.width / S.spec()["template"]["site"]["width"])
    ax.set_title(f"{cell.name}: {sites} sites, {len(cell.devices)} devices", fontsize=9)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(fig)
    return path


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else FOLDER
    for cell in C.all_cells():
        print(plot(cell, out / f"{cell.name}.png"))
    return 0
