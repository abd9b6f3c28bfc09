# block: the track-and-hold block th_<variant> as a composition of sub-cells (tcl/cells/). The
# variant's switch_kind picks the switch cell (cells::switch_<kind>); the rest is common. The
# instances below are in netlist order (the Monte Carlo draws follow the device order, so it is
# part of the block's definition), each {cell side conn}: side P, N or "" (shared), conn maps the
# cell's terminals to the block's nets. Pins of the block: netlist::pins.
namespace eval block {
    proc switch_cell {p} { return switch_[dict get $p switch_kind] }

    proc instances {p} {
        set sw [switch_cell $p]
        set mirror {EP EP EN EN BIAS IBIAS VSS VSS}
        set caps {OUTP OUTP OUTN OUTN VSS VSS}
        set out {}
        foreach side {P N} {
            lappend out [list ef_array $side [dict create VDD VDD IN IN$side E E$side VSS VSS]]
            lappend out [list mirror $side $mirror]
            lappend out [list $sw $side [dict create E E$side OUT OUT$side SW SW SWD SWD VSS VSS]]
            lappend out [list hold_caps $side $caps]
        }
        lappend out [list mirror "" $mirror]
        lappend out [list driver "" {CK CK CKDB CKDB SW SW SWD SWD VDD VDD VSS VSS}]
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
    # appear (hold caps -> tail -> follower levels -> switch -> drivers), each limit checked as soon
    # as its inputs exist so that a message names the first cause; then the predictions, the
    # supply current and every cell's final checks.
    proc size {p} {
        set sw [switch_cell $p]
        set p [sizing::timing $p]
        foreach c [list hold_caps mirror ef_array] { set p [cells::call $c size $p] }
        limits::mos $p
        foreach c [list $sw driver] { set p [cells::call $c size $p] }
        foreach c [list $sw ef_array] { set p [cells::call $c predict $p] }
        set p [sizing::supply $p]
        foreach c [cells $p] { cells::call $c check $p }
        return $p
    }
}
