# limits case range_vin_fs_diff_pp_v_hi_past (written by tests/limits_gen.tcl): vin_fs_diff_pp_v above its range [0.01, 1.0]
# expect: refused params: parameter 'vin_fs_diff_pp_v' = * is outside its range*
# seen: params: parameter 'vin_fs_diff_pp_v' = 1.000001 is outside its range [0.01, 1.0]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vin_fs_diff_pp_v_hi_past vin_fs_diff_pp_v 1.000001
}
