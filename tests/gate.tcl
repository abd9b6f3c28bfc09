#!/usr/bin/env tclsh
# The spec gate, row by row (every row of spec/spec.tsv, binding and stretch, <= and >=): a figure
# just past the limit fails and one just inside passes, at every corner the row is measured at,
# on the schematic and on the extracted column; the worst is taken right (a <= row its largest
# figure, a >= row its smallest); a FAIL (binding or stretch) off the unmet list is a gate error,
# listed it is not (a stretch FAIL fails no stage of its own); a corner the row is not measured at
# is ignored.
# Then the aggregation inside one corner (spec::figures for the primary path, xmeas::figures for
# the cross-check path): each figure takes the right extreme over the levels and decks. Last, the
# cross-check's own tolerance gate, kind by kind.
#   tclsh tests/gate.tcl       exit 1 on any failed check
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set p [sized $root fast200_nmos]
set tab [spec::table $root]
set modes $spec::modes
set corners [kit::corners]

# a value of a row at a relative distance from its limit: f > 0 inside, f < 0 past (dB rows: f in dB)
proc at_limit {r lim f} {
    set inside [expr {[dict get $r cmp] eq "<=" ? -1.0 : 1.0}]
    if {[dict get $r unit] eq "dB"} { return [expr {$lim + $inside * $f}] }
    return [expr {$lim + $inside * $f * abs($lim)}]
}
# figures of every (mode, corner): the row's figure comfortably inside everywhere, one position
# (mode,corner) at value v
proc figs_with {r lim pos v} {
    global modes corners
    set figs {}
    foreach mode $modes {
        foreach c $corners {
            set x [expr {"$mode,$c" eq $pos ? $v : [at_limit $r $lim [expr {[dict get $r unit] eq "dB" ? 6.0 : 0.5}]]}]
            dict set figs $mode,$c [dict create [dict get $r figure] $x]
        }
    }
    return $figs
}

set design [spec::design_rows $p]
set nrows 0
foreach r [concat $tab $design] {
    incr nrows
    set row [dict get $r row]; set kind [dict get $r kind]; set cmp [dict get $r cmp]
    set lim [spec::limit_value $r $p]
    set eps [expr {[dict get $r unit] eq "dB" ? 0.01 : 0.001}]
    foreach mode $modes {
        foreach c $corners {
            set measured [expr {$c in [dict get $r corners]}]
            foreach {side f} [list inside $eps past [expr {-$eps}]] {
                set v [at_limit $r $lim $f]
                set ev [lindex [spec::evaluate_figures [list $r] [figs_with $r $lim $mode,$c $v] $p] 0]
                set st [dict get $ev status]
                set want [expr {$side eq "inside" || !$measured ? "pass" : "FAIL"}]
                set what "$row ($kind, $cmp [format %.6g $lim]): [format %.6g $v] $side at $mode $c"
                if {!$measured} { append what " (not measured there: ignored)" }
                check "$what -> $want" [expr {$st eq $want}] "status $st"
                if {$measured} {
                    # the worst margin is this position's: the largest figure of a <= row, the
                    # smallest of a >= row
                    set m [spec::margin $r $v $lim]
                    check "$row $side at $mode $c: worst margin is this corner's ([format %.4g $m])" \
                        [expr {abs([dict get $ev worst] - $m) < 1e-9}] "worst [dict get $ev worst]"
                }
                # the gate: a FAIL off the unmet list is an error; listed, it is not (a stretch FAIL
                # fails no stage of its own: it stands on the list)
                set entry [dict create variant fast200_nmos item $row best - reason listed attempts - oor 0]
                set errs [spec::gate_on {} 0 [list $ev]]
                set listed [spec::gate_on [dict create $row $entry] 0 [list $ev]]
                if {$st eq "FAIL"} {
                    if {$kind eq "binding"} {
                        check "$row $side at $mode $c: binding FAIL off the unmet list is a gate error" [expr {[llength $errs] == 1}] $errs
                        check "$row $side at $mode $c: binding FAIL on the unmet list passes the gate" [expr {$listed eq ""}] $listed
                        check "$row $side at $mode $c: after a release a binding FAIL is an error even if listed" \
                            [expr {[llength [spec::gate_on [dict create $row $entry] 1 [list $ev]]] >= 1}]
                    } elseif {$kind eq "design"} {
                        check "$row $side at $mode $c: design check FAIL is a gate error" [expr {[llength $errs] == 1}] $errs
                        check "$row $side at $mode $c: a design check cannot stand on the unmet list" [expr {[llength $listed] == 2}] $listed
                    } else {
                        check "$row $side at $mode $c: stretch FAIL off the unmet list is a list error" [expr {[llength $errs] == 1}] $errs
                        check "$row $side at $mode $c: stretch FAIL on the unmet list passes the gate" [expr {$listed eq ""}] $listed
                    }
                } else {
                    check "$row $side at $mode $c: a pass is no gate error" [expr {$errs eq ""}] $errs
                    check "$row $side at $mode $c: a passing $kind row on the unmet list is a gate error" [expr {[llength $listed] == 1}] $listed
                }
            }
        }
    }
    # the status and the datasheet's words: FAIL (stretch) for a failing stretch row
    set ev [lindex [spec::evaluate_figures [list $r] [figs_with $r $lim sch,[lindex [dict get $r corners] 0] [at_limit $r $lim -0.5]] $p] 0]
    set md [spec::markdown fast200_nmos [list $ev] $p {} none {sch {} pex {}} {} ""]
    set want [expr {$kind eq "stretch" ? "| FAIL (stretch) |" : "| FAIL |"}]
    if {$kind eq "design"} { set md [spec::markdown fast200_nmos {} $p {} none {sch {} pex {}} {} "" "" [list $ev]] }
    check "$row: the datasheet prints '$want'" [expr {[string first $want $md] >= 0}]
    # a figure missing at a measured corner: 'not measured' (binding: a gate error off the list)
    set figs [figs_with $r $lim none 0]
    dict set figs pex,[lindex [dict get $r corners] 0] {}
    set ev [lindex [spec::evaluate_figures [list $r] $figs $p] 0]
    check "$row: a missing figure is 'not measured'" [expr {[dict get $ev status] eq "not measured"}] [dict get $ev status]
}
check "every row of spec/spec.tsv and every design check went through the gate ($nrows rows)" \
    [expr {$nrows == [llength $tab] + [llength $design] && [llength $tab] >= 13 && [llength $design] == 3}]
# the design checks' limits: the kit's guaranteed BVCEO and the designed edge +-25 %
set dl {}; foreach r $design { dict set dl [dict get $r row] [spec::limit_value $r $p] }
check "design check hbt_vce_bvceo: limit 1.4 V (SG13G2 Process Specification, section 3, BVCEO minimum)" \
    [expr {[dict get $dl hbt_vce_bvceo] == 1.4}] $dl
check "design checks gate_fall_max/min: 1.25 and 0.75 x the designed edge" \
    [expr {abs([dict get $dl gate_fall_max] - 1.25 * [dict get $p sw_gate_edge_s]) < 1e-18 && abs([dict get $dl gate_fall_min] - 0.75 * [dict get $p sw_gate_edge_s]) < 1e-18}] $dl
set kinds [lsort -unique [lmap r $tab {list [dict get $r kind] [dict get $r cmp]}]]
check "binding and stretch, <= and >= rows are all there: $kinds" [expr {[llength $kinds] == 4}] $kinds

# -- aggregation inside one corner: the extreme of each figure sits in one deck/level, tested with
# the levels in both orders, the extreme on either side, and the largest HBT voltage in a hold deck
# (the first and the last), in the settling deck or in the beat deck; so a min taken for a max, or a
# first for a last, fails on one of them
# per level: differential and per-side hold step, supply current, droop, SW fall, HBT VCE
set levels {
    0  -300e-6  500e-6 800e-6  1.10e-3  -90   44e-12 1.20
    1  -100e-6  600e-6 700e-6  1.12e-3  400   46e-12 1.19
    2    50e-6  700e-6 650e-6  1.30e-3  -20   45e-12 1.18
    3   200e-6  -950e-6 600e-6 1.11e-3  100   43e-12 1.17
    4   100e-6  850e-6 750e-6  1.05e-3  -30   47e-12 1.16
}
set want {hold_step_v 300e-6 hold_step_change_v 500e-6 hold_step_se_v 950e-6 idd_a 1.30e-3 droop_v_per_s 400
          sw_fall_max_s 47e-12 sw_fall_min_s 43e-12 settle_s 1.5e-9 vce_max_v 1.25 vcb_max_v 0.45}
proc extremes {path f} {
    global want
    dict for {k v} $want {
        check "$path $k takes the right extreme ([format %.4g $v])" [expr {[dict exists $f $k] && abs([dict get $f $k] - $v) <= 1e-12 * max(1, abs($v))}] \
            [expr {[dict exists $f $k] ? [dict get $f $k] : "missing"}]
    }
}
# the levels in reverse order, and with the per-side columns traded (the extreme on the other side)
proc reversed {levels} {
    set rows {}
    foreach {l hs hp hn idd dr sf vce} $levels { set rows [linsert $rows 0 [list $l $hs $hp $hn $idd $dr $sf $vce]] }
    set out {}
    set i 0
    foreach r $rows { lset r 0 $i; incr i; lappend out {*}$r }
    return $out
}
proc sides_traded {levels} {
    set out {}
    foreach {l hs hp hn idd dr sf vce} $levels { lappend out $l $hs $hn $hp $idd $dr $sf $vce }
    return $out
}
# where: the deck with the largest HBT VCE/VCB (1.25 / 0.45): hold0, hold4, settle or beat
proc aggregation_case {levels where} {
    set res {}; set xh {}
    foreach {l hs hp hn idd dr sf vce} $levels {
        set lv [dict create hs_diff_v $hs hs_p_v $hp hs_n_v $hn idd_a $idd droop_v_per_s $dr sw_fall_s $sf]
        set v [expr {"hold$l" eq $where ? 1.25 : $vce}]; set b [expr {"hold$l" eq $where ? 0.45 : 0.40}]
        dict set res hold_tt_l$l [dict merge $lv [dict create vce_max_v $v vcb_max_v $b]]
        dict for {k x} $lv { dict set xh l${l}_$k $x }
    }
    set sv [expr {$where eq "settle" ? 1.25 : 1.21}]; set sb [expr {$where eq "settle" ? 0.45 : 0.41}]
    set bv [expr {$where eq "beat" ? 1.25 : 1.10}]; set bb [expr {$where eq "beat" ? 0.45 : 0.30}]
    dict set res settle_tt [dict create settle_s 1.5e-9 vce_max_v $sv vcb_max_v $sb]
    # a 64-sample record of a pure tone in bin 7
    set d [dict create vce_max_v $bv vcb_max_v $bb fft_n 64 fund_bin 7 fs_amp_v 0.2]
    for {set i 0} {$i < 64} {incr i} { dict set d s$i [expr {0.2 * sin(2 * 3.14159265358979 * 7 * $i / 64.0)}] }
    dict set res sfdr_beat_tt $d
    # the cross-check's layout: its hold deck's own VCE/VCB, the settling and beat decks'
    set hv [expr {[string match hold* $where] ? 1.25 : 1.20}]; set hb [expr {[string match hold* $where] ? 0.45 : 0.40}]
    dict set xh vce_max_v $hv
    dict set xh vcb_max_v $hb
    set m [dict create xhold_tt $xh xsettle_tt [dict create settle_s 1.5e-9 vce_max_v $sv vcb_max_v $sb] \
               xsfdr_beat_tt [dict create vce_max_v $bv vcb_max_v $bb sfdr_db 55]]
    return [list $res $m]
}
foreach {order lv} [list forward $levels reversed [reversed $levels] "sides traded" [sides_traded $levels] \
                        "reversed, sides traded" [sides_traded [reversed $levels]]] {
    foreach where {hold0 hold4 settle beat} {
        lassign [aggregation_case $lv $where] res m
        extremes "spec::figures (levels $order, HBT max in $where)" [spec::figures $res tt]
        extremes "xmeas::figures (levels $order, HBT max in $where)" [xmeas::figures $m tt]
    }
}

# the skew of complementary switch gates (a TG block's hold decks, sw_skew_s): the largest and the
# smallest over the levels, the extreme first, last and in the middle, either sign
foreach {what vals} {first {3e-12 -1e-12 1e-12 -2e-12 0.5e-12} last {-1e-12 1e-12 -2e-12 0.5e-12 3e-12}
                     middle {1e-12 -2e-12 3e-12 0.5e-12 -1e-12}} {
    set res {}
    set i 0
    foreach v $vals { dict set res hold_tt_l$i [dict create hs_diff_v 1e-4 hs_p_v 1e-4 hs_n_v 1e-4 idd_a 1e-3 droop_v_per_s 1 sw_skew_s $v]; incr i }
    set f [spec::figures $res tt]
    check "spec::figures: SW/SWB skew max 3 ps, min -2 ps over the levels ($what)" \
        [expr {[dict get $f sw_skew_max_s] == 3e-12 && [dict get $f sw_skew_min_s] == -2e-12}] \
        "[dict get $f sw_skew_max_s] [dict get $f sw_skew_min_s]"
}
set f [spec::figures [dict create hold_tt_l0 [dict create hs_diff_v 1e-4 hs_p_v 1e-4 hs_n_v 1e-4 idd_a 1e-3 droop_v_per_s 1]] tt]
check "spec::figures: no skew figure for a block without complementary gates" [expr {![dict exists $f sw_skew_max_s]}]

# -- the largest disagreement of each group (xcheck::summary), the worst settling a plot picks
# (plot::worst_settling): the extreme first and last
foreach {what ratios} {first {0.9 0.2 0.5} last {0.2 0.5 0.9} middle {0.2 0.9 0.5}} {
    set rows {}
    set i 0
    foreach r $ratios {
        set p 1.0e-3
        lappend rows [list sch tt "group V" "item $i" $p [expr {$p + $r * [xcheck::tolerance V $p]}] V {*}[xcheck::verdict $p [expr {$p + $r * [xcheck::tolerance V $p]}] V]]
        incr i
    }
    set w [dict get [xcheck::summary $rows] "group V"]
    check "xcheck::summary: the largest disagreement (0.9 of tolerance, $what) is picked" [expr {abs([lindex $w end] - 0.9) < 1e-9}] $w
}
# the cross-check's HBT pair: the largest over the primary's hold levels (xcheck::levels_max), and
# the cross path's own VCE/VCB over a waveform block (xmeas::hbt: the lowest emitter and input of
# either side), the extreme first and last, on either side
foreach {what vals} {first {1.30 1.20 1.25} last {1.20 1.25 1.30} middle {1.20 1.30 1.25}} {
    set res {}
    set i 0
    foreach v $vals { dict set res hold_tt_l$i vce_max_v $v; incr i }
    check "xcheck::levels_max: the largest level's VCE (1.30 V, $what)" [expr {[xcheck::levels_max $res tt vce_max_v] == 1.30}]
}
foreach {what pe ne pi ni} {
    "P lowest first" {0.10 0.30 0.20} {0.25 0.25 0.25} {0.90 1.1 1.0} {1.0 1.0 1.0}
    "P lowest last"  {0.30 0.20 0.10} {0.25 0.25 0.25} {1.1 1.0 0.90} {1.0 1.0 1.0}
    "N lowest first" {0.25 0.25 0.25} {0.10 0.30 0.20} {1.0 1.0 1.0} {0.90 1.1 1.0}
    "N lowest last"  {0.25 0.25 0.25} {0.30 0.20 0.10} {1.0 1.0 1.0} {1.1 1.0 0.90}
} {
    set blk [dict create time {0 1 2} emitter_p $pe emitter_n $ne v(inp) $pi v(inn) $ni]
    set h [xmeas::hbt $blk 1.4]
    check "xmeas::hbt, $what: VCE 1.3 V, VCB 0.5 V" [expr {abs([dict get $h vce_max_v] - 1.3) < 1e-12 && abs([dict get $h vcb_max_v] - 0.5) < 1e-12}] $h
}
foreach {what vals} {first {3e-9 1e-9 2e-9} last {1e-9 2e-9 3e-9}} {
    set allres {}
    foreach mode {sch pex} {
        set r {}
        foreach c [kit::corners] v $vals { dict set r settle_$c settle_s [expr {$mode eq "pex" ? $v * 0.5 : $v}] }
        dict set allres $mode $r
    }
    lassign [plot::worst_settling $allres {sch pex}] mode c v
    check "plot::worst_settling: the slowest corner ($what, 3 ns at sch) is picked" [expr {$mode eq "sch" && $v == 3e-9}] "$mode $c $v"
}

# -- the cross-check's own gate (xcheck::verdict): for every kind, a disagreement just inside its
# tolerance passes and one just past fails, on either side, well above the floor and at zero;
# a factor of 2 fails wherever the figure is above its floor
foreach {kind rel abs why} $xcheck::tolerances {
    foreach p [list [expr {$abs > 0 ? 100 * $abs : 1.0}] [expr {$abs > 0 ? -100 * $abs : 3.0}] 0.0] {
        if {$kind eq "order" && $p == 0.0} continue
        set tol [xcheck::tolerance $kind $p]
        foreach {f want} {0.99 1 -0.99 1 1.01 0 -1.01 0} {
            if {$kind eq "order" && abs($f) < 1} continue
            set x [expr {$kind eq "order" ? $p + ($f > 0 ? 1 : -1) : $p + $f * max($tol, 1e-300)}]
            set ok [lindex [xcheck::verdict $p $x $kind] 2]
            check "xcheck $kind: primary [format %.4g $p], cross [format %.6g $x] ([format %+.2f $f] x tolerance) -> [expr {$want ? "agree" : "disagree"}]" \
                [expr {$ok == $want}] "tolerance [format %.4g $tol]"
        }
        if {$kind eq "order"} {
            check "xcheck order: the same order agrees" [lindex [xcheck::verdict $p $p order] 2]
        }
        if {$kind ni {dB order} && $p != 0} {
            check "xcheck $kind: a factor of 2 ([format %.4g $p] vs [format %.4g [expr {2 * $p}]]) disagrees" \
                [expr {![lindex [xcheck::verdict $p [expr {2 * $p}] $kind] 2] && ![lindex [xcheck::verdict $p [expr {$p / 2}] $kind] 2]}]
            check "xcheck $kind: a swapped sign disagrees" [expr {![lindex [xcheck::verdict $p [expr {-$p}] $kind] 2]}]
        }
    }
}

# a pair's own tolerance (the jitter rms's: the rms of its samples' tolerances) replaces its
# kind's where larger, on either side, and never narrows it
foreach {own f want} {5e-15 0.99 1 5e-15 -0.99 1 5e-15 1.01 0 5e-15 -1.01 0} {
    set p 15.8e-15
    set x [expr {$p + $f * $own}]
    check "xcheck jit, own tolerance [format %.3g $own]: cross [format %+.2f $f] x it -> [expr {$want ? "agree" : "disagree"}]" \
        [expr {[lindex [xcheck::verdict $p $x jit $own] 2] == $want}]
}
check "xcheck jit: an own tolerance below the kind's does not narrow it" \
    [lindex [xcheck::verdict 15.8e-15 [expr {15.8e-15 + 0.99 * 1.58e-15}] jit 1e-16] 2]
check "xcheck jit: a factor of 2 disagrees with the own tolerance" \
    [expr {![lindex [xcheck::verdict 15.8e-15 31.6e-15 jit 5.2e-15] 2]}]

# -- single items: over many pairs of every kind, one pair just past its tolerance makes the
# cross-check fail (one disagreement), its twin just inside passes; the same for the devices-only
# check, one figure at a time (the four gate edges each alone among the others)
proc xrow {kind p x} { return [list sch tt "group $kind" "item $kind" $p $x $kind {*}[xcheck::verdict $p $x $kind]] }
set kinds {}
foreach {kind rel abs why} $xcheck::tolerances { lappend kinds $kind }
foreach k $kinds {
    set p [expr {$k eq "order" ? 3 : ($k eq "dB" ? 55.0 : 2e-3)}]
    foreach {side f want} {past 1.01 1 inside 0.99 0} {
        set rows {}
        foreach o $kinds {
            set po [expr {$o eq "order" ? 3 : ($o eq "dB" ? 55.0 : 2e-3)}]
            # every other kind: two agreeing pairs
            if {$o ne $k} { lappend rows [xrow $o $po $po] [xrow $o $po $po] }
        }
        lappend rows [xrow $k $p $p]
        if {$k eq "order"} {
            if {$side eq "inside"} continue
            lappend rows [xrow $k $p [expr {$p + 1}]]
        } else {
            lappend rows [xrow $k $p [expr {$p + $f * [xcheck::tolerance $k $p]}]]
        }
        lassign [xcheck::summary_markdown $rows] md n nbad
        check "xcheck over [llength $rows] pairs: one $k pair $side its tolerance -> $want disagreement(s)" [expr {$nbad == $want}] "nbad $nbad"
    }
}
set dkeys {hs_diff_v hs_p_v hs_n_v hs_cm_v vod_track_v track_drift_v idd_a droop_v_per_s vce_max_v
           vcb_max_v settle_s settle_up_s settle_dn_s sw_fall_s sw_rise_s swd_rise_s swd_fall_s}
proc dev_ref {key} {
    if {[string match *_v_per_s $key]} { return 1000.0 }
    if {[string match *_v $key]} { return 0.2 }
    if {$key eq "idd_a"} { return 1.1e-3 }
    if {[string match sw*_s $key]} { return 45e-12 }
    return 1.0e-9
}
foreach k $dkeys {
    foreach {side f want} {past 1.01 fail inside 0.99 pass} {
        set sch {}; set dev {}
        foreach deck {hold_tt_l0 hold_tt_l1 settle_tt} {
            foreach o $dkeys { dict set sch $deck $o [dev_ref $o]; dict set dev $deck $o [dev_ref $o] }
        }
        set a [dev_ref $k]
        dict set dev hold_tt_l1 $k [expr {$a + $f * [spec::devcheck_tol $k $a]}]
        lassign [spec::devcheck_compare $sch $dev] lines errs
        check "devcheck over [llength $lines] figures: $k alone $side its tolerance -> $want" \
            [expr {$want eq "fail" ? [llength $errs] == 1 : $errs eq ""}] $errs
    }
}

finish gate
