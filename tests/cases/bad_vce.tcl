# test case (written by the project): HBT VCE above BVCEO
# the default variant with the keys below changed; tests/unit.tcl expects it to be refused
dict merge [source [file join [file dirname [info script]] .. .. variants fast200_nmos.tcl]] {
    name bad_vce vdd_v 1.62 vin_cm_v 0.95
}
