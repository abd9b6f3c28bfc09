# limits case range_vdd_tol_frac_hi_inside (written by tests/limits_gen.tcl): vdd_tol_frac at the hi end of its range [0, 0.10]
# expect: not params: parameter 'vdd_tol_frac' = * is outside its range*
# seen: limits: sg13_lv_nmos/pmos (all MOS): VDS up to 1.54 V (VDD x (1 + vdd_tol_frac)) exceeds the limit 1.5 V
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vdd_tol_frac_hi_inside vdd_tol_frac 0.1
}
