# limits case range_beat_k_hi_past (written by tests/limits_gen.tcl): beat_k above its range [1, 511]
# expect: refused params: parameter 'beat_k' = * is outside its range*
# seen: params: parameter 'beat_k' = 512 is outside its range [1, 511]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_beat_k_hi_past beat_k 512
}
