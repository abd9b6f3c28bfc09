# gds_ringcut.py: cut a slot across the bottom bar of one guard ring in a COPY of the layout GDS
# (KLayout Python): every top-cell shape of the ring's layers (Activ, pSD, Cont, Metal1) loses the
# slot, so the ring is no longer closed. Which ring: the HBT-only ring (a closed p+ tap whose hole
# holds npn13G2 and no MOS gate and no MIM) furthest to the left (the P side), or with ring=outer the
# ring around everything.
#   klayout -zz -rd gds_in=A.gds -rd gds_out=B.gds -rd top=CELL -rd width=UM [-rd ring=hbt|outer]
#           -r gds_ringcut.py
import sys
import klayout.db as db

def fail(msg):
    print("gds_ringcut: " + msg)
    sys.exit(1)

ly = db.Layout()
ly.read(gds_in)
tc = ly.cell(top)
if tc is None:
    fail("no cell " + top)
dbu = ly.dbu
which = globals().get("ring", "hbt")

def L(l, d=0):
    i = ly.find_layer(l, d)
    return db.Region(tc.begin_shapes_rec(i)) if i is not None else db.Region()

activ, psd, nwell = L(1), L(14), L(31)
gates = (L(5) & activ).merged()
mim = L(36).merged()
trans = L(26).merged()
ptap = ((activ & psd) - nwell).merged()
best = None
for poly in ptap.each():
    if poly.holes() == 0:
        continue
    for i in range(poly.holes()):
        hole = db.Region(db.Polygon([p for p in poly.each_point_hole(i)]))
        if which == "hbt":
            ok = not (trans & hole).is_empty() and (gates & hole).is_empty() and (mim & hole).is_empty()
        else:
            ok = (((gates + mim + trans) - hole).is_empty())
        if ok and (best is None or poly.bbox().left < best[0].bbox().left):
            best = (poly, hole.bbox())
if best is None:
    fail("no %s ring found" % which)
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
print("gds_ringcut: %s ring at %.3f..%.3f um: slot %.3f um wide at x = %.3f um on %d layers" %
      (which, bb.left * dbu, bb.right * dbu, w * dbu, x0 * dbu, n))
