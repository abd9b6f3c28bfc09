# limits case limit_cap_unit_min_inside (written by tests/limits_gen.tcl): hold-cap unit below the kit's 2 um: just inside
# expect: not limits: cap_cmim *outside the kit generator range*
# seen: layout: finger width 0.2 um is too narrow for two Metal3 straps (need >= 1.08 um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_cap_unit_min_inside noise_bits 4 ch_units_per_side 8 vin_fs_diff_pp_v 0.0229952192314
}
