# lib.tcl: helpers of the xschem planted copies (tests/xfaults/<id>.tcl, sourced by them). Each
# damage names its target by the instance's name, never by a line number, and fails (faults::fail,
# tests/faults/apply.tcl) when the target is not there exactly once. (Braces are written \x7b and
# \x7d: the .sch text is full of them.)
namespace eval xfaults {
    variable lb \x7b
    variable rb \x7d
    # the index of an instance's C line (the line that opens its attributes with name=NAME) and its x y
    proc inst {lines name} {
        variable lb; variable rb
        set hits {}
        set k 0
        foreach l $lines {
            if {[string match "C *" $l] && [string match "*${lb}name=$name" $l]} { lappend hits $k }
            incr k
        }
        if {[llength $hits] != 1} { faults::fail "instance $name: [llength $hits] C lines, want 1" }
        set i [lindex $hits 0]
        set l [lindex $lines $i]
        lassign [split [string range $l [expr {[string first "$rb " $l] + 2}] end]] x y
        return [list $i $x $y]
    }
    # an attribute line key=value of an instance (its attributes are one a line after its C line,
    # the last one closed by the attribute block's brace)
    proc set_attr {text name key fn} {
        variable rb
        set lines [split $text \n]
        lassign [inst $lines $name] i
        for {set j [expr {$i + 1}]} {$j < [llength $lines]} {incr j} {
            set l [lindex $lines $j]
            set close [expr {[string index $l end] eq $rb ? $rb : ""}]
            set body [string trimright $l $rb]
            if {[string match "$key=*" $body]} {
                lset lines $j "$key=[$fn [string range $body [string length "$key="] end]]$close"
                return [join $lines \n]
            }
            if {$close ne ""} break
        }
        faults::fail "instance $name has no attribute $key"
    }
    # the index of the one line that starts with prefix and ends with suffix
    proc line_with {lines prefix suffix} {
        set hits {}
        set k 0
        foreach l $lines {
            if {[string equal -length [string length $prefix] $prefix $l] && [string match "*$suffix" $l]} { lappend hits $k }
            incr k
        }
        if {[llength $hits] != 1} { faults::fail "[llength $hits] lines '$prefix...$suffix', want 1" }
        return [lindex $hits 0]
    }
}
