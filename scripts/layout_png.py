# renders a GDS to a small PNG with KLayout's default layer colours
import sys
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1200, 640)
