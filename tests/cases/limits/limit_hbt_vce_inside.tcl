# limits case limit_hbt_vce_inside (written by tests/limits_gen.tcl): HBT VCE against BVCEO (1.6 V), the input common mode lowered at VDD 1.64 V: just inside
# expect: not limits: npn13G2 * VCE up to *exceeds the breakdown limit*
# seen: limits: sg13_lv_nmos/pmos (all MOS): VDS up to 1.64 V (VDD x (1 + vdd_tol_frac)) exceeds the limit 1.5 V
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_hbt_vce_inside vdd_v 1.64 vdd_tol_frac 0 vin_cm_v 0.985872902974
}
