# limits case range_vdd_tol_frac_lo_inside (written by tests/limits_gen.tcl): vdd_tol_frac at the lo end of its range [0, 0.10]
# expect: not params: parameter 'vdd_tol_frac' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vdd_tol_frac_lo_inside vdd_tol_frac 0
}
