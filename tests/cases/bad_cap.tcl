# test case (written by the project): hold-cap unit above the generator range
# the default variant with the keys below changed; tests/unit.tcl expects it to be refused
dict merge [source [file join [file dirname [info script]] .. .. variants fast200_nmos.tcl]] {
    name bad_cap ch_units_per_side 1 noise_bits 12
}
