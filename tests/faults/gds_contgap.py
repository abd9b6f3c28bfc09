# gds_contgap.py: open a gap in the contact row of one guard ring in a COPY of the layout GDS
# (KLayout Python), one layout grid step past (or, side=inside, at) the largest gap the guard-ring
# check allows. The check wants every point of a ring within maxgap of a contact (ring minus the
# ring's contacts sized by maxgap is empty, scripts/guardring.py). Here, on the bottom bar of the
# P side's HBT-only ring, the contacts right of the one nearest the bar's middle (A) are taken out
# over a window and set again: one at an edge-to-edge gap G from A, then the row at its own pitch.
# G is found on the 5 nm grid with the check's own rule: G* = the smallest gap that leaves a point
# of the ring uncovered; side=past plants G*, side=inside G* - 5 nm.
#   klayout -zz -rd gds_in=A.gds -rd gds_out=B.gds -rd top=CELL -rd side=past|inside [-rd maxgap=1.0]
#           -r gds_contgap.py
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdslib

fail = gdslib.failer("gds_contgap")
ly, tc = gdslib.open_top(gds_in, top, fail)
dbu = ly.dbu
mg = int(round(float(globals().get("maxgap", "1.0")) / dbu))
step = int(round(0.005 / dbu))
best = gdslib.hbt_ring(ly, tc)
if best is None:
    fail("no HBT-only ring found")
poly, hb = best
ring = db.Region(poly)
bb = poly.bbox()
ci = ly.find_layer(6, 0)
top_conts = [s for s in tc.shapes(ci).each() if s.is_box()]
bar = [s for s in top_conts if s.box.bottom >= bb.bottom and s.box.top <= hb.bottom and
       s.box.left >= bb.left and s.box.right <= bb.right]
if len(bar) < 6:
    fail("only %d contacts on the ring's bottom bar" % len(bar))
bar.sort(key=lambda s: s.box.left)
mid = (bb.left + bb.right) // 2
a = min(bar, key=lambda s: abs(s.box.center().x - mid)).box
pitch = min(s.box.left - a.left for s in bar if s.box.left > a.left)
cw = a.width()
window = int(round(6.0 / dbu))
all_conts = gdslib.region(ly, tc, 6)
removed = [s for s in bar if a.right < s.box.left and s.box.right <= a.right + window]

def planted(g):
    # one contact at gap g from A, then the row at its own pitch to the window's end
    new = []
    x = a.right + g
    while x + cw <= a.right + window:
        new.append(db.Box(x, a.bottom, x + cw, a.top))
        x += pitch
    return new

def uncovered(g):
    c = all_conts.dup()
    for s in removed:
        c -= db.Region(s.box)
    for b in planted(g):
        c += db.Region(b)
    return not (ring - (c & ring).sized(mg)).is_empty()

base = pitch - cw
if uncovered(base):
    fail("the ring is uncovered already at its own pitch")
g = base
while not uncovered(g):
    g += step
    if g > window // 2:
        fail("no gap up to %.3f um uncovers the ring" % (g * dbu))
gstar = g
g = gstar if side == "past" else gstar - step
shapes = tc.shapes(ci)
for s in removed:
    shapes.erase(s)
for b in planted(g):
    shapes.insert(b)
ly.write(gds_out)
print("gds_contgap: HBT ring at %.3f um: contact gap %.3f um after the contact at x = %.3f um "
      "(the check's largest allowed gap %.3f um; %s)" % (bb.left * dbu, g * dbu, a.right * dbu,
                                                        (gstar - step) * dbu, side))
