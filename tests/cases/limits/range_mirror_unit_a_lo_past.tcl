# limits case range_mirror_unit_a_lo_past (written by tests/limits_gen.tcl): mirror_unit_a below its range [1e-6, 1e-3]
# expect: refused params: parameter 'mirror_unit_a' = * is outside its range*
# seen: params: parameter 'mirror_unit_a' = 9.99999e-7 is outside its range [1e-6, 1e-3]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mirror_unit_a_lo_past mirror_unit_a 9.99999e-7
}
