# limits case limit_ef_resistance_past (written by tests/limits_gen.tcl): the followers' output resistance alone over the settling budget (a long slew time, a large margin): just past
# expect: refused sizing: no switch can meet tau_max*
# seen: sizing: no switch can meet tau_max; EF resistance alone is too large
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_ef_resistance_past slew_frac_of_track 0.5 settle_margin 3.06002223112
}
