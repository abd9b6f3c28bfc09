# limits case range_mc_runs_pex_lo_inside (written by tests/limits_gen.tcl): mc_runs_pex at the lo end of its range [2, 1000]
# expect: not params: parameter 'mc_runs_pex' = * is outside its range*
# seen: params: mc_decks_pex x mc_runs_pex = 4 Monte Carlo runs, fewer than the 30 the pex offset needs
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_runs_pex_lo_inside mc_runs_pex 2
}
