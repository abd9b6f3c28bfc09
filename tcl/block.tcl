# block: the track-and-hold block th_<variant> as a composition of sub-cells (tcl/cells/). The
# variant's switch_kind picks the switch cell (cells::switch_<kind>); the rest is common. The
# instances below are in netlist order (the Monte Carlo draws follow the device order, so it is
# part of the block's definition), each {cell side conn}: side P, N or "" (shared), conn maps the
# cell's terminals to the block's nets. Pins of the block: netlist::pins.
namespace eval block {
    proc switch_cell {p} { return switch_[dict get $p switch_kind] }
    # the switch-gate driver: the cell driver_<kind> when the switch kind has one (driver_tg: four
    # phases), else cells::driver (two phases)
    proc driver_cell {p} {
        set c driver_[dict get $p switch_kind]
        return [expr {$c in [cells::names] ? $c : "driver"}]
    }
    # a cell's terminals on the block's nets of the same names (the clock lines, VDD, VSS), the
    # emitter and hold-node terminals E, OUT on the side's own
    proc side_conn {cell side} {
        set c {}
        foreach t [cells::call $cell pins] {
            dict set c $t [expr {$t in {E OUT} ? "$t$side" : $t}]
        }
        return $c
    }

    proc instances {p} {
        set sw [switch_cell $p]
        set drv [driver_cell $p]
        set mirror {EP EP EN EN BIAS IBIAS VSS VSS}
        set caps {OUTP OUTP OUTN OUTN VSS VSS}
        set out {}
        foreach side {P N} {
            lappend out [list ef_array $side [dict create VDD VDD IN IN$side E E$side VSS VSS]]
            lappend out [list mirror $side $mirror]
            lappend out [list $sw $side [side_conn $sw $side]]
            lappend out [list hold_caps $side $caps]
        }
        lappend out [list mirror "" $mirror]
        lappend out [list $drv "" [side_conn $drv ""]]
        return $out
    }
    # the cells of the block, each once, in instance order
    proc cells {p} {
        set out {}
        foreach i [instances $p] { if {[lindex $i 0] ni $out} { lappend out [lindex $i 0] } }
        return $out
    }
    # the conn of a cell's instance (side as given, or the cell's first instance)
    proc conn {p cell {side ""}} {
        foreach i [instances $p] {
            lassign $i c s cn
            if {$c eq $cell && $s eq $side} { return $cn }
        }
        foreach i [instances $p] { if {[lindex $i 0] eq $cell} { return [lindex $i 2] } }
        error "block: no instance of $cell"
    }

    # the parameter ranges of the block's cells
    proc ranges {p} {
        set out {}
        foreach c [cells $p] { set out [dict merge $out [cells::call $c params]] }
        return $out
    }

    proc has_role {p role} { return [dict exists [roles $p] $role] }

    proc devices {p} {
        set devs {}
        foreach i [instances $p] {
            lassign $i c side conn
            lappend devs {*}[cells::call $c devices $p $side $conn]
        }
        return $devs
    }

    # role -> block net, over every instance: what the benches and the measurement probe
    # (aperture_gate, dummy_gate, emitter_P/N, hold_P/N, sw_line, sw_mid, swd_line, swd_mid, ...)
    proc roles {p} {
        set out {}
        foreach i [instances $p] {
            lassign $i c side conn
            dict for {role net} [cells::call $c roles $p $side $conn] {
                if {[dict exists $out $role] && [dict get $out $role] ne $net} {
                    error "block: role $role is [dict get $out $role] and $net"
                }
                dict set out $role $net
            }
        }
        return $out
    }
    proc role {p name} {
        set r [roles $p]
        if {![dict exists $r $name]} { error "block: no role $name (roles: [dict keys $r])" }
        return [dict get $r $name]
    }

    # The sizing pipeline: the block's clock timing, then each cell's size in the order their inputs
    # appear (hold caps -> tail -> follower levels -> switch -> drivers), each cell's checks right
    # after its sizing (each limit checked as soon as its inputs exist, so that a message names the
    # first cause, and before the floorplan the driver sizing draws); then the predictions and the
    # supply current.
    proc size {p} {
        set sw [switch_cell $p]
        set p [sizing::timing $p]
        foreach c [list hold_caps mirror ef_array] {
            set p [cells::call $c size $p]
            cells::call $c check $p
        }
        limits::mos $p
        foreach c [list $sw [driver_cell $p]] {
            set p [cells::call $c size $p]
            cells::call $c check $p
        }
        foreach c [list $sw ef_array] { set p [cells::call $c predict $p] }
        return [sizing::supply $p]
    }
}
