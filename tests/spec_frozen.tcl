#!/usr/bin/env tclsh
# The specification's limits never move: every row of spec/spec.tsv is held here to its kind,
# comparison, limit, unit and corners. A copy of the table with one limit moved by a relative
# 1e-12 (up and down, for every row) must fail the check, and so must a row turned from binding
# to stretch, a row dropped and a row's corners narrowed.
#   tclsh tests/spec_frozen.tcl      exit 1 on any failed check
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# row -> {kind cmp limit unit corners}: the specification's values
set frozen {
    offset_sigma     {binding <= 2e-3   V    tt}
    hold_step        {binding <= 1e-3   V    all}
    hold_step_change {binding <= 0.5e-3 V    all}
    sfdr             {binding >= 50     dB   all}
    settling         {binding <= 0.5    Tclk all}
    supply_current   {binding <= 5e-3   A    all}
    hbt_vce          {binding <= 1.6    V    all}
    hbt_vcb          {binding <= 1.6    V    all}
    droop            {stretch <= 1e-3   Span/Thalf all}
    feedthrough      {stretch <= -60    dB   all}
    sfdr_nyquist     {stretch >= 50     dB   all}
    aperture_jitter  {stretch <= 1e-12  s    all}
    hold_step_se     {stretch <= 1e-3   V    all}
}

# the errors of a table against the frozen values
proc frozen_errors {tab} {
    global frozen
    set errs {}
    set seen {}
    foreach r $tab {
        set row [dict get $r row]
        lappend seen $row
        if {![dict exists $frozen $row]} { lappend errs "$row: not a row of the specification"; continue }
        lassign [dict get $frozen $row] kind cmp lim unit corners
        set want_c [expr {$corners eq "all" ? [kit::corners] : [split $corners ,]}]
        foreach {what got want} [list kind [dict get $r kind] $kind cmp [dict get $r cmp] $cmp unit [dict get $r unit] $unit \
                                     corners [dict get $r corners] $want_c] {
            if {$got ne $want} { lappend errs "$row: $what '$got', the specification's is '$want'" }
        }
        if {!([dict get $r limit] == $lim)} { lappend errs "$row: limit [dict get $r limit], the specification's is $lim" }
    }
    dict for {row v} $frozen { if {$row ni $seen} { lappend errs "$row: missing from the table" } }
    return $errs
}

# a scratch root holding a copy of the table with one line edited
set tmp [file join $root build tests_frozen]
file delete -force $tmp
file mkdir [file join $tmp spec]
set text [util::read_file [file join $root spec spec.tsv]]
proc table_of {t} {
    global tmp
    util::write_file [file join $tmp spec spec.tsv] $t
    return [spec::table $tmp]
}
# the line of a row with field i replaced
proc edited {row i new} {
    global text
    set out {}
    foreach line [split $text \n] {
        set f [split $line \t]
        if {[lindex $f 0] eq $row} { set f [lreplace $f $i $i $new]; set line [join $f \t] }
        lappend out $line
    }
    return [join $out \n]
}

set errs [frozen_errors [spec::table $root]]
check "spec/spec.tsv holds every limit at the specification's value ([dict size $frozen] rows)" [expr {$errs eq ""}] $errs
dict for {row v} $frozen {
    lassign $v kind cmp lim unit corners
    foreach {dir f} {up 1.000000000001 down 0.999999999999} {
        set moved [expr {$lim * $f}]
        set errs [frozen_errors [table_of [edited $row 4 [format %.13g $moved]]]]
        check "$row: limit moved $dir by 1e-12 ([format %.13g $moved]) fails the frozen check" \
            [expr {[lsearch -glob $errs "$row: limit *"] >= 0}] $errs
    }
}
set errs [frozen_errors [table_of [edited hold_step 1 stretch]]]
check "hold_step turned stretch fails" [expr {[lsearch -glob $errs "hold_step: kind*"] >= 0}] $errs
set errs [frozen_errors [table_of [edited sfdr 6 tt]]]
check "sfdr measured at tt only fails" [expr {[lsearch -glob $errs "sfdr: corners*"] >= 0}] $errs
set errs [frozen_errors [table_of [edited sfdr 3 <=]]]
check "sfdr compared the other way fails" [expr {[lsearch -glob $errs "sfdr: cmp*"] >= 0}] $errs
set errs [frozen_errors [table_of [join [lsearch -all -inline -not -glob [split $text \n] "settling\t*"] \n]]]
check "the settling row dropped fails" [expr {[lsearch -glob $errs "settling: missing*"] >= 0}] $errs
set errs [frozen_errors [table_of [edited hold_step 4 1e-3]]]
check "an unchanged copy passes" [expr {$errs eq ""}] $errs

file delete -force $tmp
finish spec_frozen
