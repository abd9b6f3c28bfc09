# limits case range_fclk_hz_hi_past (written by tests/limits_gen.tcl): fclk_hz above its range [1e3, 1e9]
# expect: refused params: parameter 'fclk_hz' = * is outside its range*
# seen: params: parameter 'fclk_hz' = 1000000999.9999999 is outside its range [1e3, 1e9]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_fclk_hz_hi_past fclk_hz 1000001000
}
