# limits case range_mirror_l_um_lo_past (written by tests/limits_gen.tcl): mirror_l_um below its range [0.13, 10]
# expect: refused params: parameter 'mirror_l_um' = * is outside its range*
# seen: params: parameter 'mirror_l_um' = 0.12999987 is outside its range [0.13, 10]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mirror_l_um_lo_past mirror_l_um 0.12999987
}
