# layout_gen.tcl: write the Magic layout script of a variant from its sized dict, without
# re-running the sizing:
#   tclsh scripts/layout_gen.tcl build/<v>/sizing.dict OUT_DIR
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {util kit limits sizing netlist layout cells block} { source [file join $root tcl $f.tcl] }
lassign $argv dictfile dir
if {[catch {
    set p [string trim [util::read_file $dictfile]]
    if {[catch {dict size $p}]} { error "$dictfile is not a Tcl dict" }
    lassign [layout::write $p $dir] w h
    puts "layout_gen: [file join $dir [netlist::cell $p].tcl] ([format %.2f $w] x [format %.2f $h] um)"
} msg]} {
    puts stderr "layout_gen: $msg"
    exit 1
}
