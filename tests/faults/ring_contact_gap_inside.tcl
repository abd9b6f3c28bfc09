# ring_contact_gap_inside: on the P side's HBT guard ring, a gap in the contact row at the
# largest the guard-ring check allows (every ring point within 1 um of a contact), in a copy of the
# layout GDS (gds_contgap.py, which finds that gap with the check's own rule). The check must pass (the twin of ring_contact_gap_past).
set what   "HBT ring contact gap at the largest allowed"
set view   gds
set check  guardring
set expect pass
set gds    {gds_contgap.py side inside}
