# test case (written by the project): a parameter that is not a finite number (fclk_hz Inf)
# the default variant with the keys below changed; tests/limits.tcl expects it to be refused
dict merge [source [file join [file dirname [info script]] .. .. variants fast200_nmos.tcl]] {
    name bad_inf fclk_hz Inf
}
