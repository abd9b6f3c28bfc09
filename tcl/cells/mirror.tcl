# mirror: the CMOS tail mirror that biases the emitter followers. One sg13_lv_nmos tail per side
# (drain E, gate and reference BIAS), a diode-connected reference MREF (drain = gate = BIAS, fed by
# the bias current at the block's IBIAS pin) and a tied-off end dummy at each outer end of the row
# (MTDUMP MTP MREF MTN MTDUMN: the outermost tail fingers see the same poly neighbourhood as the
# inner ones; they carry no current and are listed so that LVS matches device for device).
# Instances: one per side (its tail) and one shared (reference and end dummies), all with the
# same terminals; the row is drawn once, by the shared instance.
namespace eval cells::mirror {
    namespace path {::layout ::sizing}

    proc params {} {
        return {ibias_a {1e-6 1e-3} mirror_unit_a {1e-6 1e-3} mirror_l_um {0.13 10} mirror_vov_v {0.05 0.5}}
    }
    proc pins {} { return {EP EN BIAS VSS} }

    # Tail current: slew the hold cap over half the input span (one side) in a fraction of the
    # track time; units of mirror_unit_a; unit width from the square law at the chosen overdrive.
    proc size {p} {
        set vstep_v [expr {[dict get $p vin_fs_diff_pp_v] / 2.0}]
        set i_req [expr {[dict get $p ch_f] * $vstep_v / ([dict get $p slew_frac_of_track] * [dict get $p t_track_s])}]
        set iu [dict get $p mirror_unit_a]
        set n_tail [expr {int(ceil($i_req / $iu - 1e-9))}]
        # the reference is a whole number of units (1 % of a unit at most off)
        set n_ref  [expr {int(round([dict get $p ibias_a] / $iu))}]
        if {$n_ref < 1 || abs([dict get $p ibias_a] - $n_ref * $iu) > 0.01 * $iu} {
            error [format "sizing: ibias_a = %.6g A is not a whole number of mirror units (mirror_unit_a = %.6g A)" [dict get $p ibias_a] $iu]
        }
        dict set p itail_req_a $i_req
        dict set p tail_units  $n_tail
        dict set p ref_units   $n_ref
        dict set p itail_a [expr {$n_tail * $iu}]
        # W/L = 2 I / (KP Vov^2)
        set wl [expr {2.0 * $iu / ([kc $p kp_long_a_per_v2] * pow([dict get $p mirror_vov_v], 2))}]
        dict set p mirror_w_um [format %.2f [expr {ceil($wl * [dict get $p mirror_l_um] / 0.05) * 0.05}]]
        return $p
    }
    proc predict {p} { return $p }
    proc check {p} {
        limits::mos_w $p {mirror MREF/MTP/MTN finger} [dict get $p mirror_w_um] mirror_w_um
    }

    proc devices {p side conn} {
        set bias [cells::net mirror $conn BIAS]; set vss [cells::net mirror $conn VSS]
        if {$side ne ""} {
            set tu [dict get $p tail_units]
            return [list [netlist::mos MT$side nmos [cells::net mirror $conn E$side] $bias $vss $vss \
                              [expr {$tu * [dict get $p mirror_w_um]}] [dict get $p mirror_l_um] $tu]]
        }
        set ru [dict get $p ref_units]
        # (the diode's drain/gate BIAS is on the even strips: draw ties them to the gate)
        set out [list [netlist::mos MREF nmos $bias $bias $vss $vss \
                           [expr {$ru * [dict get $p mirror_w_um]}] [dict get $p mirror_l_um] $ru d]]
        foreach s {P N} {
            lappend out [netlist::mos MTDUM$s nmos $vss $vss $vss $vss [dict get $p mirror_w_um] [dict get $p mirror_l_um] 1]
        }
        return $out
    }
    proc roles {p side conn} {
        if {$side eq ""} { return [dict create bias [cells::net mirror $conn BIAS]] }
        return [dict create tail_$side [cells::net mirror $conn E$side]]
    }

    proc footprint {p r} {
        set m [dict get $r MTP]
        foreach n {MREF MTN MTDUMP MTDUMN} {
            set d [dict get $r $n]
            if {$d eq {}} continue
            if {abs([wf $d] - [wf $m]) > 1e-6 || [dict get $d l_um] != [dict get $m l_um]} {
                error "layout: mirror device $n must have the finger width and length of MTP"
            }
        }
        set mt [dict get $r MTP]; set mr [dict get $r MREF]; set md [dict get $r MTDUMP]
        set gt [mos_geom nmos [wf $mt] [dict get $mt l_um] [dict get $mt ng]]
        set gr [mos_geom nmos [wf $mr] [dict get $mr l_um] [dict get $mr ng]]
        lassign [bars [wf $mt]] yo_m hb_m
        set gd [expr {$md eq {} ? {} : [mos_geom nmos [wf $md] [dict get $md l_um] 1]}]
        return [dict create gt $gt gr $gr gd $gd yo_m $yo_m hb_m $hb_m]
    }

    # the whole row, drawn once (side "")
    proc draw {r fp side conn} {
        if {$side ne ""} return
        namespace upvar ::layout mx mx
        set ring_w [rule ring_w]
        set y_m [dict get $fp y_m]; set yo [dict get $fp yo_m]; set hb [dict get $fp hb_m]
        set X [expr {[dict get $fp X_in] + $ring_w / 2.0}]
        # reference diode at the centre (drawn once)
        set mx 1
        set d [dict get $r MREF]
        set g [mos MREF nmos [wf $d] [dict get $d l_um] [dict get $d ng] 0 $y_m]
        foreach i [strips $g 0] { strip_to_gate $g $i }
        strip_vias $g [strips $g 1] [expr {$y_m - $yo}]
        set yp [gate_pad_below $g 0]
        vwire metal2 0 0 $yp 0.4
        pin [cells::net mirror $conn BIAS] metal2 0 [expr {$ring_w / 2.0}]
        set x0r [sx $g 0]
        set ybar [expr {$y_m + [dict get $g gbar]}]
        # VSS strap across the whole row, onto the ring at both ends
        hwire metal3 -$X $X [expr {$y_m - $yo}] $hb
        foreach s {-1 1} { stack 1 3 [expr {$s * $X}] [expr {$y_m - $yo}] }
        foreach side {P N} m {1 -1} {
            set mx $m
            set d [dict get $r MT$side]
            set g [mos MT$side nmos [wf $d] [dict get $d l_um] [dict get $d ng] [dict get $fp x_t] $y_m]
            strip_vias $g [strips $g 0] [expr {$y_m - $yo}]
            set ep [strips $g 1]
            strip_vias $g $ep [expr {$y_m + $yo}]
            # EP strap from the trunk over the tail's drain strips
            set xe [expr {[sx $g [lindex $ep end]] + 0.2}]
            hwire metal3 [expr {min([dict get $fp x_trunk], [sx $g [lindex $ep 0]]) - 0.4}] $xe [expr {$y_m + $yo}] $hb
            # gate line to the reference (top gate bars)
            rect metal1 [sx $g [dict get $g nf]] [expr {$ybar - 0.08}] $x0r [expr {$ybar + 0.08}]
            set d [dict get $r MTDUM$side]
            if {$d ne {}} {
                set g [mos MTDUM$side nmos [wf $d] [dict get $d l_um] 1 [dict get $fp x_d] $y_m]
                strip_vias $g [strips $g all] [expr {$y_m - $yo}]
                strip_to_gate $g 0
            }
        }
        set mx 1
    }
}
