# limits case limit_ibias_units_inside (written by tests/limits_gen.tcl): bias current not a whole number of mirror units (1 % of a unit allowed): just inside
# expect: not sizing: ibias_a = * is not a whole number of mirror units*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_ibias_units_inside ibias_a 0.00010049989947
}
