# open: on the P side, the EP trunk starts at the emitters: the tail's drain is cut off (an edit
# of a scratch copy of tcl/layout.tcl). LVS must fail: a net opened.
set what  "EP trunk cut off the tail's drain"
set view  source
set check lvs
set edits {
    tcl/layout.tcl
    "        lappend ys \[expr {\[dict get \$fp y_mid\] - 2 * \[dict get \$fp yo_s\]}\]\n"
    "        lappend ys \[expr {\[dict get \$fp y_mid\] - 2 * \[dict get \$fp yo_s\]}\]\n        if {\$side eq \"P\"} { set ys \[lrange \$ys 1 end\] }\n"
}
