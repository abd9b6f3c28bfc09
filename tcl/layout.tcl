# layout: writes the Magic Tcl script that draws the whole block th_<variant> on IHP SG13G2.
#
#   layout::write $p $dir    -> $dir/th_<variant>.tcl (run by scripts/layout.sh in $dir)
#                                        $dir/npn.expect         (npn13G2 geometry the script assumes;
#                                                                 checked by scripts/npn_gds.py)
#
# Every size comes from netlist::devices $p (one device list for SPICE, CDL and layout); the
# floorplan is computed from those sizes, so a larger variant simply gives a larger block.
# Floorplan (x = 0 is the symmetry axis; P side drawn at x < 0, N side is its mirror image):
#
#   +------------------------------- p+ guard ring (VSS) --------------------------------+
#   |          TopMetal2 bus of OUTP (over the top of the cap array)                      |
#   |  MSWP MDP  [stack]  CH  CH  (2 x k cap_cmim units, checkerboard P/N) [stack] MDN MSWN|
#   |  (SW/SWD Metal3 lines under the cap array, fed from the drivers by Metal4)          |
#   |  EP  [ring: 2 rows of npn13G2, INP bars, VDD bar]  drivers  [ring: N side]  EN      |
#   |  trunk                    MTDUMP  MTP  MREF  MTN  MTDUMN                     trunk  |
#   +-------------------------------------------------------------------------------------+
#
# The switch cell offers its columns (outward from the OUTP stack) and its gate lines in its
# footprint: switch_nmos the dummy and the switch, two lines; switch_tg adds the pmos switch and
# dummy outward in one NWell and four lines of one length. The driver cell offers its column width.
#
# Metal use: Metal1 device straps and rings, Metal2 vertical stubs, Metal3 horizontal buses,
# Metal4 vertical trunks (EP/EN, clocks, SW/SWD, driver VSS), Metal5 cap bottom plates (VSS),
# TopMetal1/TopMetal2 cap top plates and OUTP/OUTN.
#
# MOS come from the kit's Magic generators (sg13g2::sg13_lv_nmos/pmos, cap_cmim) with
# topc 1 botc 1 conn_gates 1 viagate 0; the npn13G2 is the kit's KLayout PCell written to GDS at
# run time (scripts/npn_gds.py) and read read-only (route B of the layout recipe, because the
# Magic npn13g2 generator fails KLayout DRC: IHP-Open-PDK #780).
namespace eval layout {
    variable lines {}
    variable ports {}
    variable mx 1          ;# x mirror of the side being drawn: 1 = P (left), -1 = N (right)
    variable net ""        ;# the net being drawn (on_net), "" for untracked geometry
    variable wires {}      ;# rectangles drawn on a tracked net: {net layer x0 y0 x1 y1} (um)

    # ---- rules and fixed geometry (um): one ruleset the engines and the cells read (rule) --------
    #   ring_w   p+ tap ring width (psd); Metal1 inset 0.07, psc strip 0.16 in the middle
    #   gap      general clearance between blocks
    #   gencell MOS (topc 1 botc 1 viagate 0): strip pitch l + mos_sd_pitch_add, Activ overhang
    #   mos_end beyond the outer strips, gate bar (Metal1, 0.16 high) centred w/2 + mos_gbar from the
    #   device centre, bbox half height w/2 + mos_hh_add, pmos NWell pmos_nw around Activ
    #   npn_dx   npn13G2 KLayout PCell: every emitter past the first adds this in x (npn_geom)
    variable rules {
        ring_w 0.8  gap 0.6
        mos_sd_pitch_add 0.38  mos_end 0.15  mos_gbar 0.22  mos_hh_add 0.37  pmos_nw 0.31
        npn_dx 1.85
    }
    proc rule {name} { variable rules; return [dict get $rules $name] }

    # ---- numbers and emission -----------------------------------------------------------------
    proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }
    proc f {v} {
        set s [format %.3f [snap $v]]
        if {$s eq "-0.000"} { set s 0.000 }
        return $s
    }
    proc emit {s} { variable lines; lappend lines $s }
    proc X {x} { variable mx; return [expr {$mx * $x}] }

    # paint one rectangle (x mirrored by the current side)
    proc rect {layer x0 y0 x1 y1} {
        set a [X $x0]; set b [X $x1]
        if {$a > $b} { lassign [list $a $b] b a }
        if {$y0 > $y1} { lassign [list $y0 $y1] y1 y0 }
        if {[snap $b] - [snap $a] <= 0 || [snap $y1] - [snap $y0] <= 0} {
            error "layout: empty $layer rectangle ($x0 $y0 $x1 $y1)"
        }
        emit "box values [f $a] [f $y0] [f $b] [f $y1]; paint $layer"
        variable net
        if {$net ne ""} { variable wires; lappend wires [list $net $layer $a $y0 $b $y1] }
    }
    # draw body with its rectangles recorded as wiring of net (the wire-load estimate, wire_load)
    proc on_net {n body} {
        variable net
        set saved $net; set net $n
        uplevel 1 $body
        set net $saved
    }
    proc crect {layer cx cy w h} {
        rect $layer [expr {$cx - $w/2.0}] [expr {$cy - $h/2.0}] [expr {$cx + $w/2.0}] [expr {$cy + $h/2.0}]
    }
    # wires: horizontal from x0 to x1 at y, vertical from y0 to y1 at x (w = width)
    proc hwire {layer x0 x1 y w} { rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}] }
    proc vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1 }

    # vias: cut area and landing pads (below, above). Magic draws the cuts at GDS output.
    variable vias {
        1 {cut via1 size 0.26 lo metal1 lopad 0.40 hi metal2 hipad 0.40}
        2 {cut via2 size 0.26 lo metal2 lopad 0.40 hi metal3 hipad 0.40}
        3 {cut via3 size 0.26 lo metal3 lopad 0.40 hi metal4 hipad 0.40}
        4 {cut via4 size 0.26 lo metal4 lopad 0.40 hi metal5 hipad 0.40}
        5 {cut via5 size 0.62 lo metal5 lopad 0.82 hi metal6 hipad 1.70}
        6 {cut via6 size 1.90 lo metal6 lopad 2.10 hi metal7 hipad 2.10}
    }
    proc via {n cx cy} {
        variable vias
        set v [dict get $vias $n]
        crect [dict get $v lo] $cx $cy [dict get $v lopad] [dict get $v lopad]
        crect [dict get $v hi] $cx $cy [dict get $v hipad] [dict get $v hipad]
        crect [dict get $v cut] $cx $cy [dict get $v size] [dict get $v size]
    }
    # via stack from metal lo to metal hi (1..7)
    proc stack {lo hi cx cy} {
        for {set n $lo} {$n < $hi} {incr n} { via $n $cx $cy }
    }

    # a p+ substrate tap bar (psd + psc + Metal1); horizontal if wider than high
    proc ptap_bar {x0 y0 x1 y1} {
        rect psd $x0 $y0 $x1 $y1
        rect metal1 [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
        if {abs($x1 - $x0) >= abs($y1 - $y0)} {
            set ym [expr {($y0 + $y1) / 2.0}]
            rect psc [expr {$x0 + 0.17}] [expr {$ym - 0.08}] [expr {$x1 - 0.17}] [expr {$ym + 0.08}]
        } else {
            set xm [expr {($x0 + $x1) / 2.0}]
            rect psc [expr {$xm - 0.08}] [expr {$y0 + 0.17}] [expr {$xm + 0.08}] [expr {$y1 - 0.17}]
        }
    }
    proc ntap_bar {x0 y0 x1 y1} {
        rect nsd $x0 $y0 $x1 $y1
        rect metal1 [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
        set ym [expr {($y0 + $y1) / 2.0}]
        rect nsc [expr {$x0 + 0.17}] [expr {$ym - 0.08}] [expr {$x1 - 0.17}] [expr {$ym + 0.08}]
    }
    # closed p+ tap ring; inner edge x0 y0 x1 y1. gap {x0 x1}: leave the bottom side open there.
    proc ptap_ring {x0 y0 x1 y1 {gap {}}} {
        set w [rule ring_w]
        set bx0 [expr {$x0 - $w}]; set bx1 [expr {$x1 + $w}]
        if {$gap eq {}} {
            ptap_bar $bx0 [expr {$y0 - $w}] $bx1 $y0
        } else {
            lassign $gap g0 g1
            ptap_bar $bx0 [expr {$y0 - $w}] $g0 $y0
            ptap_bar $g1 [expr {$y0 - $w}] $bx1 $y0
        }
        ptap_bar $bx0 $y1 $bx1 [expr {$y1 + $w}]
        ptap_bar $bx0 [expr {$y0 - 0.2}] $x0 [expr {$y1 + 0.2}]
        ptap_bar $x1 [expr {$y0 - 0.2}] $bx1 [expr {$y1 + 0.2}]
    }

    # port label (kept until the end so that the port order is the netlist pin order)
    proc pin {name layer cx cy} {
        variable ports
        dict set ports $name [list $layer [X $cx] $cy]
    }

    # internal net name (a plain label, not a port): the extracted netlists then carry the
    # schematic's node names (EP, EN, SW, SWD, CKB1, CKD1), which the benches probe
    proc netlabel {name layer cx cy} {
        set x [X $cx]
        emit "box values [f [expr {$x - 0.1}]] [f [expr {$cy - 0.1}]] [f [expr {$x + 0.1}]] [f [expr {$cy + 0.1}]]"
        emit "label $name c $layer"
    }

    # ---- device geometry models ---------------------------------------------------------------
    # MOS drawn by the gencell: per-finger width wf, length l, nf fingers. Coordinates relative to
    # the device centre. Strip i (0..nf) is a source/drain column.
    proc mos_geom {kind wf l nf} {
        set pitch [expr {$l + [rule mos_sd_pitch_add]}]
        set hw [expr {$nf * $pitch / 2.0 + [rule mos_end]}]
        if {$kind eq "pmos"} { set hw [expr {$hw + [rule pmos_nw]}] }
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {($i - $nf / 2.0) * $pitch}] }
        return [dict create kind $kind wf $wf l $l nf $nf pitch $pitch hw $hw \
                    hh [expr {$wf / 2.0 + [rule mos_hh_add]}] xs $xs \
                    sd [expr {$wf / 2.0 - 0.03}] gbar [expr {$wf / 2.0 + [rule mos_gbar]}] \
                    x0 [lindex $xs 0] xn [lindex $xs end]]
    }
    # npn13G2 KLayout PCell (origin as the PCell draws it). Boxes: {x0 y0 x1 y1}.
    proc npn_geom {nx} {
        set dx [expr {[rule npn_dx] * ($nx - 1)}]
        set cy1 [expr {$nx == 1 ? 1.25 : 1.46}]
        set cy0 [expr {$nx == 1 ? 1.01 : 1.02}]
        return [dict create nx $nx dx $dx cx [expr {$dx / 2.0}] \
                    bbox [list -3.35 -3.33 [expr {3.35 + $dx}] 3.78] \
                    C [list -0.925 $cy0 [expr {0.925 + $dx}] $cy1] \
                    B [list -0.975 -1.26 [expr {0.975 + $dx}] -1.02] \
                    E [list -0.925 -0.785 [expr {0.925 + $dx}] 0.77]]
    }
    proc npn_cell {nx} { return "npn13G2_nx$nx" }

    # ---- device list ----------------------------------------------------------------------------
    proc dev {devs name} {
        foreach d $devs {
            if {[dict get $d name] eq $name} { return $d }
        }
        error "layout: device $name is not in the device list"
    }
    proc has {devs name} {
        foreach d $devs { if {[dict get $d name] eq $name} { return 1 } }
        return 0
    }
    proc wf {d} { return [expr {[dict get $d w_um] / [dict get $d ng]}] }

    # ---- emitted placement --------------------------------------------------------------------
    variable placed {}
    proc mark {name} {
        variable placed
        if {$name in $placed} { error "layout: device $name placed twice" }
        lappend placed $name
    }
    # gencell MOS centred at (cx, cy) of the current side; returns its geometry (absolute, P frame)
    proc mos {name kind wf l nf cx cy} {
        mark $name
        set g [mos_geom $kind $wf $l $nf]
        set ax [X $cx]
        emit "box values 0 0 0 0"
        emit "magic::gencell sg13g2::sg13_lv_$kind $name w [f $wf] l [f $l] nf $nf m 1 topc 1 botc 1 conn_gates 1 guard 0 viagate 0 viasrc 100 viadrn 100"
        emit "place_centred $name [f $ax] [f $cy] [f [expr {2*[dict get $g hw]}]] [f [expr {2*[dict get $g hh]}]]"
        dict set g cx $cx
        dict set g cy $cy
        # short gate bars (one narrow finger) are below the Metal1 minimum area (M1.d 0.09 um2):
        # widen both outward; small source/drain Metal1 strips likewise, sideways
        set x0 [expr {$cx + [dict get $g x0]}]; set xn [expr {$cx + [dict get $g xn]}]
        if {($xn - $x0) * 0.16 < 0.1} {
            foreach s {-1 1} {
                set yb [expr {$cy + $s * [dict get $g gbar]}]
                rect metal1 $x0 [expr {$yb - $s * 0.08}] $xn [expr {$yb + $s * 0.33}]
            }
        }
        if {$nf == 1 && $wf < 0.6} {
            set h [expr {max($wf / 2.0 - 0.07, 0.08)}]
            rect metal1 [expr {$x0 - 0.45}] [expr {$cy - $h}] [expr {$x0 + 0.15}] [expr {$cy + $h}]
            rect metal1 [expr {$xn - 0.15}] [expr {$cy - $h}] [expr {$xn + 0.45}] [expr {$cy + $h}]
        }
        return $g
    }
    # absolute x of strip i of a placed MOS (P frame)
    proc sx {g i} { return [expr {[dict get $g cx] + [lindex [dict get $g xs] $i]}] }

    proc npn {name nx cx cy flip} {
        mark $name
        set g [npn_geom $nx]
        # place by the emitter centre: origin = centre - dx/2 (the PCell is symmetric about it)
        set ox [expr {[X $cx] - [dict get $g cx]}]
        set o [expr {$flip ? "v" : ""}]
        emit "box values 0 0 0 0"
        emit "getcell [npn_cell $nx] $o child 0 0 parent [f $ox] [f $cy]"
        emit "identify $name"
        emit "select clear"
    }
    proc cap {name w l cx cy} {
        mark $name
        emit "box values 0 0 0 0"
        emit "magic::gencell sg13g2::cap_cmim $name w [f $w] l [f $l] nx 1 ny 1"
        emit "place_centred $name [f [X $cx]] [f $cy] [f [expr {$w + 1.2}]] [f [expr {$l + 1.2}]]"
    }

    # ---- blocks ---------------------------------------------------------------------------------
    # m3 bar pair over a MOS: lower bar at cy-yo, upper at cy+yo, height hb
    proc bars {wf} {
        set sd [expr {$wf / 2.0 - 0.03}]
        set hb [expr {min(0.6, $sd - 0.25)}]
        if {$hb < 0.26} {
            error "layout: finger width [format %.10g $wf] um is too narrow for two Metal3 straps (need >= 1.08 um)"
        }
        return [list [expr {$sd / 2.0}] $hb]
    }
    # via2 on strips (list of indices) of a placed MOS at height y
    # (only the 0.26 um contact: 0.40 um pads would crowd neighbouring strips at the 0.51 um pitch;
    # the Metal3 strap covers the upper pad)
    proc strip_vias {g idx y} {
        foreach i $idx { crect via2 [sx $g $i] $y 0.26 0.26 }
    }
    proc strips {g parity} {
        set r {}
        for {set i 0} {$i <= [dict get $g nf]} {incr i} {
            if {$parity eq "all" || $i % 2 == $parity} { lappend r $i }
        }
        return $r
    }
    # Metal1 from the top of strip i to the top gate bar (diode / tie-off)
    proc strip_to_gate {g i} {
        set x [sx $g $i]
        set cy [dict get $g cy]
        rect metal1 [expr {$x - 0.15}] [expr {$cy + [dict get $g wf]/2.0 - 0.2}] [expr {$x + 0.15}] [expr {$cy + [dict get $g gbar]}]
    }
    # gate access: Metal1 tongue down from the bottom gate bar to a via1 pad; returns pad centre
    proc gate_pad_below {g x} {
        set yb [expr {[dict get $g cy] - [dict get $g gbar]}]
        set yp [expr {$yb - 0.58}]
        rect metal1 [expr {$x - 0.2}] [expr {$yp - 0.2}] [expr {$x + 0.2}] $yb
        via 1 $x $yp
        return $yp
    }

    # a switch-gate stub on net n: from the gate pad below a placed MOS at x, Metal2 down to its
    # Metal3 line at y_line
    proc gate_stub {n g x y_line} {
        on_net $n {
            set yp [gate_pad_below $g $x]
            vwire metal2 $x $y_line $yp 0.4
            via 2 $x $y_line
        }
    }

    # ---- floorplan ----------------------------------------------------------------------------
    # The block's devices by name, with the per-side groups the cells draw: Q<side> (the HBTs),
    # CH<side> (the hold-cap units), MTDUM<side> ({} if absent); r below.
    proc devindex {devs} {
        set r [dict create]
        foreach d $devs { dict set r [dict get $d name] $d }
        foreach s {P N} {
            set q {}; set c {}
            foreach d $devs {
                if {[regexp "^Q${s}\[0-9\]+\$" [dict get $d name]]} { lappend q $d }
                if {[regexp "^CH${s}\[0-9\]+\$" [dict get $d name]]} { lappend c $d }
            }
            dict set r Q$s $q
            dict set r CH$s $c
            if {![dict exists $r MTDUM$s]} { dict set r MTDUM$s {} }
        }
        return $r
    }

    # Compute every coordinate (P frame: the P side at x < 0) from the footprints the cells offer
    # (mirror row at the bottom, drivers in the centre column, a follower array on each side, the
    # hold-cap array above with a switch on each side of it).
    proc plan {p r} {
        set ring_w [rule ring_w]; set gap [rule gap]
        set fm [cells::call mirror footprint $p $r]
        set fd [cells::call [block::driver_cell $p] footprint $p $r]
        set fe [cells::call ef_array footprint $p $r]
        set fc [cells::call hold_caps footprint $p $r]
        set fs [cells::call [block::switch_cell $p] footprint $p $r]
        set fp {}
        # -- mirror row
        set gt [dict get $fm gt]; set gr [dict get $fm gr]; set gd [dict get $fm gd]
        set yo_m [dict get $fm yo_m]; set hb_m [dict get $fm hb_m]
        set y_m [expr {$ring_w + 0.5 + [dict get $gr gbar] + 0.78}]
        set x_t [expr {-([dict get $gr hw] + $gap + [dict get $gt hw])}]
        set x_l [expr {$x_t - [dict get $gt hw]}]
        if {$gd ne {}} {
            set x_d [expr {$x_t - [dict get $gt hw] - $gap - [dict get $gd hw]}]
            set x_l [expr {$x_d - [dict get $gd hw]}]
            dict set fp x_d $x_d
        }
        dict set fp y_m $y_m; dict set fp x_t $x_t; dict set fp yo_m $yo_m; dict set fp hb_m $hb_m
        set m_top [expr {$y_m + [dict get $gt gbar] + 0.08}]
        # -- drivers (centre column)
        set wn [dict get $fd wn]; set wp [dict get $fd wp]
        set pc [dict get $fd pc]; set xdrv [dict get $fd xdrv]
        set drv_up0 [dict get $fd drv_up0]; set drv_down [dict get $fd drv_down]
        dict set fp pc $pc; dict set fp xdrv $xdrv
        # -- HBT blocks
        set nx [dict get $fe nx]; set rows [dict get $fe rows]; set cols [dict get $fe cols]
        set bw [dict get $fe bw]; set gr_row [dict get $fe gr_row]
        set hbt_down [dict get $fe hbt_down]; set hbt_up [dict get $fe hbt_up]
        set y_g [expr {$m_top + $gap + max($hbt_down, $drv_down)}]
        set yq0 [expr {$y_g - 3.78 - $gr_row/2.0}]
        set yq1 [expr {$y_g + 3.78 + $gr_row/2.0}]
        set hbt_top [expr {$y_g + $hbt_up}]
        set ring_r [expr {-($xdrv + $gap)}]             ;# outer right edge of the P HBT ring
        set cells_r [expr {$ring_r - $ring_w - $gap}]
        set cells_l [expr {$cells_r - $cols * $bw}]
        set x_inp [expr {$cells_l - 0.7}]
        set ring_l [expr {$x_inp - 0.2 - $gap - $ring_w}] ;# outer left edge
        set x_trunk [expr {$ring_l - $gap - 0.4}]
        dict set fp nx $nx; dict set fp rows $rows; dict set fp cols $cols; dict set fp bw $bw
        dict set fp y_g $y_g; dict set fp yq0 $yq0; dict set fp yq1 $yq1
        dict set fp hbt_bot [expr {$y_g - $hbt_down}]; dict set fp hbt_top $hbt_top
        dict set fp ring_r $ring_r; dict set fp ring_l $ring_l
        dict set fp cells_r $cells_r; dict set fp cells_l $cells_l
        dict set fp x_inp $x_inp; dict set fp x_trunk $x_trunk
        set y_nt $y_g
        set y_g2 [expr {$y_nt - $drv_up0}]
        dict set fp y_nt $y_nt; dict set fp y_g2 $y_g2; dict set fp y_g1 [expr {$y_g2 - 1.2}]
        dict set fp y_pt [expr {$y_g2 - 1.2 - $wn - 0.44 - 0.08 - 0.7 - 0.4}]
        dict set fp wn $wn; dict set fp wp $wp
        # -- hold caps: 2 rows x k columns, checkerboard P/N
        foreach key {k ucw uch cg Wc Hc} { dict set fp $key [dict get $fc $key] }
        set Wc [dict get $fc Wc]; set Hc [dict get $fc Hc]
        set x_left [expr {-$Wc/2.0 - 2.6}]
        dict set fp x_left $x_left
        # -- the switch cell's columns (left of the OUTP stack, outward: x_<key>, each {key hw space},
        # space: the clearance to the column before it, 1.2 um to the stack for the first) and its
        # gate lines under the cap array (y_<key> = y_mid - d)
        set yo_s [dict get $fs yo_s]; set hb_s [dict get $fs hb_s]
        dict set fp wfs [dict get $fs wfs]; dict set fp yo_s $yo_s; dict set fp hb_s $hb_s
        set x [expr {$x_left - 1.2}]; set hw_prev 0.0
        foreach col [dict get $fs columns] {
            lassign $col key hw space
            set x [expr {$x - $hw_prev - $space - $hw}]
            dict set fp x_$key $x
            set hw_prev $hw
        }
        set x_out [expr {$x - $hw_prev}]
        set d_low 0.0
        foreach ln [dict get $fs lines] { set d_low [expr {max($d_low, [lindex $ln 1])}] }
        set y_mid [expr {$hbt_top + $gap + max($d_low + 0.25, $Hc/2.0)}]
        dict set fp y_mid $y_mid
        foreach ln [dict get $fs lines] { dict set fp y_[lindex $ln 0] [expr {$y_mid - [lindex $ln 1]}] }
        dict set fp lines [dict get $fs lines]
        dict set fp y_bus_bot [expr {$y_mid - $Hc/2.0 - 0.8 - 1.05}]
        dict set fp y_bus_top [expr {$y_mid + $Hc/2.0 + 0.8 + 1.05}]
        # -- outer ring (inner half width X_in, inner top Y_in)
        set X_in [expr {max(-$x_trunk + 0.4, -$x_l, -$x_out, -$x_left + 1.05) + $gap}]
        dict set fp X_in $X_in
        dict set fp Y_in [expr {[dict get $fp y_bus_top] + 1.05 + $gap}]
        return $fp
    }

    # ---- drawing ------------------------------------------------------------------------------
    # ---- top-level routing between the cells -------------------------------------------------------
    # the emitter net of one side: Metal4 from the tail's drain strap past the emitter straps up to
    # the switch strap
    proc draw_trunk {fp side net} {
        set x [dict get $fp x_trunk]
        set ys [list [expr {[dict get $fp y_m] + [dict get $fp yo_m]}] [dict get $fp yq0]]
        if {[dict get $fp rows] == 2} { lappend ys [dict get $fp yq1] }
        lappend ys [expr {[dict get $fp y_mid] - 2 * [dict get $fp yo_s]}]
        vwire metal4 $x [lindex $ys 0] [lindex $ys end] 0.8
        foreach y $ys { via 3 $x $y }
        netlabel $net metal4 $x [expr {([lindex $ys end-1] + [lindex $ys end]) / 2.0}]
    }

    # the outer p+ guard ring (VSS pin) and the VDD line across the block at the HBT collector bars
    proc draw_outer {fp vss vdd} {
        variable mx
        set ring_w [rule ring_w]
        set mx 1
        set X [dict get $fp X_in]; set Y [dict get $fp Y_in]
        ptap_ring -$X $ring_w $X $Y
        pin $vss metal1 [expr {-$X - $ring_w / 2.0}] [expr {$ring_w / 2.0}]
        set xe [expr {$X + $ring_w}]
        hwire metal3 -$xe $xe [dict get $fp y_g] 0.8
        pin $vdd metal3 [expr {-$X - $ring_w / 2.0}] [dict get $fp y_g]
    }

    # the switch-gate lines under the cap array (Metal3), from side to side across the block: each
    # of the switch cell's lines {key d xkey term} at y_<key>, out to its column x_<xkey> on both
    # sides, on the block net of the cell's terminal term
    proc draw_clock_lines {fp conn cell} {
        variable mx
        set mx 1
        foreach ln [dict get $fp lines] {
            lassign $ln key - xkey term
            set xs [expr {abs([dict get $fp x_$xkey])}]
            on_net [cells::net $cell $conn $term] { hwire metal3 [expr {-$xs - 0.2}] [expr {$xs + 0.2}] [dict get $fp y_$key] 0.5 }
        }
        foreach ln [dict get $fp lines] {
            lassign $ln key - - term
            netlabel [cells::net $cell $conn $term] metal3 0 [dict get $fp y_$key]
        }
    }

    # ---- output -------------------------------------------------------------------------------
    proc header {cell p nx} {
        return [join [list \
            "# $cell.tcl: Magic script generated by ivtrak tcl/layout.tcl for variant [dict get $p name]." \
            "# Do not edit; regenerate. Run in its own folder (scripts/layout.sh):" \
            "#   magic -dnull -noconsole -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $cell.tcl" \
            "drc off" \
            "proc place_centred {name cx cy w h} {" \
            "    select cell \$name" \
            "    lassign \[box values\] x0 y0 x1 y1" \
            "    if {abs((\$x1 - \$x0) - \$w) > 0.002 || abs((\$y1 - \$y0) - \$h) > 0.002} {" \
            "        puts \"ivtrak layout ERROR: \$name is \[expr {\$x1 - \$x0}\] x \[expr {\$y1 - \$y0}\] um, the layout model expects \$w x \$h\"" \
            "        quit -noprompt" \
            "    }" \
            "    move to \[format %.3f \[expr {\$cx - \$w / 2.0}\]\] \[format %.3f \[expr {\$cy - \$h / 2.0}\]\]" \
            "    select clear" \
            "}" \
            "gds readonly true" \
            "gds read [npn_cell $nx].gds" \
            "load $cell" \
            "box values 0 0 0 0" \
        ] \n]
    }

    # draw the whole block in memory (lines, ports, wires); returns the floorplan. Each cell draws
    # itself (cells::<cell>::draw); the top draws the ring, the trunks and the clock lines between them.
    proc draw {p} {
        variable lines; variable ports; variable placed; variable mx
        variable wires; variable net
        set lines {}; set ports {}; set placed {}; set mx 1; set wires {}; set net ""
        set devs [netlist::devices $p]
        set r [devindex $devs]
        set fp [plan $p $r]
        set sw [block::switch_cell $p]
        draw_outer $fp VSS VDD
        cells::call mirror draw $r $fp "" [block::conn $p mirror ""]
        foreach side {P N} m {1 -1} {
            set mx $m
            cells::call ef_array draw $r $fp $side [block::conn $p ef_array $side]
            draw_trunk $fp $side [block::role $p emitter_$side]
            cells::call $sw draw $r $fp $side [block::conn $p $sw $side]
        }
        set mx 1
        set drv [block::driver_cell $p]
        cells::call $drv draw $r $fp "" [block::conn $p $drv ""]
        cells::call hold_caps draw $r $fp "" [block::conn $p hold_caps P]
        draw_clock_lines $fp [block::conn $p $sw P] $sw
        # every device of the list is drawn exactly once
        foreach d $devs {
            set n [dict get $d name]
            if {$n ni $placed} {
                error "layout: no placement for device $n"
            }
        }
        return $fp
    }

    # the Magic script and the npn geometry it assumes: dict file name -> text, and the block's size
    # (every geometric check of the drawing runs here, before anything is written)
    proc files {p} {
        variable lines; variable ports
        set fp [draw $p]
        set cell [netlist::cell $p]
        # ports in the netlist pin order
        set i 0
        foreach name $netlist::pins {
            if {![dict exists $ports $name]} { error "layout: pin $name is not drawn" }
            lassign [dict get $ports $name] layer x y
            emit "box values [f [expr {$x - 0.1}]] [f [expr {$y - 0.1}]] [f [expr {$x + 0.1}]] [f [expr {$y + 0.1}]]"
            emit "label $name c $layer"
            emit "select area label; port make [incr i]; select clear"
        }
        set W [expr {2 * ([dict get $fp X_in] + 0.8)}]
        set H [expr {[dict get $fp Y_in] + 0.8}]
        emit "select top cell"
        emit "puts \"ivtrak layout: $cell [f $W] x [f $H] um\""
        emit "writeall force"
        emit "gds write $cell.gds"
        emit "quit -noprompt"
        set out [dict create $cell.tcl "[header $cell $p [dict get $fp nx]]\n[join $lines \n]\n"]
        set g [npn_geom [dict get $fp nx]]
        set ex "nx [dict get $fp nx]\ncell [npn_cell [dict get $fp nx]]\n"
        foreach k {bbox C B E} { append ex "$k [dict get $g $k]\n" }
        dict set out npn.expect $ex
        return [list $out $W $H]
    }
    proc write {p dir} {
        lassign [files $p] out W H
        util::write_files $dir $out
        return [list $W $H]
    }

    # ---- wire load of the clock and switch-gate nets (sizing::driver) --------------------------
    # From the rectangles the drawing records on each tracked net (on_net): every Metal1..Metal4
    # rectangle area x area C + perimeter x fringe C (kit: Magic's extraction of lines over the
    # substrate, kitfit/wirecap.tcl); two facing Metal3 lines of different nets at the kit's pair
    # gap: per um of their common run the pair's capacitance in place of the lone line's (coupling
    # counted as load: the neighbour line is quiet, or switches later). Overlaps of a net's own
    # rectangles (via pads on lines) are counted twice: a few tenths of a fF. Returns a dict
    # net -> {wire_f C}.
    proc wire_load {p} {
        variable wires
        draw $p
        set kit [dict get $p kit]
        set out [dict create]
        foreach w $wires {
            lassign $w n layer x0 y0 x1 y1
            if {![regexp {^metal[1-4]$} $layer]} continue
            set a [expr {($x1 - $x0) * ($y1 - $y0)}]
            set c [expr {$a * [kit::get $kit ${layer}_area_f_per_um2] + 2.0 * ($x1 - $x0 + $y1 - $y0) * [kit::get $kit ${layer}_fringe_f_per_um]}]
            dict set out $n wire_f [expr {([dict exists $out $n wire_f] ? [dict get $out $n wire_f] : 0.0) + $c}]
        }
        # facing Metal3 lines of two nets at the pair gap (horizontal runs)
        set gap [kit::get $kit metal3_pair_gap_um]
        set lone [expr {0.5 * [kit::get $kit metal3_area_f_per_um2] + 2.0 * [kit::get $kit metal3_fringe_f_per_um]}]
        foreach a $wires {
            lassign $a na la ax0 ay0 ax1 ay1
            if {$la ne "metal3" || $ax1 - $ax0 < 5.0} continue
            foreach b $wires {
                lassign $b nb lb bx0 by0 bx1 by1
                if {$lb ne "metal3" || $nb eq $na || $bx1 - $bx0 < 5.0} continue
                set g [expr {max($by0 - $ay1, $ay0 - $by1)}]
                if {abs($g - $gap) > 0.01} continue
                set run [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                if {$run <= 0} continue
                dict set out $na wire_f [expr {[dict get $out $na wire_f] + $run * ([kit::get $kit metal3_pair_f_per_um] - $lone)}]
            }
        }
        return $out
    }
}
