# limits case range_slew_frac_of_track_hi_inside (written by tests/limits_gen.tcl): slew_frac_of_track at the hi end of its range [0.01, 0.5]
# expect: not params: parameter 'slew_frac_of_track' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_slew_frac_of_track_hi_inside slew_frac_of_track 0.5
}
