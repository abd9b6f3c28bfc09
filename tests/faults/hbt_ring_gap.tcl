# hbt_ring_gap: a slot of one layout grid step (5 nm) cut across the P side's HBT guard ring (all
# its layers) in a copy of the layout GDS (gds_ringcut.py): that ring is open while the N side's
# and the outer ring stay closed. The guard-ring check over every npn must fail.
set what  "P-side HBT ring cut by a 5 nm slot"
set view  gds
set check guardring
set gds   {gds_ringcut.py width 0.005}
