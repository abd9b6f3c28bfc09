# gds_stretch.py: stretch one device of a COPY of the layout GDS (KLayout Python), for the W and L
# one-grid-step faults: the device's cell is cloned for that one instance, and in the clone every
# box on the far side of a cut line moves by a step, every box across it grows by the step (so the
# channel, its poly and the diffusion grow while contacts, strips and gate heads keep their size).
# With axis x only the boxes inside the device's diffusion span in y (the channel row) take part,
# so that the gate heads and their contacts stay as drawn.
#   klayout -zz -rd gds_in=A.gds -rd gds_out=B.gds -rd top=CELL -rd cx=X -rd cy=Y -rd axis=x|y
#           -rd at=COORD -rd step=UM -r gds_stretch.py
# (cx, cy): a point inside the device instance (um, top frame); at: the cut line in the device
# cell's own frame (um). Any surprise (no or several instances, a shape that is not a box) stops
# with an error: a fault that no longer applies fails.
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdslib

fail = gdslib.failer("gds_stretch")
ly, topc = gdslib.open_top(gds_in, top, fail)
pt = db.DPoint(float(cx), float(cy))
hits = [i for i in topc.each_inst() if i.dbbox().contains(pt) and i.cell.name.startswith("sg13_lv_")]
if len(hits) != 1:
    fail("%d MOS instances contain (%s, %s), want 1" % (len(hits), cx, cy))
inst = hits[0]
src = inst.cell
clone = ly.cell(ly.add_cell(src.name + "_stretched"))
clone.copy_shapes(src)
inst.cell_index = clone.cell_index()
dbu = ly.dbu
d = int(round(float(step) / dbu))
activ = ly.find_layer(1, 0)
if activ is None:
    fail("no Activ layer")
span = clone.bbox_per_layer(activ)
if span.empty():
    fail("the device cell has no Activ")
# at: a coordinate (um), or "top-D": D um below the top of the device's diffusion (the channel's end,
# above the last source/drain contact row)
if str(at).startswith("top"):
    a = span.top - int(round(float(str(at)[4:]) / dbu))
else:
    a = int(round(float(at) / dbu))
moved = grown = 0
for li in ly.layer_indexes():
    shapes = clone.shapes(li)
    for sh in list(shapes.each()):
        if sh.is_text():
            t = sh.text
            p = t.x if axis == "x" else t.y
            inrow = axis == "y" or (span.bottom <= t.y <= span.top)
            if inrow and p >= a:
                sh.text = t.moved(d, 0) if axis == "x" else t.moved(0, d)
            continue
        if not sh.is_box():
            fail("shape on layer %s is not a box: %s" % (ly.get_info(li), sh))
        b = sh.box
        lo, hi = (b.left, b.right) if axis == "x" else (b.bottom, b.top)
        if axis == "x" and (b.bottom < span.bottom - int(round(0.0701 / dbu)) or b.top > span.top + int(round(0.0701 / dbu))):
            continue    # outside the channel row: gate heads and their contacts stay
        if lo >= a:
            sh.box = b.moved(d, 0) if axis == "x" else b.moved(0, d)
            moved += 1
        elif hi > a:
            sh.box = db.Box(b.left, b.bottom, b.right + d, b.top) if axis == "x" else db.Box(b.left, b.bottom, b.right, b.top + d)
            grown += 1
if grown == 0:
    fail("no box crosses the cut line")
ly.write(gds_out)
print("gds_stretch: %s (cell %s) stretched along %s at %s um by %s um: %d boxes grown, %d moved" %
      (top, src.name, axis, at, step, grown, moved))
