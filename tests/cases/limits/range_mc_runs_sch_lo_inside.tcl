# limits case range_mc_runs_sch_lo_inside (written by tests/limits_gen.tcl): mc_runs_sch at the lo end of its range [2, 1000]
# expect: not params: parameter 'mc_runs_sch' = * is outside its range*
# seen: params: mc_decks_sch x mc_runs_sch = 8 Monte Carlo runs, fewer than the 100 the sch offset needs
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_runs_sch_lo_inside mc_runs_sch 2
}
