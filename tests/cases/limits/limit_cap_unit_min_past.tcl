# limits case limit_cap_unit_min_past (written by tests/limits_gen.tcl): hold-cap unit below the kit's 2 um: just past
# expect: refused limits: cap_cmim *outside the kit generator range*
# seen: limits: cap_cmim CHP0..: unit w=l=1.95 um outside the kit generator range [2, 30] um (raise ch_units_per_side or lower noise_bits)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_cap_unit_min_past noise_bits 4 ch_units_per_side 8 vin_fs_diff_pp_v 0.0229952652363
}
