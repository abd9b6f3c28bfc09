# limits case range_vin_cm_v_lo_past (written by tests/limits_gen.tcl): vin_cm_v below its range [0.5, 1.6]
# expect: refused params: parameter 'vin_cm_v' = * is outside its range*
# seen: params: parameter 'vin_cm_v' = 0.4999995 is outside its range [0.5, 1.6]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vin_cm_v_lo_past vin_cm_v 0.4999995
}
