# ----------------------------------------------------------------------------
# draw_core.py: draws the committed plot column_core.png of the drawn core
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent
GDS = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent.parent / "build/layout/column_core.gds"
PNG = HERE / "column_core.png"

# ---- layers shown ------------------------------------------------------------
# Cuts and implants are left out: at this scale they only grey the picture.
SHOWN = {
    (64, 20): ("nwell", "#c8c8c8"),
    (65, 20): ("diffusion", "#3a9a3a"),
    (66, 20): ("poly", "#d04040"),
    (68, 20): ("metal1", "#4060d0"),
    (69, 20): ("metal2", "#d0a020"),
    (70, 20): ("metal3", "#20a0a0"),
    (71, 20): ("metal4", "#9050c0"),
    (89, 44): ("capm", "#806040"),
}


def main():
    if not GDS.is_file():
        sys.exit(f"draw_core: no layout at {GDS}; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(GDS), True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if (info.layer, info.datatype) not in SHOWN:
            continue
        name, colour = SHOWN[(info.layer, info.datatype)]
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@{index + 1}"
        props.name = name
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 900, 640)


if __name__ == "__main__":
    main()
