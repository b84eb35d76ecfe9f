# Renders a GDS to a PNG with the kit's layer colours.
# Run as: klayout -b -r layout/picture.py -rd src=IN.gds -rd dst=OUT.png -rd lyp=LAYERS.lyp
import pya

view = pya.LayoutView()
view.load_layout(src, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# plain fills keep the PNG small
view.set_config("no-stipple", "true")
view.zoom_fit()
core = view.active_cellview().layout().top_cell().dbbox()
height = 800
view.save_image(dst, round(height * core.width() / core.height()), height)
print(f"picture: {dst}")
