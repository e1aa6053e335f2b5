# GELRAM: draws docs/column_layout.png from the built column GDS (make layout runs it).
# Run: klayout -zz -rd gds=GDS -rd lyp=LAYER_PROPERTIES -rd png=OUT -r layout/png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 300, 1300)
