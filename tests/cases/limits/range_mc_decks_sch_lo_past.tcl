# limits case range_mc_decks_sch_lo_past (written by tests/limits_gen.tcl): mc_decks_sch below its range [1, 64]
# expect: refused params: parameter 'mc_decks_sch' = * is outside its range*
# seen: params: parameter 'mc_decks_sch' = 0 is outside its range [1, 64]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_decks_sch_lo_past mc_decks_sch 0
}
