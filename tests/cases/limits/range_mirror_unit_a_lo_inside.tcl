# limits case range_mirror_unit_a_lo_inside (written by tests/limits_gen.tcl): mirror_unit_a at the lo end of its range [1e-6, 1e-3]
# expect: not params: parameter 'mirror_unit_a' = * is outside its range*
# seen: layout: finger width 0.2 um is too narrow for two Metal3 straps (need >= 1.08 um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mirror_unit_a_lo_inside mirror_unit_a 1e-6
}
