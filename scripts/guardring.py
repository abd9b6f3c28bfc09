# guardring.py: guard-ring presence check (KLayout Python).
#   klayout -zz -rd gds=FILE -rd top=CELL [-rd maxgap=1.0] [-rd net=VSS] -r scripts/guardring.py
# A guard ring is a p+ substrate tap, ptap = (Activ & pSD) - NWell, that forms a closed polygon
# (one with a hole) and that
#   - carries contacts everywhere: no point of the ring is more than maxgap um from a Cont,
#   - is covered by a closed Metal1 ring (Metal1 & ring has a hole around the same devices).
# PASS needs
#   1. an outer guard ring whose hole holds every device (MOS gates, MIM, npn TRANS), with the
#      Metal1 of the ring labelled `net` (VSS), and
#   2. for every npn13G2, a guard ring whose hole holds that npn and no MOS gate and no MIM
#      (the npn PCell's own uncontacted tap ring does not count).
import sys

import pya

maxgap = float(globals().get('maxgap', '1.0'))
net = globals().get('net', 'VSS')
ly = pya.Layout()
ly.read(gds)
tc = ly.cell(top)
if tc is None:
    print(f'GUARD RING: FAIL, no cell {top} in {gds}')
    sys.exit(1)


def L(l, d=0):
    i = ly.find_layer(l, d)
    return pya.Region(tc.begin_shapes_rec(i)) if i is not None else pya.Region()


dbu = ly.dbu
activ, psd, nwell = L(1), L(14), L(31)
cont, metal1 = L(6), L(8)
gates = (L(5) & activ).merged()
mim = L(36).merged()
trans = L(26).merged()
devices = gates + mim + trans
ptap = ((activ & psd) - nwell).merged()
g = int(round(maxgap / dbu))


def holes_of(poly):
    for i in range(poly.holes()):
        yield pya.Region(pya.Polygon([p for p in poly.each_point_hole(i)]))


rings = []     # (ring region, [hole regions of its closed Metal1])
for poly in ptap.each():
    if poly.holes() == 0:
        continue
    ring = pya.Region(poly)
    c = cont & ring
    uncovered = ring - c.sized(g)
    if c.is_empty() or not uncovered.is_empty():
        continue
    m1holes = []
    for mp in (metal1 & ring).merged().each():
        m1holes.extend(holes_of(mp))
    if m1holes:
        rings.append((ring, m1holes))

ok = True
lines = []
# 1. outer ring
outer = None
for ring, hs in rings:
    for h in hs:
        if (devices - h).is_empty():
            outer = (ring, h)
            break
    if outer:
        break
if outer is None:
    ok = False
    lines.append('no closed, contacted p+ ring with Metal1 around all devices')
else:
    ring, h = outer
    bb = ring.bbox()
    ncont = (cont & ring).count()
    # the ring's Metal1 must carry the ground label
    m1ring = (metal1 & ring)
    labelled = False
    ti = ly.find_layer(8, 25)
    if ti is not None:
        for it in tc.begin_shapes_rec(ti):
            sh = it.shape()
            if sh.is_text() and sh.text.string == net:
                pt = it.trans() * sh.text.trans.disp
                box = pya.Region(pya.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
                if not (box & m1ring).is_empty():
                    labelled = True
    lines.append(f'outer ring {bb.left*dbu:.2f},{bb.bottom*dbu:.2f}..{bb.right*dbu:.2f},{bb.top*dbu:.2f} um, '
                 f'{ncont} contacts, closed Metal1, {devices.count()} device shapes inside')
    if not labelled:
        ok = False
        lines.append(f'outer ring Metal1 carries no {net} label')
# 2. a ring of its own around every npn
nq = 0
for t in trans.each():
    nq += 1
    tr = pya.Region(t)
    found = False
    for ring, hs in rings:
        for h in hs:
            if (tr - h).is_empty() and (gates & h).is_empty() and (mim & h).is_empty():
                found = True
                break
        if found:
            break
    if not found:
        ok = False
        b = t.bbox()
        lines.append(f'npn at {b.center().x*dbu:.2f},{b.center().y*dbu:.2f} has no guard ring of its own')
lines.append(f'{nq} npn, each inside an HBT-only guard ring' if ok and nq else f'{nq} npn checked')
for s in lines:
    print(s)
print(f'GUARD RING {top}: {"PASS" if ok else "FAIL"}')
sys.exit(0 if ok else 1)
