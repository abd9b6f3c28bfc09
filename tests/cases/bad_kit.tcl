# test case (written by the project): unknown kit
# the default variant with the keys below changed; tests/unit.tcl expects it to be refused
dict merge [source [file join [file dirname [info script]] .. .. variants fast200_nmos.tcl]] {
    name bad_kit kit nokit
}
