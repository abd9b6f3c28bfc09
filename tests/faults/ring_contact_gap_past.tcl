# ring_contact_gap_past: on the P side's HBT guard ring, a gap in the contact row one grid step (5 nm) past the
# largest the guard-ring check allows (every ring point within 1 um of a contact), in a copy of the
# layout GDS (gds_contgap.py, which finds that gap with the check's own rule). The check must fail on this one ring.
set what   "HBT ring contact gap one grid step past the largest allowed"
set view   gds
set check  guardring
set expect caught
set gds    {gds_contgap.py side past}
