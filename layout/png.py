# Picture of a layout: klayout -zz -r layout/png.py -rd gds=FILE.gds -rd png=FILE.png
import os
import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
index = view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(index).layout().top_cell().dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = 720
view.save_image(png, width, int(width * box.height() / box.width()))
