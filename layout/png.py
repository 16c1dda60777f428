import os
import pya

view = pya.LayoutView()
view.load_layout("build/gds/opamp1.gds", "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/opamp1_layout.png", 1000, 540)
