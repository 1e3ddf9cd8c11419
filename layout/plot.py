import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((64, 20), "#c0c0c0", "nwell"),
    ((65, 20), "#40a040", "diffusion"),
    ((66, 20), "#d04040", "poly"),
    ((68, 20), "#4060ff", "metal1"),
    ((69, 20), "#d0a000", "metal2"),
    ((70, 20), "#20b0b0", "metal3"),
    ((89, 44), "#ff60ff", "capm"),
    ((71, 20), "#a060ff", "metal4"),
    ((72, 20), "#806040", "metal5"),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
