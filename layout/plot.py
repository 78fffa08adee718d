# IWAKE pump core picture

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(
        description="Generate doc/iwake_pump_layout.png from the drawn pump core.")
    parser.add_argument("--gds", default="build/layout/iwake_pump.gds")
    parser.add_argument("--out", default="doc/iwake_pump_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    # load the layout with the PDK's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # render with the core's aspect ratio on a white background
    # The PNG is generated here from the GDS, so it is regenerated rather than edited.
    box = view.cellview(0).cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.out, args.width, height)
    print(f"plot: wrote {args.out} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
