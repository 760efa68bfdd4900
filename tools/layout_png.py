#!/usr/bin/env python3
# ==============================================================================
# layout_png.py : labelled comparator layout picture from the GDS
# ==============================================================================

import argparse
import io
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt               # noqa: E402
from matplotlib.patches import Rectangle      # noqa: E402
from PIL import Image                         # noqa: E402

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LAYOUT_HEIGHT = 1500     # pixels of the rendered cell
WIDTH = 1100             # pixels of the picture
COLOURS = 96             # palette of the written PNG, which keeps it small
LIMIT = 300_000          # bytes
GROUP_SUFFIX = "_groups.txt"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_groups(path):
    """Group boxes written by the layout script: a name, a tab, then
    x1 y1 x2 y2 in um."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no group boxes at {path}")
    groups = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, _, values = line.partition("\t")
        try:
            x1, y1, x2, y2 = (float(value) for value in values.split())
        except ValueError:
            raise ValueError(f"{path}:{number}: not a name, a tab and four numbers: {line!r}")
        if not name or not (x2 > x1 and y2 > y1):
            raise ValueError(f"{path}:{number}: empty name or box: {line!r}")
        groups[name] = (x1, y1, x2, y2)
    if not groups:
        raise ValueError(f"{path} holds no groups")
    return groups


def render_cell(gds, height):
    """The top cell in the kit's colours, as an image and its box (um)."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(index).cell.dbbox()
    if box.empty() or box.height() <= 0:
        raise ValueError(f"{gds} holds no shapes")
    width = max(1, round(height * box.width() / box.height()))
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "cell.png"
        view.save_image_with_options(str(raw), width, height, 0, 0, 0, box, False)
        image = Image.open(raw).convert("RGB")
        image.load()
    return image, box


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def scale_length(span):
    """A round bar length near a fifth of SPAN (um)."""
    for length in (500, 200, 100, 50, 20, 10, 5, 2, 1):
        if length <= span / 4:
            return length
    return 1


def render(gds, png, groups_path=None, height=LAYOUT_HEIGHT, width=WIDTH):
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    groups = read_groups(groups_path or gds.with_name(gds.stem + GROUP_SUFFIX))
    image, box = render_cell(gds, height)
    left, bottom, right, top = box.left, box.bottom, box.right, box.top

    dpi = 100
    figure_height = (height + 160) / dpi
    figure = plt.figure(figsize=(width / dpi, figure_height), dpi=dpi)
    share = (right - left) / (top - bottom) * height / width
    axes = figure.add_axes([0.04, 80 / (height + 160), share, height / (height + 160)])
    axes.imshow(image, extent=(left, right, bottom, top), interpolation="antialiased")
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.axis("off")

    # group boxes and labels
    label_x = right + 0.08 * (right - left)
    for name, (x1, y1, x2, y2) in sorted(groups.items(), key=lambda item: -item[1][3]):
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, linewidth=1.2,
                                 edgecolor="#202020", linestyle="--"))
        middle = (y1 + y2) / 2
        axes.annotate(f"{name} ({x2 - x1:.0f} x {y2 - y1:.0f} um)", xy=(x2, middle),
                      xytext=(label_x, middle), textcoords="data", annotation_clip=False,
                      fontsize=13, va="center",
                      arrowprops=dict(arrowstyle="-", color="#202020", linewidth=0.8))

    # scale bar
    length = scale_length(right - left)
    bar_y = bottom - 0.02 * (top - bottom)
    axes.plot([left, left + length], [bar_y, bar_y], color="black", linewidth=4,
              solid_capstyle="butt", clip_on=False)
    axes.text(left + length / 2, bar_y - 0.012 * (top - bottom), f"{length} um",
              ha="center", va="top", fontsize=13, clip_on=False)
    figure.text(0.04, 1 - 30 / (height + 160),
                f"alder_comparator, {right - left:.1f} x {top - bottom:.1f} um",
                fontsize=15, va="top")

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    plt.close(figure)
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=COLOURS)
    picture.save(png, optimize=True)
    size = Path(png).stat().st_size
    if size >= LIMIT:
        Path(png).unlink()
        raise ValueError(f"{png} came out at {size} bytes, over {LIMIT}")
    return picture.size, (right - left, top - bottom)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the drawn comparator with labels.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--groups", help=f"group boxes (default: beside the GDS, *{GROUP_SUFFIX})")
    arguments = parser.parse_args(argv)
    try:
        (width, height), (cell_width, cell_height) = render(arguments.gds, arguments.png,
                                                            arguments.groups)
    except (OSError, ValueError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    print(f"layout_png: {arguments.png}, {width} x {height} pixels, "
          f"cell {cell_width:.1f} x {cell_height:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
