# limits case range_mc_runs_sch_hi_past (written by tests/limits_gen.tcl): mc_runs_sch above its range [2, 1000]
# expect: refused params: parameter 'mc_runs_sch' = * is outside its range*
# seen: params: parameter 'mc_runs_sch' = 1001 is outside its range [2, 1000]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_runs_sch_hi_past mc_runs_sch 1001
}
