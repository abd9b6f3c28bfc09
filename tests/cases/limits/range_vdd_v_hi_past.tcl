# limits case range_vdd_v_hi_past (written by tests/limits_gen.tcl): vdd_v above its range [0.9, 1.65]
# expect: refused params: parameter 'vdd_v' = * is outside its range*
# seen: params: parameter 'vdd_v' = 1.6500016499999999 is outside its range [0.9, 1.65]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vdd_v_hi_past vdd_v 1.65000165
}
