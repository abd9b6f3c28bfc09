# ccswap: the two hold-cap units of column 0 trade rows (N N P .. / P P N ..) with their routing, by
# an edit of a scratch copy of the cap map in tcl/cells/hold_caps.tcl: connectivity, LVS, DRC and the guard
# ring stay clean, the centroids part and row neighbours repeat. The common-centroid check must fail.
set what  "P and N hold-cap units of column 0 swapped"
set view  source
set check centroid
set clean {lvs guardring}
set edits {
    tcl/cells/hold_caps.tcl
    "        return \$m\n    \}\n\n    # the whole array"
    "        set a \[lindex \$m 0 0\]\n        lset m 0 0 \[lindex \$m 1 0\]\n        lset m 1 0 \$a\n        return \$m\n    \}\n\n    # the whole array"
}
