# limits case range_ch_units_per_side_lo_past (written by tests/limits_gen.tcl): ch_units_per_side below its range [1, 8]
# expect: refused params: parameter 'ch_units_per_side' = * is outside its range*
# seen: params: parameter 'ch_units_per_side' = 0 is outside its range [1, 8]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ch_units_per_side_lo_past ch_units_per_side 0
}
