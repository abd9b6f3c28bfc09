# limits case limit_switch_width_inside (written by tests/limits_gen.tcl): switch wider than 100 um needed for the settling budget (a large settling margin): just inside
# expect: not sizing: switch width over 100 um needed*
# seen: limits: driver MI*/MJ*: W 12.15 um above the kit maximum 10 um (drv_wn_um/drv_wp_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_switch_width_inside settle_margin 8.73014243811
}
