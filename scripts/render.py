# render.py: PNG of a layout with the kit's layer colours.
#   klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd width=1600] [-rd box=x0,y0,x1,y1] -r scripts/render.py
import os

import pya

width = int(globals().get('width', '1600'))
lyp = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'klayout',
                   'tech', 'sg13g2.lyp')
view = pya.LayoutView()
view.load_layout(gds, False)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
cv = view.active_cellview()
bb = cv.cell.dbbox()
if 'box' in globals():
    x0, y0, x1, y1 = [float(v) for v in box.split(',')]
    bb = pya.DBox(x0, y0, x1, y1)
height = int(width * bb.height() / bb.width()) + 1
view.zoom_box(bb.enlarged(1.0, 1.0))
view.save_image(png, width, height)
print(f'render: {png} ({width} x {height} px, {bb.width():.2f} x {bb.height():.2f} um)')
