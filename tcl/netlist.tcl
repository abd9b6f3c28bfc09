# netlist: the block's device list (one source for SPICE, CDL and layout; the cells write their
# devices with netlist::mos/npn/cap) and its writers.
namespace eval netlist {
    # the block's pins: the one table of their order (every netlist's .subckt line, every bench's
    # X line, the xschem symbol's pin boxes) and their directions (the symbol's pins)
    variable pin_table {INP in INN in OUTP out OUTN out CK in CKDB in IBIAS in VDD inout VSS inout}
    variable pins [dict keys $pin_table]
    # the npn13G2's emitter size on its CDL line (the kit's LVS reads le, we and Nx)
    variable npn_lvs {le=900n we=70n}

    proc cell {p} { return "th_[dict get $p name]" }

    # even: the terminal (s or d) on the even source/drain strips 0, 2, .. of the kit's generator
    # (the outer strips when ng is even); the cells draw it so
    proc mos {name kind d g s b w_um l_um ng {even s}} {
        return [dict create name $name kind $kind nodes [list $d $g $s $b] w_um $w_um l_um $l_um ng $ng even $even]
    }
    proc npn {name c b e nx} {
        return [dict create name $name kind npn nodes [list $c $b $e VSS] nx $nx]
    }
    proc cap {name plus minus w_um l_um} {
        return [dict create name $name kind cap nodes [list $plus $minus] w_um $w_um l_um $l_um]
    }

    # the block's devices, cell by cell (tcl/block.tcl composes tcl/cells/)
    proc devices {p} { return [block::devices $p] }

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
                variable npn_lvs
                return "$head npn13G2 $npn_lvs Nx=[dict get $d nx] m=1"
            }
            cap { return "$head cap_cmim w=[um [dict get $d w_um]] l=[um [dict get $d l_um]] m=1" }
        }
    }

    # an instance line of the block, written by pin name in the declared order: conn is a dict
    # pin -> node naming every pin once (benches connect the block by position, so the order is
    # taken from the one declaration, never retyped)
    proc instance {name p conn} {
        variable pins
        set nodes {}
        foreach pin $pins {
            if {![dict exists $conn $pin]} { error "netlist: instance $name leaves pin $pin unconnected" }
            lappend nodes [dict get $conn $pin]
        }
        foreach pin [dict keys $conn] {
            if {$pin ni $pins} { error "netlist: instance $name connects $pin, not a pin of [cell $p] ($pins)" }
        }
        return "$name [join $nodes] [cell $p]"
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

    # the generated netlists: dict file name -> text (the schematic, its nominal form, the CDL)
    proc files {p} {
        set cell [cell $p]
        set sp [text $p spice]
        return [dict create $cell.spice $sp $cell.nom.spice [merge_parallel $sp] $cell.cdl [text $p cdl]]
    }
    proc write {p dir} { util::write_files $dir [files $p] }
}
