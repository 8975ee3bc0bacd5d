import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "gds" / "brc_core.gds"
FIGURE = ROOT / "doc" / "figures" / "brc_core_layout.png"

# drawn from the bottom up: layer, datatype, colour, opacity
LAYERS = [
    (31, 0, "#c8e6c9", 0.5),   # NWell
    (1, 0, "#66bb6a", 0.8),    # Activ
    (5, 0, "#e53935", 0.7),    # GatPoly
    (8, 0, "#1e88e5", 0.35),   # Metal1
    (10, 0, "#8e24aa", 0.35),  # Metal2
    (30, 0, "#fb8c00", 0.35),  # Metal3
    (50, 0, "#00897b", 0.45),  # Metal4
    (36, 0, "#6d4c41", 0.35),  # MIM
]


def main():
    if not SOURCE.exists():
        sys.exit(f"{SOURCE} is missing; run make layout first")
    top = gdstk.read_gds(SOURCE).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    scale = 6.0 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=((x1 - x0) * scale + 0.4, (y1 - y0) * scale + 0.4), dpi=110)
    for layer, datatype, colour, alpha in LAYERS:
        polygons = [polygon.points for polygon in top.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"brc_core, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    figure.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE)
    print(f"{FIGURE}: {FIGURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
