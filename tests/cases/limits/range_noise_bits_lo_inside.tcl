# limits case range_noise_bits_lo_inside (written by tests/limits_gen.tcl): noise_bits at the lo end of its range [4, 14]
# expect: not params: parameter 'noise_bits' = * is outside its range*
# seen: limits: cap_cmim CHP0..: unit w=l=0.2 um outside the kit generator range [2, 30] um (raise ch_units_per_side or lower noise_bits)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_noise_bits_lo_inside noise_bits 4
}
