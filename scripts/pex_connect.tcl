# pex_connect.tcl NETLIST: every net of an RC-extracted netlist is one piece. extresist splits a
# net into <net>.tN (device terminals) and <net>.nN (internal points) joined by resistors; a terminal
# node that no resistor joins to the rest of its net is a device connected to nothing (the finger
# merge, scripts/pex_merge.tcl, once renamed a two-finger dummy's source piece in the wiring and
# left it on the device: fast200_tg's N-side pmos dummy hung on one strip, a 3.3 mV hold step).
# Prints one line per net split in pieces; exit 1 if any.
lassign $argv f
set h [open $f r]; set lines [split [read $h] \n]; close $h
array set par {}
proc find {a} {
    global par
    if {![info exists par($a)]} { set par($a) $a }
    while {$par($a) ne $a} { set par($a) $par($par($a)); set a $par($a) }
    return $a
}
proc union {a b} { global par; set par([find $a]) [find $b] }
proc base {n} { regsub {\.[tn][0-9]+$} $n "" n; return $n }
set nodes {}
foreach l $lines {
    if {[regexp {^[Rr]\S*\s+(\S+)\s+(\S+)\s+\S+} $l -> a b]} { union $a $b; lappend nodes $a $b; continue }
    if {[string match {[Xx]*} $l]} {
        foreach n [lrange $l 1 end] {
            if {[string first = $n] >= 0} break
            find $n; lappend nodes $n
        }
    }
}
set bad 0
array set pieces {}
foreach n [lsort -unique $nodes] {
    if {[regexp {^[0-9.eE+-]+[a-zA-Z]*$} $n] || $n eq "0"} continue
    lappend pieces([base $n]) [find $n]
}
foreach b [lsort [array names pieces]] {
    set roots [lsort -unique $pieces($b)]
    if {[llength $roots] > 1} {
        set parts {}
        foreach r $roots {
            set m {}
            foreach n [lsort -unique $nodes] { if {[base $n] eq $b && [find $n] eq $r} { lappend m $n } }
            lappend parts "{[join [lrange $m 0 3] { }][expr {[llength $m] > 4 ? " ..." : ""}]}"
        }
        puts "net $b is in [llength $roots] pieces: [join $parts {, }]"
        incr bad
    }
}
if {$bad} { exit 1 }
puts "pex_connect: every net of [file tail $f] is one piece"
