# gdslib.py: what the GDS damage scripts of tests/faults/ share (KLayout Python, imported from the
# script's own folder): the copy's layout and top cell, a layer's shapes over the hierarchy, and
# the P side's HBT-only guard ring.
import sys
import klayout.db as db


def failer(tag):
    """fail(msg): print the script's tag and the reason, exit 1 (a fault that no longer applies fails)"""
    def fail(msg):
        print(tag + ": " + msg)
        sys.exit(1)
    return fail


def open_top(gds_in, top, fail):
    """the layout read from gds_in and its cell named top"""
    ly = db.Layout()
    ly.read(gds_in)
    tc = ly.cell(top)
    if tc is None:
        fail("no cell " + top)
    return ly, tc


def region(ly, tc, layer, datatype=0):
    """every shape of layer/datatype under tc, as one region (empty if the layout has no such layer)"""
    i = ly.find_layer(layer, datatype)
    return db.Region(tc.begin_shapes_rec(i)) if i is not None else db.Region()


def hbt_ring(ly, tc):
    """the P side's HBT-only guard ring: the leftmost closed p+ tap outside the n-wells whose hole
    holds an npn13G2 and no MOS gate and no MIM, as (ring polygon, hole box), or None"""
    activ, psd, nwell = region(ly, tc, 1), region(ly, tc, 14), region(ly, tc, 31)
    gates = (region(ly, tc, 5) & activ).merged()
    mim = region(ly, tc, 36).merged()
    trans = region(ly, tc, 26).merged()
    ptap = ((activ & psd) - nwell).merged()
    best = None
    for poly in ptap.each():
        for i in range(poly.holes()):
            hole = db.Region(db.Polygon([p for p in poly.each_point_hole(i)]))
            if not (trans & hole).is_empty() and (gates & hole).is_empty() and (mim & hole).is_empty():
                if best is None or poly.bbox().left < best[0].bbox().left:
                    best = (poly, hole.bbox())
    return best
