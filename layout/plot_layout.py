"""Layout plot of the OTA core."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=ROOT / "build/gds/ota_core.gds", type=Path)
    parser.add_argument("png", nargs="?", default=ROOT / "doc/ota_core_layout.png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), str(LAYERS), True)
    view.max_hier()
    view.zoom_fit()

    # Hide markers and fill that would only clutter a small picture
    hidden = {(189, 0), (189, 4), (235, 4)}
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        if (props.source_layer, props.source_datatype) in hidden or props.source_datatype not in (0,):
            props.visible = False
            view.set_layer_properties(entry, props)
        entry.next()

    box = view.box()
    height = max(200, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    print(f"plotting {args.gds} to {args.png} ({args.width} x {height} px)")
    view.save_image(str(args.png), args.width, height)
    print(f"wrote {args.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
