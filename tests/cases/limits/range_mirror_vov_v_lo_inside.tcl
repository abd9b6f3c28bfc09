# limits case range_mirror_vov_v_lo_inside (written by tests/limits_gen.tcl): mirror_vov_v at the lo end of its range [0.05, 0.5]
# expect: not params: parameter 'mirror_vov_v' = * is outside its range*
# seen: limits: mirror MREF/MTP/MTN finger: W 67.8 um above the kit maximum 10 um (mirror_w_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mirror_vov_v_lo_inside mirror_vov_v 0.05
}
