# limits case limit_switch_finger_min_past (written by tests/limits_gen.tcl): switch finger W below the kit's 0.15 um (a slow clock: the smallest switch, two fingers): just past
# expect: refused limits: switch MSWP/MSWN, dummy MDP/MDN finger: W * below the kit minimum*
# seen: limits: switch MSWP/MSWN, dummy MDP/MDN finger: W 0.13 um below the kit minimum 0.15 um (sw_w_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_switch_finger_min_past settle_margin 1 fclk_hz 13164577.1188
}
