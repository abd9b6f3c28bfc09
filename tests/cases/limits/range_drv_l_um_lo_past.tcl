# limits case range_drv_l_um_lo_past (written by tests/limits_gen.tcl): drv_l_um below its range [0.13, 1.0]
# expect: refused params: parameter 'drv_l_um' = * is outside its range*
# seen: params: parameter 'drv_l_um' = 0.12999987 is outside its range [0.13, 1.0]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_drv_l_um_lo_past drv_l_um 0.12999987
}
