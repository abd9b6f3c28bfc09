namespace eval bench {
    proc write {p dir} { file mkdir [file join $dir sim] }
}
