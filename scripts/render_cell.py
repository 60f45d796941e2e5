import sys

import klayout.lay as lay

# USAGE
# python scripts/render_cell.py CELL.gds PICTURE.png [WIDTH HEIGHT]
if len(sys.argv) not in (3, 5):
    sys.exit("usage: render_cell.py CELL.gds PICTURE.png [WIDTH HEIGHT]")
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) == 5 else (900, 500)
view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], width, height)
