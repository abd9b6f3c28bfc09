# lvs_fingers.py: the finger count check that KLayout LVS does not make.
# KLayout LVS folds the fingers of a MOS into one device and compares W and L only, so a switch
# drawn with 4 fingers of 1.365 um passes against ng=2 of 2.73 um. This compares, device kind by
# device kind, the multiset of (L, finger W, fingers) of the MOS instances in the layout top cell
# (each kit MOS generator cell is one device) with the CDL's (l, w/ng, ng).
#   klayout -zz -rd gds=FILE -rd top=CELL -rd cdl=FILE -r scripts/lvs_fingers.py
import re
import sys
from collections import Counter

import pya


def um(s):
    m = re.fullmatch(r'([0-9.eE+-]+)([a-zA-Z]*)', s)
    v = float(m.group(1))
    scale = {'': 1e6, 'u': 1.0, 'n': 1e-3, 'm': 1e3, 'p': 1e-6}[m.group(2).lower()[:1]]
    return v * scale


want = Counter()
for line in open(cdl):
    t = line.split()
    if not t or not t[0][0].upper() == 'M':
        continue
    model = t[5]
    kv = dict(x.split('=', 1) for x in t[6:] if '=' in x)
    ng = int(kv.get('ng', '1'))
    want[(model, round(um(kv['l']), 3), round(um(kv['w']) / ng, 3), ng)] += 1

ly = pya.Layout()
ly.read(gds)
topc = ly.cell(top)
if topc is None:
    sys.exit(f'lvs_fingers: no cell {top} in {gds}')
gp = ly.layer(5, 0)
act = ly.layer(1, 0)
have = Counter()
for inst in topc.each_inst():
    c = inst.cell
    m = re.match(r'(sg13_(lv|hv)_(n|p)mos)', c.name)
    if not m:
        continue
    gates = (pya.Region(c.begin_shapes_rec(gp)) & pya.Region(c.begin_shapes_rec(act))).merged()
    fingers = [g.bbox() for g in gates.each()]
    if not fingers:
        continue
    ws = {round(b.height() * ly.dbu, 3) for b in fingers}
    ls = {round(b.width() * ly.dbu, 3) for b in fingers}
    if len(ws) != 1 or len(ls) != 1:
        print(f'unequal fingers in {c.name}: W {sorted(ws)} L {sorted(ls)}')
        have[(m.group(1), -1, -1, len(fingers))] += inst.size()
        continue
    have[(m.group(1), ls.pop(), ws.pop(), len(fingers))] += inst.size()

ok = True
for k in sorted(set(want) | set(have)):
    if want[k] != have[k]:
        ok = False
        print(f'FINGERS {k[0]} L={k[1]} Wf={k[2]} nf={k[3]}: schematic {want[k]}, layout {have[k]}')
n = sum(want.values())
print(f'FINGERS {"PASS" if ok else "FAIL"} ({n} MOS in the schematic, {sum(have.values())} in the layout)')
sys.exit(0 if ok else 1)
