# limits case range_mc_runs_pex_lo_past (written by tests/limits_gen.tcl): mc_runs_pex below its range [2, 1000]
# expect: refused params: parameter 'mc_runs_pex' = * is outside its range*
# seen: params: parameter 'mc_runs_pex' = 1 is outside its range [2, 1000]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_runs_pex_lo_past mc_runs_pex 1
}
