#!/usr/bin/env tclsh
# deck_jobs.tcl DIR < decks: one pool job line per deck of DIR ("cost<TAB>command", scripts/pool.sh),
# cost = an estimate of the deck's run time from its text, for the longest-first order only:
# simulated time (the first tran's stop time) x blocks (XDUT instances) x runs (Monte Carlo loops)
# x 1.3 on an extracted netlist (measured 1.0-1.6 x the schematic's per deck on fast200_nmos).
set dir [lindex $argv 0]
set here [file dirname [file normalize [info script]]]
# a SPICE number with its scale suffix (1e-9, 40n, 5p) -> seconds
proc spice_num {s} {
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumk])?s?$} $s -> v sfx]} {
        set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
        set k [string tolower $sfx]
        return [expr {$v * ($k eq "" ? 1.0 : [dict get $scale $k])}]
    }
    return 0.0
}
proc estimate_s {text} {
    set tstop_s 0.0; set blocks 0; set runs 1; set pex 1.0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$tstop_s == 0.0 && [regexp {^tran\s+\S+\s+(\S+)} $l -> ts]} { set tstop_s [spice_num $ts] }
        if {[regexp -nocase {^XDUT} $l]} { incr blocks }
        if {[regexp {^while run < ([0-9]+)} $l -> n]} { set runs $n }
        if {[regexp {^\.include .*\.pex[^ ]*\.spice} $l]} { set pex 1.3 }
    }
    # about 0.1 s of one core per simulated ns of one block (sch, fast200_nmos)
    return [expr {0.1e9 * $tstop_s * max($blocks, 1) * $runs * $pex}]
}
while {[gets stdin deck] >= 0} {
    if {$deck eq ""} continue
    set f [open [file join $dir $deck]]; set text [read $f]; close $f
    puts [format "%.1f\t%s %s %s" [estimate_s $text] [file join $here run_deck.sh] $dir $deck]
}
