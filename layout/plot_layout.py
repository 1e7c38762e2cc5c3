
import pya

# Renders the built GDS with the kit's layer colours.

# klayout -zz -r layout/plot_layout.py -rd source=GDS -rd image=PNG
view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(f"{pya.Technology.technology_by_name('sg13g2').base_path()}/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(image, 700, 1800)
