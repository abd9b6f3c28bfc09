# npn_gds.py: write the kit's npn13G2 KLayout PCell, flattened, to GDS for Magic to read read-only
# (route B of the layout recipe). Run in the layout folder:
#   klayout -zz -rd expect=npn.expect -r scripts/npn_gds.py
# npn.expect (written by tcl/layout.tcl) names Nx, the cell and the geometry the layout assumes;
# the script stops with an error if the PCell draws anything else.
import os
import sys

import pya

expect_file = globals().get('expect', 'npn.expect')
exp = {}
with open(expect_file) as fh:
    for line in fh:
        k, *v = line.split()
        exp[k] = v
nx = int(exp['nx'][0])
cell = exp['cell'][0]

kl = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
sys.path.append(os.path.join(kl, 'python'))
sys.path.append(os.path.join(kl, 'python', 'pycell4klayout-api', 'source', 'python'))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(cell)
pc = ly.create_cell('npn13G2', 'SG13_dev', {'Nx': nx})
if pc is None:
    sys.exit('npn_gds: the kit has no npn13G2 PCell in library SG13_dev')
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
top.flatten(True)


def box_of(layer, dtype):
    li = ly.find_layer(layer, dtype)
    return pya.Region(top.begin_shapes_rec(li)) if li is not None else pya.Region()


def same(b, want):
    want = [round(float(x) * 1000) for x in want]
    return [b.left, b.bottom, b.right, b.top] == want


errors = []
if not same(top.bbox(), exp['bbox']):
    errors.append(f"bbox {top.dbbox()} != {exp['bbox']}")
m1 = box_of(8, 0)
m2 = box_of(10, 0)
for key, reg in (('C', m1), ('B', m1), ('E', m2)):
    want = pya.Box(*[round(float(x) * 1000) for x in exp[key]])
    hit = [p.bbox() for p in reg.each() if p.bbox() == want]
    if not hit:
        errors.append(f"{key} terminal box {exp[key]} not found")
if errors:
    print('npn_gds ERROR: the npn13G2 PCell differs from the layout model (tcl/layout.tcl npn_geom):')
    for e in errors:
        print('  ' + e)
    sys.exit(1)
ly.write(cell + '.gds')
print(f'npn_gds: wrote {cell}.gds (npn13G2 Nx={nx}, {top.dbbox()})')
