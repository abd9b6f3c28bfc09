# limits case range_fft_n_hi_past (written by tests/limits_gen.tcl): fft_n above its range [16, 1024]
# expect: refused params: parameter 'fft_n' = * is outside its range*
# seen: params: parameter 'fft_n' = 1025 is outside its range [16, 1024]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_fft_n_hi_past fft_n 1025
}
