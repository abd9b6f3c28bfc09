# lyrdb_count.py: count DRC violations in every .lyrdb of a run folder (main deck and the maximal
# deck report, whether run_drc.py merged them or not; identical items are counted once).
#   klayout -zz -rd dir=RUN_DIR -r scripts/lyrdb_count.py
# Prints one line per rule and cell, then "TOTAL n" (n = -1 if no report was found).
import glob
import os

import pya

files = sorted(glob.glob(os.path.join(dir, '*.lyrdb')))
seen = set()
count = {}
for fn in files:
    db = pya.ReportDatabase('')
    db.load(fn)
    for it in db.each_item():
        cat = db.category_by_id(it.category_id()).name()
        cell = db.cell_by_id(it.cell_id()).name()
        vals = tuple(str(v) for v in it.each_value())
        key = (cat, cell, vals)
        if key in seen:
            continue
        seen.add(key)
        count[(cat, cell)] = count.get((cat, cell), 0) + 1
for (cat, cell), n in sorted(count.items()):
    print(f'{cat:12s} {cell:32s} {n}')
print(f'REPORTS {len(files)}')
print(f'TOTAL {sum(count.values()) if files else -1}')
