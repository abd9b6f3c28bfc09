# tests/lib.tcl: the Tcl tests' common frame, sourced first by each of them: the project root, the
# generator's namespaces (tcl/ivtrak.tcl without its command line), and the check counter.
#   check NAME COND ?DETAIL?   one assertion, printed "ok" or "FAIL"
#   finish NAME                the count, and exit 1 on any failed check
set root [file dirname [file dirname [file normalize [info script]]]]
set ::ivtrak_nomain 1
source [file join $root tcl ivtrak.tcl]
set failures 0; set count 0
proc check {name cond {detail ""}} {
    global failures count
    incr count
    if {$cond} { puts "ok   $name" } else { puts "FAIL $name $detail"; incr failures }
}
# the generator's verdict on a parameter dict, as tests/limits.tcl and tests/limits_gen.tcl read
# it: "ok", or the first line of the refusal's message
proc outcome {p} {
    if {[catch {outputs_of $p} msg]} { return [lindex [split $msg \n] 0] }
    return ok
}
proc finish {name} {
    global failures count
    puts "$name: $count checks, $failures failed"
    exit [expr {$failures ? 1 : 0}]
}
