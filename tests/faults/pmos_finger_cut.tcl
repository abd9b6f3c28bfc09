# pmos_finger_cut: one finger of the P side's pmos switch MSBP cut, in a copy of the generated Magic
# script: the gencell drawn with one finger fewer at the same finger width, its lower-left corner
# kept (so the remaining fingers stay on their straps). LVS must fail on the device's W and finger
# count. For the transmission-gate members only (switch kind tg).
set what  "MSBP drawn with one finger fewer (same finger width)"
set view  magic
set check lvs
set kinds tg
proc damage {text} {
    set nf [faults::gencell_param $text MSBP nf]
    if {$nf < 2} { faults::fail "MSBP has $nf finger: none to cut" }
    set text [faults::set_gencell_param $text MSBP nf [expr {$nf - 1}]]
    return [faults::place_low $text MSBP]
}
