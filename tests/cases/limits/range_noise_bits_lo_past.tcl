# limits case range_noise_bits_lo_past (written by tests/limits_gen.tcl): noise_bits below its range [4, 14]
# expect: refused params: parameter 'noise_bits' = * is outside its range*
# seen: params: parameter 'noise_bits' = 3 is outside its range [4, 14]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_noise_bits_lo_past noise_bits 3
}
