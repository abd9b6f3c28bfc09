# limits case range_fclk_hz_hi_inside (written by tests/limits_gen.tcl): fclk_hz at the hi end of its range [1e3, 1e9]
# expect: not params: parameter 'fclk_hz' = * is outside its range*
# seen: limits: driver MI*/MJ*: W 15.5 um above the kit maximum 10 um (drv_wn_um/drv_wp_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_fclk_hz_hi_inside fclk_hz 1000000000
}
