# limits case range_mc_decks_pex_lo_past (written by tests/limits_gen.tcl): mc_decks_pex below its range [1, 64]
# expect: refused params: parameter 'mc_decks_pex' = * is outside its range*
# seen: params: parameter 'mc_decks_pex' = 0 is outside its range [1, 64]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_decks_pex_lo_past mc_decks_pex 0
}
