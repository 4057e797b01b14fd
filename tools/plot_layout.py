#!/usr/bin/env python3
"""Plot build/sram_column.gds as doc/sram_column_layout.png.

The column is long and narrow, so it is drawn in three panels side by side,
at one scale, each a third of its height: from the top, the collapse pair, the
write driver and the precharge over the cells; the cells, the step band, the
skew devices and the sense amplifier's NMOS pairs; the rest of the sense
amplifier. Metal4 (the supply straps, the VDDC hop and the D, DB and Q tracks)
is left out so that the layers under it show.
"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# (layer, datatype): name, colour, opacity; drawn in this order
LAYERS = [
    ((31, 0), "NWell", "#c8c8c8", 0.35),
    ((1, 0), "Activ", "#2ca02c", 0.55),
    ((5, 0), "GatPoly", "#d62728", 0.6),
    ((6, 0), "Cont", "#000000", 0.9),
    ((8, 0), "Metal1", "#1f77b4", 0.35),
    ((10, 0), "Metal2", "#9467bd", 0.35),
    ((30, 0), "Metal3", "#ff7f0e", 0.3),
]


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "sram_column.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "sram_column_layout.png"
    lib = gdstk.read_gds(str(gds))
    top = next(cell for cell in lib.top_level() if cell.name == "sram_column")
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    third = (y1 - y0) / 3
    panels = [("collapse pair, write driver,\nprecharge, cells", y1 - third, y1),
              ("cells, step band, skew devices,\nSA input and NMOS pairs", y1 - 2 * third, y1 - third),
              ("SA PMOS, latch, logic", y0, y1 - 2 * third)]
    height = max(top_y - bottom for _, bottom, top_y in panels)
    fig, axes = plt.subplots(1, 3, figsize=(5.6, 8.0), dpi=110)
    for ax, (title, bottom, top_y) in zip(axes, panels):
        for key, name, colour, alpha in LAYERS:
            shapes = [p.points for p in polygons if (p.layer, p.datatype) == key
                      and p.bounding_box()[1][1] >= bottom and p.bounding_box()[0][1] <= top_y]
            ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
        ax.set_xlim(x0, x1)
        ax.set_ylim(top_y - height, top_y)
        ax.set_aspect("equal")
        ax.set_title(title, fontsize=7)
        ax.tick_params(labelsize=6)
        ax.set_xlabel("um", fontsize=6)
    axes[0].legend(fontsize=5, loc="lower left", framealpha=0.9)
    fig.suptitle(f"sram_column, {x1 - x0:.2f} um by {y1 - y0:.2f} um (Metal4 not shown)", fontsize=8)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
