# limits case range_mirror_unit_a_hi_past (written by tests/limits_gen.tcl): mirror_unit_a above its range [1e-6, 1e-3]
# expect: refused params: parameter 'mirror_unit_a' = * is outside its range*
# seen: params: parameter 'mirror_unit_a' = 0.001000001 is outside its range [1e-6, 1e-3]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mirror_unit_a_hi_past mirror_unit_a 0.001000001
}
