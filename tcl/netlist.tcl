# netlist: the block's device list (one source for SPICE, CDL and layout) and its writers.
namespace eval netlist {
    variable pins {INP INN OUTP OUTN CK CKDB IBIAS VDD VSS}

    proc cell {p} { return "th_[dict get $p name]" }

    # even: the terminal (s or d) on the even source/drain strips 0, 2, .. of the kit's generator
    # (the outer strips when ng is even); the layout draws it so (tcl/layout.tcl)
    proc mos {name kind d g s b w_um l_um ng {even s}} {
        return [dict create name $name kind $kind nodes [list $d $g $s $b] w_um $w_um l_um $l_um ng $ng even $even]
    }
    proc npn {name c b e nx} {
        return [dict create name $name kind npn nodes [list $c $b $e VSS] nx $nx]
    }
    proc cap {name plus minus w_um l_um} {
        return [dict create name $name kind cap nodes [list $plus $minus] w_um $w_um l_um $l_um]
    }

    # The circuit, per side: npn13G2 emitter followers (ef_n_per_side separate instances, because
    # the kit's HBT mismatch is drawn per instance), nmos mirror tail, nmos switch, half-width dummy
    # (D=S=hold node) on the delayed complementary clock, cap_cmim hold capacitor units.
    # Shared: bias reference (diode MREF, drain = gate = pin IBIAS, fed by the bias current), two-inverter drivers for CK and CKDB.
    proc devices {p} {
        set devs {}
        set n [dict get $p ef_n_per_side]
        foreach side {P N} {
            set in IN$side; set e E$side; set out OUT$side
            for {set i 0} {$i < $n} {incr i} {
                lappend devs [npn Q$side$i VDD $in $e [dict get $p ef_nx]]
            }
            set tu [dict get $p tail_units]
            lappend devs [mos MT$side nmos $e IBIAS VSS VSS \
                              [expr {$tu * [dict get $p mirror_w_um]}] [dict get $p mirror_l_um] $tu]
            lappend devs [mos MSW$side nmos $e SW $out VSS [dict get $p sw_w_um] [dict get $p sw_l_um] [dict get $p sw_ng]]
            lappend devs [mos MD$side  nmos $out SWD $out VSS [dict get $p dum_w_um] [dict get $p sw_l_um] [dict get $p dum_ng]]
            for {set u 0} {$u < [dict get $p ch_units_per_side]} {incr u} {
                lappend devs [cap CH$side$u $out VSS [dict get $p ch_unit_um] [dict get $p ch_unit_um]]
            }
        }
        set ru [dict get $p ref_units]
        # (the diode's drain/gate IBIAS is on the even strips: layout::draw_mirror ties them to the gate)
        lappend devs [mos MREF nmos IBIAS IBIAS VSS VSS \
                          [expr {$ru * [dict get $p mirror_w_um]}] [dict get $p mirror_l_um] $ru d]
        # Layout dummies: one tied-off finger (G=D=S=B=VSS) at each outer end of the mirror row
        # (MTDUMP MTP MREF MTN MTDUMN), drawn by tcl/layout.tcl so that the outermost tail fingers
        # see the same poly neighbourhood as the inner ones. They carry no current; they are listed
        # here so that LVS matches the layout device for device.
        foreach side {P N} {
            lappend devs [mos MTDUM$side nmos VSS VSS VSS VSS \
                              [dict get $p mirror_w_um] [dict get $p mirror_l_um] 1]
        }
        # drv_wn_um, drv_wp_um: {stage 1, stage 2} of the SW chain (I), then of the SWD chain (J)
        set l [dict get $p drv_l_um]
        foreach {tag in mid out} {I CK CKB1 SW J CKDB CKD1 SWD} {
            set k [expr {$tag eq "I" ? 0 : 2}]
            lassign [lrange [dict get $p drv_wn_um] $k [expr {$k + 1}]] wn1 wn2
            lassign [lrange [dict get $p drv_wp_um] $k [expr {$k + 1}]] wp1 wp2
            lappend devs [mos M${tag}1N nmos $mid $in VSS VSS $wn1 $l 1]
            lappend devs [mos M${tag}1P pmos $mid $in VDD VDD $wp1 $l 1]
            lappend devs [mos M${tag}2N nmos $out $mid VSS VSS $wn2 $l 1]
            lappend devs [mos M${tag}2P pmos $out $mid VDD VDD $wp2 $l 1]
        }
        return $devs
    }

    proc um {v} { return "[format %g $v]u" }

    # Source/drain diffusion of the kit's MOS generator, in the kit model's own convention
    # (sg13g2_moslv_mod.lib, "MOS-Subckt with D/S-overlap possibility": z1 = 0.34 um outer strip,
    # z2 = 0.38 um inner strip, each strip's whole perimeter 2 (w/ng + z) counted with its net; for an
    # even ng with the source outside this is the kit's own as/ad/ps/pd formula). ng+1 strips, the
    # terminal `even` (s or d) on strips 0, 2, ... Written on both netlists' MOS lines (the schematic's
    # and, by scripts/pex_merge.tcl, the extracted one's), so that the model sees each device alike.
    proc diffusion {d} {
        set ng [dict get $d ng]
        set wf [expr {[dict get $d w_um] / $ng}]
        set a {0.0 0.0}; set pp {0.0 0.0}
        for {set k 0} {$k <= $ng} {incr k} {
            set len [expr {$k == 0 || $k == $ng ? 0.34 : 0.38}]
            set i [expr {$k % 2}]
            lset a $i [expr {[lindex $a $i] + $wf * $len}]
            lset pp $i [expr {[lindex $pp $i] + 2 * ($wf + $len)}]
        }
        if {[dict get $d even] eq "s"} {
            lassign $a as ad; lassign $pp ps pd
        } else {
            lassign $a ad as; lassign $pp pd ps
        }
        return [format "as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" $as $ad $ps $pd]
    }

    # One instance line. style spice: ngspice subckt instances of the kit's models (X prefix, S/D
    # diffusion geometry); style cdl: KLayout LVS (element letters M/Q/C as xschem's lvs_format;
    # every device name already starts with its letter).
    proc line {d style} {
        set n [expr {$style eq "spice" ? "X" : ""}][dict get $d name]
        set head "$n [dict get $d nodes]"
        switch [dict get $d kind] {
            nmos - pmos {
                set t "$head sg13_lv_[dict get $d kind] w=[um [dict get $d w_um]] l=[um [dict get $d l_um]] ng=[dict get $d ng] m=1"
                if {$style eq "spice"} { append t " [diffusion $d]" }
                return $t
            }
            npn {
                if {$style eq "spice"} { return "$head npn13G2 Nx=[dict get $d nx]" }
                return "$head npn13G2 le=900n we=70n Nx=[dict get $d nx] m=1"
            }
            cap { return "$head cap_cmim w=[um [dict get $d w_um]] l=[um [dict get $d l_um]] m=1" }
        }
    }

    proc text {p style} {
        variable pins
        set cell [cell $p]
        set out "* $cell: ivtrak [dict get $p name], generated; do not edit\n"
        append out ".subckt $cell $pins\n"
        foreach d [devices $p] {
            append out "[line $d $style]\n"
        }
        append out ".ends $cell\n"
        return $out
    }

    # The netlist of the nominal decks (no mismatch): every set of parallel instances that differ
    # in nothing but their name (the same nodes, model and parameters: a side's ef_n_per_side
    # emitter followers, its hold-cap units, the mirror end dummies) as one instance of m = their
    # count. The kit draws mismatch once per instance, so the Monte Carlo decks keep the separate
    # instances (bench::dut_include); without mismatch the two forms give the same figures
    # (docs/speed.md) and the simulator evaluates one HBT where it evaluated eight. Any of the block's
    # SPICE netlists (schematic, extracted); an instance continued on '+' lines is kept as it is.
    proc merge_parallel {text} {
        set lines [split $text \n]
        set count {}; set first {}
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set l [lindex $lines $i]
            if {![string match {[Xx]*} $l] || [string match "+*" [lindex $lines [expr {$i + 1}]]]} continue
            set key [lrange $l 1 end]
            if {![dict exists $count $key]} { dict set first $key $i }
            dict incr count $key
        }
        set out {}
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set l [lindex $lines $i]
            if {![string match {[Xx]*} $l] || [string match "+*" [lindex $lines [expr {$i + 1}]]]} {
                lappend out $l; continue
            }
            set key [lrange $l 1 end]
            if {[dict get $first $key] != $i} continue
            set n [dict get $count $key]
            if {$n > 1} {
                if {[regexp {(^| )m=([0-9]+)( |$)} $l -> a m b]} {
                    regsub {(^| )m=[0-9]+( |$)} $l "\\1m=[expr {$m * $n}]\\2" l
                } else {
                    append l " m=$n"
                }
            }
            lappend out $l
        }
        return [join $out \n]
    }
    # the nominal decks' netlist beside a netlist file: <name>.nom.spice
    proc nominal_file {f} { return "[file rootname $f].nom.spice" }

    proc write {p dir} {
        file mkdir $dir
        set cell [cell $p]
        util::write_file [file join $dir $cell.spice] [text $p spice]
        util::write_file [file join $dir $cell.nom.spice] [merge_parallel [text $p spice]]
        util::write_file [file join $dir $cell.cdl] [text $p cdl]
    }
}
