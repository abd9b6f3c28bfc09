#!/usr/bin/env tclsh
# The generator's refusals at their limits (tests/cases/limits/, written by tests/limits_gen.tcl):
# every parameter range at each end and every device, sizing and layout limit, one case just past
# (refused, the message names the parameter or device and the limit) and one just inside (not
# refused by that check: accepted, or refused by another named limit of the same kind as when the
# case was written). Then every kind of refusal, run as the command a designer runs, must leave a
# build folder that held files byte-identical.
#   tclsh tests/limits.tcl      exit 1 on any failed check
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set dir [file join $root tests cases limits]
set cases [lsort [glob -directory $dir *.tcl]]
check "limit cases are there ([llength $cases])" [expr {[llength $cases] >= 100}]
set npast 0; set ninside 0
set kinds {}
foreach f $cases {
    set id [file rootname [file tail $f]]
    set expect ""; set pattern ""; set seen ""
    foreach line [split [util::read_file $f] \n] {
        if {[regexp {^# expect: (refused|not) (.*)$} $line -> expect pattern]} continue
        regexp {^# seen: (.*)$} $line -> seen
    }
    if {$expect eq ""} { check "$id: has an expectation" 0; continue }
    set got [outcome [params::load $root $f]]
    if {$expect eq "refused"} {
        incr npast
        check "$id: refused ($got)" [string match $pattern $got] "want $pattern"
        dict set kinds [join [lrange [split $got] 0 1]] $f
    } else {
        incr ninside
        set same [expr {$got eq "ok" ? $seen eq "ok" : [lindex [split $got] 0] eq [lindex [split $seen] 0]}]
        check "$id: not refused by its own check ($got)" [expr {![string match $pattern $got] && $same}] "written as: $seen"
    }
}
puts "limits: $npast just-past and $ninside just-inside cases"
foreach f {bad_nan bad_inf bad_malformed bad_nodict bad_noname} {
    dict set kinds $f [file join $root tests cases $f.tcl]
}
# every kind of refusal as a command: the build folder keeps what it held, byte for byte
set tmp [file join $root build tests_limits]
file delete -force $tmp
proc snapshot {d} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $d -types f *]] { lappend out [file tail $f] [util::read_file $f] }
    foreach s [lsort [glob -nocomplain -directory $d -types d *]] { lappend out [file tail $s]/ [snapshot $s] }
    return $out
}
dict for {kind f} $kinds {
    set name [file rootname [file tail $f]]
    set b [file join $tmp [string map {" " _ : ""} $kind]]
    set d [file join $b $name]
    file mkdir [file join $d netlist]
    util::write_file [file join $d sizing.dict] "an earlier build\n"
    util::write_file [file join $d netlist th_$name.spice] "* an earlier netlist\n"
    set before [snapshot $b]
    set rc [catch {exec tclsh [file join $root tcl ivtrak.tcl] gen $f $b 2>@1} out]
    check "refusal '$kind' ($name): the command fails" [expr {$rc != 0}] $out
    check "refusal '$kind' ($name): the build folder is byte-identical" [expr {[snapshot $b] eq $before}]
}
file delete -force $tmp
finish limits
