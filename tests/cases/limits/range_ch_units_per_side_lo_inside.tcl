# limits case range_ch_units_per_side_lo_inside (written by tests/limits_gen.tcl): ch_units_per_side at the lo end of its range [1, 8]
# expect: not params: parameter 'ch_units_per_side' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ch_units_per_side_lo_inside ch_units_per_side 1
}
