# pex_coupling.tcl: undo extresist's double count of coupling capacitance in the RC netlist.
#   tclsh scripts/pex_coupling.tcl FLAT.ext RC.spice OUT.spice GROUND_NET
# Magic's extresist adds every coupling capacitor of a net it processes to that net's substrate
# capacitance ("Coupling capacitors are added twice, moving the capacitance to the substrate",
# resis/ResReadExt.c; magic issue #550), and ext2spice still writes the coupling capacitors: the
# coupling is counted twice. Measured on th_fast200_nmos: the ground capacitance of SW is 13.83 fF
# in the RC netlist, 6.997 fF in the extraction (.ext node), and its coupling to other nets 6.83 fF;
# the same excess, equal to the coupling, on every net extresist touched. Here each net's ground
# capacitance (to GROUND_NET) is brought back to the .ext node's value: the excess is taken off the
# net's plain-named piece (where extresist puts the remainder), or, if that is too small, every piece
# of the net is scaled. An excess larger than the net's coupling (+5 % and 1 aF) is an error: it
# would be something else than this double count.
proc die {msg} { puts stderr "pex_coupling: $msg"; exit 1 }
lassign $argv extf rcf out gnd
if {$gnd eq ""} { die "usage: tclsh pex_coupling.tcl FLAT.ext RC.spice OUT.spice GROUND_NET" }

proc get0 {d k} { return [expr {[dict exists $d $k] ? [dict get $d $k] : 0.0}] }
proc net {node} { return [regsub {\.[a-z][0-9]+$} $node ""] }
# capacitance value as ext2spice writes it -> aF
proc aF {s} {
    if {![regexp {^([-+0-9.eE]+)([fpa]?)$} $s -> v u]} { die "capacitance '$s' not understood" }
    return [expr {$v * [dict get {f 1e3 p 1e6 a 1.0 "" 1e18} $u]}]
}

# .ext: "scale rscale cscale lambda"; "node NAME R C x y type ..." with C in cscale aF
set f [open $extf]; set ext [split [read $f] \n]; close $f
set cscale 1.0
set nodec [dict create]
foreach line $ext {
    if {[regexp {^scale\s+\S+\s+(\S+)} $line -> cs]} { set cscale $cs }
    if {[regexp {^node\s+"([^"]+)"\s+\S+\s+(\S+)} $line -> n c]} { dict set nodec $n [expr {$c * $cscale}] }
}

set f [open $rcf]; set lines [split [read $f] \n]; close $f
set ground [dict create]; set coupling [dict create]; set gidx [dict create]
set i 0
foreach line $lines {
    set w [regexp -inline -all {\S+} $line]
    if {[string match {C*} [lindex $w 0]] && [llength $w] >= 4} {
        lassign $w name a b v
        set na [net $a]; set nb [net $b]; set c [aF $v]
        if {$na eq $gnd && $nb ne $gnd} { lassign [list $b $a $nb $na] a b na nb }
        if {$nb eq $gnd && $na ne $gnd} {
            dict set ground $na [expr {[get0 $ground $na] + $c}]
            dict lappend gidx $na $i
        } elseif {$na ne $nb} {
            foreach n [list $na $nb] { dict set coupling $n [expr {[get0 $coupling $n] + $c}] }
        }
    }
    incr i
}

set report {}; set fixed 0
dict for {n g} $ground {
    if {![dict exists $nodec $n]} continue
    set want [dict get $nodec $n]
    set excess [expr {$g - $want}]
    set cc [get0 $coupling $n]
    lappend report [format "%-10s ground %9.1f aF  extraction node %9.1f aF  excess %9.1f aF  coupling %9.1f aF" $n $g $want $excess $cc]
    if {abs($excess) < 1.0} continue
    if {$excess < 0 || $excess > 1.05 * $cc + 1.0} {
        die "net $n: ground capacitance $g aF against $want aF in the extraction, but its coupling is only $cc aF"
    }
    # the plain-named piece's ground capacitor, if it can carry the excess
    set plain ""
    foreach k [dict get $gidx $n] {
        set w [regexp -inline -all {\S+} [lindex $lines $k]]
        if {[lindex $w 1] eq $n || [lindex $w 2] eq $n} { set plain $k; break }
    }
    set pv [expr {$plain eq "" ? 0.0 : [aF [lindex [regexp -inline -all {\S+} [lindex $lines $plain]] 3]]}]
    if {$plain ne "" && $pv > $excess} {
        set w [regexp -inline -all {\S+} [lindex $lines $plain]]
        lset w 3 [format %.6gf [expr {($pv - $excess) / 1e3}]]
        lset lines $plain [join $w " "]
    } else {
        foreach k [dict get $gidx $n] {
            set w [regexp -inline -all {\S+} [lindex $lines $k]]
            lset w 3 [format %.6gf [expr {[aF [lindex $w 3]] * $want / $g / 1e3}]]
            lset lines $k [join $w " "]
        }
    }
    incr fixed
}
set k [lsearch -regexp $lines {^\.ends}]
set lines [linsert $lines $k "* pex_coupling: ground capacitance of $fixed nets brought back to the extraction's (extresist counts coupling twice, magic #550)"]
set f [open $out w]; puts -nonewline $f [join $lines \n]; close $f
puts "pex_coupling: $fixed nets corrected -> [file tail $out]"
puts [join $report \n]
