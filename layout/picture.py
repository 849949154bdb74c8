# klayout -zz -r layout/picture.py -rd gds=build/layout/csa.gds -rd png=doc/csa_layout.png
import os

import pya

width = 1200

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the generators' own port texts would hide the top cell's labels
layout = view.cellview(0).layout()
for cell in layout.each_cell():
    if cell.name != view.cellview(0).cell.name:
        for index in layout.layer_indexes():
            cell.shapes(index).clear(pya.Shapes.STexts)

box = view.cellview(0).cell.dbbox().enlarged(2, 2)
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
