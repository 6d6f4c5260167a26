"""Layout picture of a drawn cell, for the documents."""

import argparse
import os
import sys


def render(gds, layers, png, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args(argv)
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for path in (args.gds, layers):
        if not os.path.exists(path):
            sys.exit(f"error: {path} is missing")
    print(f"drawing {args.gds} into {args.png}")
    render(args.gds, layers, args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
