# m1_space_under: two Metal1 bars 0.175 um apart (rule M1.b 0.18 um), added in an empty spot of a copy of the layout GDS
# (gds_space.py). One layout grid step (5 nm) under the rule: the kit's DRC must fail on this layer alone.
set what   "Metal1 bars 0.175 um apart (rule M1.b 0.18 um)"
set view   gds
set check  drc
set expect caught
set gds    {gds_space.py layer 8/0 space 0.175 width 0.3 length 1.0}
