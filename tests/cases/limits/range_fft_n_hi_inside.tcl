# limits case range_fft_n_hi_inside (written by tests/limits_gen.tcl): fft_n at the hi end of its range [16, 1024]
# expect: not params: parameter 'fft_n' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_fft_n_hi_inside fft_n 1024
}
