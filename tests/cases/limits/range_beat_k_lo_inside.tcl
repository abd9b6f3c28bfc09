# limits case range_beat_k_lo_inside (written by tests/limits_gen.tcl): beat_k at the lo end of its range [1, 511]
# expect: not params: parameter 'beat_k' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_beat_k_lo_inside beat_k 1
}
