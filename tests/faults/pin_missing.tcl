# pin_missing: the INN pin's label and port taken out of a copy of the generated Magic script (the
# net is drawn, unlabelled). LVS over the pins must fail on this one pin while the others match.
set what  "INN pin label and port removed"
set view  magic
set check lvs
proc damage {text} {
    set lines [split $text \n]
    set i [faults::one_line $lines {^label INN c }]
    if {![string match "box values *" [lindex $lines [expr {$i - 1}]]] || ![string match "*port make*" [lindex $lines [expr {$i + 1}]]]} {
        faults::fail "the INN label is not drawn as box, label, port make"
    }
    return [join [lreplace $lines [expr {$i - 1}] [expr {$i + 1}]] \n]
}
