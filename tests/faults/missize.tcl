# missize: the P sampling switch drawn 25 % wider (a key device mis-sized), by an edit of a scratch
# copy of the generator's floorplan (tcl/layout.tcl), so that the block is redrawn around it.
# LVS must fail on the switch's W.
set what  "MSWP drawn 25 % wider (floorplan edit)"
set view  source
set check lvs
set edits {
    tcl/layout.tcl
    "        set wfs \[wf \$ms\]\n"
    "        set wfs \[wf \$ms\]\n        set wfs \[expr {round(\$wfs * 1.25 / 0.05) * 0.05}\]\n"
}
