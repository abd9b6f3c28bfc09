# limits case limit_cap_unit_max_past (written by tests/limits_gen.tcl): hold-cap unit above the kit's 30 um (a small span needs a large kT/C capacitor): just past
# expect: refused limits: cap_cmim *outside the kit generator range*
# seen: limits: cap_cmim CHP0..: unit w=l=30.05 um outside the kit generator range [2, 30] um (raise ch_units_per_side or lower noise_bits)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_cap_unit_max_past vin_fs_diff_pp_v 0.196134873667
}
