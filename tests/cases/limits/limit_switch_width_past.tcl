# limits case limit_switch_width_past (written by tests/limits_gen.tcl): switch wider than 100 um needed for the settling budget (a large settling margin): just past
# expect: refused sizing: switch width over 100 um needed*
# seen: sizing: switch width over 100 um needed (Ron budget 13.412510177862224 ohm at Vs=0.47365569942090546 V)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_switch_width_past settle_margin 8.73015990605
}
