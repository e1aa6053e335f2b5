# GELRAM: draws doc/column_layout.png from the built column GDS (make layout runs it), and
# doc/seq_layout.png from the sequencer's routed GDS (make flow), at -rd size=WxH.
# Run: klayout -zz -rd gds=GDS -rd lyp=LAYER_PROPERTIES -rd png=OUT [-rd size=WxH] -r layout/png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
# the column is tall and narrow; the sequencer square
w, h = (int(x) for x in globals().get("size", "300x1300").split("x"))
view.save_image(png, w, h)
