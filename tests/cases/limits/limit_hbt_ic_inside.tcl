# limits case limit_hbt_ic_inside (written by tests/limits_gen.tcl): HBT IC per Nx (3 mA), one follower per side, the tail raised by a shorter slew time: just inside
# expect: not limits: npn13G2 *IC * exceeds the limit*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_hbt_ic_inside ef_n_per_side 1 slew_frac_of_track 0.0182906065334
}
