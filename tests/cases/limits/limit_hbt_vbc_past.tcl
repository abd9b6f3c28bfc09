# limits case limit_hbt_vbc_past (written by tests/limits_gen.tcl): HBT base above collector (VBC > 0): just past
# expect: refused limits: npn13G2 *no EF headroom*
# seen: limits: npn13G2 QP0..QP7/QN0..QN7: base 1.33000123 V above collector 1.33 V (VBC 1.230447036e-06 V > 0 V): no EF headroom, the HBT saturates
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_hbt_vbc_past vin_cm_v 1.23000123045
}
