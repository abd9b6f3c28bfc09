#!/usr/bin/env tclsh
# Monte Carlo bench checks (issue 5), on the variant's schematic and extracted netlists:
#  1. mismatch is active: the Monte Carlo deck without the kit's mismatch sections gives a sigma
#     near zero (< 1 uV), the same deck with them a real one (> 100 uV), on sch and on pex;
#  2. the same seed gives byte-identical figures: two runs of one deck (a few iterations).
#   tclsh tests/mc_checks.tcl VARIANT      (after the flow's pex stage: it reads build/V/pex)
set root [file dirname [file dirname [file normalize [info script]]]]
set ::ivtrak_nomain 1
source [file join $root tcl ivtrak.tcl]
set variant [lindex $argv 0]
if {$variant eq ""} { set variant fast200_nmos }
set p [sized $root $variant]
set build [file join $root build tests_mc]
set dir [file join $build $variant]
file delete -force $build
file mkdir $dir
netlist::write $p [file join $dir netlist]
set pexsrc [file join $root build $variant pex [netlist::cell $p].pex.spice]
if {![file exists $pexsrc]} { puts "mc_checks: no extracted netlist $pexsrc (run make pex)"; exit 1 }
file mkdir [file join $dir pex]
file copy $pexsrc [netlist::nominal_file $pexsrc] [file join $dir pex]
set runs 4; set seed 4242
set decks {sch {mm_a 1 mm_b 1 off 0} pex {mm_a 1 off 0}}
dict for {mode dset} $decks {
    set bd [file join $dir benches $mode]
    file mkdir $bd [file join $dir results $mode]
    util::write_file [file join $bd .spiceinit] [bench::spiceinit_text $p]
    set list {}
    dict for {name mm} $dset {
        set r ../../results/$mode/$name.txt
        util::write_file [file join $bd $name.sp] [bench::mc_deck $p tt $mode $seed $runs $r $mm]
        lappend list $name.sp
    }
    util::write_file [file join $bd decks.txt] "[join $list \n]\n"
    set env(IVTRAK_BUILD) $build
    if {[catch {exec [file join $root scripts sim.sh] $variant $mode 2>@1} out]} {
        puts $out; puts "mc_checks: $mode decks failed"; exit 1
    }
}
set fails 0
proc check {name cond detail} {
    global fails
    puts [format "%-4s %s (%s)" [expr {$cond ? "ok" : "FAIL"}] $name $detail]
    if {!$cond} { incr fails }
}
proc offsets {file} {
    set out {}
    foreach line [split [util::read_file $file] \n] {
        if {[string match offset_v_* $line]} { lappend out [lindex $line 1] }
    }
    return $out
}
# figures only: the first line names the file
proc body {file} { return [join [lrange [split [util::read_file $file] \n] 1 end] \n] }
foreach mode {sch pex} {
    set rd [file join $dir results $mode]
    set on [offsets [file join $rd mm_a.txt]]
    set off [offsets [file join $rd off.txt]]
    set son [dsp::sigma $on]; set soff [dsp::sigma $off]
    check "$mode: $runs runs with mismatch sections differ" [expr {[llength $on] == $runs && $son > 100e-6}] \
        "sigma [util::eng $son V]: [join $on {, }]"
    check "$mode: the same deck without mismatch sections gives sigma near zero" \
        [expr {[llength $off] == $runs && $soff < 1e-6}] "sigma [util::eng $soff V]: [join $off {, }]"
}
set rd [file join $dir results sch]
set a [body [file join $rd mm_a.txt]]; set b [body [file join $rd mm_b.txt]]
check "sch: two runs of seed $seed give byte-identical figures" [expr {$a eq $b && [llength [offsets [file join $rd mm_a.txt]]] == $runs}] \
    "[string length $a] bytes"
puts "mc_checks: [expr {$fails ? "FAILED ($fails)" : "passed"}]"
exit [expr {$fails ? 1 : 0}]
