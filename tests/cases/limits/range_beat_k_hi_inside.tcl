# limits case range_beat_k_hi_inside (written by tests/limits_gen.tcl): beat_k at the hi end of its range [1, 511]
# expect: not params: parameter 'beat_k' = * is outside its range*
# seen: params: parameter 'beat_k' = 511 must be below fft_n/2 = 32
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_beat_k_hi_inside beat_k 511
}
