# picture of a GDS with the kit's layer colours; klayout -zz -rd gds=IN -rd png=OUT [-rd width=PIXELS] -r layout/png.py
import os

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")
width = int(globals().get("width", 900))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.cellview(0).cell.dbbox().enlarged(5, 5)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print("%s: %d x %d pixels" % (png, width, height))
