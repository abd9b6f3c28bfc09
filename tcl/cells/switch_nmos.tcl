# switch_nmos: the sampling switch of one side, an sg13_lv_nmos from the emitter E to the hold
# node OUT (gate SW, the aperture edge), and its half-width dummy (W2 = W1/2, same L, half the
# fingers, D = S = OUT) on the delayed complementary clock SWD (lecture, MOS Sample-and-Holds
# Basics: "A track and hold with a dummy switch").
namespace eval cells::switch_nmos {
    namespace path {::layout ::sizing}

    proc params {} {
        return {sw_l_um {0.13 1.0} sw_finger_max_um {0.15 10.0}}
    }
    proc pins {} { return {E OUT SW SWD VSS} }

    # Switch width: Ron at the worst level (highest emitter, lowest supply) meets the tau budget,
    # tau = (Ron + 1/gm_EF) C_H (EF output resistance VT/I). Fingers: an even count so that the
    # dummy is half of them with the same finger width (matched edges and overlap per finger),
    # finger width at most sw_finger_max_um, on 0.01 um. Then the loads this cell puts on the two
    # clock lines (cells::driver sizes its chains for them).
    proc size {p} {
        set r_ef [expr {[vt_thermal_v 27] / [dict get $p itail_a]}]
        set ron_max [expr {[dict get $p tau_max_s] / [dict get $p ch_f] - $r_ef}]
        if {$ron_max <= 0} { error "sizing: no switch can meet tau_max; EF resistance alone is too large" }
        set vg [dict get $p vdd_min_v]; set vs [dict get $p ve_max_v]
        set w 0.15
        while {[sw_ron_ohm $p $w $vg $vs] > $ron_max} {
            set w [expr {$w + 0.05}]
            if {$w > 100} { error "sizing: switch width over 100 um needed (Ron budget $ron_max ohm at Vs=$vs V)" }
        }
        set ng [expr {2 * int(ceil($w / (2.0 * [dict get $p sw_finger_max_um]) - 1e-9))}]
        set wf [expr {ceil($w / $ng / 0.01 - 1e-9) * 0.01}]
        set w  [expr {$wf * $ng}]
        dict set p r_ef_ohm $r_ef
        dict set p ron_max_ohm $ron_max
        dict set p sw_ng  $ng
        dict set p sw_w_um [format %.2f $w]
        dict set p ron_worst_ohm [sw_ron_ohm $p $w $vg $vs]
        # Dummy switch, "A track and hold with a dummy switch": W2 = W1/2, same L, half the fingers.
        dict set p dum_ng [expr {$ng / 2}]
        dict set p dum_w_um [format %.2f [expr {$w / 2.0}]]
        # single-pole settling prediction (typ): slew part + n_tau * tau
        set ron_typ [sw_ron_ohm $p $w [dict get $p vdd_v] [dict get $p ve_typ_v]]
        set tau_typ [expr {($ron_typ + $r_ef) * [dict get $p ch_f]}]
        set t_slew [expr {[dict get $p ch_f] * [dict get $p vin_fs_diff_pp_v] / 2.0 / [dict get $p itail_a]}]
        dict set p tau_typ_s $tau_typ
        dict set p settle_pred_s [expr {$t_slew + [dict get $p n_tau] * $tau_typ}]
        # the clock lines' gate loads: both switches on SW, both dummies on SWD (gate_cap_f), and
        # their gencell gate fingers
        dict set p sw_gate_cap_f  [expr {2.0 * [gate_cap_f $p [dict get $p sw_w_um]]}]
        dict set p swd_gate_cap_f [expr {2.0 * [gate_cap_f $p [dict get $p dum_w_um]]}]
        dict set p sw_gate_fingers  [expr {2 * $ng}]
        dict set p swd_gate_fingers [expr {2 * [dict get $p dum_ng]}]
        return $p
    }

    # Hold step, "MOS Sample-and-Holds Basics":
    #   charge injection  dv = -Cox W L (VDD - Vtn - vi) / (2 C_H)
    #   clock feedthrough dv = -Cox W Lov (VDD - VSS) / C_H      (Cox W Lov = Cov W)
    # dummy switch W2 = W1/2 cancels both to "less than about 1/5" (lecture) -> predicted bound.
    # Then the SFDR from the curvature of the tracking lag (distortion).
    proc predict {p} {
        set cox [kc $p cox_f_per_um2]; set cov [kc $p cov_f_per_um]
        set w [dict get $p sw_w_um]; set l [dict get $p sw_l_um]; set ch [dict get $p ch_f]
        set vdd [dict get $p vdd_v]
        set dvs {}
        foreach lvl {-1 0 1} {
            set ve [expr {[dict get $p ve_typ_v] + $lvl * [dict get $p vin_fs_diff_pp_v] / 4.0}]
            set veff [expr {$vdd - [sw_vt_v $p $ve] - $ve}]
            set dv_ci [expr {-$cox * $w * $l * $veff / (2.0 * $ch)}]
            lappend dvs $dv_ci
        }
        set dv_cf [expr {-$cov * $w * $vdd / $ch}]
        lassign $dvs dv_lo dv_mid dv_hi
        dict set p hs_ci_se_v   $dv_mid
        dict set p hs_cf_se_v   $dv_cf
        dict set p hs_se_nodummy_v [expr {$dv_mid + $dv_cf}]
        # the dummy leaves a residual of either sign: the lecture's 1/5 bounds its magnitude
        dict set p hs_se_pred_v [expr {abs($dv_mid + $dv_cf) / 5.0}]
        # differential at +FS: side P at +span, side N at -span; CF and the common part cancel
        dict set p hs_diff_nodummy_v [expr {$dv_hi - $dv_lo}]
        dict set p hs_diff_pred_v    [expr {($dv_hi - $dv_lo) / 5.0}]
        # change over the range -FS..+FS of the differential step
        dict set p hs_change_pred_v  [expr {2.0 * abs($dv_hi - $dv_lo) / 5.0}]
        return [distortion $p]
    }

    # SFDR of the beat test from the tracking error of the switch + follower: the held sample lags
    # the input by tau(v) dv/dt, tau(v) = (Ron(v) + 1/gm_EF) C_H. With
    # tau(v) = tau0 + tau1 (v - V0) + tau2 (v - V0)^2 per side and v = V0 + A sin(wt), the tau2 term
    # gives a third harmonic of amplitude tau2 A^3 w / 4 per side; the differential pair cancels the
    # even (tau1) term and doubles both the fundamental (2A) and HD3, so
    #   HD3 = tau2 A^2 w / 4 = (tau(V0 + A) - 2 tau(V0) + tau(V0 - A)) w / 8.
    # Typical: VDD, typical emitter; worst: lowest VDD and the hot (highest) emitter level.
    proc distortion {p} {
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set w [dict get $p sw_w_um]; set ch [dict get $p ch_f]; set ref [dict get $p r_ef_ohm]
        set hot_shift [expr {[dict get $p ve_max_v] - ([dict get $p ve_typ_v] + $a)}]
        foreach {tag vg v0} [list typ [dict get $p vdd_v] [dict get $p ve_typ_v] \
                                 worst [dict get $p vdd_min_v] [expr {[dict get $p ve_typ_v] + $hot_shift}]] {
            set t {}
            foreach v [list [expr {$v0 - $a}] $v0 [expr {$v0 + $a}]] {
                lappend t [expr {([sw_ron_ohm $p $w $vg $v] + $ref) * $ch}]
            }
            lassign $t tm t0 tp
            foreach kind {beat nyquist} {
                set hd3 [expr {abs($tp - 2.0 * $t0 + $tm) * 2.0 * 3.14159265358979 * [sfdr_fin_hz $p $kind] / 8.0}]
                dict set p sfdr_${kind}_${tag}_pred_db [expr {-20.0 * log10(max($hd3, 1e-12))}]
            }
        }
        return $p
    }

    proc check {p} {
        # (the dummy's finger is the switch's; W above the kit's 10 um cannot be reached: tcl/limits.tcl)
        limits::mos_w $p {switch MSWP/MSWN, dummy MDP/MDN finger} [expr {[dict get $p sw_w_um] / [dict get $p sw_ng]}] sw_w_um min
    }

    proc devices {p side conn} {
        set e [cells::net switch_nmos $conn E]; set out [cells::net switch_nmos $conn OUT]
        set vss [cells::net switch_nmos $conn VSS]
        return [list \
            [netlist::mos MSW$side nmos $e [cells::net switch_nmos $conn SW] $out $vss [dict get $p sw_w_um] [dict get $p sw_l_um] [dict get $p sw_ng]] \
            [netlist::mos MD$side  nmos $out [cells::net switch_nmos $conn SWD] $out $vss [dict get $p dum_w_um] [dict get $p sw_l_um] [dict get $p dum_ng]]]
    }
    # aperture_gate: the switch gate whose fall starts the hold (the benches' time reference);
    # dummy_gate: the dummy's gate; hold_<side>: the hold node
    proc roles {p side conn} {
        return [dict create aperture_gate [cells::net switch_nmos $conn SW] dummy_gate [cells::net switch_nmos $conn SWD] \
                    hold_$side [cells::net switch_nmos $conn OUT]]
    }

    proc footprint {p r} {
        set ms [dict get $r MSWP]; set mdd [dict get $r MDP]
        set wfs [wf $ms]
        set gs [mos_geom nmos $wfs [dict get $ms l_um] [dict get $ms ng]]
        set gdm [mos_geom nmos [wf $mdd] [dict get $mdd l_um] [dict get $mdd ng]]
        lassign [bars $wfs] yo_s hb_s
        # y_mid - y_swd: switch bottom, gate pads, the two clock lines (the dummy is centred on the
        # OUT strap, the switch between its two straps)
        set d_swd [line_d [expr {max($yo_s + [dict get $gs gbar], [dict get $gdm gbar])}]]
        # columns outward from the OUTP stack: the dummy, then the switch; the two lines, each out
        # to its own device: {key d_um xkey terminal}
        return [dict create wfs $wfs gs $gs gdm $gdm yo_s $yo_s hb_s $hb_s \
                    columns [list [list dm [dict get $gdm hw] 0.0] [list s [dict get $gs hw] [rule gap]]] \
                    lines [list [list sw [expr {$d_swd + 1.0}] s SW] [list swd $d_swd dm SWD]]]
    }

    # y_mid down to the first gate line under devices whose gate bars reach `reach` below y_mid:
    # the gate pad 0.58 below the bar, its half width 0.2, the gap, the line's half width 0.25 (um)
    proc line_d {reach} { return [expr {$reach + 0.58 + 0.2 + [rule gap] + 0.25}] }
    # the strips of a placed pass device g: its OUT strips (parity nf % 2) on the OUT strap at
    # y_out, the others on the E strap at y_e; returns {out ep}
    proc strap_strips {g y_out y_e} {
        set nf [dict get $g nf]
        set out [strips $g [expr {$nf % 2}]]
        set ep [strips $g [expr {($nf + 1) % 2}]]
        strip_vias $g $out $y_out
        strip_vias $g $ep $y_e
        return [list $out $ep]
    }

    proc draw {r fp side conn} {
        set y_mid [dict get $fp y_mid]; set yo [dict get $fp yo_s]; set hb [dict get $fp hb_s]
        set ys [expr {$y_mid - $yo}]
        set d [dict get $r MSW$side]
        set g [mos MSW$side nmos [wf $d] [dict get $d l_um] [dict get $d ng] [dict get $fp x_s] $ys]
        lassign [strap_strips $g $y_mid [expr {$ys - $yo}]] out ep
        set x_left [dict get $fp x_left]
        hwire metal3 [expr {[sx $g [lindex $out 0]] - 0.2}] $x_left $y_mid $hb
        set xt [dict get $fp x_trunk]
        hwire metal3 [expr {min($xt, [sx $g [lindex $ep 0]]) - 0.4}] [expr {max($xt, [sx $g [lindex $ep end]]) + 0.4}] [expr {$ys - $yo}] $hb
        gate_stub [cells::net switch_nmos $conn SW] $g [dict get $fp x_s] [dict get $fp y_sw]
        set d [dict get $r MD$side]
        set g [mos MD$side nmos [wf $d] [dict get $d l_um] [dict get $d ng] [dict get $fp x_dm] $y_mid]
        strip_vias $g [strips $g all] $y_mid
        gate_stub [cells::net switch_nmos $conn SWD] $g [dict get $fp x_dm] [dict get $fp y_swd]
    }
}
