# switch_tg: the transmission-gate sampling switch of one side: an sg13_lv_nmos (gate SW) and an
# sg13_lv_pmos (gate SWB, bulk on VDD) in parallel from the emitter E to the hold node OUT, each
# with its half-width dummy (W2 = W1/2, same L, half the fingers, D = S = OUT) on its own delayed
# complementary clock: the nmos dummy on SWD, the pmos dummy on SWDB (lecture, MOS Sample-and-Holds
# Basics: the transmission gate, and "A track and hold with a dummy switch").
#
# Where the lecture's TG paragraph does not apply here (docs/tg-switch.md): its premise is a pmos
# and an nmos of the same size with the input in the middle region between VDD and VSS, so that
# the two channel charges are equal and opposite. The followers' emitters sit at 0.10-0.47 V under
# a 1.33-1.47 V supply: the lv pmos sees VSG <= 0.47 V against |Vtp| about 0.6 V (bulk on VDD), so
# it stays in weak inversion, carries no current (R x W 1.9e5..5.5e10 ohm um, docs/tg-exploration.md)
# and holds no channel charge. What it still brings is its gate-drain overlap: the charge SWB's rise
# couples into the hold node, whose part that the nmos cannot drain any more grows with the input
# (the nmos turns off later for a lower input) and so opposes the nmos's own residual. The pmos is
# therefore sized for charge, not for Ron: Wn is a multiple of the Ron budget's width (tg_wn_scale,
# for SFDR), and Wp is the width that cancels the change of the hold step over the input range in
# the hand model below (predict), with SWB switching as SW's complement within the skew budget.
namespace eval cells::switch_tg {
    namespace path {::layout ::sizing}

    # tg_wn_scale: the nmos width over the width the Ron budget asks for (>= 1); tg_model_dt_s:
    # the hand model's integration step
    proc params {} {
        return {sw_l_um {0.13 1.0} sw_finger_max_um {0.15 10.0} tg_wn_scale {1.0 4.0} tg_model_dt_s {0.01e-12 1e-12}}
    }
    proc pins {} { return {E OUT SW SWB SWD SWDB VDD VSS} }

    # fingers: an even count, finger width at most sw_finger_max_um, on 0.01 um
    proc fingers {p w} {
        set ng [expr {2 * int(ceil($w / (2.0 * [dict get $p sw_finger_max_um]) - 1e-9))}]
        set wf [expr {ceil($w / $ng / 0.01 - 1e-9) * 0.01}]
        return [list $ng [format %.2f [expr {$wf * $ng}]]]
    }

    # The nmos is sized as switch_nmos sizes its switch (Ron at the highest emitter and the lowest
    # supply meets the tau budget), then grown by tg_wn_scale; the pmos adds no conductance here
    # (weak inversion), so the settling rests on the nmos alone. Wp: the hand model's zero of the
    # hold-step change at tt (bisection over Wp / Wn in 0.25..6). The clock lines' loads follow.
    proc size {p} {
        set p [cells::switch_nmos::size $p]
        set w0 [dict get $p sw_w_um]
        dict set p sw_w_ron_um $w0
        lassign [fingers $p [expr {$w0 * [dict get $p tg_wn_scale]}]] ng w
        dict set p sw_ng $ng; dict set p sw_w_um $w
        dict set p dum_ng [expr {$ng / 2}]; dict set p dum_w_um [format %.2f [expr {$w / 2.0}]]
        set vg [dict get $p vdd_min_v]; set vs [dict get $p ve_max_v]
        dict set p ron_worst_ohm [sw_ron_ohm $p $w $vg $vs]
        set ron_typ [sw_ron_ohm $p $w [dict get $p vdd_v] [dict get $p ve_typ_v]]
        set tau_typ [expr {($ron_typ + [dict get $p r_ef_ohm]) * [dict get $p ch_f]}]
        set t_slew [expr {[dict get $p ch_f] * [dict get $p vin_fs_diff_pp_v] / 2.0 / [dict get $p itail_a]}]
        dict set p tau_typ_s $tau_typ
        dict set p settle_pred_s [expr {$t_slew + [dict get $p n_tau] * $tau_typ}]
        return [size_wp $p]
    }
    # Wp from the hand model at tt, zero skew (the pmos lines' ramps: driver_tg's prediction once it
    # exists, the designed edge before; driver_tg sizes MK, ML and calls this again until Wp repeats);
    # then the pmos devices and the gate loads of the four lines
    proc size_wp {p} {
        set w [dict get $p sw_w_um]
        set lo 0.25; set hi 6.0
        set flo [change_signed $p tt [expr {$lo * $w}] 0.0]
        set fhi [change_signed $p tt [expr {$hi * $w}] 0.0]
        if {$flo * $fhi > 0} { error "sizing: no pmos width in 0.25..6 Wn cancels the hold-step change (model: $flo, $fhi V)" }
        for {set i 0} {$i < 16} {incr i} {
            set mid [expr {($lo + $hi) / 2.0}]
            set fm [change_signed $p tt [expr {$mid * $w}] 0.0]
            if {$fm * $flo > 0} { set lo $mid; set flo $fm } else { set hi $mid }
        }
        return [set_wp $p [expr {$w * ($lo + $hi) / 2.0}]]
    }
    # the pmos switch at width wp (fingers as the nmos's), its dummy, and the four lines' gate loads
    proc set_wp {p wp} {
        set w [dict get $p sw_w_um]
        dict set p tg_wp_over_wn [expr {$wp / $w}]
        lassign [fingers $p $wp] ngp wp
        dict set p swp_ng $ngp; dict set p swp_w_um $wp
        dict set p dump_ng [expr {$ngp / 2}]; dict set p dump_w_um [format %.2f [expr {$wp / 2.0}]]
        # gate loads of the four lines (the pmos gates: overlap over the whole edge, no channel)
        dict set p sw_gate_cap_f  [expr {2.0 * [gate_cap_f $p $w]}]
        dict set p swd_gate_cap_f [expr {2.0 * [gate_cap_f $p [dict get $p dum_w_um]]}]
        dict set p swb_gate_cap_f  [expr {2.0 * [pgate_cap_f $p $wp]}]
        dict set p swdb_gate_cap_f [expr {2.0 * [pgate_cap_f $p [dict get $p dump_w_um]]}]
        dict set p sw_gate_fingers  [expr {2 * [dict get $p sw_ng]}]
        dict set p swd_gate_fingers [expr {2 * [dict get $p dum_ng]}]
        dict set p swb_gate_fingers  [expr {2 * $ngp}]
        dict set p swdb_gate_fingers [expr {2 * [dict get $p dump_ng]}]
        return $p
    }
    # a pmos gate in weak inversion: its two overlaps (kitfit/tg_cov.sp, the mean of gate 0 and VDD)
    proc pgate_cap_f {p w_um} { return [expr {2.0 * $w_um * [kc $p tg_cgd_p_f_per_um]}] }

    # ---- the hand model of the hold step (one side) -----------------------------------------------
    # The lecture's charge model (MOS Sample-and-Holds Basics: channel charge Cox W L (VG - Vt - vi)
    # split half to each side; overlap Cov W times the gate swing) does not hold its own premise
    # here: the switch with the follower drains the hold node with tau = (Ron + 1/gm) C_H, about
    # 120 ps at tt, longer than the 56 ps gate ramp, so the charges coupled during the edge are not
    # "resupplied" while the switch is on, and the part that stays depends on when the nmos turns
    # off (SW = vi + Vtn). So the step is integrated in time, per side:
    #   C_H dv/dt = (vi - v) / (Ron(SW, vi) + 1/gm)          nmos, triode fit (sizing::sw_ron_ohm)
    #             + 1/2 dQn/dt,  Qn = Cox Wn L (SW - vi - Vtn)+  half the nmos channel to the hold side
    #             + Cgd_n Wn dSW/dt                          nmos overlap on the hold side
    #             + Cgd_p Wp dSWB/dt                         pmos overlap (weak inversion: no channel)
    #             + Cgd_n Wn dSWD/dt + dQd/dt, Qd = Cox (Wn/2) L (SWD - v - Vtn)+   nmos dummy (D = S)
    #             + Cgd_p Wp dSWDB/dt                        pmos dummy (D = S, two overlaps of Wp/2)
    # with linear gate ramps of 0-100 % time edge / 0.8 (SW, SWD: the designed edge; SWB, SWDB:
    # driver_tg's predicted edges): SW falls at t = 0, SWB's 50 % crossing the skew s after SW's,
    # SWD rises and SWDB falls dummy_delay_s later (SWDB with the same skew against SWD). Cgd: the
    # off-state gate-drain capacitance per um at the hold level (kitfit/tg_cov.sp). Corners: the
    # corner's supply and emitter level; the tt device fits (the kit fits are tt only).
    proc corner_levels {p c} {
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        switch $c {
            tt      { set vdd [dict get $p vdd_v]; set ve [dict get $p ve_typ_v] }
            ss_hot  { set vdd [dict get $p vdd_min_v]; set ve [expr {[dict get $p ve_max_v] - $a}] }
            ff_cold { set vdd [dict get $p vdd_max_v]; set ve [expr {[dict get $p ve_min_v] + $a}] }
        }
        return [list $vdd $ve]
    }
    proc step_se {p c vi wp s} {
        lassign [corner_levels $p $c] vdd -
        set wn [dict get $p sw_w_um]; set l [dict get $p sw_l_um]; set ch [dict get $p ch_f]
        set cox [kc $p cox_f_per_um2]; set cgn [kc $p tg_cgd_n_f_per_um]; set cgp [kc $p tg_cgd_p_f_per_um]
        set ref [dict get $p r_ef_ohm]
        # ramps (0-100 %): SW and SWD as designed (sw_gate_edge_s), SWB and SWDB as driver_tg
        # predicts them; s: the skew of the 50 % crossings, SWB's start s + T/2 - Tb/2
        set T [expr {[dict get $p sw_gate_edge_s] / 0.8}]
        set Tb [expr {([dict exists $p swb_rise_pred_s] ? [dict get $p swb_rise_pred_s] : [dict get $p sw_gate_edge_s]) / 0.8}]
        set Tdb [expr {([dict exists $p swdb_fall_pred_s] ? [dict get $p swdb_fall_pred_s] : [dict get $p sw_gate_edge_s]) / 0.8}]
        set sb [expr {$s + ($T - $Tb) / 2.0}]
        set sdb [expr {$s + ($T - $Tdb) / 2.0}]
        set td [dict get $p dummy_delay_s]
        set dt [dict get $p tg_model_dt_s]
        set vtn [sw_vt_v $p $vi]
        set rate [expr {$vdd / $T}]
        set rb [expr {$vdd / $Tb}]; set rdb [expr {$vdd / $Tdb}]
        set t0 [expr {min(0.0, $sb) - $dt}]
        set t1 [expr {$td + max(0.0, $sdb) + max($T, $Tdb) + 20e-12}]
        set v $vi
        set n [expr {int(ceil(($t1 - $t0) / $dt))}]
        for {set k 0} {$k < $n} {incr k} {
            set t [expr {$t0 + ($k + 0.5) * $dt}]
            # gate levels and slopes
            set sw  [expr {$t <= 0 ? $vdd : ($t >= $T ? 0.0 : $vdd * (1.0 - $t / $T))}]
            set dsw [expr {($t > 0 && $t < $T) ? -$rate : 0.0}]
            set ts [expr {$t - $sb}]
            set dswb [expr {($ts > 0 && $ts < $Tb) ? $rb : 0.0}]
            set tdd [expr {$t - $td}]
            set swd [expr {$tdd <= 0 ? 0.0 : ($tdd >= $T ? $vdd : $vdd * $tdd / $T)}]
            set dswd [expr {($tdd > 0 && $tdd < $T) ? $rate : 0.0}]
            set tdb [expr {$t - $td - $sdb}]
            set dswdb [expr {($tdb > 0 && $tdb < $Tdb) ? -$rdb : 0.0}]
            # currents into the hold node
            set i [expr {($cgn * $wn) * $dsw + ($cgp * $wp) * ($dswb + $dswdb) + ($cgn * $wn) * $dswd}]
            if {$sw - $vi - $vtn > 0} {
                set i [expr {$i + 0.5 * $cox * $wn * $l * $dsw + ($vi - $v) / ([sw_ron_ohm $p $wn $sw $vi] + $ref)}]
            }
            if {$swd - $v - [sw_vt_v $p $v] > 0} {
                set i [expr {$i + $cox * $wn / 2.0 * $l * $dswd}]
            }
            set v [expr {$v + $i * $dt / $ch}]
        }
        return [expr {$v - $vi}]
    }
    # the differential steps over the five bench levels (-FS..+FS); returns {steps se_steps}
    proc steps {p c wp s} {
        lassign [corner_levels $p $c] - ve
        set fs [dict get $p vin_fs_diff_pp_v]
        set d {}; set se {}
        foreach f {-1.0 -0.5 0.0 0.5 1.0} {
            set vd [expr {$f * $fs / 2.0}]
            set hp [step_se $p $c [expr {$ve + $vd / 2.0}] $wp $s]
            set hn [step_se $p $c [expr {$ve - $vd / 2.0}] $wp $s]
            lappend d [expr {$hp - $hn}]; lappend se $hp $hn
        }
        return [list $d $se]
    }
    # the signed change (step at +FS - step at -FS): its zero is the Wp that cancels the slope
    proc change_signed {p c wp s} {
        lassign [corner_levels $p $c] - ve
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        return [expr {2.0 * ([step_se $p $c [expr {$ve + $a}] $wp $s] - [step_se $p $c [expr {$ve - $a}] $wp $s])}]
    }
    proc change {p c wp s} {
        set d [lindex [steps $p $c $wp $s] 0]
        return [expr {[tcl::mathfunc::max {*}$d] - [tcl::mathfunc::min {*}$d]}]
    }
    proc absmax {l} { set m 0.0; foreach v $l { set m [expr {max($m, abs($v))}] }; return $m }

    # Predictions: per corner the hold step (largest |differential|), its change and the largest
    # single-ended step at the designed skew (driver_tg's sw_skew_pred_s), with the pmos and without
    # it (Wp = 0: what the nmos and its dummy alone leave); the skew budget: the skews at which the
    # change reaches the specification's limit at the worst corner (bisection on each side); Ron of
    # each device and of the TG over the emitter range per corner; the SFDR as switch_nmos predicts
    # it (the pmos adds no conductance).
    proc predict {p} {
        set wp [dict get $p swp_w_um]; set s [dict get $p sw_skew_pred_s]
        set lim [spec_limit hold_step_change_v]
        set worst_hs 0.0; set worst_ch 0.0; set worst_se 0.0
        foreach c {tt ss_hot ff_cold} {
            lassign [steps $p $c $wp $s] d se
            lassign [steps $p $c 0.0 $s] d0 se0
            dict set p tg_hs_${c}_pred_v [absmax $d]
            dict set p tg_change_${c}_pred_v [expr {[tcl::mathfunc::max {*}$d] - [tcl::mathfunc::min {*}$d]}]
            dict set p tg_se_${c}_pred_v [absmax $se]
            dict set p tg_change_${c}_nopmos_v [expr {[tcl::mathfunc::max {*}$d0] - [tcl::mathfunc::min {*}$d0]}]
            dict set p tg_hs_${c}_nopmos_v [absmax $d0]
            set worst_hs [expr {max($worst_hs, [absmax $d])}]
            set worst_ch [expr {max($worst_ch, [dict get $p tg_change_${c}_pred_v])}]
            set worst_se [expr {max($worst_se, [absmax $se])}]
            # Ron over the emitter range at the corner's supply (gate at VDD for the nmos, 0 for the pmos)
            lassign [corner_levels $p $c] vdd ve
            set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
            set r {}
            foreach vi [list [expr {$ve - $a}] $ve [expr {$ve + $a}]] {
                set rn [sw_ron_ohm $p [dict get $p sw_w_um] $vdd $vi]
                set rp [pmos_ron_ohm $p $wp $vdd $vi]
                lappend r [list $vi $rn $rp [expr {1.0 / (1.0 / $rn + 1.0 / $rp)}]]
            }
            dict set p tg_ron_${c} $r
        }
        dict set p hs_diff_pred_v $worst_hs
        dict set p hs_change_pred_v $worst_ch
        dict set p hs_se_pred_v $worst_se
        # the lecture's charges of the four devices at the typical level (for the report)
        set cox [kc $p cox_f_per_um2]; set l [dict get $p sw_l_um]; set vdd [dict get $p vdd_v]
        set ve [dict get $p ve_typ_v]
        set veff [expr {$vdd - [sw_vt_v $p $ve] - $ve}]
        set wn [dict get $p sw_w_um]
        dict set p tg_qch_n_c   [expr {$cox * $wn * $l * $veff}]
        dict set p tg_qov_n_c   [expr {[kc $p tg_cgd_n_f_per_um] * $wn * $vdd}]
        dict set p tg_qch_dn_c  [expr {$cox * $wn / 2.0 * $l * $veff}]
        dict set p tg_qov_dn_c  [expr {2.0 * [kc $p tg_cgd_n_f_per_um] * $wn / 2.0 * $vdd}]
        dict set p tg_qch_p_c   0.0
        dict set p tg_qov_p_c   [expr {[kc $p tg_cgd_p_f_per_um] * $wp * $vdd}]
        dict set p tg_qch_dp_c  0.0
        dict set p tg_qov_dp_c  [expr {2.0 * [kc $p tg_cgd_p_f_per_um] * $wp / 2.0 * $vdd}]
        # the lecture's terms (nmos) for the report's common lines
        dict set p hs_ci_se_v [expr {-[dict get $p tg_qch_n_c] / (2.0 * [dict get $p ch_f])}]
        dict set p hs_cf_se_v [expr {-[kc $p cov_f_per_um] * $wn * $vdd / [dict get $p ch_f]}]
        dict set p hs_se_nodummy_v [expr {[dict get $p hs_ci_se_v] + [dict get $p hs_cf_se_v]}]
        dict set p hs_diff_nodummy_v [dict get $p tg_hs_tt_nopmos_v]
        # skew budget: on each side of zero, the skew at which the worst corner's change reaches the limit
        foreach side {lo hi} sign {-1 1} {
            set a 0.0; set b [expr {$sign * 1.5 * [dict get $p sw_gate_edge_s] / 0.8}]
            if {[worst_change $p $wp $b] <= $lim} {
                dict set p tg_skew_${side}_s $b
                dict set p tg_skew_${side}_open 1
                continue
            }
            for {set i 0} {$i < 14} {incr i} {
                set m [expr {($a + $b) / 2.0}]
                if {[worst_change $p $wp $m] <= $lim} { set a $m } else { set b $m }
            }
            dict set p tg_skew_${side}_s $a
            dict set p tg_skew_${side}_open 0
        }
        return [cells::switch_nmos::distortion $p]
    }
    proc worst_change {p wp s} {
        set m 0.0
        foreach c {tt ss_hot ff_cold} { set m [expr {max($m, [change $p $c $wp $s])}] }
        return $m
    }
    # the specification's limit of a figure (spec/spec.tsv)
    proc spec_limit {figure} {
        foreach r [spec::table $::ivtrak_root] {
            if {[dict get $r figure] eq $figure} { return [dict get $r limit] }
        }
        error "switch_tg: no spec row for $figure"
    }
    # pmos in weak inversion: R x W at the source level from the kit (docs/tg-exploration.md, tt,
    # gate 0, bulk VDD 1.4 V), interpolated in log between its four levels
    proc pmos_ron_ohm {p w_um vdd vi} {
        set tab {0.1 5.5e10 0.3 8.9e7 0.5 1.9e5 0.7 1.0e4}
        set x [expr {min(0.7, max(0.1, $vi))}]
        for {set i 0} {$i < [llength $tab] - 2} {incr i 2} {
            lassign [lrange $tab $i [expr {$i + 3}]] x0 r0 x1 r1
            if {$x <= $x1} {
                return [expr {exp(log($r0) + (log($r1) - log($r0)) * ($x - $x0) / ($x1 - $x0)) / $w_um}]
            }
        }
        return [expr {1.0e4 / $w_um}]
    }

    proc check {p} {
        limits::mos_w $p {switch MSWP/MSWN, dummy MDP/MDN finger} [expr {[dict get $p sw_w_um] / [dict get $p sw_ng]}] sw_w_um min
        limits::mos_w $p {pmos switch MSBP/MSBN, dummy MDBP/MDBN finger} [expr {[dict get $p swp_w_um] / [dict get $p swp_ng]}] swp_w_um min
    }

    proc devices {p side conn} {
        set e [cells::net switch_tg $conn E]; set out [cells::net switch_tg $conn OUT]
        set vss [cells::net switch_tg $conn VSS]; set vdd [cells::net switch_tg $conn VDD]
        return [list \
            [netlist::mos MSW$side nmos $e [cells::net switch_tg $conn SW] $out $vss [dict get $p sw_w_um] [dict get $p sw_l_um] [dict get $p sw_ng]] \
            [netlist::mos MD$side  nmos $out [cells::net switch_tg $conn SWD] $out $vss [dict get $p dum_w_um] [dict get $p sw_l_um] [dict get $p dum_ng]] \
            [netlist::mos MSB$side pmos $e [cells::net switch_tg $conn SWB] $out $vdd [dict get $p swp_w_um] [dict get $p sw_l_um] [dict get $p swp_ng]] \
            [netlist::mos MDB$side pmos $out [cells::net switch_tg $conn SWDB] $out $vdd [dict get $p dump_w_um] [dict get $p sw_l_um] [dict get $p dump_ng]]]
    }
    # as switch_nmos, and the pmos's gates: aperture_gate_b (SWB), dummy_gate_b (SWDB)
    proc roles {p side conn} {
        return [dict create aperture_gate [cells::net switch_tg $conn SW] dummy_gate [cells::net switch_tg $conn SWD] \
                    aperture_gate_b [cells::net switch_tg $conn SWB] dummy_gate_b [cells::net switch_tg $conn SWDB] \
                    hold_$side [cells::net switch_tg $conn OUT]]
    }

    # ---- drawing -----------------------------------------------------------------------------------
    # The nmos switch and its dummy as cells::switch_nmos draws them (its terminals of ours); outward
    # of them, in one NWell with its n+ tap on VDD above the devices: the pmos switch MSB at the nmos
    # switch's centre (its strips reach the E strap and the OUT strap), then the pmos dummy MDB
    # centred on the OUT strap. Four gate lines under the cap array, from the top SWD, SW, SWDB, SWB
    # (each complement between the other pair's lines, 1 um apart), all four out to the outermost
    # column on both sides: matched in length, each loaded by its own gates and stubs.
    proc nconn {conn} {
        set c {}
        foreach t [cells::switch_nmos::pins] { dict set c $t [cells::net switch_tg $conn $t] }
        return $c
    }
    # the NWell drawn over the two pmos reaches this far beyond their gencells' boxes (um): a margin
    # by choice (their own NWell stops 0.06 um inside the box at top and bottom, which the drawn one
    # covers either way). It was added while a hold-cap net misnamed by the hierarchical C extraction
    # was taken for a substrate split; flattening the extraction mended that (scripts/pex.sh)
    proc nw_margin {} { return 0.3 }
    proc footprint {p r} {
        set fs [cells::switch_nmos::footprint $p $r]
        set yo [dict get $fs yo_s]
        set sb [dict get $r MSBP]; set db [dict get $r MDBP]
        set gsb [mos_geom pmos [wf $sb] [dict get $sb l_um] [dict get $sb ng]]
        set gdb [mos_geom pmos [wf $db] [dict get $db l_um] [dict get $db ng]]
        if {[dict get $gsb sd] < $yo + 0.13} {
            error "layout: pmos switch MSBP finger [format %.3f [wf $sb]] um does not reach the nmos switch's two straps (need >= [format %.3f [expr {2.0 * ($yo + 0.13 + 0.03)}]] um)"
        }
        set d0 [cells::switch_nmos::line_d [expr {max($yo + [dict get $fs gs gbar], [dict get $fs gdm gbar], $yo + [dict get $gsb gbar], [dict get $gdb gbar])}]]
        # the pmos columns carry the NWell's margin beyond the gencells (nw_margin), 1.0 um from the
        # nmos switch's column
        set m [nw_margin]
        set cols [dict get $fs columns]
        lappend cols [list sb [expr {[dict get $gsb hw] + $m}] [expr {[rule gap] + 0.4}]] [list db [expr {[dict get $gdb hw] + $m}] [rule gap]]
        set lines {}
        foreach key {swd sw swdb swb} term {SWD SW SWDB SWB} k {0 1 2 3} {
            lappend lines [list $key [expr {$d0 + $k}] db $term]
        }
        return [dict merge $fs [dict create gsb $gsb gdb $gdb columns $cols lines $lines]]
    }
    proc draw {r fp side conn} {
        cells::switch_nmos::draw $r $fp $side [nconn $conn]
        set y_mid [dict get $fp y_mid]; set yo [dict get $fp yo_s]
        set ys [expr {$y_mid - $yo}]
        set x_sb [dict get $fp x_sb]; set x_db [dict get $fp x_db]
        # the pmos switch: OUT strips on the OUT strap, the others on the E strap
        set d [dict get $r MSB$side]
        set gsb [mos MSB$side pmos [wf $d] [dict get $d l_um] [dict get $d ng] $x_sb $ys]
        lassign [cells::switch_nmos::strap_strips $gsb $y_mid [expr {$ys - $yo}]] - ep
        gate_stub [cells::net switch_tg $conn SWB] $gsb $x_sb [dict get $fp y_swb]
        # the pmos dummy: every strip on the OUT strap
        set d [dict get $r MDB$side]
        set gdb [mos MDB$side pmos [wf $d] [dict get $d l_um] [dict get $d ng] $x_db $y_mid]
        strip_vias $gdb [strips $gdb all] $y_mid
        gate_stub [cells::net switch_tg $conn SWDB] $gdb $x_db [dict get $fp y_swdb]
        # the straps, continued over the pmos pair: OUT from the dummy's outer strip, E from the
        # pmos switch's outer E strip to the nmos switch's centre (inside switch_nmos's E strap)
        set hb [dict get $fp hb_s]
        hwire metal3 [expr {[sx $gdb 0] - 0.2}] [dict get $fp x_left] $y_mid $hb
        hwire metal3 [expr {[sx $gsb [lindex $ep 0]] - 0.4}] [dict get $fp x_s] [expr {$ys - $yo}] $hb
        # the NWell over both, its n+ tap above them, strapped by Metal4 down to the VDD line (y_g)
        # through the gap between the two pmos
        set m [nw_margin]
        set x0 [expr {$x_db - [dict get $gdb hw] - $m}]; set x1 [expr {$x_sb + [dict get $gsb hw] + $m}]
        set yb [expr {min($ys - [dict get $gsb hh], $y_mid - [dict get $gdb hh]) - $m}]
        set yt0 [expr {max($ys + [dict get $gsb hh], $y_mid + [dict get $gdb hh]) + 0.25}]
        set yt1 [expr {$yt0 + [rule ring_w]}]
        rect nwell $x0 $yb $x1 [expr {$yt1 + 0.31}]
        ntap_bar [expr {$x0 + 0.31}] $yt0 [expr {$x1 - 0.31}] $yt1
        set xv [expr {($x_db + [dict get $gdb hw] + $x_sb - [dict get $gsb hw]) / 2.0}]
        if {abs($xv - [dict get $fp x_trunk]) < 1.2} {
            error "layout: the pmos NWell's VDD strap (x [format %.3f $xv] um) would meet the emitter trunk (x [format %.3f [dict get $fp x_trunk]] um)"
        }
        set ytm [expr {($yt0 + $yt1) / 2.0}]
        stack 1 4 $xv $ytm
        vwire metal4 $xv [dict get $fp y_g] $ytm 0.8
        via 3 $xv [dict get $fp y_g]
    }
}
