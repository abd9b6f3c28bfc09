# nwell_tap: the n+ tap of the P side's pmos switch NWell not drawn (its VDD strap stays), by an edit
# of a scratch copy of the switch cell's drawing (tcl/cells/switch_tg.tcl), the N side's tap kept:
# the NWell under MSBP and MDBP floats. LVS must fail: the two pmos's bulk is no longer on VDD.
# For the transmission-gate members only (switch kind tg).
set what  "P side pmos NWell tap not drawn (N side's kept)"
set view  source
set check lvs
set kinds tg
set edits {
    tcl/cells/switch_tg.tcl
    "        ntap_bar \[expr {\$x0 + 0.31}\] \$yt0 \[expr {\$x1 - 0.31}\] \$yt1\n"
    "        if {\$side ne \"P\"} { ntap_bar \[expr {\$x0 + 0.31}\] \$yt0 \[expr {\$x1 - 0.31}\] \$yt1 }\n"
}
