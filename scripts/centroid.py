# centroid.py: common-centroid check of the hold-capacitor units (KLayout Python).
#   klayout -zz -rd gds=FILE -rd top=CELL [-rd tol=0.01] [-rd nets=OUTP,OUTN] -r scripts/centroid.py
# Every MIM (36/0) polygon is one cap_cmim unit. Its net comes from the layout's connectivity
# (pya.LayoutToNetlist on the flattened cell): MIM top plate -> Vmim/TopVia1 -> TopMetal1 -> TopVia2
# -> TopMetal2, and the whole metal stack below (Metal1..Metal5 and their vias), so a unit reached
# by any metal route counts; the MIM is not connected to its Metal5 bottom plate (VSS). The two
# nets are those of the pin labels OUTP and OUTN (text layer <metal>/25; Magic writes them on
# TopMetal2, 134/25, and the kit's LVS deck takes them as pins). PASS needs
#   1. OUTP and OUTN two different nets, every unit on one of them, as many units on each, all
#      units of one size;
#   2. the area-weighted centroids of the OUTP and OUTN units within tol um of each other;
#   3. the units on a full rows x columns grid whose rows and columns alternate P/N (no two
#      units of one net next to each other along a row or a column).
# tol 0.01 um: the generator puts every coordinate on a 0.005 um grid (layout::snap) and places
# the units by their corners, so each unit centre may sit up to one 0.005 um step off its ideal
# place in x and in y; rounding alone can part the two centroids by up to 0.005 * sqrt(2) =
# 0.007 um. A misplaced unit moves a centroid by a pitch over the unit count (several um).
import math
import sys

import pya

tol = float(globals().get('tol', '0.01'))                  # um
pnet, nnet = globals().get('nets', 'OUTP,OUTN').split(',')
ly = pya.Layout()
ly.read(gds)
tc = ly.cell(top)
if tc is None:
    print(f'COMMON CENTROID {top}: FAIL: no cell {top} in {gds}')
    sys.exit(1)
tc.flatten(-1, True)        # one circuit: every net (and every probe) is a top-level one
dbu = ly.dbu

# ---- connectivity (GDS layer/datatype of the kit's LVS deck, layers_definitions.lvs)
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, tc, []))


def mk(l, d=0):
    return l2n.make_layer(ly.layer(l, d), f'l{l}_{d}')


metals = [8, 10, 30, 50, 67, 126, 134]          # Metal1..Metal5, TopMetal1, TopMetal2
vias = [19, 29, 49, 66, 125, 133]               # Via1..Via4, TopVia1, TopVia2 (metal i to i+1)
M = {m: mk(m) for m in metals}
mim = mk(36)
raw_vmim, raw_tv1 = mk(129), mk(125)
# as in the LVS deck: Vmim or TopVia1 inside the MIM joins the top plate to TopMetal1; TopVia1
# elsewhere joins Metal5 to TopMetal1
mimvia = (raw_vmim + raw_tv1) & mim
l2n.register(mimvia, 'mimvia')
tv1 = raw_tv1 - mim
l2n.register(tv1, 'tv1')
V = {v: mk(v) for v in vias if v != 125}
V[125] = tv1
for m in metals:
    l2n.connect(M[m])
for lo, v, hi in zip(metals, vias, metals[1:]):
    l2n.connect(V[v])
    l2n.connect(M[lo], V[v])
    l2n.connect(V[v], M[hi])
l2n.connect(mim)
l2n.connect(mimvia)
l2n.connect(mim, mimvia)
l2n.connect(mimvia, M[126])
l2n.extract_netlist()


def centre(poly):
    """area and area-weighted centroid (um) of a polygon without holes (shoelace)"""
    pts = [(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()]
    a = cx = cy = 0.0
    for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
        c = x0 * y1 - x1 * y0
        a += c
        cx += (x0 + x1) * c
        cy += (y0 + y1) * c
    return abs(a) / 2, cx / (3 * a), cy / (3 * a)


def inner_point(poly):
    """a point inside the polygon (the centre of its first convex piece)"""
    return poly.decompose_convex()[0].bbox().center()


# ---- the two nets, from their labels
label_net = {}
for m in metals:
    ti = ly.find_layer(m, 25)
    if ti is None:
        continue
    for it in tc.begin_shapes_rec(ti):
        sh = it.shape()
        if sh.is_text() and sh.text.string in (pnet, nnet):
            n = l2n.probe_net(M[m], it.trans() * pya.Point(sh.text.x, sh.text.y))
            if n is not None:
                label_net.setdefault(sh.text.string, set()).add(n.cluster_id)
fails = []
for name in (pnet, nnet):
    if len(label_net.get(name, ())) != 1:
        fails.append(f'{name}: {len(label_net.get(name, ()))} nets carry its label (need 1)')
if not fails and label_net[pnet] == label_net[nnet]:
    fails.append(f'{pnet} and {nnet} are one net (short)')
if fails:
    print(f'COMMON CENTROID {top}: FAIL: {"; ".join(fails)}')
    sys.exit(1)
cid = {next(iter(label_net[pnet])): 'P', next(iter(label_net[nnet])): 'N'}

# ---- the units
units = []    # (side P/N/?, area um2, cx, cy, w, h)
for poly in pya.Region(tc.begin_shapes_rec(ly.layer(36, 0))).merged().each():
    n = l2n.probe_net(mim, inner_point(poly))
    side = cid.get(n.cluster_id, '?') if n is not None else '?'
    a, x, y = centre(poly)
    b = poly.bbox()
    units.append((side, a, x, y, b.width() * dbu, b.height() * dbu))
if not units:
    print(f'COMMON CENTROID {top}: FAIL: no MIM unit')
    sys.exit(1)
for s, a, x, y, w, h in units:
    if s == '?':
        fails.append(f'unit at {x:.3f},{y:.3f} um is on neither {pnet} nor {nnet}')
side_units = {s: [u for u in units if u[0] == s] for s in 'PN'}
np_, nn_ = len(side_units['P']), len(side_units['N'])
print(f'units: {len(units)} MIM, {np_} on {pnet}, {nn_} on {nnet}')
if np_ != nn_:
    fails.append(f'{np_} units on {pnet}, {nn_} on {nnet}')
sizes = {}
for u in units:
    sizes.setdefault((round(u[4], 3), round(u[5], 3)), []).append(u)
print('unit sizes: ' + ', '.join(f'{w:.3f} x {h:.3f} um ({len(us)})' for (w, h), us in sorted(sizes.items())))
if len(sizes) > 1:
    fails.append('units not all the same size: ' +
                 ', '.join(f'{w:.3f} x {h:.3f} um at ' + ' '.join(f'{u[2]:.2f},{u[3]:.2f}' for u in us)
                           for (w, h), us in sorted(sizes.items(), key=lambda kv: len(kv[1]))[:-1]))

# ---- centroids (area-weighted)
cen = {}
for s in 'PN':
    us = side_units[s]
    A = sum(u[1] for u in us)
    if A > 0:
        cen[s] = (sum(u[1] * u[2] for u in us) / A, sum(u[1] * u[3] for u in us) / A)
        print(f'centroid {pnet if s == "P" else nnet}: {cen[s][0]:.4f}, {cen[s][1]:.4f} um ({len(us)} unit(s), {A:.2f} um2)')

# ---- grid and P/N map
tolg = min(min(u[4], u[5]) for u in units) / 2     # um: centres closer than half a unit share a row/column


def levels(vals):
    out = []
    for v in sorted(vals):
        if not out or v - out[-1][-1] > tolg:
            out.append([v])
        else:
            out[-1].append(v)
    return [sum(g) / len(g) for g in out]


xs, ys = levels([u[2] for u in units]), levels([u[3] for u in units])
R, C = len(ys), len(xs)
grid = [[None] * C for _ in range(R)]


def nearest(ls, v):
    return min(range(len(ls)), key=lambda i: abs(ls[i] - v))


for u in units:
    r, c = nearest(ys, u[3]), nearest(xs, u[2])
    grid[r][c] = '*' if grid[r][c] else u[0]      # '*': two units in one cell
print(f'map ({R} rows x {C} columns, top row first; P = {pnet}, N = {nnet}, ? = neither, . = empty):')
for r in reversed(range(R)):
    print('  ' + ' '.join(g or '.' for g in grid[r]))
full = all(g in ('P', 'N', '?') for row in grid for g in row) and len(units) == R * C
interleave = None
if not full:
    fails.append(f'units not on a full {R} x {C} grid')
elif not any('?' in row for row in grid):
    same = [f'row {r} columns {c}-{c + 1}' for r in range(R) for c in range(C - 1) if grid[r][c] == grid[r][c + 1]]
    same += [f'column {c} rows {r}-{r + 1}' for c in range(C) for r in range(R - 1) if grid[r][c] == grid[r + 1][c]]
    if same:
        interleave = f'not interleaved, same net side by side at {", ".join(same)} (row 0 = bottom, column 0 = left)'
    else:
        print('interleave: every row and column alternates P/N')

if len(cen) == 2:
    dx, dy = cen['P'][0] - cen['N'][0], cen['P'][1] - cen['N'][1]
    off = math.hypot(dx, dy)
    print(f'centroid offset {pnet} - {nnet}: dx {dx:.4f} um, dy {dy:.4f} um, |d| {off:.4f} um (tolerance {tol} um)')
    if off > tol:
        why = f'centroid offset {off:.3f} um > {tol} um'
        # both centroids must sit on the array centre: sum of P column (row) indices = n (C-1)/2
        if full and np_ == nn_ and (np_ * (C - 1) % 2 or np_ * (R - 1) % 2):
            why += f' (no common centroid exists for {np_} unit(s) per side on a {R} x {C} grid)'
        fails.append(why)
if interleave:
    fails.append(interleave)

if fails:
    for s in fails:
        print(s)
    print(f'COMMON CENTROID {top}: FAIL: {"; ".join(fails)}')
    sys.exit(1)
w, h = next(iter(sizes))
print(f'COMMON CENTROID {top}: PASS ({np_} {pnet} + {nn_} {nnet} units of {w:.3f} x {h:.3f} um, '
      f'centroid offset {off:.4f} um <= {tol} um, rows and columns alternate)')
sys.exit(0)
