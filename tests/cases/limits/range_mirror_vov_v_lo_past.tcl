# limits case range_mirror_vov_v_lo_past (written by tests/limits_gen.tcl): mirror_vov_v below its range [0.05, 0.5]
# expect: refused params: parameter 'mirror_vov_v' = * is outside its range*
# seen: params: parameter 'mirror_vov_v' = 0.04999995 is outside its range [0.05, 0.5]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mirror_vov_v_lo_past mirror_vov_v 0.04999995
}
