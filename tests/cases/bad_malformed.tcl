# test case (written by the project): a parameter file that is not valid Tcl
dict create name bad_malformed {
