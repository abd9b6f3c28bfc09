#!/usr/bin/env tclsh
# forms.tcl BUILD_A BUILD_B [VARIANT] [MAX_PCT]: every datasheet figure of two builds (results/sch and
# results/pex under BUILD/VARIANT), per mode and corner, and how far it moved, in % of its row's
# limit (dB rows: the move in dB over the limit in dB). Prints a markdown table, one line per row
# and (mode, corner); exits 1 when a figure measured in both moved by more than MAX_PCT (default 1)
# % of its limit, or when a figure is measured in one build only. Used for the short forms against
# the long ones and for the datasheet before and after a change (docs/speed.md).
set root [file dirname [file dirname [file normalize [info script]]]]
set ::ivtrak_nomain 1
source [file join $root tcl ivtrak.tcl]
lassign $argv ba bb variant maxpct
if {$bb eq ""} { puts "usage: tclsh tests/forms.tcl BUILD_A BUILD_B \[VARIANT \[MAX_PCT\]\]"; exit 2 }
if {$variant eq ""} { set variant fast200_nmos }
if {$maxpct eq ""} { set maxpct 1.0 }
set p [sized $root $variant]
set tab [spec::table $root]
set figs {}
foreach b [list $ba $bb] {
    foreach mode $spec::modes {
        set res [spec::results [file join $b $variant results $mode]]
        foreach c [kit::corners] { dict set figs $b,$mode,$c [spec::figures $res $c] }
    }
}
puts "| row | limit | mode | corner | A | B | moved | of limit |"
puts "|---|---|---|---|---|---|---|---|"
set bad 0; set worst 0.0
foreach r $tab {
    set fig [dict get $r figure]; set lim [spec::limit_value $r $p]; set unit [dict get $r unit]
    foreach mode $spec::modes {
        foreach c [dict get $r corners] {
            set fa [dict get $figs $ba,$mode,$c]; set fb [dict get $figs $bb,$mode,$c]
            set ina [dict exists $fa $fig]; set inb [dict exists $fb $fig]
            if {!$ina && !$inb} continue
            if {$ina != $inb} { puts "| [dict get $r row] | | $mode | $c | measured in one build only | | | |"; incr bad; continue }
            set a [dict get $fa $fig]; set b [dict get $fb $fig]
            set pct [expr {100.0 * abs($b - $a) / abs($lim)}]
            set worst [expr {max($worst, $pct)}]
            if {$pct > $maxpct} { incr bad }
            set u [expr {$unit in {Tclk Tedge} ? "s" : $unit}]
            set d [expr {$unit eq "dB" ? [format "%+.3f dB" [expr {$b - $a}]] : [util::eng [expr {$b - $a}] $u]}]
            puts "| [dict get $r row] | [spec::show $lim $unit] | $mode | $c | [spec::show $a $unit] | [spec::show $b $unit] | $d | [format %.3f $pct] % |"
        }
    }
}
puts "\nforms: largest move [format %.3f $worst] % of a limit; [expr {$bad ? "$bad figure(s) past $maxpct %" : "every figure within $maxpct %"}]"
exit [expr {$bad ? 1 : 0}]
