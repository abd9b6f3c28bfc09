# limits case range_vin_fs_diff_pp_v_hi_inside (written by tests/limits_gen.tcl): vin_fs_diff_pp_v at the hi end of its range [0.01, 1.0]
# expect: not params: parameter 'vin_fs_diff_pp_v' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vin_fs_diff_pp_v_hi_inside vin_fs_diff_pp_v 1
}
