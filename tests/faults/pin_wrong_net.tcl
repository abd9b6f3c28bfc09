# pin_wrong_net: the OUTN pin's label moved onto the OUTP net (the OUTP label's own TopMetal2 spot,
# 0.3 um aside) in a copy of the generated Magic script. LVS over the pins must fail on this one pin.
set what  "OUTN pin label on the OUTP net"
set view  magic
set check lvs
proc damage {text} {
    set lines [split $text \n]
    set ip [faults::one_line $lines {^label OUTP c }]
    set in [faults::one_line $lines {^label OUTN c }]
    lassign [lindex $lines [expr {$ip - 1}]] - - x0 y0 x1 y1
    lset lines [expr {$in - 1}] [format "box values %.3f %.3f %.3f %.3f" $x0 [expr {$y0 + 0.3}] $x1 [expr {$y1 + 0.3}]]
    return [join $lines \n]
}
