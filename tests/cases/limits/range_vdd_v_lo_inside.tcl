# limits case range_vdd_v_lo_inside (written by tests/limits_gen.tcl): vdd_v at the lo end of its range [0.9, 1.65]
# expect: not params: parameter 'vdd_v' = * is outside its range*
# seen: limits: npn13G2 QP0..QP7/QN0..QN7: base 1.15 V above collector 0.855 V (VBC 0.295 V > 0 V): no EF headroom, the HBT saturates
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vdd_v_lo_inside vdd_v 0.9
}
