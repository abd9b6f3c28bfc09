# layout_gen.tcl: write the Magic layout script of a variant (optionally with a planted fault)
# from its sized dict, without re-running the sizing:
#   tclsh scripts/layout_gen.tcl build/<v>/sizing.dict OUT_DIR ?FAULT?
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {util netlist layout} { source [file join $root tcl $f.tcl] }
lassign $argv dictfile dir fault
if {$fault eq ""} { set fault none }
if {[catch {
    set p [string trim [util::read_file $dictfile]]
    if {[catch {dict size $p}]} { error "$dictfile is not a Tcl dict" }
    lassign [layout::write $p $dir $fault] w h
    puts "layout_gen: [file join $dir [netlist::cell $p].tcl] ([format %.2f $w] x [format %.2f $h] um, fault $fault)"
} msg]} {
    puts stderr "layout_gen: $msg"
    exit 1
}
