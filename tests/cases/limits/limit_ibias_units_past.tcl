# limits case limit_ibias_units_past (written by tests/limits_gen.tcl): bias current not a whole number of mirror units (1 % of a unit allowed): just past
# expect: refused sizing: ibias_a = * is not a whole number of mirror units*
# seen: sizing: ibias_a = 0.0001005001005 A is not a whole number of mirror units (mirror_unit_a = 5e-05 A)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_ibias_units_past ibias_a 0.000100500100545
}
