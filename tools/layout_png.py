"""Plain picture of the block's GDS layers, for the datasheet."""

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype and fill colour, bottom layer first
LAYERS = [
    ((31, 0), 0x9999FF, "NWell"),
    ((1, 0), 0x33AA33, "Activ"),
    ((5, 0), 0xDD2222, "GatPoly"),
    ((8, 0), 0x3366FF, "Metal1"),
    ((10, 0), 0xDD55DD, "Metal2"),
    ((30, 0), 0x22BBBB, "Metal3"),
    ((50, 0), 0xDDAA22, "Metal4"),
    ((67, 0), 0x886644, "Metal5"),
    ((36, 0), 0x444444, "MIM"),
    ((126, 0), 0x888888, "TopMetal1"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds)
    view.max_hier()
    layout = view.cellview(index).layout()
    top = layout.top_cell()

    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("NWell",) else 5
        props.name = name
        view.insert_layer(view.end_layers(), props)

    box = top.dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
