# limits case limit_ef_resistance_inside (written by tests/limits_gen.tcl): the followers' output resistance alone over the settling budget (a long slew time, a large margin): just inside
# expect: not sizing: no switch can meet tau_max*
# seen: sizing: switch width over 100 um needed (Ron budget 0.00017244832696405865 ohm at Vs=0.5182339847674378 V)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_ef_resistance_inside slew_frac_of_track 0.5 settle_margin 3.06001610898
}
