# png.py: a small picture of the drawn core for the documents (doc/core_layout.png).
#   klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r layout/png.py
# (`make doc/core_layout.png` runs it.) Shows n-well and deep n-well, diffusion and taps, poly,
# local interconnect, metal 1 to metal 5 and the MIM layer, with KLayout's default colours, on
# white.
import pya

SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (89, 44), (64, 20), (64, 18)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 1000)
