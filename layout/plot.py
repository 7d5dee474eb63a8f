# Clezta layout plots
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PatchCollection
from matplotlib.patches import Polygon

# layers drawn, bottom first: (layer, datatype), colour, opacity, name
LAYERS = [
    ((64, 20), "#c8c8a0", 0.35, "nwell"),
    ((65, 20), "#40a040", 0.6, "diffusion"),
    ((65, 44), "#206020", 0.6, "tap"),
    ((66, 20), "#d03030", 0.55, "poly"),
    ((86, 20), "#f0a0f0", 0.25, "high_po implant"),
    ((67, 20), "#a060c0", 0.35, "li"),
    ((68, 20), "#3070f0", 0.35, "met1"),
    ((69, 20), "#f0a030", 0.35, "met2"),
    ((70, 20), "#30c0c0", 0.3, "met3"),
    ((89, 44), "#808080", 0.5, "MIM"),
    ((71, 20), "#a0a000", 0.35, "met4"),
]


def plot(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    scale = 7.0 / max(box.width(), box.height())
    figure, axes = plt.subplots(figsize=(box.width() * scale + 2.2, box.height() * scale + 0.6), dpi=110)
    handles = []
    for (number, kind), colour, alpha, name in LAYERS:
        index = layout.find_layer(number, kind)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        patches = [Polygon([(p.x * layout.dbu, p.y * layout.dbu) for p in poly.resolved_holes().each_point_hull()])
                   for poly in region.each()]
        if not patches:
            continue
        axes.add_collection(PatchCollection(patches, facecolor=colour, edgecolor=colour, linewidth=0.2, alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for number in range(64, 72):
        index = layout.find_layer(number, 5)
        if index is None:
            continue
        for text in top.shapes(index).each():
            t = text.text
            axes.annotate(t.string, (t.x * layout.dbu, t.y * layout.dbu), fontsize=7, color="black",
                          xytext=(3, 3), textcoords="offset points")
            axes.plot(t.x * layout.dbu, t.y * layout.dbu, "k.", markersize=3)
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}: drawn layout ({box.width():.1f} x {box.height():.1f} um)", fontsize=9)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[3:]:
        plot(source / f"{name}.gds", target / f"layout_{name}.png")
