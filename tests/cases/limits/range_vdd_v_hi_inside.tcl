# limits case range_vdd_v_hi_inside (written by tests/limits_gen.tcl): vdd_v at the hi end of its range [0.9, 1.65]
# expect: not params: parameter 'vdd_v' = * is outside its range*
# seen: limits: npn13G2 QP0..QP7/QN0..QN7: VCE up to 1.628371917 V (VDD 1.7325 V - emitter 0.1041280832 V) exceeds the breakdown limit 1.6 V (BVCEO)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vdd_v_hi_inside vdd_v 1.65
}
