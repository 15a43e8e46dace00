# Picture of the drawn filter, run with klayout -zz -rd gds=... -rd png=...
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
shown = {
    (64, 20): 0xc8e6c9, (65, 20): 0x43a047, (65, 44): 0x1b5e20, (66, 20): 0xe53935, (66, 13): 0xff8a80,
    (86, 20): 0xffcdd2, (67, 20): 0x8d6e63, (68, 20): 0x1e88e5, (69, 20): 0xab47bc, (70, 20): 0x26a69a,
    (71, 20): 0xffb300, (89, 44): 0x5d4037,
}
view.clear_layers()
for (layer, datatype), color in shown.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 1 if layer in (64, 86) else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, int(width), int(height))
