# limits case range_vin_fs_diff_pp_v_lo_inside (written by tests/limits_gen.tcl): vin_fs_diff_pp_v at the lo end of its range [0.01, 1.0]
# expect: not params: parameter 'vin_fs_diff_pp_v' = * is outside its range*
# seen: limits: cap_cmim CHP0..: unit w=l=589.4 um outside the kit generator range [2, 30] um (raise ch_units_per_side or lower noise_bits)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vin_fs_diff_pp_v_lo_inside vin_fs_diff_pp_v 0.01
}
