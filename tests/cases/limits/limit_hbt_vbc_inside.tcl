# limits case limit_hbt_vbc_inside (written by tests/limits_gen.tcl): HBT base above collector (VBC > 0): just inside
# expect: not limits: npn13G2 *no EF headroom*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_hbt_vbc_inside vin_cm_v 1.22999876942
}
