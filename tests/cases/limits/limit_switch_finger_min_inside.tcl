# limits case limit_switch_finger_min_inside (written by tests/limits_gen.tcl): switch finger W below the kit's 0.15 um (a slow clock: the smallest switch, two fingers): just inside
# expect: not limits: switch MSWP/MSWN, dummy MDP/MDN finger: W * below the kit minimum*
# seen: layout: finger width 0.15 um is too narrow for two Metal3 straps (need >= 1.08 um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_switch_finger_min_inside settle_margin 1 fclk_hz 13164603.4595
}
