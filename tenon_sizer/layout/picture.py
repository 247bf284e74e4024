import argparse
import sys
from pathlib import Path

from .guard import GuardError, read

# SKY130 DRAWING LAYERS

# Listed from the bottom up. Dither patterns are KLayout's built-in ones (0 solid, 1 hollow,
# 5 and 9 light hatches, 13 light cross-hatch, 2 dotted).
LAYERS = (
    ("nwell", (64, 20), 0x8fbc8f, 1),
    ("diff", (65, 20), 0x2e8b57, 0),
    ("tap", (65, 44), 0x2e8b57, 0),
    ("poly", (66, 20), 0xd02020, 0),
    ("li1", (67, 20), 0x9370db, 5),
    ("met1", (68, 20), 0x1e50ff, 9),
    ("met2", (69, 20), 0xe040c0, 5),
    ("met3", (70, 20), 0x00a0b0, 13),
    ("met4", (71, 20), 0xe08000, 9),
    ("capm", (89, 44), 0x806000, 2),
)

BACKGROUND = "#ffffff"
MARGIN = 0.02  # of the cell's larger side, on every edge


class PictureError(RuntimeError):
    pass


def _view():
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise PictureError("the klayout Python module has no lay module") from error
    return lay


def render(gds, png, width=1200):
    try:
        layout, top = read(gds)
    except GuardError as error:
        raise PictureError(str(error)) from error
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"top cell {top.name} holds nothing to draw")
    if width < 64:
        raise PictureError(f"width {width} is below 64 pixels")

    # frame
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(64, min(width, round(width * box.height() / box.width())))

    lay = _view()
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.active_cellview().cell_name = top.name
    view.max_hier()
    for key, value in (("background-color", BACKGROUND), ("text-visible", "false"), ("grid-visible", "false"),
                       ("grid-show-ruler", "false"), ("inst-visible", "false")):
        view.set_config(key, value)

    # layers
    view.clear_layers()
    for name, (layer, datatype), colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = pattern != 0
        view.insert_layer(view.end_layers(), properties)

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    try:
        view.save_image_with_options(str(png), width, height, 1, 1, 1, box, False)
    except RuntimeError as error:
        raise PictureError(f"{png}: cannot be written ({error})") from error
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"{png}: no image was written")
    return png, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tenon_sizer.layout.picture")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args(argv)
    try:
        png, width, height = render(arguments.gds, arguments.png, arguments.width)
    except PictureError as error:
        print(f"picture: FAIL {arguments.gds}: {error}", file=sys.stderr)
        return 1
    print(f"picture: {png} ({width} x {height} px, {png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
