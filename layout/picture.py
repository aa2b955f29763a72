import sys

import klayout.db as db
import klayout.lay as lay

gds, layers, png = sys.argv[1:4]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# CAPTION
# A ruler of zero length carries the caption, which KLayout draws at screen size below the layout.
box = view.active_cellview().cell.dbbox()
caption = lay.Annotation()
caption.p1 = caption.p2 = db.DPoint(box.left, box.bottom - 0.04 * max(box.width(), box.height()))
name = view.active_cellview().cell.name
caption.fmt = f"{name}, {box.width():.1f} x {box.height():.1f} um, build/{name}.gds (make layout, make layout-figure)"
caption.style = lay.Annotation.StyleLine
caption.outline = lay.Annotation.OutlineDiag
caption.xlabel_xalign = lay.Annotation.AlignLeft
view.insert_annotation(caption)

# The image keeps the layout's aspect, 1000 pixels on its longer side and at least 800 across, so the caption
# fits beside a narrow cell, which then sits on the left.
margin = 0.02 * max(box.width(), box.height())
width, height = box.width() + 2 * margin, box.height() + 6 * margin
pixels = (1000, int(1000 * height / width)) if width >= height else (max(800, int(1000 * width / height)), 1000)
width = max(width, height * pixels[0] / pixels[1])
view.zoom_box(db.DBox(box.left - margin, box.bottom - 5 * margin, box.left - margin + width, box.top + margin))
view.save_image(png, *pixels)
