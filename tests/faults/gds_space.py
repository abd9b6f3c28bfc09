# gds_space.py: add two bars of one metal layer at a given spacing in an empty spot of a COPY of the
# layout GDS (KLayout Python), for the DRC spacing checks layer by layer: at the rule's minimum
# space the copy stays clean, one grid step under it the kit's DRC must fail. The spot is the first
# place, scanned over the block inside its outer ring on a 1 um grid, where a margin of 3 um around
# both bars holds nothing of that layer, of the layers next to it (vias above and below) and no MIM.
#   klayout -zz -rd gds_in=A.gds -rd gds_out=B.gds -rd top=CELL -rd layer=L/D -rd space=UM
#           -rd width=UM -rd length=UM -r gds_space.py
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdslib

fail = gdslib.failer("gds_space")
ly, tc = gdslib.open_top(gds_in, top, fail)
dbu = ly.dbu
ln, dt = [int(x) for x in layer.split("/")]
# the metal and its neighbours in the stack: (metal, via below, via above)
near = {8: [(8, 0), (6, 0), (19, 0)], 30: [(30, 0), (29, 0), (49, 0)], 126: [(126, 0), (125, 0), (133, 0), (36, 0), (129, 0)]}
if ln not in near:
    fail("layer %s has no neighbour list" % layer)
occ = db.Region()
for l, d in near[ln]:
    occ += gdslib.region(ly, tc, l, d)
occ.merge()
sp, w, le = [int(round(float(v) / dbu)) for v in (space, width, length)]
margin = int(round(3.0 / dbu))
bb = tc.bbox()
step = int(round(1.0 / dbu))
found = None
y = bb.bottom + 2 * margin
while y + le + 2 * margin < bb.top and found is None:
    x = bb.left + 2 * margin
    while x + 2 * w + sp + 2 * margin < bb.right:
        area = db.Box(x - margin, y - margin, x + 2 * w + sp + margin, y + le + margin)
        if (occ & db.Region(area)).is_empty():
            found = (x, y)
            break
        x += step
    y += step
if found is None:
    fail("no empty spot for two %s bars" % layer)
x, y = found
li = ly.layer(ln, dt)
tc.shapes(li).insert(db.Box(x, y, x + w, y + le))
tc.shapes(li).insert(db.Box(x + w + sp, y, x + 2 * w + sp, y + le))
ly.write(gds_out)
print("gds_space: two %s bars %.3f x %.3f um, %.3f um apart, at %.3f, %.3f um" %
      (layer, w * dbu, le * dbu, sp * dbu, x * dbu, y * dbu))
