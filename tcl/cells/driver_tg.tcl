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
    # the line's load = the pmos gates + its wiring (the twin of SW's / SWD's line: the pmos line
    # runs beside the nmos line under the cap array) + the pmos gate fingers; the critical edges at
    # the hold start: SWB rises (pmos off), SWDB falls (pmos dummy on).
    proc size {p} {
        dict set p drv_kl_wn_um {0.30 0.30}; dict set p drv_kl_wp_um {0.60 0.60}
        set p [cells::driver::size $p]
        set l [dict get $p drv_l_um]
        set self [expr {[kc $p gencell_ndrain_f_per_um] + 2.0 * [kc $p gencell_pdrain_f_per_um]}]
        set gf [kc $p gencell_gate_f_per_finger]
        set wl [layout::wire_load $p]
        # MK, ML and the pmos width depend on each other (the pmos gates are MK's load, MK's edge
        # the pmos gates' ramp in the hand model that sets Wp): iterated until Wp moves by less than
        # 1 % (each step takes the mean of the last width and the model's: MK's 0.05 um rounding
        # alone made a limit cycle of 5 %), then MK, ML sized once more for the last Wp
        set p [size_kl $p $wl $self $gf $l]
        for {set it 0} {$it < 20} {incr it} {
            set wp [dict get $p swp_w_um]
            set wm [dict get [cells::switch_tg::size_wp $p] swp_w_um]
            set p [cells::switch_tg::set_wp $p [expr {($wp + $wm) / 2.0}]]
            set p [size_kl $p $wl $self $gf $l]
            if {abs($wm - $wp) <= 0.01 * $wp} break
        }
        if {abs($wm - $wp) > 0.01 * $wp} { error "sizing: the pmos width and its driver do not settle (last Wp $wp, the model's $wm um)" }
        dict set p sw_skew_pred_s  [expr {[dict get $p SWB_t50_pred_s] - [dict get $p SW_t50_pred_s]}]
        dict set p swd_skew_pred_s [expr {[dict get $p SWDB_t50_pred_s] - [dict get $p SWD_t50_pred_s]}]
        return $p
    }
    # MK and ML for the present pmos width (see above)
    proc size_kl {p wl self gf l} {
        set kl {}
        foreach line {SWB SWDB} twin {SW SWD} edge {rise fall} tedge {fall rise} mid {CKB1 CKD1} k2 {1 3} \
                pred {swb_rise_pred_s swdb_fall_pred_s} {
            dict set p ${line}_par_f [expr {[dict get $wl $twin wire_f] + [dict get $p [string tolower $line]_gate_fingers] * $gf}]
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
    # not drawn yet (see cells::switch_tg): the floorplan estimate uses cells::driver's drawing
    proc footprint {p r} { return [dict create drawn 0 proxy driver] }
    proc draw {r fp side conn} {
        error "layout: driver_tg has no drawing yet (the member's layout stands on spec/unmet.tsv)"
    }
}
