# gds_ringcut.py: cut a slot across the bottom bar of one guard ring in a COPY of the layout GDS
# (KLayout Python): every top-cell shape of the ring's layers (Activ, pSD, Cont, Metal1) loses the
# slot, so the ring is no longer closed. Which ring: the HBT-only ring (a closed p+ tap whose hole
# holds npn13G2 and no MOS gate and no MIM) furthest to the left (the P side).
#   klayout -zz -rd gds_in=A.gds -rd gds_out=B.gds -rd top=CELL -rd width=UM -r gds_ringcut.py
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdslib

fail = gdslib.failer("gds_ringcut")
ly, tc = gdslib.open_top(gds_in, top, fail)
dbu = ly.dbu
best = gdslib.hbt_ring(ly, tc)
if best is None:
    fail("no HBT-only ring found")
poly, hb = best
bb = poly.bbox()
w = int(round(float(width) / dbu))
x0 = (bb.left + bb.right) // 2
cut = db.Box(x0, bb.bottom - 1, x0 + w, hb.bottom)
n = 0
for l, d in ((1, 0), (14, 0), (6, 0), (8, 0)):
    li = ly.find_layer(l, d)
    if li is None:
        continue
    shapes = tc.shapes(li)
    reg = db.Region(shapes)
    if (reg & db.Region(cut)).is_empty():
        continue
    shapes.clear()
    shapes.insert(reg - db.Region(cut))
    n += 1
if n == 0:
    fail("the slot crosses no ring layer")
ly.write(gds_out)
print("gds_ringcut: HBT-only ring at %.3f..%.3f um: slot %.3f um wide at x = %.3f um on %d layers" %
      (bb.left * dbu, bb.right * dbu, w * dbu, x0 * dbu, n))
