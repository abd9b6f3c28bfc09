# limits case range_beat_k_lo_past (written by tests/limits_gen.tcl): beat_k below its range [1, 511]
# expect: refused params: parameter 'beat_k' = * is outside its range*
# seen: params: parameter 'beat_k' = 0 is outside its range [1, 511]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_beat_k_lo_past beat_k 0
}
