# limits case range_vdd_tol_frac_lo_past (written by tests/limits_gen.tcl): vdd_tol_frac below its range [0, 0.10]
# expect: refused params: parameter 'vdd_tol_frac' = * is outside its range*
# seen: params: parameter 'vdd_tol_frac' = -1e-12 is outside its range [0, 0.10]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vdd_tol_frac_lo_past vdd_tol_frac -1e-12
}
