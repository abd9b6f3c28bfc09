# ringgap: a 1 um gap cut in the bottom bar of the outer guard ring (all its layers), by an edit of
# a scratch copy of tcl/layout.tcl. The guard-ring check must fail.
set what  "1 um gap in the outer guard ring"
set view  source
set check guardring
set edits {
    tcl/layout.tcl
    "        ptap_ring -\$X \$ring_w \$X \$Y\n"
    "        ptap_ring -\$X \$ring_w \$X \$Y \[list \[expr {\$X - 4.0}\] \[expr {\$X - 3.0}\]\]\n"
}
