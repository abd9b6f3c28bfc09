# driver_tg: the four switch-gate phases of the transmission-gate switch from the block's CK and
# CKDB pins (the XSPICE clock model's phases). Chains I and J are cells::driver's (two inverters:
# CK -> CKB1 -> SW for the nmos gates, CKDB -> CKD1 -> SWD for the nmos dummies); the pmos lines
# are one inverter each on the same pins: CK -> MK -> SWB (the pmos gates) and CKDB -> ML -> SWDB
# (the pmos dummies), so that SWB is SW's complement and SWDB SWD's.
#
# The skew, designed: from one clock pin an even and an odd number of stages cannot arrive together;
# the one-stage complement, sized for the same edge as SW, leads the two-stage line by about stage
# 1's delay (the first netlist so sized measured SWB 40.4 ps early at tt), far outside the skew
# budget of the hand model of the hold step (cells::switch_tg, a few ps). So MK and ML are sized
# slower, for the width that puts their 50 % crossing on SW's / SWD's: each line's 50 % delay from
# its clock pin by the kit's delay laws t50 = k C / Wn + d0 (kitfit/delay.sp): drv1 for one inverter
# on the pin, drv2 for the block's two-inverter chain (its d0 scaled by stage 1's load over the kit
# chain's, as cells::driver scales t0). Predicted skew = t50(SWB rises) - t50(SW falls), and
# t50(SWDB falls) - t50(SWD rises), after the 0.05 um rounding of MK's and ML's widths. The pmos
# gates then ramp slower than the nmos gates (edges by the kit's edge law, t = k C / Wn + t0):
# the hand model takes each line's own ramp.
namespace eval cells::driver_tg {
    namespace path {::layout ::sizing}

    proc params {} { return [cells::driver::params] }
    proc pins {} { return {CK CKDB SW SWB SWD SWDB VDD VSS} }
    # the one-stage lines: {tag input output}
    proc singles {conn} {
        return [list K [cells::net driver_tg $conn CK] [cells::net driver_tg $conn SWB] \
                     L [cells::net driver_tg $conn CKDB] [cells::net driver_tg $conn SWDB]]
    }
    proc dconn {conn} {
        set c {}
        foreach t [cells::driver::pins] { dict set c $t [cells::net driver_tg $conn $t] }
        return $c
    }

    # chains I and J as cells::driver sizes them (loads from the floorplan estimate); then MK, ML:
    # the line's load = the pmos gates + its own wiring as the floorplan draws it (layout::wire_load)
    # + the pmos gate fingers; the critical edges at the hold start: SWB rises (pmos off), SWDB
    # falls (pmos dummy on). The pmos width, MK, ML and the floorplan depend on each other (fixed_wp);
    # chains I, J are sized again on the floorplan of the new pmos width until every width repeats.
    proc size {p} {
        dict set p drv_kl_wn_um {0.30 0.30}; dict set p drv_kl_wp_um {0.60 0.60}
        set last {}
        for {set it 0} {$it < 6} {incr it} {
            set p [cells::driver::size $p]
            set p [fixed_wp $p]
            set now [list [dict get $p drv_wn_um] [dict get $p drv_kl_wn_um] [dict get $p swp_w_um]]
            if {$now eq $last} break
            set last $now
        }
        if {$now ne $last} { error "sizing: the driver and the pmos widths do not settle with the floorplan (last: $last, $now)" }
        dict set p sw_skew_pred_s  [expr {[dict get $p SWB_t50_pred_s] - [dict get $p SW_t50_pred_s]}]
        dict set p swd_skew_pred_s [expr {[dict get $p SWDB_t50_pred_s] - [dict get $p SWD_t50_pred_s]}]
        return $p
    }
    # the set at pmos width w: MK, ML sized on the floorplan drawn with w (the pmos gates are MK's
    # load, MK's edge the pmos gates' ramp in the hand model that sets Wp)
    proc at_wp {p w} {
        set p [cells::switch_tg::set_wp $p $w]
        return [size_kl $p [layout::wire_load $p]]
    }
    # the hand model's width at the set q minus q's own (the model's, before the finger rounding)
    proc wp_gap {q} {
        set m [cells::switch_tg::size_wp $q]
        return [expr {[dict get $m tg_wp_over_wn] * [dict get $m sw_w_um] - [dict get $q swp_w_um]}]
    }
    # Wp = the model's Wp at MK's ramp for Wp: MK's 0.05 um widths make the model's Wp a step
    # function of Wp (a plain iteration cycled by 2-5 %), so the fixed point is bracketed by the plain
    # iteration (Wp <- the model's, until the gap changes sign; at most 8 steps) and bisected to
    # 0.5 % (at most 12 halvings); the end of the bracket with the smaller gap is taken and its gap
    # reported (tg_wp_gap_um)
    proc fixed_wp {p} {
        set a [dict get $p swp_w_um]
        set qa [at_wp $p $a]; set ga [wp_gap $qa]
        set b $a; set qb $qa; set gb $ga
        for {set k 0} {$k < 8 && $ga != 0} {incr k} {
            set b [expr {$a + $ga}]
            set qb [at_wp $p $b]; set gb [wp_gap $qb]
            if {$ga * $gb <= 0} break
            set a $b; set qa $qb; set ga $gb
        }
        if {$ga != 0 && $ga * $gb > 0} { error "sizing: the pmos width and its driver do not settle in 8 steps (last Wp $a um, the model's [expr {$a + $ga}] um)" }
        for {set k 0} {$k < 12 && abs($b - $a) > 0.005 * $a} {incr k} {
            set m [expr {($a + $b) / 2.0}]
            set qm [at_wp $p $m]; set gm [wp_gap $qm]
            if {$gm * $ga > 0} { set a $m; set qa $qm; set ga $gm } else { set b $m; set qb $qm; set gb $gm }
        }
        set q [expr {abs($ga) <= abs($gb) ? $qa : $qb}]
        dict set q tg_wp_gap_um [expr {abs($ga) <= abs($gb) ? $ga : $gb}]
        return $q
    }
    # MK and ML for the present pmos width on the wiring loads wl (layout::wire_load; see above)
    proc size_kl {p wl} {
        set l [dict get $p drv_l_um]
        set self [driver_self_f_per_um $p]
        set gf [kc $p gencell_gate_f_per_finger]
        set kl {}
        foreach line {SWB SWDB} twin {SW SWD} edge {rise fall} tedge {fall rise} mid {CKB1 CKD1} k2 {1 3} \
                pred {swb_rise_pred_s swdb_fall_pred_s} {
            dict set p ${line}_par_f [expr {[dict get $wl $line wire_f] + [dict get $p [string tolower $line]_gate_fingers] * $gf}]
            set load [expr {[dict get $p [string tolower $line]_gate_cap_f] + [dict get $p ${line}_par_f]}]
            # the twin's 50 % delay through the chain (stage 2 Wn w2 on the twin's load and its own drain)
            set w2 [lindex [dict get $p drv_wn_um] $k2]
            set cin [driver_cin_f $p $w2 $l]
            set d0 [expr {[kc $p drv2_${tedge}_d0_s] * ($cin + [dict get $p ${mid}_par_f]) / $cin}]
            set t_twin [expr {[kc $p drv2_${tedge}_k_ohm_um] * ([dict get $p ${twin}_load_f] + $self * $w2) / $w2 + $d0}]
            # one stage on the pin: t50 = k (C + self W) / W + d0  ->  W = k C / (t - d0 - k self)
            set k1 [kc $p drv1_${edge}_k_ohm_um]
            set room [expr {$t_twin - [kc $p drv1_${edge}_d0_s] - $k1 * $self}]
            if {$room <= 0} { error "sizing: one stage cannot be as slow as the $twin chain's [util::eng $t_twin s] on the $line load" }
            set w [expr {max(0.3, round($k1 * $load / $room / 0.05) * 0.05)}]
            set t_line [expr {$k1 * ($load + $self * $w) / $w + [kc $p drv1_${edge}_d0_s]}]
            dict set p ${line}_load_f $load
            dict set p ${line}_t50_pred_s $t_line
            dict set p ${twin}_t50_pred_s $t_twin
            dict set p $pred [edge_s $p $edge $load $self [kc $p drv_${edge}_t0_s] $w]
            dict set p ${line}_bench_f [expr {[dict get $p ${line}_par_f] + $self * $w}]
            lappend kl [format %.2f $w]
        }
        dict set p drv_kl_wn_um $kl
        dict set p drv_kl_wp_um [lmap w $kl {format %.2f [expr {2 * $w}]}]
        return $p
    }
    proc predict {p} { return $p }
    # fingers of MK, ML: at most 5 um each (the kit's generator takes up to 10 um)
    proc ng {w} { return [expr {max(1, int(ceil($w / 5.0 - 1e-9)))}] }
    proc check {p} {
        cells::driver::check $p
        foreach w [concat [dict get $p drv_kl_wn_um] [dict get $p drv_kl_wp_um]] {
            limits::mos_w $p {driver MK*/ML* finger} [expr {$w / [ng $w]}] drv_kl_wn_um/drv_kl_wp_um max
        }
    }

    # chains I, J (cells::driver), then MK, ML
    proc devices {p side conn} {
        set out [cells::driver::devices $p $side [dconn $conn]]
        set l [dict get $p drv_l_um]
        set vdd [cells::net driver_tg $conn VDD]; set vss [cells::net driver_tg $conn VSS]
        foreach {tag in o} [singles $conn] wn [dict get $p drv_kl_wn_um] wp [dict get $p drv_kl_wp_um] {
            lappend out [netlist::mos M${tag}N nmos $o $in $vss $vss $wn $l [ng $wn]]
            lappend out [netlist::mos M${tag}P pmos $o $in $vdd $vdd $wp $l [ng $wp]]
        }
        return $out
    }
    proc roles {p side conn} {
        set r [cells::driver::roles $p $side [dconn $conn]]
        lassign [singles $conn] - - ok - - ol
        dict set r swb_line $ok
        dict set r swdb_line $ol
        return $r
    }
    # cells::driver's centre column widened by one column on each side for the one-stage lines:
    # chains I, J at 1.5 and 0.5 columns from the axis (cells::driver::draw), MK at 2.5 columns on
    # the P half, ML at 2.5 on the N half; one finger each
    proc footprint {p r} {
        foreach n {MKN MKP MLN MLP} {
            if {[dict get $r $n ng] != 1} { error "layout: driver $n must have one finger" }
        }
        set f [cells::driver::footprint $p $r]
        dict set f xdrv [expr {3 * [dict get $f pc]}]
        return $f
    }

    # chains I and J as cells::driver draws them; MK (CK -> SWB) beside chain I, ML (CKDB -> SWDB)
    # beside chain J, mirrored: input by Metal3 at the pad row to the chain's clock input pad (CK,
    # CKDB), output by Metal4 up to its line under the cap array (y_swb, y_swdb), as stage 2 of a
    # chain reaches its own
    proc draw {r fp side conn} {
        namespace upvar ::layout mx mx
        set clock_pads [cells::driver::draw $r $fp $side [dconn $conn]]
        set pc [dict get $fp pc]
        set y_l [expr {([dict get $fp y_g1] + [dict get $fp y_g2]) / 2.0}]
        foreach {tag in out} [singles $conn] m {1 -1} chain {I J} lk {y_swb y_swdb} {
            set mx $m
            lassign [cells::driver::inverter $r $fp M$tag [expr {-2.5 * $pc}] $in $out] x0 yn xin
            # to the chain's clock input pad
            set xc [dict get $clock_pads $chain]
            on_net $in {
                via 2 $xin $y_l
                hwire metal3 [expr {$xin - 0.2}] [expr {$xc + 0.2}] $y_l 0.4
            }
            cells::driver::riser $out $x0 $y_l [dict get $fp $lk]
        }
        set mx 1
    }
}
