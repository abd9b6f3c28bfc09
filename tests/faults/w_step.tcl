# w_step: the N side's dummy MDN one layout grid step (5 nm) wider, in a copy of the layout GDS:
# its cell is cloned and stretched in y across the channel's top end (Activ and gate stem grow
# by 5 nm, the gate head moves with them, contacts and strips keep their size). The kit's LVS
# compares MOS W exactly (its deck sets no tolerance for sg13_lv_nmos; KLayout's default is exact),
# so 5 nm is past it. LVS alone must fail: DRC, guard ring and centroid stay clean.
set what  "MDN W + 5 nm (one grid step)"
set view  gds
set check lvs
set clean {drc guardring centroid}
set gds   {gds_stretch.py dev MDN axis y at top-0.065 step 0.005}
