# limits case range_slew_frac_of_track_hi_past (written by tests/limits_gen.tcl): slew_frac_of_track above its range [0.01, 0.5]
# expect: refused params: parameter 'slew_frac_of_track' = * is outside its range*
# seen: params: parameter 'slew_frac_of_track' = 0.5000005 is outside its range [0.01, 0.5]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_slew_frac_of_track_hi_past slew_frac_of_track 0.5000005
}
