# limits case limit_mos_vds_inside (written by tests/limits_gen.tcl): MOS VDS (1.5 V) at VDD x (1 + tol): just inside
# expect: not limits: sg13_lv_nmos/pmos (all MOS): VDS up to *
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_mos_vds_inside vdd_v 1.42856999979
}
