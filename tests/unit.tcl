#!/usr/bin/env tclsh
# Unit tests of the generator's refusals and of the spec gate (fast: no simulator, no layout).
#   tclsh tests/unit.tcl      exit 1 on any failed assertion
set root [file dirname [file dirname [file normalize [info script]]]]
set tmp [file join $root build tests_unit]
file delete -force $tmp
file mkdir $tmp
set failures 0
set count 0

proc check {name cond {detail ""}} {
    global failures count
    incr count
    if {$cond} { puts "ok   $name" } else { puts "FAIL $name $detail"; incr failures }
}

# run the generator; return {exitcode output}
proc ivtrak {args} {
    global root
    set rc [catch {exec tclsh [file join $root tcl ivtrak.tcl] {*}$args 2>@1} out]
    return [list $rc $out]
}

proc refused {name file pattern} {
    global root tmp
    set build [file join $tmp $name]
    # a file that was there before must still be there, untouched (bad input loses nothing)
    file mkdir [file join $build $name]
    set keep [file join $build $name keep.txt]
    set f [open $keep w]; puts $f "precious"; close $f
    lassign [ivtrak gen [file join $root tests cases $file] $build] rc out
    check "$name: refused" [expr {$rc != 0}] $out
    check "$name: message matches '$pattern'" [string match $pattern $out] "got: $out"
    set written [glob -nocomplain -directory [file join $build $name] *]
    check "$name: nothing written, nothing lost" [expr {$written eq [list $keep]}] "dir holds: $written"
}

refused vce      bad_vce.tcl      "limits: npn13G2 QP0*VCE up to *exceeds the breakdown limit 1.60 V*"
refused headroom bad_headroom.tcl "limits: npn13G2 *no EF headroom*"
refused range    bad_range.tcl    "params: parameter 'ef_nx' = 12 is outside its range*"
refused cap      bad_cap.tcl      "limits: cap_cmim *outside the kit generator range*"
refused kit      bad_kit.tcl      "nokit: *"

# nokit: a known kit that is not installed under PDK_ROOT
set saved $env(PDK_ROOT)
set env(PDK_ROOT) [file join $tmp no_such_pdk_root]
lassign [ivtrak gen fast200_nmos [file join $tmp nokit2]] rc out
set env(PDK_ROOT) $saved
check "nokit: kit missing under PDK_ROOT refused" [expr {$rc != 0 && [string match "nokit: *" $out]}] $out
check "nokit: nothing written" [expr {![file exists [file join $tmp nokit2]]}]

# a missing parameter file
lassign [ivtrak gen [file join $root tests cases no_such_variant.tcl] [file join $tmp missing]] rc out
check "missing parameter file refused" [expr {$rc != 0 && [string match "params: no parameter set*" $out]}] $out

# the default variant sizes and prints its hand hold step before anything else
lassign [ivtrak size fast200_nmos] rc out
check "default variant sizes" [expr {$rc == 0}] $out
check "hand hold step printed" [string match "*predicted hold step, single-ended*predicted hold step, differential*" $out] $out

# sizing follows the lecture: dummy W2 = W1/2, same L
source [file join $root tcl util.tcl]
foreach f {kit params limits sizing netlist} { source [file join $root tcl $f.tcl] }
set p [sizing::all [params::check [params::load $root fast200_nmos]]]
check "dummy W2 = W1/2" [expr {abs([dict get $p dum_w_um] * 2 - [dict get $p sw_w_um]) < 1e-9}]
check "hold-step prediction: differential below single-ended no-dummy" \
    [expr {abs([dict get $p hs_diff_pred_v]) < abs([dict get $p hs_se_nodummy_v])}]
set devs [netlist::devices $p]
set names [lmap d $devs {dict get $d name}]
check "netlist has both dummies" [expr {"MDP" in $names && "MDN" in $names}]
check "netlist has [expr {2*[dict get $p ef_n_per_side]}] HBTs" \
    [expr {[llength [lsearch -all $names Q*]] == 2*[dict get $p ef_n_per_side]}]

# spec gate: an unmeasured or failing binding row off the unmet list fails; a listed row that passes fails
source [file join $root tcl spec.tcl]
set rows [list [dict create row hold_step kind binding status FAIL] [dict create row sfdr kind binding status pass] \
              [dict create row offset_sigma kind binding status "not measured"] [dict create row droop kind stretch status FAIL]]
set errs [spec::gate $root fast200_nmos $rows]
check "gate: failing row off the list caught" [expr {[lsearch -glob $errs "*hold_step*not on the unmet list*"] >= 0}] $errs
check "gate: passing row on the list caught" [expr {[lsearch -glob $errs "*sfdr passes*"] >= 0}] $errs
check "gate: unmeasured listed row accepted" [expr {[lsearch -glob $errs "*offset_sigma*"] < 0}] $errs
check "gate: stretch row gates nothing" [expr {[lsearch -glob $errs "*droop*"] < 0}] $errs
# limit revisions: more than a factor 2 from the brief is refused
set bad [list [dict create row x unit V brief 1e-3 limit 3e-3 revised "hand analysis"]]
check "revision over 2x refused" [catch {spec::check_revisions $bad}]
set bad [list [dict create row x unit V brief 1e-3 limit 1.5e-3 revised -]]
check "revision without a reason refused" [catch {spec::check_revisions $bad}]
check "spec table of the project is valid" [expr {![catch {spec::check_revisions [spec::table $root]} e]}] $e

file delete -force $tmp
puts "unit: $count checks, $failures failed"
exit [expr {$failures ? 1 : 0}]
