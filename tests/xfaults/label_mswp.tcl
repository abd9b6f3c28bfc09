# one net label moved: the SW label at the end of switch MSWP's gate wire dragged 20 units left,
# off the wire's end (the gate is left on a net of its own)
set what "one net label moved: SW at MSWP's gate 20 units off its wire in a copy of th_<v>.sch"
set view xsch
set check {compare lvs}
source [file join [file dirname [info script]] lib.tcl]
proc damage {t} {
    set lb $xfaults::lb; set rb $xfaults::rb
    set lines [split $t \n]
    lassign [xfaults::inst $lines MSWP] i x y
    # the gate pin of the kit symbol is at (-20, 0); its wire runs 20 units left to the label
    set lx [expr {$x - 40}]
    set pre "C ${lb}lab_pin.sym${rb} $lx $y 0 0 "
    set j [xfaults::line_with $lines $pre " lab=SW$rb"]
    lset lines $j "C ${lb}lab_pin.sym${rb} [expr {$lx - 20}] $y 0 0 [string range [lindex $lines $j] [string length $pre] end]"
    return [join $lines \n]
}
