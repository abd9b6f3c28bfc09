# apply.tcl: plant one fault (tests/faults/<id>.tcl) in a COPY of a view or of the sources.
#   tclsh tests/faults/apply.tcl info   FAULT_FILE           -> "view check {clean checks} {what}
#                                                               expect decks row kinds"
#   tclsh tests/faults/apply.tcl field  FAULT_FILE NAME      -> that one of the info fields (view,
#                                                               check, clean, what, expect, decks, row, kinds)
#   tclsh tests/faults/apply.tcl text   FAULT_FILE IN OUT    damage the text of IN (a copy of a
#                                                            generated view) into OUT
#   tclsh tests/faults/apply.tcl source FAULT_FILE SRC_DIR   apply the fault's edits in place to
#                                                            SRC_DIR, a scratch copy of the sources
#   tclsh tests/faults/apply.tcl gds    FAULT_FILE IN.gds OUT.gds MAGIC_SCRIPT
#                                      stretch one device of a copy of the GDS (gds_stretch.py); its
#                                      position is read from the generated Magic script
# A fault file sets: what (one line), view (magic | cdl | spice | source), check (the check that
# must fail: lvs drc guardring centroid spec), optionally clean (checks that must still pass on the
# same copy), and either proc damage {text} (views magic, cdl, spice), edits {file old new ...}
# (source: each old text must occur exactly once) or gds {script key value ...} (view gds: a KLayout
# script of tests/faults/ run on a copy of the GDS). expect: caught (default: the check must fail)
# or pass (a damage just inside a limit: the check must pass). A fault that no longer applies (no match, or no change) is an
# error, never a skip.
namespace eval faults {
    proc fail {msg} { puts stderr "faults: $msg"; exit 1 }
    proc read_file {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
    proc write_file {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
    proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

    # lines of text matching none of the patterns; each pattern must match exactly one line
    proc drop_lines {text args} {
        set lines [split $text \n]
        foreach re $args {
            set i [one_line $lines $re]
            set lines [lreplace $lines $i $i]
        }
        return [join $lines \n]
    }
    # the index of the one line that matches re
    proc one_line {lines re} {
        set hits [lsearch -all -regexp $lines $re]
        if {[llength $hits] != 1} { fail "pattern '$re' matches [llength $hits] lines of the view, want 1" }
        return [lindex $hits 0]
    }
    # a parameter of a device's gencell line: "magic::gencell <gen> NAME key value ..."
    proc gencell_param {text name key} {
        set lines [split $text \n]
        set line [lindex $lines [one_line $lines "^magic::gencell \\S+ $name "]]
        set kv [lrange $line 3 end]
        if {![dict exists $kv $key]} { fail "gencell $name has no parameter $key" }
        return [dict get $kv $key]
    }
    proc set_gencell_param {text name key value} {
        set lines [split $text \n]
        set i [one_line $lines "^magic::gencell \\S+ $name "]
        set line [lindex $lines $i]
        set kv [lrange $line 3 end]
        dict set kv $key $value
        lset lines $i [join [concat [lrange $line 0 2] $kv]]
        return [join $lines \n]
    }
    # "place_centred NAME cx cy w h" replaced by a move of the cell's lower-left corner to where the
    # undamaged one's was, without the size check (a redrawn gencell may grow by the generator's
    # own grid, not by the damage's step)
    proc place_low {text name} {
        set lines [split $text \n]
        set i [one_line $lines "^place_centred $name "]
        lassign [lindex $lines $i] cmd n cx cy w h
        lset lines $i [format "select cell %s; move to %.3f %.3f; select clear" $n [expr {$cx - $w / 2.0}] [expr {$cy - $h / 2.0}]]
        return [join $lines \n]
    }
    # "place_centred NAME cx cy w h" moved by dx, dy (um)
    proc move_place {text name dx dy} {
        set lines [split $text \n]
        set i [one_line $lines "^place_centred $name "]
        lassign [lindex $lines $i] cmd n cx cy w h
        lset lines $i [format "place_centred %s %.3f %.3f %s %s" $n [expr {$cx + $dx}] [expr {$cy + $dy}] $w $h]
        return [join $lines \n]
    }
    # hold-cap unit name (one of the k OUTP units CHP0..) moved in x by k * off_um, so that OUTP's
    # centroid moves by off_um whatever the member's unit count
    proc shift_cap_unit {text name off_um} {
        set k [llength [regexp -all -inline -line {^magic::gencell \S+cap_cmim CHP[0-9]+ } $text]]
        if {$k < 2} { fail "the view holds $k OUTP hold-cap units, want at least 2" }
        return [move_place $text $name [snap [expr {$off_um * $k}]] 0.0]
    }
    # two pins swapped in the first .subckt line
    proc swap_ports {text a b} {
        set lines [split $text \n]
        set i [one_line $lines {^\.subckt }]
        set f [lindex $lines $i]
        set ia [lsearch -exact $f $a]; set ib [lsearch -exact $f $b]
        if {$ia < 2 || $ib < 2} { fail "the .subckt line has no pins $a and $b: $f" }
        lset f $ia $b; lset f $ib $a
        lset lines $i [join $f]
        return [join $lines \n]
    }
    # a SPICE device line's parameter (key=<number>u) scaled
    proc scale_spice_param {text dev key factor} {
        set lines [split $text \n]
        set i [one_line $lines "^$dev "]
        set line [lindex $lines $i]
        if {![regexp " $key=(\[0-9.eE+-\]+)u( |\$)" $line -> v]} { fail "$dev has no $key=...u" }
        regsub " $key=\[0-9.eE+-\]+u( |\$)" $line " $key=[format %.4g [expr {$v * $factor}]]u\\1" line
        lset lines $i $line
        return [join $lines \n]
    }
    # driver_tg's one-stage SWB driver (MKN, MKP) widened so that SWB's predicted 50 % crossing
    # leads SW's by frac x the hand model's skew budget on the lead side (tg_skew_lo_s): by the kit's
    # one-stage delay law t50 = k (C + self W) / W + d0 (drv1_rise, tcl/kit.tcl), W = k C / (t - d0 - k self)
    # with t = SW's predicted t50 + frac x tg_skew_lo_s. Needs the sized set (sizing.dict beside the view).
    proc skew_swb {text frac} {
        variable sized
        if {![info exists sized]} { fail "skew_swb: no sizing.dict beside the view" }
        foreach k {SW_t50_pred_s SWB_load_f tg_skew_lo_s drv_kl_wn_um kit} {
            if {![dict exists $sized $k]} { fail "skew_swb: the sized set has no $k (not a TG member)" }
        }
        # the kit's constants (tcl/kit.tcl, which reads its tables through tcl/util.tcl), at global level
        set here [file dirname [file normalize [info script]]]
        foreach ns {util kit} { uplevel #0 [list source [file join $here .. .. tcl $ns.tcl]] }
        set kit [dict get $sized kit]
        set self [expr {[kit::get $kit gencell_ndrain_f_per_um] + 2.0 * [kit::get $kit gencell_pdrain_f_per_um]}]
        set k1 [kit::get $kit drv1_rise_k_ohm_um]; set d0 [kit::get $kit drv1_rise_d0_s]
        set t [expr {[dict get $sized SW_t50_pred_s] + $frac * [dict get $sized tg_skew_lo_s]}]
        set room [expr {$t - $d0 - $k1 * $self}]
        if {$room <= 0} { fail "skew_swb: no width makes SWB that early" }
        set w [expr {$k1 * [dict get $sized SWB_load_f] / $room}]
        set f [expr {$w / [lindex [dict get $sized drv_kl_wn_um] 0]}]
        puts "skew_swb: SWB to lead by [format %.2f [expr {-$frac * [dict get $sized tg_skew_lo_s] * 1e12}]] ps: MK Wn [format %.3f $w] um (x [format %.3f $f])"
        foreach dev {XMKN XMKP} { set text [scale_spice_param $text $dev w $f] }
        return $text
    }
    proc apply_edits {dir edits} {
        foreach {file old new} $edits {
            set path [file join $dir $file]
            if {![file exists $path]} { fail "edit of $file: no such file in the copy" }
            set t [read_file $path]
            set n [expr {([string length $t] - [string length [string map [list $old ""] $t]]) / max(1, [string length $old])}]
            if {$n != 1} { fail "edit of $file: the text to replace occurs $n times, want 1:\n$old" }
            write_file $path [string map [list $old $new] $t]
        }
    }
}

lassign $argv cmd ffile a b c
if {![file exists $ffile]} { faults::fail "no fault file $ffile" }
set clean {}
set expect caught
# a fault of the schematic (view spice, check spec): the decks run on the copy (glob) and the spec
# row that must fail; kinds: the switch kinds of the members it applies to (all: every member)
set decks settle_*
set row settling
set kinds all
source $ffile
if {$expect ni {caught pass}} { faults::fail "$ffile: expect '$expect' (caught or pass)" }
foreach v {what view check} { if {![info exists $v]} { faults::fail "$ffile sets no '$v'" } }
switch -- $cmd {
    info   { puts [list $view $check $clean $what $expect $decks $row $kinds] }
    field  {
        if {$a ni {view check clean what expect decks row kinds}} { faults::fail "apply.tcl field: no field '$a'" }
        puts [set $a]
    }
    text   {
        if {$view eq "source"} { faults::fail "$ffile edits the sources, not a view" }
        set sd [file join [file dirname [file dirname $a]] sizing.dict]
        if {[file exists $sd]} { set faults::sized [string trim [faults::read_file $sd]] }
        set t [faults::read_file $a]
        set d [damage $t]
        if {$d eq $t} { faults::fail "$ffile changed nothing in $a" }
        faults::write_file $b $d
    }
    gds    {
        if {$view ne "gds"} { faults::fail "$ffile does not damage the GDS" }
        # gds: {script key value ...}, run by KLayout on a copy of the GDS; a key "dev" names a
        # device whose centre (read from the generated Magic script) is passed as cx, cy
        set here [file dirname [file normalize [info script]]]
        set kv [lrange $gds 1 end]
        set rd [list -rd gds_in=$a -rd gds_out=$b -rd top=[file rootname [file tail $c]]]
        if {[dict exists $kv dev]} {
            set lines [split [faults::read_file $c] \n]
            lassign [lindex $lines [faults::one_line $lines "^place_centred [dict get $kv dev] "]] cmd n x y
            lappend rd -rd cx=$x -rd cy=$y
            dict unset kv dev
        }
        dict for {k v} $kv { lappend rd -rd $k=$v }
        if {[catch {exec klayout -zz {*}$rd -r [file join $here [lindex $gds 0]]} out]} {
            faults::fail "$ffile: $out"
        }
        puts $out
    }
    source {
        if {$view ne "source"} { faults::fail "$ffile damages a view, not the sources" }
        faults::apply_edits $a $edits
    }
    default { faults::fail "usage: apply.tcl info|field|text|gds|source FAULT_FILE ..." }
}
