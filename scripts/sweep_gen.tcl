# sweep_gen.tcl SIZING_DICT CASES_FILE BUILD_ROOT PREFIX: one pseudo-variant folder per sweep case,
# BUILD_ROOT/PREFIX_<case>/{sizing.dict,netlist/}, from a sized dict with the case's overrides.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {util kit limits sizing netlist layout cells block} { source [file join $root tcl $f.tcl] }
lassign $argv dictfile cases build prefix
set p0 [string trim [util::read_file $dictfile]]
set cs [source $cases]
dict for {name over} $cs {
    set p $p0
    dict set p name ${prefix}_$name
    dict for {k v} $over {
        if {![dict exists $p $k]} { puts stderr "sweep_gen: case $name: unknown key $k"; exit 1 }
        dict set p $k $v
    }
    set d [file join $build ${prefix}_$name]
    file delete -force $d
    file mkdir $d
    util::write_file [file join $d sizing.dict] "$p\n"
    netlist::write $p [file join $d netlist]
    puts ${prefix}_$name
}
