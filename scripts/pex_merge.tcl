# pex_merge.tcl: give the devices of an extracted netlist to the models in the schematic's form.
#   tclsh scripts/pex_merge.tcl SCHEMATIC.spice EXTRACTED.spice OUT.spice
# Magic writes every finger of a multi-finger MOS as its own ng=1 device, with junction areas
# shared out by its own rules (the dummy's second strip is dropped; the hierarchical extraction puts
# a whole net's diffusion, even the p+ ring's, on one device). The kit's model does not treat two
# ng=1 devices as one ng=2 device (its outer gate fringe is cfrw = 2e-16/ng: measured 2.67 fF vs
# 3.21 fF gate-to-hold-node capacitance), so the two netlists would differ by text, not by layout.
# Here every schematic device takes its fingers back from the extraction: extracted devices are
# grouped by model, L, finger W, gate, bulk and the {drain, source} pair of nets (an extracted node
# "OUTP.t3" is a piece of net OUTP); each schematic device with the same key takes ng of them (MOS)
# or one (npn13G2 Nx=1, cap_cmim unit); the merged device is written with the schematic's name,
# model and parameters (w l ng m and the as/ad/ps/pd of netlist::diffusion, the kit's formulas for
# its generator's geometry) on the nodes of its first finger (drain and source sorted by net as in
# the schematic); the other fingers' terminal pieces (RC extraction: "OUTP.t3") are joined to the
# first finger's (renamed in the R/C elements), as the model joins its fingers. Every extracted device must be taken, and the totals must agree (W sum, L,
# finger count, cap w/l): else an error names the device. Magic's own junction areas are printed
# beside the schematic's for the record.
proc die {msg} { puts stderr "pex_merge: $msg"; exit 1 }

proc read_lines {path} {
    set f [open $path r]; set t [read $f]; close $f
    # join SPICE continuation lines
    return [split [regsub -all {\n\+} $t " "] \n]
}

# number with an SI suffix (as Magic and the generator write them) -> float
proc num {s} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $s -> v sfx]} { die "not a number: '$s'" }
    set m [dict get {"" 1 T 1e12 G 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $sfx]]
    return [expr {$v * $m}]
}

proc net {node} { return [regsub {\.[a-z][0-9]+$} $node ""] }

# one device line -> dict {name nodes model params}; {} for a line that is no device
proc device {line} {
    set w [regexp -inline -all {\S+} $line]
    if {![string match {[Xx]*} [lindex $w 0]]} { return {} }
    set i 1
    while {$i < [llength $w] && ![string match *=* [lindex $w $i]]} { incr i }
    set model [string tolower [lindex $w [expr {$i - 1}]]]
    set params [dict create]
    foreach kv [lrange $w $i end] {
        lassign [split $kv =] k v
        dict set params [string tolower $k] $v
    }
    return [dict create name [string range [lindex $w 0] 1 end] nodes [lrange $w 1 [expr {$i - 2}]] \
                model $model params $params text [lrange $w [expr {$i - 1}] end]]
}

proc kind {model} {
    switch -glob -- $model {
        sg13_lv_nmos - sg13_lv_pmos { return mos }
        npn13g2 { return npn }
        cap_cmim { return cap }
        default { return "" }
    }
}

proc um {v} { return [format %.3f [expr {$v * 1e6}]] }

# grouping key of a device; per-finger W for a MOS (the schematic's W / ng)
proc key {d} {
    set m [dict get $d model]
    set n [lmap x [dict get $d nodes] {net $x}]
    set pr [dict get $d params]
    switch [kind $m] {
        mos {
            lassign $n dn gn sn bn
            set ng [expr {[dict exists $pr ng] ? [dict get $pr ng] : 1}]
            set wf [um [expr {[num [dict get $pr w]] / $ng}]]
            return [list $m [um [num [dict get $pr l]]] $wf $gn $bn [lsort [list $dn $sn]]]
        }
        npn { return [list $m {*}$n] }
        cap { return [list $m {*}$n [um [num [dict get $pr w]]] [um [num [dict get $pr l]]]] }
    }
}

# an extracted MOS's nodes with drain and source in the order of schematic device s (by net)
proc oriented {s nodes} {
    if {[kind [dict get $s model]] ne "mos"} { return $nodes }
    lassign $nodes d g src b
    if {[net $d] ne [net [lindex [dict get $s nodes] 0]]} { return [list $src $g $d $b] }
    return $nodes
}

lassign $argv sch ext out
if {$out eq ""} { die "usage: tclsh pex_merge.tcl SCHEMATIC.spice EXTRACTED.spice OUT.spice" }

# schematic devices, in order
set sdevs {}
foreach line [read_lines $sch] {
    set d [device $line]
    if {$d eq {}} continue
    if {[kind [dict get $d model]] eq ""} { die "schematic device [dict get $d name]: unknown model [dict get $d model]" }
    lappend sdevs $d
}
# extracted devices grouped by key (file order kept); every other line kept as it is
set groups [dict create]
set head {}; set rest {}; set nx 0; set seen_subckt 0
foreach line [read_lines $ext] {
    if {[string match {\*\*devattr*} $line]} continue
    set d [device $line]
    if {$d eq {}} {
        if {[string match -nocase .subckt* $line]} { set seen_subckt 1; lappend head $line; continue }
        if {!$seen_subckt} { lappend head $line } else { lappend rest $line }
        continue
    }
    if {[kind [dict get $d model]] eq ""} { die "extracted device X[dict get $d name]: unknown model [dict get $d model]" }
    dict lappend groups [key $d] $d
    incr nx
}

set lines {}; set devs {}; set report {}; set join [dict create]
foreach s $sdevs {
    set k [key $s]
    set name [dict get $s name]
    set pr [dict get $s params]
    set need [expr {[kind [dict get $s model]] eq "mos" && [dict exists $pr ng] ? [dict get $pr ng] : 1}]
    set have [expr {[dict exists $groups $k] ? [llength [dict get $groups $k]] : 0}]
    if {$have < $need} {
        die "schematic device $name ([dict get $s model], nets [lmap x [dict get $s nodes] {net $x}]): $need finger(s) needed, $have left in the extraction with the same nets and sizes"
    }
    set fingers [lrange [dict get $groups $k] 0 [expr {$need - 1}]]
    dict set groups $k [lrange [dict get $groups $k] $need end]
    set f0 [lindex $fingers 0]
    set nodes [oriented $s [dict get $f0 nodes]]
    # the kit's ng model joins its fingers at one node per terminal: the other fingers' pieces are
    # joined to the first finger's, terminal by terminal (the fingers stay in parallel as drawn;
    # only the few-ohm straps between the fingers of one device leave the RC paths)
    foreach f [lrange $fingers 1 end] {
        foreach n [oriented $s [dict get $f nodes]] to $nodes {
            if {$n ne $to} { dict set join $n $to }
        }
    }
    switch [kind [dict get $s model]] {
        mos {
            set wsum 0.0; set area 0.0; set per 0.0
            foreach f $fingers {
                set fp [dict get $f params]
                set wsum [expr {$wsum + [num [dict get $fp w]]}]
                foreach a {as ad} { if {[dict exists $fp $a]} { set area [expr {$area + [num [dict get $fp $a]]}] } }
                foreach a {ps pd} { if {[dict exists $fp $a]} { set per [expr {$per + [num [dict get $fp $a]]}] } }
            }
            if {[um $wsum] ne [um [num [dict get $pr w]]]} {
                die "schematic device $name: W [um [num [dict get $pr w]]] um, extracted fingers add up to [um $wsum] um"
            }
            set sarea [expr {[num [dict get $pr as]] + [num [dict get $pr ad]]}]
            set sper [expr {[num [dict get $pr ps]] + [num [dict get $pr pd]]}]
            lappend report [format "%-8s %-13s ng %-3s W %8s um  junction area/perimeter: schematic %7.3f um2 %7.2f um, Magic %7.3f um2 %7.2f um" \
                                $name [dict get $s model] $need [um $wsum] [expr {$sarea * 1e12}] [expr {$sper * 1e6}] [expr {$area * 1e12}] [expr {$per * 1e6}]]
        }
        npn {
            lappend report [format "%-8s %-13s 1 extracted device" $name [dict get $s model]]
        }
        cap {
            lappend report [format "%-8s %-13s w %s l %s um" $name [dict get $s model] [um [num [dict get $pr w]]] [um [num [dict get $pr l]]]]
        }
    }
    # model and parameters as the schematic writes them (npn13G2, not Magic's npn13g2)
    lappend devs [list $name $nodes [dict get $s text]]
}
# a joined piece followed to the node it ends at (a first finger's own terminal can itself be
# joined: the two-finger dummy with D = S, whose second finger's source piece is the first
# finger's source and drain at once)
proc resolve {join n} {
    set seen {}
    while {[dict exists $join $n] && $n ni $seen} { lappend seen $n; set n [dict get $join $n] }
    return $n
}
# the merged devices on their resolved nodes
foreach d $devs {
    lassign $d name nodes text
    lappend lines "X$name [join [lmap n $nodes {resolve $join $n}] " "] [join $text " "]"
}
set left {}
dict for {k ds} $groups { foreach d $ds { lappend left "X[dict get $d name] ([join $k { }])" } }
if {[llength $left]} { die "extracted devices not in the schematic: [join $left {; }]" }

set f [open $out w]
puts $f [join $head \n]
puts $f "* devices in the schematic's form (scripts/pex_merge.tcl): [llength $sdevs] devices from $nx extracted"
puts $f [join $lines \n]
# the joined pieces renamed in the wiring; an element left between one node and itself goes
set nrest {}; set gone 0
foreach line $rest {
    set w [regexp -inline -all {\S+} $line]
    if {[string match {[RrCc]*} [lindex $w 0]] && [llength $w] >= 4} {
        foreach i {1 2} { lset w $i [resolve $join [lindex $w $i]] }
        if {[lindex $w 1] eq [lindex $w 2]} { incr gone; continue }
        set line [join $w " "]
    }
    lappend nrest $line
}
puts $f "* [dict size $join] finger terminal pieces joined to their device's first finger; $gone R/C elements left between one node and itself dropped"
puts -nonewline $f [join $nrest \n]
close $f
puts "pex_merge: [llength $sdevs] schematic devices from $nx extracted devices -> [file tail $out]"
puts [join $report \n]
