# limits case limit_mos_vds_past (written by tests/limits_gen.tcl): MOS VDS (1.5 V) at VDD x (1 + tol): just past
# expect: refused limits: sg13_lv_nmos/pmos (all MOS): VDS up to *
# seen: limits: sg13_lv_nmos/pmos (all MOS): VDS up to 1.500001501 V (VDD x (1 + vdd_tol_frac)) exceeds the limit 1.5 V
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_mos_vds_past vdd_v 1.42857285768
}
