# driver: the switch-gate drivers, two CMOS inverters in a chain per clock line: CK -> CKB1 -> SW
# (chain I, the switches' gates) and CKDB -> CKD1 -> SWD (chain J, the dummies' gates). The XSPICE
# clock model drives the block's CK/CKDB pins; these chains give the switch gates their edges.
namespace eval cells::driver {
    namespace path {::layout ::sizing}

    proc params {} {
        return {drv_l_um {0.13 1.0} sw_gate_edge_s {10e-12 1e-9}}
    }
    proc pins {} { return {CK CKDB SW SWD VDD VSS} }
    # the chains: {tag input internal output} (the internal nets are the cell's own)
    proc chains {conn} {
        return [list I [cells::net driver $conn CK] CKB1 [cells::net driver $conn SW] \
                     J [cells::net driver $conn CKDB] CKD1 [cells::net driver $conn SWD]]
    }

    # The lecture ("A track and hold with a dummy switch") asks for a fast clock waveform: with slow
    # edges the channel charge leaves through the low-impedance emitter side while the half-width
    # dummy still takes its whole charge from C_H, so the cancellation, and the hold-step change over
    # the input range, depend on the edge. The edge is a design choice (sw_gate_edge_s, 90-10 %);
    # each line's critical edge is sized to it: SW falls (switch off) and SWD rises (dummy on) at the
    # start of hold. Load of a line: the gates on it (the switch cell's sw/swd_gate_cap_f) + its
    # wiring as the floorplan draws it (layout::wire_load) + the gencells' own parasitics (gate
    # fingers; the driver's drain, which grows with it). Edge t = k C / Wn + t0 (kitfit/edge.sp, the
    # block's two-stage chain, stage 1 half of stage 2, wp = 2 wn), t0 scaled by stage 1's load
    # (stage-2 gates + its wiring) over the kit chain's. The floorplan depends on the sizes:
    # iterated until the widths repeat.
    proc size {p} {
        set l [dict get $p drv_l_um]
        set self [driver_self_f_per_um $p]
        set gf [kc $p gencell_gate_f_per_finger]
        set fingers [dict create SW [dict get $p sw_gate_fingers] SWD [dict get $p swd_gate_fingers]]
        set wn {0.3 0.3 0.3 0.3}
        for {set it 0} {$it < 10} {incr it} {
            dict set p drv_wn_um $wn
            dict set p drv_wp_um [lmap w $wn {format %.2f [expr {2 * $w}]}]
            set wl [layout::wire_load $p]
            set new {}
            foreach line {SW SWD} mid {CKB1 CKD1} edge {fall rise} pred {sw_fall_pred_s swd_rise_pred_s} {
                set w2 [lindex $wn [expr {$line eq "SW" ? 1 : 3}]]
                # parasitics outside the device models (wiring, gencell gate fingers): the benches'
                # estimated load on the schematic (bench::par_text); the driver's own drain
                # gencell goes with its width (self)
                dict set p ${line}_par_f [expr {[dict get $wl $line wire_f] + [dict get $fingers $line] * $gf}]
                dict set p ${mid}_par_f [expr {[dict get $wl $mid wire_f] + $self * $w2 / 2.0 + 2 * $gf}]
                set load [expr {[dict get $p [string tolower $line]_gate_cap_f] + [dict get $p ${line}_par_f]}]
                # stage 1's load against the kit chain's (the next stage's gates alone)
                set cin [driver_cin_f $p $w2 $l]
                set t0 [expr {[kc $p drv_${edge}_t0_s] * ($cin + [dict get $p ${mid}_par_f]) / $cin}]
                set w2n [drive_w $p $edge $load $self $t0]
                lappend new [format %.2f [expr {max(0.3, ceil($w2n / 2.0 / 0.05 - 1e-9) * 0.05)}]] [format %.2f $w2n]
                dict set p ${line}_load_f $load
                # the designed edges: SW falls, SWD rises (hold start); printed before any bench
                dict set p $pred [edge_s $p $edge $load $self $t0 $w2n]
            }
            if {$new eq $wn} break
            set wn $new
        }
        if {$new ne $wn} { error "sizing: the driver sizes do not settle with the floorplan (last: $wn, $new)" }
        dict set p drv_wn_um $wn
        dict set p drv_wp_um [lmap w $wn {format %.2f [expr {2 * $w}]}]
        # the parasitic load of each line outside the device models, with its driver's own drain
        # gencell: stands in the schematic benches as a bench-side element (bench::par_text)
        foreach line {SW SWD} k {1 3} {
            dict set p ${line}_bench_f [expr {[dict get $p ${line}_par_f] + $self * [lindex $wn $k]}]
        }
        foreach n {CKB1 CKD1} { dict set p ${n}_bench_f [dict get $p ${n}_par_f] }
        return $p
    }
    proc predict {p} { return $p }
    proc check {p} {
        foreach w [concat [dict get $p drv_wn_um] [dict get $p drv_wp_um]] {
            limits::mos_w $p {driver MI*/MJ*} $w drv_wn_um/drv_wp_um max
        }
    }

    # drv_wn_um, drv_wp_um: {stage 1, stage 2} of chain I, then of chain J
    proc devices {p side conn} {
        set l [dict get $p drv_l_um]
        set vdd [cells::net driver $conn VDD]; set vss [cells::net driver $conn VSS]
        set out {}
        foreach {tag in mid o} [chains $conn] {
            set k [expr {$tag eq "I" ? 0 : 2}]
            lassign [lrange [dict get $p drv_wn_um] $k [expr {$k + 1}]] wn1 wn2
            lassign [lrange [dict get $p drv_wp_um] $k [expr {$k + 1}]] wp1 wp2
            lappend out [netlist::mos M${tag}1N nmos $mid $in $vss $vss $wn1 $l 1]
            lappend out [netlist::mos M${tag}1P pmos $mid $in $vdd $vdd $wp1 $l 1]
            lappend out [netlist::mos M${tag}2N nmos $o $mid $vss $vss $wn2 $l 1]
            lappend out [netlist::mos M${tag}2P pmos $o $mid $vdd $vdd $wp2 $l 1]
        }
        return $out
    }
    # the nets each chain drives (the clock lines whose estimated wiring load the schematic benches
    # add, bench::par_text): sw_line, swd_line and their chains' internal nets
    proc roles {p side conn} {
        lassign [chains $conn] - - mi oi - - mj oj
        return [dict create sw_line $oi sw_mid $mi swd_line $oj swd_mid $mj]
    }

    proc footprint {p r} {
        foreach n {MI1N MI1P MI2N MI2P MJ1N MJ1P MJ2N MJ2P} {
            if {[dict get $r $n ng] != 1} { error "layout: driver $n must have one finger" }
        }
        set wn 0; set wp 0; set hwd 0
        foreach n {MI1N MI2N MJ1N MJ2N} { set wn [expr {max($wn, [dict get $r $n w_um])}] }
        foreach n {MI1P MI2P MJ1P MJ2P} { set wp [expr {max($wp, [dict get $r $n w_um])}] }
        foreach n {MI1N MI2N MI1P MI2P} {
            set d [dict get $r $n]
            set hwd [expr {max($hwd, [dict get [mos_geom [dict get $d kind] [wf $d] [dict get $d l_um] 1] hw])}]
        }
        set pc [snap [expr {2 * $hwd + 1.0}]]
        set drv_up0 [expr {0.4 + 0.7 + 0.08 + $wp + 0.44}]   ;# y_nt - y_g2
        set drv_down [expr {$drv_up0 + 1.2 + $wn + 0.44 + 0.08 + 0.7 + 0.8}]  ;# y_nt - ptap bottom
        return [dict create wn $wn wp $wp pc $pc drv_up0 $drv_up0 drv_down $drv_down xdrv [expr {2 * $pc}]]
    }

    # one inverter of single-finger devices <tag>N (below) and <tag>P (above, in the NWell) at x cx
    # of the current side: common gate with its input pad (via1 at y_l), output column (strip 0 of
    # both, Metal2), sources (strip 1) to the taps. Returns {x0 yn xin}: the output column, the nmos
    # centre, the input pad.
    proc inverter {r fp tag cx nin nout} {
        set y_g1 [dict get $fp y_g1]; set y_g2 [dict get $fp y_g2]
        set y_l [expr {($y_g1 + $y_g2) / 2.0}]
        set y_nt [dict get $fp y_nt]; set y_pt [dict get $fp y_pt]
        set dn [dict get $r ${tag}N]; set dp [dict get $r ${tag}P]
        set yn [expr {$y_g1 - [dict get $dn w_um] / 2.0 - 0.22}]
        set yp [expr {$y_g2 + [dict get $dp w_um] / 2.0 + 0.22}]
        set gn [mos ${tag}N nmos [dict get $dn w_um] [dict get $dn l_um] 1 $cx $yn]
        set gp [mos ${tag}P pmos [dict get $dp w_um] [dict get $dp l_um] 1 $cx $yp]
        set x0 [sx $gn 0]; set x1 [sx $gn 1]
        # common gate and its input pad
        on_net $nin {
            rect metal1 $x0 [expr {$y_g1 - 0.08}] $x1 [expr {$y_g2 + 0.08}]
            rect metal1 $x1 [expr {$y_l - 0.2}] [expr {$x1 + 0.7}] [expr {$y_l + 0.2}]
            set xin [expr {$x1 + 0.45}]
            via 1 $xin $y_l
        }
        # output column (strip 0 of both), sources (strip 1) to the taps
        on_net $nout { vwire metal2 $x0 $yn $yp 0.2 }
        vwire metal2 $x1 $y_pt $yn 0.2
        via 1 $x1 $y_pt
        vwire metal2 $x1 $yp $y_nt 0.2
        stack 1 3 $x1 $y_nt
        return [list $x0 $yn $xin]
    }

    # an output column's riser: from the pad row y_l by Metal4 up to its line at y_line (the net's)
    proc riser {net x y_l y_line} {
        on_net $net {
            stack 2 4 $x $y_l
            vwire metal4 $x $y_l $y_line 0.4
            via 3 $x $y_line
        }
    }

    # both chains, drawn once: chain I on the P half, chain J mirrored on the N half. Returns dict
    # chain -> x of its clock input pad (the clock pin's Metal2-Metal4 stack, in its half's frame)
    proc draw {r fp side conn} {
        namespace upvar ::layout mx mx
        set pc [dict get $fp pc]
        set y_g1 [dict get $fp y_g1]; set y_g2 [dict get $fp y_g2]
        set y_l [expr {($y_g1 + $y_g2) / 2.0}]
        set y_nt [dict get $fp y_nt]; set y_pt [dict get $fp y_pt]
        set xd [dict get $fp xdrv]
        # taps and NWell (drawn once)
        set mx 1
        ptap_bar [expr {-$xd + 0.3}] [expr {$y_pt - 0.4}] [expr {$xd - 0.3}] [expr {$y_pt + 0.4}]
        rect nwell -$xd [expr {$y_g2 - 0.09}] $xd [expr {$y_nt + 0.4 + 0.6}]
        ntap_bar [expr {-$xd + 0.3}] [expr {$y_nt - 0.4}] [expr {$xd - 0.3}] [expr {$y_nt + 0.4}]
        # driver VSS: Metal4 down to the mirror's VSS strap
        stack 1 4 0 $y_pt
        set yv [expr {[dict get $fp y_m] - [dict get $fp yo_m]}]
        vwire metal4 0 $yv $y_pt 0.8
        via 3 0 $yv
        set clock_pads {}
        foreach {chain in mid out} [chains $conn] m {1 -1} lk {y_sw y_swd} {
            set mx $m
            set cxs [list [expr {-1.5 * $pc}] [expr {-0.5 * $pc}]]
            set outs {}; set pads {}
            foreach st {1 2} cx $cxs nin [list $in $mid] nout [list $mid $out] {
                lassign [inverter $r $fp M${chain}${st} $cx $nin $nout] x0 yn xin
                lappend outs [list $x0 $yn]
                lappend pads $xin
            }
            # stage 1 output -> stage 2 input (Metal3 jog)
            lassign [lindex $outs 0] xo yo
            set xi [lindex $pads 1]
            on_net $mid {
                via 2 $xo $yo
                hwire metal3 [expr {$xo - 0.2}] [expr {$xi + 0.2}] $yo 0.4
                vwire metal3 $xi $yo $y_l 0.4
                via 2 $xi $y_l
            }
            netlabel $mid metal3 [expr {($xo + $xi) / 2.0}] $yo
            # clock input: Metal4 down to the block's bottom edge
            set xc [lindex $pads 0]
            on_net $in {
                stack 2 4 $xc $y_l
                vwire metal4 $xc 0 $y_l 0.4
            }
            pin $in metal4 $xc 0.4
            dict set clock_pads $chain $xc
            # stage 2 output: Metal4 up to its clock line under the caps
            riser $out [lindex [lindex $outs 1] 0] $y_l [dict get $fp $lk]
        }
        set mx 1
        return $clock_pads
    }
}
