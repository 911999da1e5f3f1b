import pya

gds = globals().get("gds", "build/flow/results/sky130hd/thocs_logic/base/6_final.gds")
png = globals().get("png", "doc/plots/logic_routed.png")
layers = globals().get("lyp", "/opt/orfs/flow/platforms/sky130hd/sky130hd.lyp")
width = int(globals().get("width", "800"))

# local interconnect and metals 1 to 5, and the cell boundary
shown = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)

entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current().dup()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(entry, properties)
    entry.next()

view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, width, width, 0, 1, 0, pya.DBox(), False)
