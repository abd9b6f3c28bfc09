# two symbol pins swapped: INP and INN exchange their pin boxes in th_<v>.sym (xschem takes the
# .subckt pin order from the symbol)
set what "two symbol pins swapped: INP <-> INN in a copy of th_<v>.sym"
set view xsym
set check {compare lvs}
proc damage {t} {
    set lb \x7b
    set n 0
    foreach p {INP INN} { incr n [regexp -all -- "\\x7bname=$p dir=" $t] }
    if {$n != 2} { faults::fail "the symbol has $n pin boxes INP/INN, want 2" }
    return [string map [list "${lb}name=INP dir=" "${lb}name=INN dir=" "${lb}name=INN dir=" "${lb}name=INP dir="] $t]
}
