# renders a GDS to a small PNG with KLayout's default layer colours
import sys
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-style0", "invisible")
view.set_config("grid-style1", "invisible")
view.set_config("grid-style2", "invisible")
view.set_config("grid-ruler-color", "#000000")
view.set_config("grid-show-ruler", "true")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1], 0)
view.max_hier()

# a margin round the cell, for the scale bar at the lower left
box = view.active_cellview().cell.dbbox()
margin = box.width() * 0.02
view.zoom_box(db.DBox(box.left - margin, box.bottom - box.height() * 0.14, box.right + margin, box.top + box.height() * 0.04))
view.save_image(sys.argv[2], 640, 340)
