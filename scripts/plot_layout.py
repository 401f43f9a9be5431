"""Layout picture"""
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/osc_loop.gds'
PNG = sys.argv[2] if len(sys.argv) > 2 else 'doc/osc_loop_layout.png'
LYP = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
# drawn layers shown
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (128, 0)}

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.load_layout(GDS, True)
view.load_layer_props(LYP)
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    p.visible = (p.source_layer, p.source_datatype) in SHOWN
    view.set_layer_properties(it, p)
    it.next()
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
width = 1100
height = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, width, height, 0, 0, 0, box, False)
print(f'{PNG}: {os.path.getsize(PNG) / 1024:.0f} kB')
