# m1_space_at: two Metal1 bars 0.18 um apart (rule M1.b 0.18 um), added in an empty spot of a copy of the layout GDS
# (gds_space.py). At the rule's minimum space the kit's DRC must pass (the twin of the case one grid step under it).
set what   "Metal1 bars 0.18 um apart (rule M1.b 0.18 um)"
set view   gds
set check  drc
set expect pass
set gds    {gds_space.py layer 8/0 space 0.18 width 0.3 length 1.0}
