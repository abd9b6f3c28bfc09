# gds_xor.py: KLayout XOR of two layouts, layer by layer over the flattened top cells (a refactor
# of the generator must leave the drawn geometry unchanged).
#   klayout -zz -rd ga=A.gds -rd gb=B.gds -r scripts/gds_xor.py     prints "XOR: N layers compared, M differences"
import klayout.db as db
import sys
a = db.Layout(); a.read(ga)
b = db.Layout(); b.read(gb)
ta = a.top_cell(); tb = b.top_cell()
n = 0; layers = 0
for li in a.layer_indexes():
    info = a.get_info(li)
    lb = b.find_layer(info)
    ra = db.Region(ta.begin_shapes_rec(li))
    rb = db.Region(tb.begin_shapes_rec(lb)) if lb is not None else db.Region()
    x = ra ^ rb
    layers += 1
    if not x.is_empty():
        n += x.count()
        print("XOR differs on", info, x.count())
for li in b.layer_indexes():
    if a.find_layer(b.get_info(li)) is None and not db.Region(tb.begin_shapes_rec(li)).is_empty():
        n += 1; print("layer only in B:", b.get_info(li))
print("XOR: %d layers compared, %d differences" % (layers, n))
sys.exit(1 if n else 0)
