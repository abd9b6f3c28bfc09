# test case (written by the project): a parameter set without its name
dict remove [source [file join [file dirname [info script]] .. .. variants fast200_nmos.tcl]] name
