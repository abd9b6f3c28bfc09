# l_step: the P side's dummy MDP one layout grid step (5 nm) longer, in a copy of the layout GDS:
# its cell is cloned and stretched in x across the gate stem inside the channel row (the stem and
# the diffusion grow by 5 nm, the drain strip moves with them, the gate heads stay). The kit's LVS
# compares MOS L exactly (no tolerance set for sg13_lv_nmos), so 5 nm is past it. LVS alone must
# fail: DRC, guard ring and centroid stay clean.
set what  "MDP L + 5 nm (one grid step)"
set view  gds
set check lvs
set clean {drc guardring centroid}
set gds   {gds_stretch.py dev MDP axis x at 0.000 step 0.005}
