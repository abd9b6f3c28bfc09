# limits case range_vin_cm_v_hi_inside (written by tests/limits_gen.tcl): vin_cm_v at the hi end of its range [0.5, 1.6]
# expect: not params: parameter 'vin_cm_v' = * is outside its range*
# seen: limits: npn13G2 QP0..QP7/QN0..QN7: base 1.7 V above collector 1.33 V (VBC 0.37 V > 0 V): no EF headroom, the HBT saturates
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vin_cm_v_hi_inside vin_cm_v 1.6
}
