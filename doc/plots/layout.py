"""Picture of the drawn CTIA core, made from the GDS that `make layout` builds

Run with a Python that has the klayout module, from the project's root:
    $PYTHON_EXE doc/plots/layout.py [build/layout/ctia_core.gds] [doc/plots/ctia_core_layout.png]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# Layers drawn, with their colours; contacts, vias and implants are left out to keep the picture readable.
SHOWN = {
    "NWell": ((31, 0), "#a0c8a0"),
    "Activ": ((1, 0), "#30a030"),
    "GatPoly": ((5, 0), "#d03030"),
    "Metal1": ((8, 0), "#4060ff"),
    "Metal2": ((10, 0), "#c040c0"),
    "Metal3": ((30, 0), "#e08020"),
    "Metal4": ((50, 0), "#20b0b0"),
    "Metal5": ((67, 0), "#b0b020"),
    "MIM": ((36, 0), "#803000"),
    "TopMetal1": ((126, 0), "#ff9090"),
    "TopMetal2": ((134, 0), "#606060"),
}
# Port labels of the top cell only, since the device cells carry terminal names of their own
LABELS = [(layer, 25) for layer in (8, 10, 30, 50, 67, 126, 134)]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ctia_core.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ctia_core_layout.png")
    if not gds.exists():
        sys.exit(f"{gds} is missing; run make core layout first")

    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for name, ((layer, datatype), colour) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if name in ("NWell", "MIM") else 5
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in LABELS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.upper_hier_level = 1
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 900, 860)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
