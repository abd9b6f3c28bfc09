# short: on the P side, a Metal3 bar across the switch joins the OUTP strap and the EP strap (an
# edit of a scratch copy of tcl/cells/switch_nmos.tcl). LVS must fail: two nets shorted.
set what  "OUTP strap shorted to the EP strap (Metal3)"
set view  source
set check lvs
set edits {
    tcl/cells/switch_nmos.tcl
    "        set d \[dict get \$r MD\$side\]\n"
    "        if {\$side eq \"P\"} {\n            rect metal3 \[expr {\[dict get \$fp x_s\] - 0.2}\] \[expr {\$ys - \$yo}\] \[expr {\[dict get \$fp x_s\] + 0.2}\] \$y_mid\n        }\n        set d \[dict get \$r MD\$side\]\n"
}
