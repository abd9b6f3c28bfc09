# limits case range_mc_decks_pex_hi_inside (written by tests/limits_gen.tcl): mc_decks_pex at the hi end of its range [1, 64]
# expect: not params: parameter 'mc_decks_pex' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_decks_pex_hi_inside mc_decks_pex 64
}
