# nwell_tap_drc: the damage of nwell_tap (the P side's pmos NWell tap not drawn, the N side's kept),
# held to the DRC this time: the kit's maximal deck must fail it on LU.a (P+Activ inside an NWell
# with no nSD-NWell tie within 20 um). For the transmission-gate members only (switch kind tg).
set what  "P side pmos NWell tap not drawn (N side's kept), DRC"
set view  source
set check drc
set kinds tg
set edits {
    tcl/cells/switch_tg.tcl
    "        ntap_bar \[expr {\$x0 + 0.31}\] \$yt0 \[expr {\$x1 - 0.31}\] \$yt1\n"
    "        if {\$side ne \"P\"} { ntap_bar \[expr {\$x0 + 0.31}\] \$yt0 \[expr {\$x1 - 0.31}\] \$yt1 }\n"
}
