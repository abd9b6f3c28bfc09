# spacing: on the P side, an EP Metal3 tab 0.12 um from the VDD line (rule M3.b: 0.21 um), by an
# edit of a scratch copy of tcl/cells/ef_array.tcl. DRC must fail.
set what  "EP Metal3 tab 0.12 um from VDD (M3.b 0.21 um)"
set view  source
set check drc
set edits {
    tcl/cells/ef_array.tcl
    "            hwire metal1 \[expr {-\[dict get \$fp X_in\] - 0.1}\] \[expr {\$rl + 0.1}\] \$yb 0.6\n        \}\n"
    "            hwire metal1 \[expr {-\[dict get \$fp X_in\] - 0.1}\] \[expr {\$rl + 0.1}\] \$yb 0.6\n        \}\n        if {\$side eq \"P\"} {\n            set xt \[expr {\$cr - \$bw / 2.0 - (\$cols - 1) * \$bw + 1.5}\]\n            rect metal3 \[expr {\$xt - 0.2}\] \[expr {\$yq0 + 0.5}\] \[expr {\$xt + 0.2}\] \[expr {\$y_g - 0.4 - 0.12}\]\n        }\n"
}
