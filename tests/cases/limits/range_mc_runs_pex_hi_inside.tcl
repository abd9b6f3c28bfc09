# limits case range_mc_runs_pex_hi_inside (written by tests/limits_gen.tcl): mc_runs_pex at the hi end of its range [2, 1000]
# expect: not params: parameter 'mc_runs_pex' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_runs_pex_hi_inside mc_runs_pex 1000
}
