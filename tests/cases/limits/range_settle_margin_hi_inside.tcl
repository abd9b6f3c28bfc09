# limits case range_settle_margin_hi_inside (written by tests/limits_gen.tcl): settle_margin at the hi end of its range [1.0, 10.0]
# expect: not params: parameter 'settle_margin' = * is outside its range*
# seen: sizing: switch width over 100 um needed (Ron budget 5.737641352028376 ohm at Vs=0.47365569942090546 V)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_settle_margin_hi_inside settle_margin 10
}
