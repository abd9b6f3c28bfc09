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

    # ---- rules and fixed geometry (um) --------------------------------------------------------
    variable ring_w 0.8    ;# p+ tap ring width (psd); Metal1 inset 0.07, psc strip 0.16 in the middle
    variable gap 0.6       ;# general clearance between blocks
    # gencell MOS (topc 1 botc 1 viagate 0): strip pitch l+0.38, Activ overhang 0.15 beyond the
    # outer strips, gate bar (Metal1, 0.16 high) centred w/2+0.22 from the device centre,
    # bbox half height w/2+0.37, pmos NWell 0.31 around Activ.
    variable mos_sd_pitch_add 0.38
    variable mos_end 0.15
    variable mos_gbar 0.22
    variable mos_hh_add 0.37
    variable pmos_nw 0.31
    # npn13G2 KLayout PCell, Nx = 1; every extra emitter adds 1.85 um in x (see npn_geom)
    variable npn_dx 1.85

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
    proc metal {n} { return metal$n }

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
        variable ring_w
        set w $ring_w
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
        variable mos_sd_pitch_add; variable mos_end; variable mos_gbar; variable mos_hh_add
        variable pmos_nw
        set pitch [expr {$l + $mos_sd_pitch_add}]
        set hw [expr {$nf * $pitch / 2.0 + $mos_end}]
        if {$kind eq "pmos"} { set hw [expr {$hw + $pmos_nw}] }
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {($i - $nf / 2.0) * $pitch}] }
        return [dict create kind $kind wf $wf l $l nf $nf pitch $pitch hw $hw \
                    hh [expr {$wf / 2.0 + $mos_hh_add}] xs $xs \
                    sd [expr {$wf / 2.0 - 0.03}] gbar [expr {$wf / 2.0 + $mos_gbar}] \
                    x0 [lindex $xs 0] xn [lindex $xs end]]
    }
    # npn13G2 KLayout PCell (origin as the PCell draws it). Boxes: {x0 y0 x1 y1}.
    proc npn_geom {nx} {
        variable npn_dx
        set dx [expr {$npn_dx * ($nx - 1)}]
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
            error "layout: finger width [f $wf] um is too narrow for two Metal3 straps (need >= 1.08 um)"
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

    # ---- floorplan ----------------------------------------------------------------------------
    # Collect and check the devices the block needs; returns a dict of role -> device.
    proc roles {p devs} {
        if {[dict get $p switch_kind] ne "nmos"} {
            error "layout: switch_kind '[dict get $p switch_kind]' has no layout yet (only nmos)"
        }
        set r [dict create]
        foreach s {P N} {
            set q {}
            foreach d $devs {
                if {[regexp "^Q${s}\[0-9\]+\$" [dict get $d name]]} { lappend q $d }
            }
            if {[llength $q] == 0} { error "layout: no npn devices Q${s}* in the device list" }
            dict set r Q$s $q
            set c {}
            foreach d $devs {
                if {[regexp "^CH${s}\[0-9\]+\$" [dict get $d name]]} { lappend c $d }
            }
            dict set r CH$s $c
            foreach n {MT MSW MD} { dict set r $n$s [dev $devs $n$s] }
            dict set r MTDUM$s [expr {[has $devs MTDUM$s] ? [dev $devs MTDUM$s] : {}}]
        }
        dict set r MREF [dev $devs MREF]
        foreach n {MI1N MI1P MI2N MI2P MJ1N MJ1P MJ2N MJ2P} { dict set r $n [dev $devs $n] }
        if {[llength [dict get $r CHP]] != [llength [dict get $r CHN]] || [llength [dict get $r CHP]] == 0} {
            error "layout: the two sides need the same, non-zero number of hold cap units"
        }
        set nx [dict get [lindex [dict get $r QP] 0] nx]
        foreach d [concat [dict get $r QP] [dict get $r QN]] {
            if {[dict get $d nx] != $nx} { error "layout: all npn13G2 must share one Nx" }
        }
        set m [dict get $r MTP]
        foreach n {MREF MTN MTDUMP MTDUMN} {
            set d [dict get $r $n]
            if {$d eq {}} continue
            if {abs([wf $d] - [wf $m]) > 1e-6 || [dict get $d l_um] != [dict get $m l_um]} {
                error "layout: mirror device $n must have the finger width and length of MTP"
            }
        }
        foreach n {MI1N MI1P MI2N MI2P MJ1N MJ1P MJ2N MJ2P} {
            if {[dict get $r $n ng] != 1} { error "layout: driver $n must have one finger" }
        }
        set u [lindex [dict get $r CHP] 0]
        foreach d [concat [dict get $r CHP] [dict get $r CHN]] {
            if {[dict get $d w_um] != [dict get $u w_um] || [dict get $d l_um] != [dict get $u l_um]} {
                error "layout: all hold cap units must be the same size"
            }
        }
        return $r
    }

    # Compute every coordinate (P frame: the P side at x < 0) from the device sizes.
    proc plan {r} {
        variable ring_w; variable gap
        set fp {}
        # -- mirror row
        set mt [dict get $r MTP]; set mr [dict get $r MREF]; set md [dict get $r MTDUMP]
        set gt [mos_geom nmos [wf $mt] [dict get $mt l_um] [dict get $mt ng]]
        set gr [mos_geom nmos [wf $mr] [dict get $mr l_um] [dict get $mr ng]]
        lassign [bars [wf $mt]] yo_m hb_m
        set y_m [expr {$ring_w + 0.5 + [dict get $gr gbar] + 0.78}]
        set x_t [expr {-([dict get $gr hw] + $gap + [dict get $gt hw])}]
        set x_l [expr {$x_t - [dict get $gt hw]}]
        if {$md ne {}} {
            set gd [mos_geom nmos [wf $md] [dict get $md l_um] 1]
            set x_d [expr {$x_t - [dict get $gt hw] - $gap - [dict get $gd hw]}]
            set x_l [expr {$x_d - [dict get $gd hw]}]
            dict set fp x_d $x_d
        }
        dict set fp y_m $y_m; dict set fp x_t $x_t; dict set fp yo_m $yo_m; dict set fp hb_m $hb_m
        set m_top [expr {$y_m + [dict get $gt gbar] + 0.08}]
        # -- drivers (centre column)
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
        set xdrv [expr {2 * $pc}]
        dict set fp pc $pc; dict set fp xdrv $xdrv
        # -- HBT blocks
        set q [dict get $r QP]
        set n [llength $q]
        set nx [dict get [lindex $q 0] nx]
        set rows [expr {$n >= 2 ? 2 : 1}]
        set cols [expr {($n + $rows - 1) / $rows}]
        set ng [npn_geom $nx]
        set bw [expr {6.7 + [dict get $ng dx]}]
        set gr_row 1.6
        # distances from the VDD line y_g
        set hbt_down [expr {3.78 + $gr_row/2.0 + 3.33 + 0.25 + 0.8 + $gap + $ring_w}]
        set hbt_up [expr {$rows == 2 ? $hbt_down : (0.4 + $gap + $ring_w)}]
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
        set u [lindex [dict get $r CHP] 0]
        set k [llength [dict get $r CHP]]
        set ucw [expr {[dict get $u w_um] + 1.2}]
        set uch [expr {[dict get $u l_um] + 1.2}]
        set cg 1.0
        set Wc [expr {$k * $ucw + ($k - 1) * $cg}]
        set Hc [expr {2 * $uch + $cg}]
        dict set fp k $k; dict set fp ucw $ucw; dict set fp uch $uch; dict set fp cg $cg
        dict set fp Wc $Wc; dict set fp Hc $Hc
        set x_left [expr {-$Wc/2.0 - 2.6}]
        dict set fp x_left $x_left
        # -- switch and dummy (left of the OUTP stack)
        set ms [dict get $r MSWP]; set mdd [dict get $r MDP]
        set wfs [wf $ms]
        set gs [mos_geom nmos $wfs [dict get $ms l_um] [dict get $ms ng]]
        set gdm [mos_geom nmos [wf $mdd] [dict get $mdd l_um] [dict get $mdd ng]]
        lassign [bars $wfs] yo_s hb_s
        set x_dm [expr {$x_left - 1.2 - [dict get $gdm hw]}]
        set x_s [expr {$x_dm - [dict get $gdm hw] - $gap - [dict get $gs hw]}]
        dict set fp wfs $wfs; dict set fp yo_s $yo_s; dict set fp hb_s $hb_s
        dict set fp x_dm $x_dm; dict set fp x_s $x_s
        # y_mid - y_sw: switch bottom, gate pads, the two clock lines
        # (the dummy is centred on the OUTP strap, the switch between its two straps)
        set d_swd [expr {max($yo_s + [dict get $gs gbar], [dict get $gdm gbar]) + 0.58 + 0.2 + $gap + 0.25}]
        set d_sw [expr {$d_swd + 1.0}]
        set y_mid [expr {$hbt_top + $gap + max($d_sw + 0.25, $Hc/2.0)}]
        dict set fp y_mid $y_mid; dict set fp y_swd [expr {$y_mid - $d_swd}]; dict set fp y_sw [expr {$y_mid - $d_sw}]
        dict set fp y_bus_bot [expr {$y_mid - $Hc/2.0 - 0.8 - 1.05}]
        dict set fp y_bus_top [expr {$y_mid + $Hc/2.0 + 0.8 + 1.05}]
        # -- outer ring (inner half width X_in, inner top Y_in)
        set X_in [expr {max(-$x_trunk + 0.4, -$x_l, -($x_s - [dict get $gs hw]), -$x_left + 1.05) + $gap}]
        dict set fp X_in $X_in
        dict set fp Y_in [expr {[dict get $fp y_bus_top] + 1.05 + $gap}]
        return $fp
    }

    # ---- drawing ------------------------------------------------------------------------------
    proc draw_mirror {r fp} {
        variable mx; variable ring_w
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
        pin IBIAS metal2 0 [expr {$ring_w / 2.0}]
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

    proc draw_hbt {r fp side} {
        variable ring_w; variable gap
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
        pin IN$side metal2 [expr {-[dict get $fp X_in] + 0.8}] $y_g
        # guard ring around the HBTs, bridged (Metal1) to the outer ring
        set rl [dict get $fp ring_l]; set rr [dict get $fp ring_r]
        set rb [dict get $fp hbt_bot]; set rt [dict get $fp hbt_top]
        ptap_ring [expr {$rl + $ring_w}] [expr {$rb + $ring_w}] [expr {$rr - $ring_w}] [expr {$rt - $ring_w}]
        foreach yb [lrange $rowy 0 [expr {$rows - 1}]] {
            hwire metal1 [expr {-[dict get $fp X_in] - 0.1}] [expr {$rl + 0.1}] $yb 0.6
        }
    }

    proc draw_trunk {fp side} {
        # EP/EN: Metal4 from the tail's drain strap past the emitter straps up to the switch strap
        set x [dict get $fp x_trunk]
        set ys [list [expr {[dict get $fp y_m] + [dict get $fp yo_m]}] [dict get $fp yq0]]
        if {[dict get $fp rows] == 2} { lappend ys [dict get $fp yq1] }
        lappend ys [expr {[dict get $fp y_mid] - 2 * [dict get $fp yo_s]}]
        vwire metal4 $x [lindex $ys 0] [lindex $ys end] 0.8
        foreach y $ys { via 3 $x $y }
        netlabel E$side metal4 $x [expr {([lindex $ys end-1] + [lindex $ys end]) / 2.0}]
    }

    proc draw_drivers {r fp} {
        variable mx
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
        foreach chain {I J} m {1 -1} in {CK CKDB} mid {CKB1 CKD1} out {SW SWD} {
            set mx $m
            set cxs [list [expr {-1.5 * $pc}] [expr {-0.5 * $pc}]]
            set outs {}; set pads {}
            foreach st {1 2} cx $cxs nin [list $in $mid] nout [list $mid $out] {
                set dn [dict get $r M${chain}${st}N]; set dp [dict get $r M${chain}${st}P]
                set yn [expr {$y_g1 - [dict get $dn w_um] / 2.0 - 0.22}]
                set yp [expr {$y_g2 + [dict get $dp w_um] / 2.0 + 0.22}]
                set gn [mos M${chain}${st}N nmos [dict get $dn w_um] [dict get $dn l_um] 1 $cx $yn]
                set gp [mos M${chain}${st}P pmos [dict get $dp w_um] [dict get $dp l_um] 1 $cx $yp]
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
            # stage 2 output: Metal4 up to its clock line under the caps
            set xo [lindex [lindex $outs 1] 0]
            set yl [dict get $fp [expr {$out eq "SW" ? "y_sw" : "y_swd"}]]
            on_net $out {
                stack 2 4 $xo $y_l
                vwire metal4 $xo $y_l $yl 0.4
                via 3 $xo $yl
            }
        }
        set mx 1
    }

    proc draw_switch {r fp side} {
        set y_mid [dict get $fp y_mid]; set yo [dict get $fp yo_s]; set hb [dict get $fp hb_s]
        set ys [expr {$y_mid - $yo}]
        set d [dict get $r MSW$side]
        set wfs [expr {$side eq "P" ? [dict get $fp wfs] : [wf $d]}]
        set g [mos MSW$side nmos $wfs [dict get $d l_um] [dict get $d ng] [dict get $fp x_s] $ys]
        set nf [dict get $g nf]
        set out [strips $g [expr {$nf % 2}]]
        set ep [strips $g [expr {($nf + 1) % 2}]]
        strip_vias $g $out $y_mid
        strip_vias $g $ep [expr {$ys - $yo}]
        set x_left [dict get $fp x_left]
        hwire metal3 [expr {[sx $g [lindex $out 0]] - 0.2}] $x_left $y_mid $hb
        set xt [dict get $fp x_trunk]
        hwire metal3 [expr {min($xt, [sx $g [lindex $ep 0]]) - 0.4}] [expr {max($xt, [sx $g [lindex $ep end]]) + 0.4}] [expr {$ys - $yo}] $hb
        on_net SW {
            set yp [gate_pad_below $g [dict get $fp x_s]]
            vwire metal2 [dict get $fp x_s] [dict get $fp y_sw] $yp 0.4
            via 2 [dict get $fp x_s] [dict get $fp y_sw]
        }
        set d [dict get $r MD$side]
        set g [mos MD$side nmos [wf $d] [dict get $d l_um] [dict get $d ng] [dict get $fp x_dm] $y_mid]
        strip_vias $g [strips $g all] $y_mid
        on_net SWD {
            set yp [gate_pad_below $g [dict get $fp x_dm]]
            vwire metal2 [dict get $fp x_dm] [dict get $fp y_swd] $yp 0.4
            via 2 [dict get $fp x_dm] [dict get $fp y_swd]
        }
    }

    # P/N assignment of the hold cap array: a list of 2 rows (row 0 at the bottom), each a list of
    # k letters P (OUTP) or N (OUTN), columns left to right. Checkerboard P N P .. / N P N ..: along
    # every row and column the sides alternate, and for an even k both sides share one centroid
    # (an odd k cannot on 2 rows: each row would need k/2 units of a side). draw_caps routes any
    # map.
    proc cap_map {k} {
        set m {}
        for {set row 0} {$row < 2} {incr row} {
            set cols {}
            for {set c 0} {$c < $k} {incr c} { lappend cols [expr {($row + $c) % 2 == 0 ? "P" : "N"}] }
            lappend m $cols
        }
        return $m
    }

    proc draw_caps {r fp} {
        variable mx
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
                    set l [dict get $d l_um]
                    cap [dict get $d name] [dict get $d w_um] $l $x $y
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
        variable ring_w
        set yr [expr {[dict get $fp Y_in] + $ring_w / 2.0}]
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
        pin OUTP metal7 $xl $y_mid
        pin OUTN metal7 $xr $y_mid
        # clock lines under the cap array (Metal3), switch gates to drivers
        set xs [expr {abs([dict get $fp x_s])}]; set xdm [expr {abs([dict get $fp x_dm])}]
        on_net SW { hwire metal3 [expr {-$xs - 0.2}] [expr {$xs + 0.2}] [dict get $fp y_sw] 0.5 }
        on_net SWD { hwire metal3 [expr {-$xdm - 0.2}] [expr {$xdm + 0.2}] [dict get $fp y_swd] 0.5 }
        netlabel SW metal3 0 [dict get $fp y_sw]
        netlabel SWD metal3 0 [dict get $fp y_swd]
    }

    proc draw_outer {fp} {
        variable mx; variable ring_w
        set mx 1
        set X [dict get $fp X_in]; set Y [dict get $fp Y_in]
        ptap_ring -$X $ring_w $X $Y
        pin VSS metal1 [expr {-$X - $ring_w / 2.0}] [expr {$ring_w / 2.0}]
        # VDD: Metal3 line across the block at the HBT collector bars
        set xe [expr {$X + $ring_w}]
        hwire metal3 -$xe $xe [dict get $fp y_g] 0.8
        pin VDD metal3 [expr {-$X - $ring_w / 2.0}] [dict get $fp y_g]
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

    # draw the whole block in memory (lines, ports, wires); returns the floorplan
    proc draw {p} {
        variable lines; variable ports; variable placed; variable mx
        variable wires; variable net
        set lines {}; set ports {}; set placed {}; set mx 1; set wires {}; set net ""
        set devs [netlist::devices $p]
        set r [roles $p $devs]
        set fp [plan $r]
        draw_outer $fp
        draw_mirror $r $fp
        foreach side {P N} m {1 -1} {
            set mx $m
            draw_hbt $r $fp $side
            draw_trunk $fp $side
            draw_switch $r $fp $side
        }
        set mx 1
        draw_drivers $r $fp
        draw_caps $r $fp
        # every device of the list is drawn exactly once
        foreach d $devs {
            set n [dict get $d name]
            if {$n ni $placed} {
                error "layout: no placement for device $n"
            }
        }
        return $fp
    }

    proc write {p dir} {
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
        file mkdir $dir
        util::write_file [file join $dir $cell.tcl] "[header $cell $p [dict get $fp nx]]\n[join $lines \n]\n"
        set g [npn_geom [dict get $fp nx]]
        set ex "nx [dict get $fp nx]\ncell [npn_cell [dict get $fp nx]]\n"
        foreach k {bbox C B E} { append ex "$k [dict get $g $k]\n" }
        util::write_file [file join $dir npn.expect] $ex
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
