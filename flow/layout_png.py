# Picture of the routed sequencer: klayout -zz -r flow/layout_png.py -rd gds=... -rd lyp=... -rd png=...
import pya

SHOWN = ("nwell", "diff", "poly", "li1", "met1", "met2", "met3", "met4", "met5")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")

# Drawing layers only, without the labels, pins and cell outlines
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    name = properties.name.split(" - ")[0]
    properties.visible = name.endswith(".drawing") and name.split(".")[0] in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()

view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, 600, round(600 * box.height() / box.width()))
