"""Picture of a drawn cell for the documents, from its GDS."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype: fill colour
COLOURS = {
    (64, 20): 0xffff00,  # nwell
    (65, 20): 0x00ff00,  # diffusion
    (66, 20): 0xff0000,  # poly
    (67, 20): 0xa000a0,  # li1
    (68, 20): 0x0000ff,  # met1
    (69, 20): 0xff00ff,  # met2
    (70, 20): 0x00c0c0,  # met3
    (71, 20): 0x808000,  # met4
    (89, 44): 0xff8000,  # capm
}


def main(gds, png, pixels):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        colour = COLOURS.get((props.source_layer, props.source_datatype))
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 1
        view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py CELL.gds OUT.png PIXELS")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
