# missize: the P sampling switch drawn 25 % wider (a key device mis-sized), by an edit of a scratch
# copy of the switch cell's footprint and drawing (tcl/cells/switch_nmos.tcl), so that the block is redrawn around it.
# LVS must fail on the switch's W.
set what  "MSWP drawn 25 % wider (floorplan edit)"
set view  source
set check lvs
set edits {
    tcl/cells/switch_nmos.tcl
    "        set wfs \[wf \$ms\]\n"
    "        set wfs \[expr {round(\[wf \$ms\] * 1.25 / 0.05) * 0.05}\]\n"
    tcl/cells/switch_nmos.tcl
    "        set g \[mos MSW\$side nmos \[wf \$d\]"
    "        set g \[mos MSW\$side nmos \[expr {\$side eq \"P\" ? \[dict get \$fp wfs\] : \[wf \$d\]}\]"
}
