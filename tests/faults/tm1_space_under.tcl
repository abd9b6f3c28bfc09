# tm1_space_under: two TopMetal1 bars 1.635 um apart (rule TM1.b 1.64 um), added in an empty spot of a copy of the layout GDS
# (gds_space.py). One layout grid step (5 nm) under the rule: the kit's DRC must fail on this layer alone.
set what   "TopMetal1 bars 1.635 um apart (rule TM1.b 1.64 um)"
set view   gds
set check  drc
set expect caught
set gds    {gds_space.py layer 126/0 space 1.635 width 1.8 length 4.0}
