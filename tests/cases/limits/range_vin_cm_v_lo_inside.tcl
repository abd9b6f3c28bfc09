# limits case range_vin_cm_v_lo_inside (written by tests/limits_gen.tcl): vin_cm_v at the lo end of its range [0.5, 1.6]
# expect: not params: parameter 'vin_cm_v' = * is outside its range*
# seen: layout: finger width 1.03 um is too narrow for two Metal3 straps (need >= 1.08 um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vin_cm_v_lo_inside vin_cm_v 0.5
}
