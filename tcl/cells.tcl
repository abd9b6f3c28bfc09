# cells: the sub-cells a block is composed of. One file per cell, tcl/cells/<cell>.tcl, with one
# namespace cells::<cell> and the same small set of procs, found by name as the kit's Magic device
# scripts find <dev>_defaults/_check/_draw:
#   params                    dict key -> {min max}: the cell's parameters in a parameter set
#   size p                    its sizing from the lecture's equations (and the refusals whose
#                             inputs it computes); returns p with its keys added
#   predict p                 its predictions once every cell is sized (hold step, SFDR, offset)
#   check p                   refusals of the sized set (device sizes against the kit's ranges)
#   pins                      its terminals in declared order; an instance maps each to a block net
#   devices p side conn       its devices for one instance (side P, N, or "" for a shared part)
#   roles p side conn         dict role -> block net: what the benches and the measurement probe
#   footprint p r             the geometry it offers the floorplan (um; r: the block's devices)
#   draw r fp side conn       its drawing with the layout engines of tcl/layout.tcl
# The block (tcl/block.tcl) composes instances of them; a new variant adds a cell or a parameter
# set, not a branch.
namespace eval cells {
    variable procs {params size predict check pins devices roles footprint draw}
    variable dir [file join [file dirname [file normalize [info script]]] cells]
    # the cells, one per file of tcl/cells/ (read once: every call and terminal lookup asks)
    variable names [lsort [lmap f [glob -directory $dir *.tcl] {file rootname [file tail $f]}]]

    proc names {} { variable names; return $names }
    # every cell file defines the whole proc set
    proc verify {} {
        variable procs
        foreach c [names] {
            foreach pr $procs {
                if {[info procs ::cells::${c}::$pr] eq ""} { error "cells: tcl/cells/$c.tcl defines no proc $pr" }
            }
        }
    }
    # call one proc of one cell
    proc call {cell pr args} {
        if {$cell ni [names]} { error "cells: no cell '$cell' (tcl/cells: [names])" }
        return [::cells::${cell}::$pr {*}$args]
    }
    # a terminal of an instance, checked against the cell's declared pins
    proc net {cell conn term} {
        if {$term ni [call $cell pins]} { error "cells: $cell has no terminal $term (pins: [call $cell pins])" }
        if {![dict exists $conn $term]} { error "cells: an instance of $cell leaves $term unconnected" }
        return [dict get $conn $term]
    }
}
foreach f [lsort [glob -directory $cells::dir *.tcl]] { source $f }
cells::verify
