# klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# only the layers a reader looks for, in the kit's numbering
shown = {
    (64, 20): "#8fbf8f",
    (65, 20): "#3fa03f",
    (66, 20): "#d04040",
    (67, 20): "#b060c0",
    (68, 20): "#4060d0",
    (69, 20): "#d0a030",
    (70, 20): "#30b0b0",
    (71, 20): "#c06020",
    (89, 44): "#808080",
}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    if key in shown:
        props.fill_color = int(shown[key][1:], 16)
        props.frame_color = int(shown[key][1:], 16)
        props.dither_pattern = 0 if key == (64, 20) else 5
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 1400, 560)
