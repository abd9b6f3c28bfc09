# ef_array: the emitter-follower input buffer of one side, ef_n_per_side separate npn13G2
# instances (collector VDD, base IN, emitter E) in parallel. The kit draws HBT mismatch once per
# instance, whatever Nx (kit facts), so N separate instances average it: sigma ~ 3.7 mV / sqrt(N).
# Drawn as 1 or 2 rows of HBTs in their own p+ guard ring, with the VDD bar between the rows and
# the input bars outside them.
namespace eval cells::ef_array {
    namespace path {::layout ::sizing}

    proc params {} {
        return {ef_n_per_side {1 16} ef_nx {1 10}}
    }
    proc pins {} { return {VDD IN E VSS} }

    # Emitter levels: per-side input span is half the differential span; the follower's current is
    # the tail's (cells::mirror) shared by the instances. Then the HBT limits, and the offset
    # from HBT Is mismatch (kit: one agauss(1, 0.1) per instance, not per area):
    # sigma(dVBE) = sqrt(2) VT sigma_area / sqrt(N) for N instances per side.
    proc size {p} {
        set ic_a [expr {[dict get $p itail_a] / [dict get $p ef_n_per_side]}]
        set span [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set vin_max [expr {[dict get $p vin_cm_v] + $span}]
        set vin_min [expr {[dict get $p vin_cm_v] - $span}]
        dict set p ic_per_hbt_a $ic_a
        dict set p vin_max_v $vin_max
        dict set p vin_min_v $vin_min
        dict set p ve_typ_v  [expr {[dict get $p vin_cm_v] - [vbe_v $p $ic_a typ]}]
        dict set p ve_max_v  [expr {$vin_max - [vbe_v $p $ic_a hot]}]
        dict set p ve_min_v  [expr {max(0.0, $vin_min - [vbe_v $p $ic_a cold])}]
        dict set p vdd_max_v [expr {[dict get $p vdd_v] * (1 + [dict get $p vdd_tol_frac])}]
        dict set p vdd_min_v [expr {[dict get $p vdd_v] * (1 - [dict get $p vdd_tol_frac])}]
        limits::hbt $p
        return $p
    }
    proc predict {p} {
        set s [expr {sqrt(2.0) * [vt_thermal_v 27] * [kc $p hbt_qarea_sigma] / sqrt([dict get $p ef_n_per_side])}]
        dict set p offset_sigma_pred_v $s
        return $p
    }
    # (its limits, VCE, VCB, VBC, IC and Nx, are checked in size, as soon as the levels exist)
    proc check {p} {}

    proc devices {p side conn} {
        set c [cells::net ef_array $conn VDD]; set b [cells::net ef_array $conn IN]
        set e [cells::net ef_array $conn E]
        set out {}
        for {set i 0} {$i < [dict get $p ef_n_per_side]} {incr i} {
            lappend out [netlist::npn Q$side$i $c $b $e [dict get $p ef_nx]]
        }
        return $out
    }
    proc roles {p side conn} {
        return [dict create emitter_$side [cells::net ef_array $conn E] input_$side [cells::net ef_array $conn IN]]
    }

    # the HBTs of both sides share one Nx (the rows are drawn from one PCell)
    proc footprint {p r} {
        set q [dict get $r QP]
        if {[llength $q] == 0} { error "layout: no npn devices QP* in the device list" }
        set nx [dict get [lindex $q 0] nx]
        foreach d [concat [dict get $r QP] [dict get $r QN]] {
            if {[dict get $d nx] != $nx} { error "layout: all npn13G2 must share one Nx" }
        }
        set n [llength $q]
        set rows [expr {$n >= 2 ? 2 : 1}]
        set cols [expr {($n + $rows - 1) / $rows}]
        set ng [npn_geom $nx]
        set bw [expr {6.7 + [dict get $ng dx]}]
        set gr_row 1.6
        # distances from the VDD line y_g
        set hbt_down [expr {3.78 + $gr_row/2.0 + 3.33 + 0.25 + 0.8 + [rule gap] + [rule ring_w]}]
        set hbt_up [expr {$rows == 2 ? $hbt_down : (0.4 + [rule gap] + [rule ring_w])}]
        return [dict create nx $nx rows $rows cols $cols bw $bw gr_row $gr_row hbt_down $hbt_down hbt_up $hbt_up]
    }

    proc draw {r fp side conn} {
        set ring_w [rule ring_w]
        set q [dict get $r Q$side]
        set nx [dict get $fp nx]; set bw [dict get $fp bw]; set cols [dict get $fp cols]
        set rows [dict get $fp rows]
        set y_g [dict get $fp y_g]; set yq0 [dict get $fp yq0]; set yq1 [dict get $fp yq1]
        set ng [npn_geom $nx]
        set eh [expr {0.925 + [dict get $ng dx] / 2.0}]   ;# half width of C/E bars about the centre
        set cr [dict get $fp cells_r]; set cl [dict get $fp cells_l]
        set x_inp [dict get $fp x_inp]; set x_trunk [dict get $fp x_trunk]
        set k 0
        set rowy [list $yq0 $yq1]
        foreach d $q {
            set row [expr {$k / $cols}]; set col [expr {$k % $cols}]
            set cx [expr {$cr - $bw / 2.0 - $col * $bw}]
            set yq [lindex $rowy $row]
            set s [expr {$row == 0 ? 1 : -1}]    ;# row 1 is flipped: C bar faces down
            npn [dict get $d name] $nx $cx $yq [expr {$row == 1}]
            # emitter: via2 field on the E pad
            rect via2 [expr {$cx - $eh + 0.2}] [expr {$yq - 0.5}] [expr {$cx + $eh - 0.2}] [expr {$yq + 0.5}]
            # collector: Metal1 stub to the VDD bar, via1/via2 up to the VDD Metal3 line
            set yc [expr {$yq + $s * 1.10}]
            rect metal1 [expr {$cx - 0.3}] $yc [expr {$cx + 0.3}] $y_g
            stack 1 3 $cx $y_g
            # base: Metal1 stub to the INP bar of the row
            set yb [expr {$yq - $s * 1.10}]
            set yi [expr {$yq - $s * (3.33 + 0.25 + 0.4)}]
            rect metal1 [expr {$cx - 0.3}] $yb [expr {$cx + 0.3}] $yi
            incr k
        }
        # emitter straps per row, out to the trunk
        for {set row 0} {$row < $rows} {incr row} {
            hwire metal3 [expr {$x_trunk - 0.4}] [expr {$cr - $bw / 2.0 + $eh}] [lindex $rowy $row] 1.1
        }
        # VDD bar (Metal1) between the rows
        hwire metal1 [expr {$cl + 0.5}] [expr {$cr - 0.5}] $y_g 0.8
        # INP bars, the INP column and its exit to the block edge
        set yis [list [expr {$yq0 - 3.98}]]
        if {$rows == 2} { lappend yis [expr {$yq1 + 3.98}] }
        foreach yi $yis {
            hwire metal1 [expr {$x_inp - 0.2}] [expr {$cr - 0.5}] $yi 0.8
            via 1 $x_inp $yi
        }
        set ytop [expr {$rows == 2 ? [lindex $yis 1] : $y_g}]
        vwire metal2 $x_inp [lindex $yis 0] $ytop 0.4
        set xe [expr {-([dict get $fp X_in] + $ring_w)}]
        hwire metal2 $xe $x_inp $y_g 0.4
        pin [cells::net ef_array $conn IN] metal2 [expr {-[dict get $fp X_in] + 0.8}] $y_g
        # guard ring around the HBTs, bridged (Metal1) to the outer ring
        set rl [dict get $fp ring_l]; set rr [dict get $fp ring_r]
        set rb [dict get $fp hbt_bot]; set rt [dict get $fp hbt_top]
        ptap_ring [expr {$rl + $ring_w}] [expr {$rb + $ring_w}] [expr {$rr - $ring_w}] [expr {$rt - $ring_w}]
        foreach yb [lrange $rowy 0 [expr {$rows - 1}]] {
            hwire metal1 [expr {-[dict get $fp X_in] - 0.1}] [expr {$rl + 0.1}] $yb 0.6
        }
    }
}
