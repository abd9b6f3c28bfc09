# hold_caps: the hold capacitors of both sides, ch_units_per_side cap_cmim units each (top plate
# the hold node OUTP or OUTN, bottom plate VSS), drawn as one common-centroid array of 2 rows
# (checkerboard P/N). Instances: one per side (its units, in the netlist), the array drawn once.
namespace eval cells::hold_caps {
    namespace path {::layout ::sizing}

    proc params {} {
        return {ch_units_per_side {1 8} noise_bits {4 14}}
    }
    proc pins {} { return {OUTP OUTN VSS} }

    # Hold capacitor from kT/C: differential noise sqrt(2kT/C_H) <= quantisation noise q/sqrt(12);
    # unit cap: square side s from C = ca s^2 + 4 cp s, rounded up to 0.05 um; then its kit range.
    proc size {p} {
        set k_J_per_K $::sizing::k_J_per_K
        set q_v  [expr {[dict get $p vin_fs_diff_pp_v] / pow(2, [dict get $p noise_bits])}]
        set vn_v [expr {$q_v / sqrt(12.0)}]
        set ch_min_f [expr {2.0 * $k_J_per_K * 300.0 / ($vn_v * $vn_v)}]
        set n [dict get $p ch_units_per_side]
        set ca [kc $p cmim_f_per_um2]; set cp [kc $p cmim_f_per_um]
        set cu [expr {$ch_min_f / $n}]
        set s [expr {(-4*$cp + sqrt(16*$cp*$cp + 4*$ca*$cu)) / (2*$ca)}]
        set s [expr {ceil($s / 0.05 - 1e-9) * 0.05}]
        dict set p ch_unit_um [format %.2f $s]
        dict set p ch_f [expr {$n * ($ca*$s*$s + 4*$cp*$s)}]
        dict set p ch_min_f $ch_min_f
        return $p
    }
    proc predict {p} { return $p }
    proc check {p} { limits::cap $p }

    proc devices {p side conn} {
        set out {}
        for {set u 0} {$u < [dict get $p ch_units_per_side]} {incr u} {
            lappend out [netlist::cap CH$side$u [cells::net hold_caps $conn OUT$side] [cells::net hold_caps $conn VSS] \
                             [dict get $p ch_unit_um] [dict get $p ch_unit_um]]
        }
        return $out
    }
    proc roles {p side conn} {
        if {$side eq ""} { return {} }
        return [dict create hold_$side [cells::net hold_caps $conn OUT$side]]
    }

    proc footprint {p r} {
        if {[llength [dict get $r CHP]] != [llength [dict get $r CHN]] || [llength [dict get $r CHP]] == 0} {
            error "layout: the two sides need the same, non-zero number of hold cap units"
        }
        set u [lindex [dict get $r CHP] 0]
        foreach d [concat [dict get $r CHP] [dict get $r CHN]] {
            if {[dict get $d w_um] != [dict get $u w_um] || [dict get $d l_um] != [dict get $u l_um]} {
                error "layout: all hold cap units must be the same size"
            }
        }
        set k [llength [dict get $r CHP]]
        set ucw [expr {[dict get $u w_um] + 1.2}]
        set uch [expr {[dict get $u l_um] + 1.2}]
        set cg 1.0
        return [dict create k $k ucw $ucw uch $uch cg $cg Wc [expr {$k * $ucw + ($k - 1) * $cg}] Hc [expr {2 * $uch + $cg}]]
    }

    # P/N assignment of the array: a list of 2 rows (row 0 at the bottom), each a list of k letters P
    # (OUTP) or N (OUTN), columns left to right. Checkerboard P N P .. / N P N ..: along every row and
    # column the sides alternate, and for an even k both sides share one centroid (an odd k cannot
    # on 2 rows: each row would need k/2 units of a side). draw routes any map.
    proc cap_map {k} {
        set m {}
        for {set row 0} {$row < 2} {incr row} {
            set cols {}
            for {set c 0} {$c < $k} {incr c} { lappend cols [expr {($row + $c) % 2 == 0 ? "P" : "N"}] }
            lappend m $cols
        }
        return $m
    }

    # the whole array, drawn once (side "")
    proc draw {r fp side conn} {
        if {$side ne ""} return
        namespace upvar ::layout mx mx
        set mx 1
        set k [dict get $fp k]; set ucw [dict get $fp ucw]; set uch [dict get $fp uch]
        set cg [dict get $fp cg]; set Wc [dict get $fp Wc]; set Hc [dict get $fp Hc]
        set y_mid [dict get $fp y_mid]
        set cp [dict get $r CHP]; set cn [dict get $r CHN]
        set map [cap_map $k]
        set ip 0; set in 0
        set pcells {}; set ncells {}
        for {set row 0} {$row < 2} {incr row} {
            for {set c 0} {$c < $k} {incr c} {
                set x [expr {-$Wc / 2.0 + $ucw / 2.0 + $c * ($ucw + $cg)}]
                set y [expr {$y_mid + ($row - 0.5) * ($uch + $cg)}]
                if {[lindex $map $row $c] eq "P"} {
                    set d [lindex $cp $ip]; incr ip
                    cap [dict get $d name] [dict get $d w_um] [dict get $d l_um] $x $y
                    lappend pcells [list $x $y $row]
                } else {
                    set d [lindex $cn $in]; incr in
                    cap [dict get $d name] [dict get $d w_um] [dict get $d l_um] $x $y
                    lappend ncells [list $x $y $row]
                }
            }
        }
        # bottom plates: one Metal5 sheet (VSS), strapped up to the outer ring
        rect metal5 [expr {-$Wc / 2.0}] [expr {$y_mid - $Hc / 2.0}] [expr {$Wc / 2.0}] [expr {$y_mid + $Hc / 2.0}]
        set yr [expr {[dict get $fp Y_in] + [rule ring_w] / 2.0}]
        for {set c 0} {$c < $k} {incr c} {
            set x [expr {-$Wc / 2.0 + $ucw / 2.0 + $c * ($ucw + $cg)}]
            vwire metal5 $x [expr {$y_mid + $Hc / 2.0 - 1.0}] $yr 2.0
            foreach dx {-0.7 0 0.7} { stack 1 5 [expr {$x + $dx}] $yr }
        }
        # top plates: TopVia2 on every unit; OUTP = buses above and below + left column, OUTN = one
        # bus along the middle gap + right column. Each P unit is strapped outward (row 0 down to
        # the lower bus, row 1 up to the upper one), each N unit inward to the middle bus, every
        # strap over its own unit only: any P/N map of cap_map is routed without crossings.
        set xl [dict get $fp x_left]; set xr [expr {-$xl}]
        set yb [dict get $fp y_bus_bot]; set yt [dict get $fp y_bus_top]
        vwire metal7 $xl [expr {$yb - 1.05}] [expr {$yt + 1.05}] 2.1
        foreach row {0 1} ybus [list $yb $yt] {
            set xmax $xl
            foreach pcl $pcells {
                lassign $pcl x y rw
                if {$rw != $row} continue
                vwire metal7 $x $ybus $y 2.1
                via 6 $x $y
                set xmax [expr {max($xmax, $x)}]
            }
            hwire metal7 [expr {$xl - 1.05}] [expr {$xmax + 1.05}] $ybus 2.1
        }
        set xmin $xr
        foreach ncl $ncells {
            lassign $ncl x y rw
            vwire metal7 $x $y_mid $y 2.1
            via 6 $x $y
            set xmin [expr {min($xmin, $x)}]
        }
        hwire metal7 [expr {$xmin - 1.05}] [expr {$xr + 1.05}] $y_mid 2.1
        # OUTN's column at the right edge, the mirror of OUTP's: the two outputs then couple alike
        # to the clock lines below (measured without it: SW-OUTP 0.275 fF, SW-OUTN 0.236 fF, a
        # -123 uV differential hold step at zero input after extraction) and see the same wiring C
        vwire metal7 $xr [expr {$yb - 1.05}] [expr {$yt + 1.05}] 2.1
        foreach x [list $xl $xr] {
            stack 3 7 $x $y_mid
        }
        pin [cells::net hold_caps $conn OUTP] metal7 $xl $y_mid
        pin [cells::net hold_caps $conn OUTN] metal7 $xr $y_mid
    }
}
