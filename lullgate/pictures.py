"""Cell pictures for the datasheet"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

from lullgate import cli, kit, measure
from lullgate.kit import LAYERS

# Start at 100 pixels per um and step down until the PNG is small enough for the repository
PIXELS_PER_UM = 100.0
LEAST_PIXELS_PER_UM = 20.0
STEP = 0.9
LIMIT_BYTES = 60 * 1024
MARGIN_UM = 0.3

SETTINGS = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "text-visible": "true",
    "default-text-size": "0.3",
    "text-font": "1",
    "apply-text-trans": "false",
}


class PictureError(cli.CannotRun):
    """A GDS or a kit file that no picture can be drawn from."""


def progress(message):
    cli.progress("pictures", message)


def frame(path):
    """(cell name, prBoundary box in um) of the one top cell of a GDS."""
    layout, tops = measure.read_layout(path)
    if len(tops) != 1:
        raise PictureError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected one")
    cell = tops[0]
    layer = layout.find_layer(*LAYERS["prBoundary.boundary"])
    boundary = db.Region(cell.begin_shapes_rec(layer)) if layer is not None else db.Region()
    if boundary.is_empty():
        raise PictureError(f"{path}: cell {cell.name} has no prBoundary.boundary (189/4) shape")
    return cell.name, boundary.bbox().to_dtype(layout.dbu)


def draw(path, box, layers, target):
    """Write one picture of the GDS around box, and return (width, height, pixels per um)."""
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(layers))
    for name, value in SETTINGS.items():
        view.set_config(name, value)
    view.max_hier()
    area = box.enlarged(MARGIN_UM, MARGIN_UM)

    # Shrink the picture until the file is under the limit
    scale = PIXELS_PER_UM
    while True:
        width, height = round(area.width() * scale), round(area.height() * scale)
        view.save_image_with_options(str(target), width, height, 0, 0, 0, area, False)
        if target.stat().st_size <= LIMIT_BYTES:
            return width, height, scale
        scale *= STEP
        if scale < LEAST_PIXELS_PER_UM:
            raise PictureError(f"{path}: no picture under {LIMIT_BYTES} bytes at {LEAST_PIXELS_PER_UM:g} pixels per um or more")


def main(argv=None):
    parser = cli.parser("lullgate.pictures", "Draw each cell of its built GDS into a PNG with the kit's layer colours.")
    parser.add_argument("--gds", required=True, nargs="+", action="extend", help="GDS files, one cell each")
    parser.add_argument("--out", default="doc/cells", help="folder of the pictures")
    arguments = parser.parse_args(argv)

    # Read every input before the first picture is written
    kit.require("pictures")
    layers = kit.path("layer properties")
    cells = []
    for path in map(pathlib.Path, arguments.gds):
        if not path.is_file():
            raise PictureError(f"{path}: missing; make cells draws it")
        cells.append((path, *frame(path)))

    # Draw each cell through a partial file, so that a failed run leaves no half picture
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    progress(f"layer colours from {kit.show(layers)}")
    for path, name, box in cells:
        target = out / f"{name}.png"
        partial = out / f"{name}.partial.png"
        try:
            width, height, scale = draw(path, box, layers, partial)
            os.replace(partial, target)
        finally:
            partial.unlink(missing_ok=True)
        progress(f"{name}: {width} by {height} pixels at {scale:.0f} per um, "
                 f"{target.stat().st_size / 1024:.0f} kB, wrote {target}")
    return cli.CLEAN


if __name__ == "__main__":
    cli.main_guard(main)
