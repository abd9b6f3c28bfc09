# limits case limit_hbt_ic_past (written by tests/limits_gen.tcl): HBT IC per Nx (3 mA), one follower per side, the tail raised by a shorter slew time: just past
# expect: refused limits: npn13G2 *IC * exceeds the limit*
# seen: limits: npn13G2 QP0..QP0/QN0..QN0: IC 0.00305 A exceeds the limit 0.003 A (0.003 A per Nx)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_hbt_ic_past ef_n_per_side 1 slew_frac_of_track 0.0182905699353
}
