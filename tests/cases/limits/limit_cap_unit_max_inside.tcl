# limits case limit_cap_unit_max_inside (written by tests/limits_gen.tcl): hold-cap unit above the kit's 30 um (a small span needs a large kT/C capacitor): just inside
# expect: not limits: cap_cmim *outside the kit generator range*
# seen: limits: driver MI*/MJ*: W 13.1 um above the kit maximum 10 um (drv_wn_um/drv_wp_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_cap_unit_max_inside vin_fs_diff_pp_v 0.1961352661
}
