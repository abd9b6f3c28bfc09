# m3_space_under: two Metal3 bars 0.205 um apart (rule M3.b 0.21 um), added in an empty spot of a copy of the layout GDS
# (gds_space.py). One layout grid step (5 nm) under the rule: the kit's DRC must fail on this layer alone.
set what   "Metal3 bars 0.205 um apart (rule M3.b 0.21 um)"
set view   gds
set check  drc
set expect caught
set gds    {gds_space.py layer 30/0 space 0.205 width 0.3 length 1.0}
