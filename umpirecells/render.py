# ---------------------------------------------------------------
# render.py : layout picture of a cell by KLayout
# ---------------------------------------------------------------

import argparse
import sys
from pathlib import Path

# layer     (GDS layer, datatype)  fill       stipple
STYLE = [
    ("nwell",  (64, 20),  0xc8c8ff, 0),
    ("diff",   (65, 20),  0x2ca02c, 5),
    ("poly",   (66, 20),  0xd62728, 9),
    ("li1",    (67, 20),  0x9467bd, 2),
    ("met1",   (68, 20),  0x1f77b4, 3),
    ("licon",  (66, 44),  0x000000, 0),
    ("mcon",   (67, 44),  0x404040, 0),
    ("bound",  (236, 0),  0x000000, 1),
]

WIDTH_PX, HEIGHT_PX = 900, 760


def render(gds, png):
    try:
        import klayout.lay as lay
    except ImportError:
        raise RuntimeError("render: this Python has no klayout module; run it with $PYTHON_EXE") from None
    if not Path(gds).is_file():
        raise RuntimeError(f"render: no layout {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)
    view.max_hier()

    wanted = {layer: (fill, stipple) for _, layer, fill, stipple in STYLE}
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in wanted
        if key in wanted:
            fill, stipple = wanted[key]
            props.fill_color, props.frame_color = fill, fill
            props.dither_pattern = stipple
            props.transparent = key not in ((66, 44), (67, 44))
        view.set_layer_properties(layers, props)
        layers.next()

    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH_PX, HEIGHT_PX)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umpirecells.render")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
