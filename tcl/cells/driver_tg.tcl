# driver_tg: the four switch-gate phases of the transmission-gate switch from the block's CK and
# CKDB pins (the XSPICE clock model's phases). Chains I and J are cells::driver's (two inverters:
# CK -> CKB1 -> SW for the nmos gates, CKDB -> CKD1 -> SWD for the nmos dummies); the pmos lines
# are one inverter each on the same pins: CK -> MK -> SWB (the pmos gates) and CKDB -> ML -> SWDB
# (the pmos dummies), so that SWB is SW's complement and SWDB SWD's.
#
# The skew, designed: from one clock pin an even and an odd number of stages cannot arrive together;
# the one-stage complement leads the two-stage line by about stage 1's delay. The hand model of
# the hold step (cells::switch_tg) tolerates a much wider lead than lag (the nmos turns off late
# in SW's fall, when SW reaches vi + Vtn, so a late SWB finds the nmos already off), so the lead is
# the side taken. Predicted (a stage's output starts when its input crosses VDD/2 and ramps
# linearly over its 0-100 % time, edge / 0.8): skew = t50(SWB rise) - t50(SW fall)
#   = 0.625 (edge(SWB rise) - edge(CKB1 rise) - edge(SW fall)), and the same for SWDB / SWD;
# each line's edge from the kit chain's law t = k C / Wn + t0 (kitfit/edge.sp). MK and ML are sized
# for the same designed edge as SW and SWD (sw_gate_edge_s) on their own loads, so that the pmos
# gates ramp as fast as the nmos gates: the hand model's cancellation assumes equal ramps.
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
        set kl {}
        foreach line {SWB SWDB} twin {SW SWD} edge {rise fall} pred {swb_rise_pred_s swdb_fall_pred_s} {
            dict set p ${line}_par_f [expr {[dict get $wl $twin wire_f] + [dict get $p [string tolower $line]_gate_fingers] * $gf}]
            set load [expr {[dict get $p [string tolower $line]_gate_cap_f] + [dict get $p ${line}_par_f]}]
            set t0 [kc $p drv_${edge}_t0_s]
            set w [drive_w $p $edge $load $self $t0]
            dict set p ${line}_load_f $load
            dict set p $pred [edge_s $p $edge $load $self $t0 $w]
            dict set p ${line}_bench_f [expr {[dict get $p ${line}_par_f] + $self * $w}]
            lappend kl [format %.2f $w]
        }
        dict set p drv_kl_wn_um $kl
        dict set p drv_kl_wp_um [lmap w $kl {format %.2f [expr {2 * $w}]}]
        # stage 1's edges (CKB1 rises as SW falls; CKD1 falls as SWD rises)
        foreach mid {CKB1 CKD1} k {0 2} edge {rise fall} key {ckb1_rise_pred_s ckd1_fall_pred_s} {
            set w1 [lindex [dict get $p drv_wn_um] $k]
            set w2 [lindex [dict get $p drv_wn_um] [expr {$k + 1}]]
            set load [expr {[driver_cin_f $p $w2 $l] + [dict get $p ${mid}_par_f]}]
            dict set p $key [edge_s $p $edge $load $self [kc $p drv_${edge}_t0_s] $w1]
        }
        dict set p sw_skew_pred_s  [expr {0.625 * ([dict get $p swb_rise_pred_s] - [dict get $p ckb1_rise_pred_s] - [dict get $p sw_fall_pred_s])}]
        dict set p swd_skew_pred_s [expr {0.625 * ([dict get $p swdb_fall_pred_s] - [dict get $p ckd1_fall_pred_s] - [dict get $p swd_rise_pred_s])}]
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
