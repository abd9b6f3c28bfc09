# limits case range_fclk_hz_lo_inside (written by tests/limits_gen.tcl): fclk_hz at the lo end of its range [1e3, 1e9]
# expect: not params: parameter 'fclk_hz' = * is outside its range*
# seen: limits: switch MSWP/MSWN, dummy MDP/MDN finger: W 0.08 um below the kit minimum 0.15 um (sw_w_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_fclk_hz_lo_inside fclk_hz 1000
}
