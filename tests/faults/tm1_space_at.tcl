# tm1_space_at: two TopMetal1 bars 1.64 um apart (rule TM1.b 1.64 um), added in an empty spot of a copy of the layout GDS
# (gds_space.py). At the rule's minimum space the kit's DRC must pass (the twin of the case one grid step under it).
set what   "TopMetal1 bars 1.64 um apart (rule TM1.b 1.64 um)"
set view   gds
set check  drc
set expect pass
set gds    {gds_space.py layer 126/0 space 1.64 width 1.8 length 4.0}
