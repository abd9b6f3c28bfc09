#!/usr/bin/env tclsh
# Planted measurement slips: each mutation is made once in a scratch copy of the primary
# measurement (tcl/bench.tcl's meas lines, tcl/dsp.tcl, tcl/spec.tcl), the decks it touches are
# re-run at tt on the schematic, and the check that must see it runs: the cross-check against the
# independent family (tcl/xcheck.tcl, on the flow's cross-check results) or the spec gate's row
# tests (tests/gate.tcl). A slip counts as caught only when that check fails; the expected outcome
# of each slip is part of its line. Writes build/<variant>/mutants.md (the table in
# docs/crosscheck.md comes from it).
#   tclsh tests/mutants.tcl [VARIANT]      after the flow's xcheck stage; exit 1 on a surprise
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl util.tcl]
set variant [expr {[llength $argv] ? [lindex $argv 0] : "fast200_nmos"}]
# the flow's build (IVTRAK_BUILD: another build root)
set real [file join [expr {[info exists env(IVTRAK_BUILD)] ? $env(IVTRAK_BUILD) : [file join $root build]}] $variant]
foreach need {results/sch results/pex results/xsch results/xpex} {
    if {![file isdirectory [file join $real $need]]} { puts "mutants: no $real/$need (run make xcheck first)"; exit 1 }
}
set out [file join $root build mutants]
file delete -force $out

# id kind file old new decks(glob, tt schematic) check expect what
set mutations {
    hs_sense  {swapped sense} tcl/bench.tcl {[put hs_diff_v "md1 - md0"]} {[put hs_diff_v "md0 - md1"]}
        hold_tt_* xcheck caught {differential hold step as tracked minus held}
    pn_swap   {swapped sense} tcl/bench.tcl {mp v(outp) mn v(outn)} {mp v(outn) mn v(outp)}
        hold_tt_* xcheck caught {P and N outputs swapped in the per-side hold step}
    vod_sense {swapped sense} tcl/bench.tcl {append t "let vod = v(outp)-v(outn)\n"} {append t "let vod = v(outn)-v(outp)\n"}
        {hold_tt_* settle_tt} xcheck caught {differential output taken N minus P}
    tsw_edge  {swapped edge} tcl/bench.tcl {meas tran tsw when [probe $p aperture_gate]=[fmt [expr {0.9 * $vdd}]] fall=1}
        {meas tran tsw when [probe $p aperture_gate]=[fmt [expr {0.9 * $vdd}]] rise=1}
        hold_tt_* xcheck caught {hold-step reference on the switch gate's rise instead of its fall}
    gate_edge {swapped edge} tcl/bench.tcl {foreach e {sw_fall sw_rise swd_rise swd_fall} { append t [put ${e}_s $e] }}
        {foreach {e f} {sw_fall sw_rise sw_rise sw_fall swd_rise swd_rise swd_fall swd_fall} { append t [put ${e}_s $f] }}
        hold_tt_* xcheck caught {SW fall time read on the rising edge (and the rise on the falling)}
    settle_edge {swapped edge} tcl/bench.tcl {meas tran tr_$tag when v(ck)=$h rise=$k} {meas tran tr_$tag when v(ck)=$h fall=$k}
        settle_tt xcheck caught {settling timed from CK's fall instead of the track start}
    mc_half   {factor of 2} tcl/bench.tcl {let ov = hp - hn} {let ov = (hp - hn) / 2}
        mc_tt_s0 xcheck caught {Monte Carlo offset halved (per side instead of differential)}
    idd_2x    {factor of 2} tcl/bench.tcl {[put idd_a "-iavg"]} {[put idd_a "-2 * iavg"]}
        hold_tt_* xcheck caught {supply current counted twice (one tail per side)}
    jit_half  {factor of 2} tcl/bench.tcl {let dv = (v(outp2)-v(outn2)) - vq} {let dv = v(outp2) - v(outp)}
        jitter_tt xcheck caught {jitter from one side's held difference (half the differential)}
    fund_half {factor of 2} tcl/dsp.tcl {if {$k != 0 && 2 * $k != $n} { set m [expr {2.0 * $m}] }} {}
        {} xcheck caught {one-sided spectrum without the factor 2 (fundamental amplitude halved)}
    step_half {factor of 2} tcl/bench.tcl {set step [expr {4.0 * $a}]} {set step [expr {2.0 * $a}]}
        settle_tt xcheck missed {settling threshold from half the step: the figure moves tau ln 2 = 8 %, inside 10 %}
    hs_minabs {min for max} tcl/spec.tcl {dict set f hold_step_v [absmax $hs]} {dict set f hold_step_v [tcl::mathfunc::min {*}[lmap v $hs {expr {abs($v)}}]]}
        {} xcheck caught {hold step: the smallest level taken for the largest}
    vce_min   {min for max} tcl/bench.tcl {meas tran vcep max vce_p\nmeas tran vcen max vce_n} {meas tran vcep min vce_p\nmeas tran vcen min vce_n}
        settle_tt xcheck caught {HBT VCE: the smallest over the transient taken for the largest}
    sfdr_worst {min for max} tcl/spec.tcl {if {$worst eq "" || $m < $worst} { set worst $m }} {if {$worst eq "" || $m > $worst} { set worst $m }}
        {} gate caught {worst margin over corners: the best corner taken}
    gate_sense {swapped sense} tcl/spec.tcl {if {$cmp eq "<="} { return [expr {$v <= $lim}] }} {if {$cmp eq "<="} { return [expr {$v >= $lim}] }}
        {} gate caught {the gate compares a <= row the wrong way}
}

proc run {args} { set rc [catch {exec {*}$args 2>@1} out]; return [list $rc $out] }
proc occurrences {text s} {
    set n 0; set i 0
    while {[set j [string first $s $text $i]] >= 0} { incr n; set i [expr {$j + 1}] }
    return $n
}
# 1. each slip in its scratch copy; the decks it touches generated and listed (decks.txt holds
#    only those, so that one scripts/sim.sh call runs exactly them)
set sims {}
foreach {id kind file old new decks check expect what} $mutations {
    set s [file join $out $id]
    file mkdir $s
    foreach d {tcl variants spec tests} { file copy [file join $root $d] [file join $s $d] }
    set text [util::read_file [file join $s $file]]
    set n [occurrences $text $old]
    if {$n != 1} { puts "mutants: $id: the text to mutate occurs $n times in $file"; exit 1 }
    util::write_file [file join $s $file] [string map [list $old $new] $text]
    set b [file join $s build]; set vb [file join $b $variant]
    file mkdir [file join $vb results sch]
    if {$decks eq ""} continue
    lassign [run tclsh [file join $s tcl ivtrak.tcl] gen $variant $b] rc log
    if {$rc} { puts "mutants: $id: generation failed: $log"; exit 1 }
    set bd [file join $vb benches sch]
    set list {}
    foreach d [split [string trim [util::read_file [file join $bd decks.txt]]] \n] {
        foreach g $decks { if {[string match $g.sp $d]} { lappend list $d; break } }
    }
    if {![llength $list]} { puts "mutants: $id: no deck matches $decks"; exit 1 }
    util::write_file [file join $bd decks.txt] "[join $list \n]\n"
    # (the pool starts the longest first: a jitter or Monte Carlo deck costs a minute or two)
    lappend sims [list [expr {[llength [lsearch -all -regexp $list {^(jitter|mc)_}]] ? 0 : 1}] $b]
}
set sims [lmap x [lsort -index 0 -integer $sims] { lindex $x 1 }]
# 2. every slip's decks in one pool of nproc workers, one ngspice thread each
set jobs [exec nproc]
set lf [file join $out sims.txt]
util::write_file $lf "[join $sims \n]\n"
set t0 [clock seconds]
lassign [run sh -c "xargs -P $jobs -I{} env IVTRAK_BUILD={} IVTRAK_JOBS=1 [file join $root scripts sim.sh] $variant sch < $lf"] rc log
if {$rc} { puts "mutants: the slips' decks failed:\n$log"; exit 1 }
puts "mutants: [llength $sims] slips' decks in [expr {[clock seconds] - $t0}] s on $jobs workers"
# 3. each slip against its check
set rows {}; set surprises 0
foreach {id kind file old new decks check expect what} $mutations {
    set s [file join $out $id]
    set b [file join $s build]; set vb [file join $b $variant]
    set ran [lmap r [glob -nocomplain -directory [file join $vb results sch] *.txt] { file tail $r }]
    # every other primary result from the flow; the cross-check results (and their measured
    # figures, xmeas.dict) linked from the flow's build
    foreach r [glob -directory [file join $real results sch] *.txt] {
        if {[file tail $r] ni $ran} { file copy -force $r [file join $vb results sch] }
    }
    file delete -force [file join $vb results pex]
    file copy [file join $real results pex] [file join $vb results pex]
    foreach x {xsch xpex} {
        file delete -force [file join $vb results $x]
        file link -symbolic [file join $vb results $x] [file join $real results $x]
    }
    file copy -force [file join $real sizing.dict] $vb
    if {$check eq "xcheck"} {
        lassign [run tclsh [file join $s tcl ivtrak.tcl] xcheck $variant $b] rc log
        set caught [expr {$rc != 0 && [string match "*xcheck: FAIL*" $log]}]
        set ev [lindex [lsearch -all -inline -glob [split $log \n] FAIL*] 0]
        set ev [regsub -all {\s+} [string range $ev 5 end] " "]
    } else {
        lassign [run tclsh [file join $s tests gate.tcl]] rc log
        set caught [expr {$rc != 0}]
        set nf [llength [lsearch -all -glob [split $log \n] FAIL*]]
        set ev "$nf gate checks fail, e.g. [string range [lindex [lsearch -all -inline -glob [split $log \n] FAIL*] 0] 5 end]"
    }
    set got [expr {$caught ? "caught" : "missed"}]
    if {$got ne $expect} { incr surprises }
    puts [format "%-12s %-15s %-7s %-7s %s" $id $kind $got [expr {$got eq $expect ? "as expected" : "SURPRISE"}] $ev]
    lappend rows [list $id $kind $file $what $check $got $expect $ev]
}
set md "| slip | kind | where | what | check | result | expected | evidence |\n|---|---|---|---|---|---|---|---|\n"
foreach r $rows {
    lassign $r id kind file what check got expect ev
    append md "| $id | $kind | $file | $what | $check | $got | $expect | [string map {| /} $ev] |\n"
}
util::write_file [file join $real mutants.md] $md
puts $md
puts "mutants: [llength $rows] slips, [llength [lsearch -all -index 5 $rows caught]] caught, $surprises surprise(s)"
exit [expr {$surprises ? 1 : 0}]
