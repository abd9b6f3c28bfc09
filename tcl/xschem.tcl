# xschem: the block's xschem views, written from the same device list as the SPICE and CDL
# netlists (netlist::devices, composed by block::instances): build/<v>/xschem/th_<v>.sym and
# th_<v>.sch. The schematic places one instance of the kit's own device symbol
# ($PDK_ROOT/ihp-sg13g2/libs.tech/xschem/sg13g2_pr, found through the kit's xschemrc library path)
# per device; every terminal gets a short wire and a net label, so the nets are named by label.
# Placement by cell: one column per side (the cells of side P, then of side N, in block order), the
# shared mirror and the drivers each in a column of their own, a title over every cell instance.
# The netlists are flat (one symbol and schematic per variant). scripts/xschem.sh netlists the
# schematic with xschem and holds it to the CDL (xschem::compare) and to the layout (KLayout LVS).
#
# Per-instance overrides of the kit's symbols, each because the symbol alone would netlist
# something else than what was signed off (measured with xschem 3.4.7 and this kit):
#   npn13G2  lvs_format: the symbol writes Nx as m= and fixes le/we; written as the CDL writes it
#            (netlist::npn_lvs, Nx=@Nx m=1)
#   MOS      format (simulation only): the symbol writes no source/drain diffusion; the generated
#            SPICE gives every MOS its as/ad/ps/pd (netlist::diffusion), so the instance carries them
namespace eval xschem {
    variable grid 10
    # the kit symbol of each device kind and where its pins are, in the device list's node order
    # (symbol coordinates, from the kit's .sym files)
    variable sym {
        nmos {sym sg13g2_pr/sg13_lv_nmos.sym pins {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
        pmos {sym sg13g2_pr/sg13_lv_pmos.sym pins {D {20 30} G {-20 0} S {20 -30} B {20 0}}}
        npn  {sym sg13g2_pr/npn13G2.sym      pins {C {20 -30} B {-20 0} E {20 30} S {20 0}}}
        cap  {sym sg13g2_pr/cap_cmim.sym     pins {c0 {0 -30} c1 {0 30}}}
    }
    # slot of one device (schematic units), devices per row inside a cell, column gap
    variable slot_w 200
    variable slot_h 150
    variable per_row 4
    variable stub 20

    proc header {} { return "v {xschem version=3.4.7 file_version=1.2}\nG {}\n" }

    # an attribute block: values with spaces or quotes in double quotes (xschem's own form)
    proc attrs {kv} {
        set out {}
        foreach {k v} $kv {
            if {[regexp {[ "\n]} $v]} { set v "\"[string map {\" \\\"} $v]\"" }
            lappend out "$k=$v"
        }
        return "{[join $out \n]}"
    }

    # --- the symbol: a box, inputs left, outputs right, inout pins alternately top and bottom; the
    # pin boxes written in the declared order (xschem takes the .subckt order from it)
    proc sym_text {p} {
        set cell [netlist::cell $p]
        set side {}
        set n {in 0 out 0 top 0 bottom 0}
        set k 0
        foreach {pin dir} $netlist::pin_table {
            switch $dir {
                in    { set s in }
                out   { set s out }
                inout { set s [expr {[incr k] % 2 ? "top" : "bottom"}] }
                default { error "xschem: pin $pin has direction '$dir' (in, out, inout)" }
            }
            dict set side $pin [list $s [dict get $n $s]]
            dict incr n $s
        }
        set rows [expr {max([dict get $n in], [dict get $n out])}]
        set cols [expr {max([dict get $n top], [dict get $n bottom], 1)}]
        set hw [expr {max(100, 40 * $cols)}]
        set hh [expr {20 * $rows + 20}]
        set hh [expr {$hh - $hh % 10}]
        set t [header]
        append t "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
        append t "P 4 5 -$hw -$hh $hw -$hh $hw $hh -$hw $hh -$hw -$hh {}\n"
        foreach {pin dir} $netlist::pin_table {
            lassign [dict get $side $pin] s i
            set cnt [dict get $n $s]
            switch $s {
                in     { set x [expr {-$hw - 20}]; set y [expr {-$hh + 40 + 40 * $i}]
                         set l "[expr {-$hw - 20}] $y -$hw $y"; set tx [expr {-$hw + 5}]; set ty [expr {$y - 6}]; set just 0 }
                out    { set x [expr {$hw + 20}]; set y [expr {-$hh + 40 + 40 * $i}]
                         set l "$hw $y [expr {$hw + 20}] $y"; set tx [expr {$hw - 5}]; set ty [expr {$y - 6}]; set just 1 }
                top    { set x [expr {-($cnt - 1) * 40 + 80 * $i}]; set y [expr {-$hh - 20}]
                         set l "$x -[expr {$hh + 20}] $x -$hh"; set tx [expr {$x - 12}]; set ty [expr {-$hh + 4}]; set just 0 }
                bottom { set x [expr {-($cnt - 1) * 40 + 80 * $i}]; set y [expr {$hh + 20}]
                         set l "$x $hh $x [expr {$hh + 20}]"; set tx [expr {$x - 12}]; set ty [expr {$hh - 16}]; set just 0 }
            }
            append t "L 4 $l {}\n"
            append t "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$pin dir=$dir}\n"
            append t "T {$pin} $tx $ty 0 $just 0.2 0.2 {}\n"
        }
        append t "T {@symname} -[expr {$hw - 10}] [expr {-$hh - 45}] 0 0 0.3 0.3 {}\n"
        append t "T {@name} [expr {$hw - 10}] [expr {$hh + 25}] 0 1 0.25 0.25 {}\n"
        return $t
    }

    # --- the schematic
    # the instance attributes of one device: the kit symbol's own parameters as the netlists give them
    proc dev_attrs {d} {
        set name [dict get $d name]
        switch [dict get $d kind] {
            nmos - pmos {
                set kv [list name $name l [netlist::um [dict get $d l_um]] w [netlist::um [dict get $d w_um]] \
                            ng [dict get $d ng] m 1 model sg13_lv_[dict get $d kind] spiceprefix X]
                foreach item [netlist::diffusion $d] { lassign [split $item =] k v; lappend kv $k $v }
                lappend kv format "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
            }
            npn {
                set kv [list name $name model npn13G2 spiceprefix X Nx [dict get $d nx] \
                            lvs_format "Q@name @pinlist @model $netlist::npn_lvs Nx=@Nx m=1"]
            }
            cap {
                # in plain numbers: the symbol's C= label evaluates only those (the CDL's 14.7u is
                # the same number; xschem::compare compares values)
                set kv [list name $name model cap_cmim w [format %g [expr {[dict get $d w_um] * 1e-6}]] \
                            l [format %g [expr {[dict get $d l_um] * 1e-6}]] m 1 spiceprefix X]
            }
        }
        return $kv
    }

    # a net label at x y: text on the left of its point (dir left) or on the right
    proc label {x y net side} {
        variable nlab
        set flip [expr {$side eq "left" ? 0 : 1}]
        return "C {lab_pin.sym} $x $y 0 $flip {name=l[incr nlab] sig_type=std_logic lab=$net}\n"
    }

    # one device at x y: the kit symbol, and per terminal a wire stub away from the body with its label
    proc device {d x y} {
        variable sym; variable stub
        set s [dict get $sym [dict get $d kind]]
        set t "C {[dict get $s sym]} $x $y 0 0 [attrs [dev_attrs $d]]\n"
        foreach {pin xy} [dict get $s pins] net [dict get $d nodes] {
            lassign $xy px py
            set x0 [expr {$x + $px}]; set y0 [expr {$y + $py}]
            if {$py < 0} {
                set x1 $x0; set y1 [expr {$y0 - $stub}]; set side right
            } elseif {$py > 0} {
                set x1 $x0; set y1 [expr {$y0 + $stub}]; set side right
            } elseif {$px < 0} {
                set x1 [expr {$x0 - $stub}]; set y1 $y0; set side left
            } else {
                set x1 [expr {$x0 + 2 * $stub}]; set y1 [expr {$y0 + 2 * $stub}]; set side right
            }
            if {$py == 0 && $px > 0} {
                # the bulk / substrate: a dog-leg down and right, clear of the symbol's parameter texts
                set xm [expr {$x0 + $stub}]
                append t "N $x0 $y0 $xm $y0 {lab=$net}\nN $xm $y0 $xm $y1 {lab=$net}\nN $xm $y1 $x1 $y1 {lab=$net}\n"
            } else {
                append t "N $x0 $y0 $x1 $y1 {lab=$net}\n"
            }
            append t [label $x1 $y1 $net $side]
        }
        return $t
    }

    # the columns: {title {instance ...}}, an instance being {cell side conn}; side P, side N, then
    # the shared cells (the mirror's reference and end dummies, the drivers) apart from both
    proc columns {p} {
        set cols {}
        foreach want {P N} { dict set cols "side $want" {} }
        dict set cols "shared, drivers" {}
        foreach i [block::instances $p] {
            lassign $i c side
            dict lappend cols [expr {$side ne "" ? "side $side" : "shared, drivers"}] $i
        }
        return $cols
    }

    proc sch_text {p} {
        variable slot_w; variable slot_h; variable per_row; variable nlab 0
        set t [header]
        append t "K {}\nV {}\nS {}\nE {}\n"
        set cell [netlist::cell $p]
        append t "T {$cell: ivtrak [dict get $p name], generated from the device list; do not edit} 0 -260 0 0 0.6 0.6 {}\n"
        append t "T {one column per side (its cells in block order), the shared mirror and the drivers in a column apart; nets by label} 0 -210 0 0 0.4 0.4 {}\n"
        # the block's pins, in the declared order, at the left
        set y 0
        set n 0
        foreach {pin dir} $netlist::pin_table {
            set s [dict get {in ipin out opin inout iopin} $dir]
            append t "C {$s.sym} 0 $y 0 0 {name=p[incr n] lab=$pin}\n"
            incr y 40
        }
        append t "T {pins} -20 -60 0 0 0.5 0.5 {}\n"
        set x0 240
        foreach {title insts} [columns $p] {
            set y 0
            set width 1
            append t "T {$title} $x0 -120 0 0 0.6 0.6 {layer=4}\n"
            foreach i $insts {
                lassign $i c side conn
                set devs [cells::call $c devices $p $side $conn]
                if {![llength $devs]} continue
                append t "T {$c[expr {$side eq "" ? "" : " $side"}]} $x0 [expr {$y - 60}] 0 0 0.45 0.45 {layer=8}\n"
                set k 0
                foreach d $devs {
                    set cx [expr {$x0 + 80 + ($k % $per_row) * $slot_w}]
                    set cy [expr {$y + 40 + ($k / $per_row) * $slot_h}]
                    append t [device $d $cx $cy]
                    incr k
                }
                set width [expr {max($width, min($k, $per_row))}]
                set y [expr {$y + (($k + $per_row - 1) / $per_row) * $slot_h + 60}]
            }
            set x0 [expr {$x0 + $width * $slot_w + 120}]
        }
        return $t
    }

    # the symbol and the schematic: dict file name -> text
    proc files {p} {
        set cell [netlist::cell $p]
        return [dict create $cell.sym [sym_text $p] $cell.sch [sch_text $p]]
    }
}

# --- the check: xschem's LVS-mode netlist of the schematic against the generated CDL.
# Same .subckt line (name and pins in order); the same devices, matched by name (xschem writes the
# symbol's element letter before the instance name, so its MMTP is the CDL's MTP): same element
# letter, model and nodes in order, and every parameter of either line (w, l, ng, m; Nx, le, we;
# the cap's w, l) present on both with the same value (SPICE numbers, 14.7u = 1.47e-05).
namespace eval xschem {
    # a SPICE number with an optional scale suffix; "" if not a number
    proc value {s} {
        if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $s -> v suf]} { return "" }
        set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $suf]]
        return [expr {$v * $scale}]
    }
    # parse a flat netlist: dict with subckt {name pins}, devices {name {letter nodes model params}},
    # order (device names in order); continuation lines joined, comments dropped
    proc parse {text} {
        set lines {}
        foreach l [split $text \n] {
            set l [string trim $l]
            if {$l eq "" || [string index $l 0] eq "*"} continue
            if {[string index $l 0] eq "+" && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $l 1 end]"
            } else { lappend lines $l }
        }
        set out [dict create subckt {} devices {} order {} other {}]
        foreach l $lines {
            set tok [regexp -all -inline {\S+} $l]
            set head [string tolower [lindex $tok 0]]
            if {$head eq ".subckt"} {
                if {[dict get $out subckt] ne ""} { dict lappend out other "a second .subckt: $l"; continue }
                dict set out subckt [list [lindex $tok 1] [lrange $tok 2 end]]
                continue
            }
            if {$head in {.ends .end}} continue
            if {[string index $head 0] eq "."} { dict lappend out other $l; continue }
            set pos {}; set params {}
            foreach t [lrange $tok 1 end] {
                if {[string first = $t] > 0} {
                    lassign [split $t =] k v
                    dict set params [string tolower $k] $v
                } else { lappend pos $t }
            }
            set name [lindex $tok 0]
            dict set out devices $name [dict create letter [string toupper [string index $name 0]] \
                nodes [lrange $pos 0 end-1] model [lindex $pos end] params $params]
            dict lappend out order $name
        }
        return $out
    }
    # the CDL name of an xschem instance line's name: the symbol's letter, then the instance name
    proc cdl_name {xname} { return [string range $xname 1 end] }

    # findings (a list of lines; empty when the netlists are equal)
    proc compare {cdl_text xs_text} {
        set c [parse $cdl_text]; set x [parse $xs_text]
        set errs {}
        lassign [dict get $c subckt] cn cp
        lassign [dict get $x subckt] xn xp
        if {$cn eq ""} { lappend errs "the CDL has no .subckt line" }
        if {$xn eq ""} { lappend errs "xschem's netlist has no .subckt line" }
        if {$cn ne $xn} { lappend errs ".subckt name: CDL '$cn', xschem '$xn'" }
        if {$cp ne $xp} { lappend errs ".subckt pins: CDL '$cp', xschem '$xp'" }
        foreach l [dict get $x other] { lappend errs "xschem's netlist has a line the CDL has not: $l" }
        set seen {}
        foreach xname [dict get $x order] {
            set d [dict get $x devices $xname]
            set n [cdl_name $xname]
            if {[string toupper [string index $xname 0]] ne [string toupper [string index $n 0]]} {
                lappend errs "xschem device $xname: its element letter is not doubled (instance name $n)"
            }
            if {![dict exists $c devices $n]} { lappend errs "xschem device $xname: no device $n in the CDL"; continue }
            if {$n in $seen} { lappend errs "xschem device $xname: $n twice"; continue }
            lappend seen $n
            set e [dict get $c devices $n]
            foreach k {letter model nodes} {
                if {[dict get $e $k] ne [dict get $d $k]} {
                    lappend errs "$n $k: CDL '[dict get $e $k]', xschem '[dict get $d $k]'"
                }
            }
            set ep [dict get $e params]; set dp [dict get $d params]
            foreach k [lsort -unique [concat [dict keys $ep] [dict keys $dp]]] {
                if {![dict exists $ep $k]} { lappend errs "$n: xschem has $k=[dict get $dp $k], the CDL has no $k"; continue }
                if {![dict exists $dp $k]} { lappend errs "$n: the CDL has $k=[dict get $ep $k], xschem has no $k"; continue }
                set a [value [dict get $ep $k]]; set b [value [dict get $dp $k]]
                if {$a eq "" || $b eq ""} {
                    set same [expr {[dict get $ep $k] eq [dict get $dp $k]}]
                } else {
                    set same [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
                }
                if {!$same} { lappend errs "$n $k: CDL [dict get $ep $k], xschem [dict get $dp $k]" }
            }
        }
        foreach n [dict get $c order] {
            if {$n ni $seen} { lappend errs "CDL device $n: not in xschem's netlist" }
        }
        return $errs
    }
}
