#!/usr/bin/env tclsh
# Unit tests of the generator's refusals and of the spec gate (fast: no simulator, no layout).
#   tclsh tests/unit.tcl      exit 1 on any failed assertion
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set tmp [file join $root build tests_unit]
file delete -force $tmp
file mkdir $tmp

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

refused vce      bad_vce.tcl      "limits: npn13G2 QP0*VCE up to *exceeds the breakdown limit 1.6 V*"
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
set p [sizing::all [params::check [params::load $root fast200_nmos]]]
check "dummy W2 = W1/2" [expr {abs([dict get $p dum_w_um] * 2 - [dict get $p sw_w_um]) < 1e-9}]
check "hold-step prediction: differential below single-ended no-dummy" \
    [expr {abs([dict get $p hs_diff_pred_v]) < abs([dict get $p hs_se_nodummy_v])}]
set devs [netlist::devices $p]
set names [lmap d $devs {dict get $d name}]
check "netlist has both dummies" [expr {"MDP" in $names && "MDN" in $names}]
check "netlist has [expr {2*[dict get $p ef_n_per_side]}] HBTs" \
    [expr {[llength [lsearch -all $names Q*]] == 2*[dict get $p ef_n_per_side]}]

# xschem views (tcl/xschem.tcl): the symbol's pin boxes in the declared order with the pin table's
# directions; one kit-symbol instance per device of the list; the netlist comparison finds each slip
set sym [xschem::sym_text $p]
set boxes [regexp -all -inline {name=(\S+) dir=(\S+)\x7d} $sym]
set got {}
foreach {- n d} $boxes { lappend got $n $d }
check "xschem symbol: pin boxes in the declared order, directions from the pin table" [expr {$got eq $netlist::pin_table}] $got
set sch [xschem::sch_text $p]
set inst [regexp -all -inline -line {^C \x7bsg13g2_pr/\S+\.sym\x7d \S+ \S+ 0 0 \x7bname=(\S+)$} $sch]
check "xschem schematic: one kit-symbol instance per device, in device-list order" \
    [expr {[lmap {- n} $inst {set n}] eq $names}] [lmap {- n} $inst {set n}]
set cdl [netlist::text $p cdl]
# xschem's form of the same netlist: the element letter written before every instance name
proc xs_form {cdl} {
    join [lmap l [split $cdl \n] {
        expr {[regexp {^[MQC]} $l] ? "[string index $l 0]$l" : $l}
    }] \n
}
set xs [xs_form $cdl]
check "xschem compare: the CDL in xschem's form is equal" [expr {[xschem::compare $cdl $xs] eq ""}] [xschem::compare $cdl $xs]
check "xschem compare: 5.46u = 5.46e-06, 14.7u = 1.47e-05, 900n = 0.9u" \
    [expr {[xschem::compare $cdl [string map {w=14.7u w=1.47e-05 w=5.46u w=5.46e-06 le=900n le=0.9u} $xs]] eq ""}]
foreach {what from to} {
    "one W 5 nm wider"          {MMSWP EP SW OUTP VSS sg13_lv_nmos w=5.46u} {MMSWP EP SW OUTP VSS sg13_lv_nmos w=5.465u}
    "one node on another net"   {MMSWP EP SW OUTP}  {MMSWP EP SWD OUTP}
    "one ng"                    {w=83.05u l=0.5u ng=11} {w=83.05u l=0.5u ng=10}
    "one Nx"                    {QQP3 VDD INP EP VSS npn13G2 le=900n we=70n Nx=1} {QQP3 VDD INP EP VSS npn13G2 le=900n we=70n Nx=2}
    "one le"                    {QQP3 VDD INP EP VSS npn13G2 le=900n} {QQP3 VDD INP EP VSS npn13G2 le=1u}
    "a parameter the CDL lacks" {QQP3 VDD INP EP VSS npn13G2 le=900n} {QQP3 VDD INP EP VSS npn13G2 area=1 le=900n}
    "one cap l"                 {CCHN1 OUTN VSS cap_cmim w=14.7u l=14.7u} {CCHN1 OUTN VSS cap_cmim w=14.7u l=14.6u}
    "two pins swapped"          {INP INN OUTP} {INN INP OUTP}
    "another model"             {MMTDUMP VSS VSS VSS VSS sg13_lv_nmos} {MMTDUMP VSS VSS VSS VSS sg13_lv_pmos}
    "a device missing"          "MMDN OUTN SWD OUTN VSS" "*MMDN OUTN SWD OUTN VSS"
    "the letter not doubled"    {MMREF IBIAS} {MREF IBIAS}
} {
    set bad [string map [list $from $to] $xs]
    check "xschem compare: $what is found" [expr {$bad ne $xs && [llength [xschem::compare $cdl $bad]] > 0}]
}

# spec gate: an unmeasured or failing binding row off the unmet list fails; a listed row that passes fails
proc entry {{oor 0}} { return [dict create variant v item x best - reason listed attempts - oor $oor] }
set rows [list [dict create row hold_step kind binding status FAIL] [dict create row sfdr kind binding status pass] \
              [dict create row offset_sigma kind binding status "not measured"] [dict create row droop kind stretch status FAIL]]
set um [dict create sfdr [entry] offset_sigma [entry]]
set errs [spec::gate_on $um 0 $rows]
check "gate: failing row off the list caught" [expr {[lsearch -glob $errs "*hold_step*not on the unmet list*"] >= 0}] $errs
check "gate: passing row on the list caught" [expr {[lsearch -glob $errs "*sfdr passes*"] >= 0}] $errs
check "gate: unmeasured listed row accepted" [expr {[lsearch -glob $errs "*offset_sigma*"] < 0}] $errs
check "gate: a failing stretch row off the list caught" [expr {[lsearch -glob $errs "*stretch row droop*not on the unmet list*"] >= 0}] $errs
check "gate: a failing stretch row on the list accepted" \
    [expr {[lsearch -glob [spec::gate_on [dict merge $um [dict create droop [entry]]] 0 $rows] "*droop*"] < 0}]
check "gate: an unmet list naming an unknown row is refused" \
    [expr {[lsearch -glob [spec::gate_on [dict create no_such_row [entry]] 0 $rows] "*unknown row no_such_row*"] >= 0}]
check "release file of the project is well formed (or absent)" [expr {![catch {spec::release $root} e]}] $e
check "no release stands while the unmet list holds rows (spec/released absent)" \
    [expr {[llength [spec::unmet_rows $root]] == 0 || ![file exists [file join $root spec released]]}]
set good "version\t0.1\ndate\t2026-12-16\nvariants\tfast200_nmos\ndatasheet_commit\t[string repeat a 40]\n"
check "release file: a good one parses" [expr {[dict get [spec::release_parse $good x] version] eq "0.1"}]
check "release file: a short commit is refused" [catch {spec::release_parse [string map {aaaaaaaaaa aaaa} $good] x}]
check "release file: a missing version is refused" [catch {spec::release_parse [regsub {version\t0.1\n} $good ""] x}]
# after a release: a listed ordinary row is an error, an out-of-reach one is not, a binding miss off the list fails
set pass_rows [list [dict create row sfdr kind binding status pass] [dict create row droop kind stretch status pass]]
set fail_rows [list [dict create row sfdr kind binding status FAIL]]
check "gate released: every row passes, empty list: no error" [expr {[spec::gate_on {} 1 $pass_rows] eq ""}]
check "gate released: a listed stretch miss without three attempts is an error" \
    [expr {[lsearch -glob [spec::gate_on [dict create droop [entry 0]] 1 [list [dict create row droop kind stretch status FAIL]]] "released: *"] >= 0}]
check "gate released: an ordinary failing row on the unmet list is an error" \
    [expr {[lsearch -glob [spec::gate_on [dict create sfdr [entry 0]] 1 $fail_rows] "released: *"] >= 0}]
check "gate released: an out-of-reach failing row on the unmet list is no error" \
    [expr {[spec::gate_on [dict create sfdr [entry 1]] 1 $fail_rows] eq ""}]
check "gate released: a binding miss off the list is an error" [expr {[llength [spec::gate_on {} 1 $fail_rows]] == 1}]
# design checks: a FAIL is a gate error whatever the list says; they cannot stand on the list
set drows [list [dict create row hbt_vce_bvceo kind design status FAIL]]
check "gate: a failing design check is an error" [expr {[lsearch -glob [spec::gate_on {} 0 $drows] "design check hbt_vce_bvceo*"] >= 0}]
check "gate: a design check on the unmet list is refused" \
    [expr {[lsearch -glob [spec::gate_on [dict create hbt_vce_bvceo [entry]] 0 $drows] "*design row hbt_vce_bvceo*"] >= 0}]

# -- the unmet list over the family, the faults and the release (spec::list_gate) ----------------
set fam [spec::family $root]
set flt [spec::faults $root]
check "the family holds ten members (nmos/tg x direct/miller x fast200/prec10, bootstrap, 3.3 V)" \
    [expr {[dict size $fam] == 10}] [dict keys $fam]
set sw {}; foreach m [dict keys $fam] { lappend sw [dict get $fam $m switch]/[dict get $fam $m hold]/[dict get $fam $m sizing] }
check "the family covers the eight switch/hold/sizing combinations" \
    [expr {[llength [lsort -unique [lsearch -all -inline -regexp $sw {^(nmos|tgate)/(direct|miller)/(fast200|prec10)$}]]] == 8}] $sw
check "the family has a bootstrapped member and a 3.3 V member" \
    [expr {"bootstrap/direct/fast200" in $sw && [lsearch -exact [lmap m [dict keys $fam] {dict get $fam $m supply_v}] 3.3] >= 0}]
set built [spec::built_members $root $fam]
check "the project's built members have a parameter set each: $built" [expr {"fast200_nmos" in $built}] $built
proc urow {v item {attempts -}} { return [dict create variant $v item $item best - reason r attempts $attempts] }
# a small family of two members: a (built), b (not built); one fault f1
set fam2 [dict create a {switch nmos} b {switch tgate}]
set flt2 [dict create f1 {check lvs}]
proc lg {ulist {caught {a f1}} {released 0}} {
    global root fam2 flt2
    return [spec::list_gate $root $ulist $fam2 $flt2 {a} $caught {} $released]
}
check "list gate: unbuilt member listed, fault caught: no error" [expr {[lg [list [urow b built]]] eq ""}] [lg [list [urow b built]]]
check "list gate: an unbuilt member missing from the list fails" [expr {[lsearch -glob [lg {}] "member b *not on the unmet list"] >= 0}] [lg {}]
check "list gate: a built member still listed fails" \
    [expr {[lsearch -glob [lg [list [urow b built] [urow a built]]] "*a built: variants/a.tcl exists*"] >= 0}]
check "list gate: a fault not planted and not listed fails" \
    [expr {[lsearch -glob [lg [list [urow b built]] {a {}}] "fault f1 is not planted*"] >= 0}]
check "list gate: a fault not planted and listed passes" [expr {[lg [list [urow b built] [urow a fault:f1]] {a {}}] eq ""}]
check "list gate: a fault caught and still listed fails" \
    [expr {[lsearch -glob [lg [list [urow b built] [urow a fault:f1]]] "*planted and caught: take it off"] >= 0}]
check "list gate: an unknown member fails" [expr {[lsearch -glob [lg [list [urow b built] [urow zz built]]] "*unknown member 'zz'*"] >= 0}]
check "list gate: an unknown row fails" [expr {[lsearch -glob [lg [list [urow b built] [urow a no_row]]] "*unknown row 'no_row'*"] >= 0}]
check "list gate: an unknown fault fails" [expr {[lsearch -glob [lg [list [urow b built] [urow a fault:f9]]] "*unknown fault 'f9'*"] >= 0}]
check "list gate: a row listed twice fails" [expr {[lsearch -glob [lg [list [urow b built] [urow b built]]] "*listed twice"] >= 0}]
# a built member's unbuilt stages (stage:layout, stage:signoff, stage:pex: the schematic step of a
# member); faults scoped by switch (spec/faults.tsv switch column). Members a (nmos) and b (tgate)
# built; f1 a layout fault (lvs) for all, f2 a schematic fault (spec) for tgate only
set flt3 [dict create f1 {check lvs switch all} f2 {check spec switch tgate}]
proc lg3 {ulist caught {stamps {}}} {
    global root fam2 flt3
    return [spec::list_gate $root $ulist $fam2 $flt3 {a b} $caught {} 0 $stamps]
}
set e [lg3 [list [urow b stage:layout]] {a f1 b f2}]
check "list gate: b's layout listed, its layout fault not planted, its schematic fault caught: no error" [expr {$e eq ""}] $e
set e [lg3 {} {a f1 b f2}]
check "list gate: b's layout fault not planted and no stage:layout row fails" [expr {[lsearch -glob $e "fault f1 is not planted and caught on b*"] >= 0}] $e
set e [lg3 [list [urow b stage:layout]] {a f1 b {}}]
check "list gate: b's schematic fault not planted fails even with its layout listed" [expr {[lsearch -glob $e "fault f2 is not planted and caught on b*"] >= 0}] $e
set e [lg3 [list [urow b stage:layout]] {a f1 b f2}]
check "list gate: a tgate-only fault is not asked of the nmos member" [expr {[lsearch -glob $e "*f2*on a*"] < 0}] $e
set e [lg3 [list [urow b stage:layout] [urow b stage:wiring]] {a f1 b f2}]
check "list gate: an unknown stage fails" [expr {[lsearch -glob $e "*unknown stage 'wiring'*"] >= 0}] $e
set e [spec::list_gate $root [list [urow b stage:pex]] $fam2 $flt3 {a} {a f1} {} 0]
check "list gate: a stage row of a member not built fails" [expr {[lsearch -glob $e "*b stage:pex: the member is not built"] >= 0}] $e
set e [lg3 [list [urow b stage:layout]] {a f1 b f2} {b layout}]
check "list gate: a listed stage that ran fails (take it off)" [expr {[lsearch -glob $e "*b stage:layout: the stage ran*"] >= 0}] $e
# a release over the list: refused with an ordinary row; an out-of-reach row needs three recorded
# attempts (tests/cases/attempts.md: "## a sfdr" has two, "## a settling" three)
set att tests/cases/attempts.md
check "attempts recorded: two for a sfdr, three for a settling" \
    [expr {[spec::attempts_recorded $root [urow a sfdr $att]] == 2 && [spec::attempts_recorded $root [urow a settling $att]] == 3}]
check "list gate released: an empty list passes" [expr {[lg {} {a f1} 1] eq [lg {} {a f1} 0]}]
check "list gate released: one ordinary row fails" [expr {[lsearch -glob [lg [list [urow b built]] {a f1} 1] "*a release stands*"] >= 0}]
check "list gate released: an out-of-reach row with two recorded attempts fails" \
    [expr {[lsearch -glob [lg [list [urow b built] [urow a sfdr $att]] {a f1} 1] "*a sfdr: a release stands*"] >= 0}]
set e3 [lg [list [urow a settling $att]] {a f1} 1]
check "list gate released: an out-of-reach row with three recorded attempts passes" \
    [expr {[lsearch -glob $e3 "*a settling*"] < 0}] $e3
# the project's own list
set ulist [spec::unmet_rows $root]
set caught [dict create fast200_nmos [dict keys $flt]]
foreach r $ulist { if {[string match fault:* [dict get $r item]]} { dict set caught fast200_nmos [lsearch -all -inline -not -exact [dict get $caught fast200_nmos] [string range [dict get $r item] 6 end]] } }
set errs [spec::list_gate $root $ulist $fam $flt $built $caught {} 0]
check "the project's unmet list is complete for its family and faults" [expr {$errs eq ""}] $errs
# every fault of spec/faults.tsv is a file tests/faults/<id>.tcl with the same check, or stands on
# the unmet list as not planted yet; no fault file is outside the specification's list
set ffiles [lmap f [glob -directory [file join $root tests faults] *.tcl] {
    expr {[file tail $f] eq "apply.tcl" ? [continue] : [file rootname [file tail $f]]}}]
set fl_listed [lmap r $ulist {expr {[string match fault:* [dict get $r item]] ? [string range [dict get $r item] 6 end] : [continue]}}]
set bad {}
dict for {id d} $flt {
    set ff [file join $root tests faults $id.tcl]
    if {![file exists $ff]} {
        if {$id ni $fl_listed} { lappend bad "$id: no fault file and not on the unmet list" }
        continue
    }
    lassign [exec tclsh [file join $root tests faults apply.tcl] info $ff] view fcheck
    if {$fcheck ne [dict get $d check]} { lappend bad "$id: the file's check $fcheck, spec/faults.tsv says [dict get $d check]" }
}
foreach id $ffiles { if {![dict exists $flt $id]} { lappend bad "$id: fault file not in spec/faults.tsv" } }
check "spec/faults.tsv and tests/faults/ agree (ids and checks)" [expr {$bad eq ""}] $bad
check "the project's unmet list names every unbuilt member" \
    [expr {[llength [lsearch -all [lmap r $ulist {dict get $r item}] built]] == [dict size $fam] - [llength $built]}]

# -- the corners every generated deck uses are the spec's: model sections, temperature, supply ------
# spec/corners.tsv read here on its own (not through kit::), and held to what the decks use
set spec_corners {}
foreach line [split [util::read_file [file join $root spec corners.tsv]] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lassign [split $line \t] c mos hbt cap res temp scale ext
    dict set spec_corners $c [list $mos $hbt $cap $temp $scale]
}
check "spec/corners.tsv names tt, ss_hot and ff_cold" [expr {[dict keys $spec_corners] eq {tt ss_hot ff_cold}}] [dict keys $spec_corners]
check "the generator's corners are spec/corners.tsv's" [expr {[kit::corners] eq [dict keys $spec_corners]}] [kit::corners]
foreach c [kit::corners] {
    lassign [dict get $spec_corners $c] mos hbt cap temp scale
    set kc [kit::corner $c]
    check "corner $c: sections, temperature and supply scale as spec/corners.tsv" \
        [expr {[dict get $kc mos] eq $mos && [dict get $kc hbt] eq $hbt && [dict get $kc cap] eq $cap && [dict get $kc temp_c] == $temp && [dict get $kc vdd_scale] == $scale}] $kc
}
set bad {}
set nmc 0
set include {sch netlist/th_fast200_nmos.spice pex pex/th_fast200_nmos.pex.spice dev pex/th_fast200_nmos.pex_dev.spice
             xsch netlist/th_fast200_nmos.spice xpex pex/th_fast200_nmos.pex.spice}
set ndecks 0
foreach {mode gen} {sch bench::decks pex bench::decks dev bench::decks xsch xbench::decks xpex xbench::decks} {
    foreach d [$gen $p $mode] {
        incr ndecks
        lassign $d deck res text
        set c ""
        foreach cc [dict keys $spec_corners] { if {[string match *_${cc}.sp $deck] || [string match *_${cc}_*.sp $deck]} { set c $cc } }
        if {$c eq ""} { lappend bad "$deck: no corner in its name"; continue }
        lassign [dict get $spec_corners $c] mos hbt cap temp scale
        set sfx [expr {[regexp {^x?mc_} $deck] ? "_mismatch" : ""}]
        if {$sfx ne ""} { incr nmc }
        foreach want [list ".lib cornerMOSlv.lib $mos$sfx" ".lib cornerHBT.lib $hbt$sfx" ".lib cornerCAP.lib $cap$sfx" \
                          ".temp $temp" "VDD vdd 0 [format %.6g [expr {[dict get $p vdd_v] * $scale}]]" \
                          ".include ../../[expr {$sfx ne "" ? [dict get $include $mode] : [netlist::nominal_file [dict get $include $mode]]}]"] {
            if {[string first "$want\n" $text] < 0} { lappend bad "$mode/$deck lacks '$want'" }
        }
        if {[regexp -all -line {^\.lib } $text] != 3} { lappend bad "$mode/$deck: [regexp -all -line {^\.lib } $text] .lib lines" }
    }
}
check "every deck ($ndecks, both families): its corner's sections, temperature, supply and netlist (the Monte Carlo decks the netlist itself, the others its nominal form)" [expr {$bad eq ""}] [join $bad "; "]
# the nominal netlist: parallel instances as one of m = their count, nothing else changed
set sch [netlist::text $p spice]
set nom [netlist::merge_parallel $sch]
set want {}
foreach l [split $sch \n] {
    if {![string match X* $l]} continue
    set k [lrange $l 1 end]; regsub { m=1$} $k "" k; regsub { m=1 } $k " " k
    dict incr want $k
}
set got {}
foreach l [split $nom \n] {
    if {![string match X* $l]} continue
    set m 1; regexp { m=([0-9]+)( |$)} $l -> m
    set k [lrange $l 1 end]; regsub { m=[0-9]+$} $k "" k; regsub { m=[0-9]+ } $k " " k
    dict incr got $k $m
}
set nef [dict get $p ef_n_per_side]
check "nominal netlist: the same devices, parallel ones as one instance of m = their count (EF: m=$nef)" \
    [expr {[lsort -stride 2 $want] eq [lsort -stride 2 $got] && [regexp -all -line "^XQP0 VDD INP EP VSS npn13G2 Nx=1 m=$nef\$" $nom] == 1 \
           && [regexp -all -line {^XQP[1-9]} $nom] == 0 && [string equal [lrange [split $nom \n] 0 1] [lrange [split $sch \n] 0 1]]}] \
    [lsearch -all -inline -glob [split $nom \n] XQ*]
set devdecks [lmap d [bench::decks $p dev] {lindex $d 0}]
check "devices-only decks: hold and settle at tt" \
    [expr {$devdecks eq {hold_tt_l0.sp hold_tt_l1.sp hold_tt_l2.sp hold_tt_l3.sp hold_tt_l4.sp settle_tt.sp}}] $devdecks
check "Monte Carlo decks on the mismatch sections: [expr {[dict get $p mc_decks_sch] + [dict get $p mc_decks_pex]}] decks" \
    [expr {$nmc == [dict get $p mc_decks_sch] + [dict get $p mc_decks_pex] + 2}] $nmc
check "the cross-check family's corners are the datasheet's: [join $xbench::corners {, }]" \
    [expr {[llength $xbench::corners] >= 2 && "tt" in $xbench::corners && [llength [lmap c $xbench::corners {if {$c ni [kit::corners]} {set c} else continue}]] == 0}]

# -- dsp: the spectrum and the statistics behind the sfdr and offset_sigma rows --------------------
proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }
foreach {q df ref} {0.025 99 73.361 0.975 99 128.422 0.025 29 16.047 0.975 29 45.722 0.025 4 0.4844 0.975 4 11.143} {
    set v [dsp::chi2_quantile $q $df]
    check "chi-square quantile q=$q df=$df = $ref (table)" [near $v $ref [expr {2e-4 * $ref}]] "got $v"
}
# a coherent record: fundamental amplitude a in bin k of n, harmonics {order dBc phase}, a DC offset
proc record {n k a harms {dc 0.0}} {
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {$dc + $a * sin(2 * 3.14159265358979 * $k * $i / $n + 0.3)}]
        foreach {h dbc ph} $harms {
            set v [expr {$v + $a * pow(10, $dbc / 20.0) * sin(2 * 3.14159265358979 * $h * $k * $i / $n + $ph)}]
        }
        lappend x $v
    }
    return $x
}
set r [dsp::sfdr [record 64 7 0.2 {3 -60 0.1 2 -70 0.7} 0.05] 7]
check "sfdr: HD3 -60 dBc, HD2 -70 dBc, DC offset: SFDR 60 dB" [near [dict get $r sfdr_db] 60.0 1e-6] [dict get $r sfdr_db]
check "sfdr: worst spur in bin 21, order 3" [expr {[dict get $r spur_bin] == 21 && [dict get $r spur_order] == 3}] \
    "bin [dict get $r spur_bin] order [dict get $r spur_order]"
check "sfdr: fundamental amplitude 0.2 V (peak, one-sided)" [near [dict get $r fund_v] 0.2 1e-9] [dict get $r fund_v]
set r [dsp::sfdr [record 64 7 0.2 {2 -55 0.2 3 -65 0.0}] 7]
check "sfdr: HD2 -55 dBc above HD3: SFDR 55 dB, bin 14, order 2" \
    [expr {[near [dict get $r sfdr_db] 55.0 1e-6] && [dict get $r spur_bin] == 14 && [dict get $r spur_order] == 2}] $r
# near Nyquist: tone in bin 31 of 64, HD3 folds to bin 29 (93 - 64), HD2 to bin 2
set r [dsp::sfdr [record 64 31 0.2 {3 -52 0.4}] 31]
check "sfdr: Nyquist tone, HD3 folds to bin 29" [expr {[dict get $r spur_bin] == 29 && [dict get $r spur_order] == 3 \
    && [near [dict get $r sfdr_db] 52.0 1e-6]}] $r
# sample statistics: {1 2 3 4 5}: sigma sqrt(2.5); 95 % interval sqrt(4/11.143) .. sqrt(4/0.4844) times it
set st [dsp::stats {1 2 3 4 5}]
check "stats: mean 3, sigma sqrt(2.5) (n - 1)" [expr {[near [dict get $st mean] 3.0 1e-12] && [near [dict get $st sigma] [expr {sqrt(2.5)}] 1e-12]}] $st
check "stats: 95 % interval of sigma 0.9473 .. 4.5437" \
    [expr {[near [dict get $st sigma_lo] 0.94727 2e-4] && [near [dict get $st sigma_hi] 4.5437 1e-3]}] $st

# -- the cross-check path's routines (tcl/xmeas.tcl) on the same synthetic records and on synthetic
# waveforms with known answers ----------------------------------------------------------------------
foreach {what x k sdb bin order} [list \
    "HD3 -60 dBc over HD2 -70 dBc, DC offset" [record 64 7 0.2 {3 -60 0.1 2 -70 0.7} 0.05] 7 60.0 21 3 \
    "HD2 -55 dBc over HD3 -65 dBc"            [record 64 7 0.2 {2 -55 0.2 3 -65 0.0}] 7 55.0 14 2 \
    "Nyquist tone, HD3 folds to bin 29"        [record 64 31 0.2 {3 -52 0.4}] 31 52.0 29 3] {
    set r [xmeas::sfdr $x $k]
    check "xmeas sfdr: $what: SFDR $sdb dB, bin $bin, order $order" [expr {[near [dict get $r sfdr_db] $sdb 1e-6] \
        && [dict get $r spur_bin] == $bin && [dict get $r spur_order] == $order && [near [dict get $r fund_v] 0.2 1e-9]}] $r
}
check "xmeas tone_bin: beat 221.875 MHz at 200 MHz, N 64 -> bin 7; 96.875 MHz -> 31" \
    [expr {[xmeas::tone_bin 221.875e6 200e6 64] == 7 && [xmeas::tone_bin 96.875e6 200e6 64] == 31}]
# a known Gaussian sample set: 100 Box-Muller draws (fixed seed) scaled to a sample sigma of exactly
# 1 mV: both paths give 1 mV; its 95 % interval is 1 mV x sqrt(99 / 128.422 .. 99 / 73.361) (table)
expr {srand(20261217)}
set g {}
for {set i 0} {$i < 100} {incr i} {
    lappend g [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * 3.14159265358979 * rand())}]
}
set s0 [dsp::sigma $g]
set g [lmap v $g {expr {$v / $s0 * 1e-3}}]
set st [dsp::stats $g]
lassign [xmeas::moments $g] xm xs
check "Gaussian set: dsp sigma 1 mV" [near [dict get $st sigma] 1e-3 1e-15] [dict get $st sigma]
check "Gaussian set: xmeas (Welford) sigma 1 mV, same mean" [expr {[near $xs 1e-3 1e-15] && [near $xm [dict get $st mean] 1e-15]}] "$xm $xs"
check "Gaussian set: 95 % interval 0.8780 .. 1.1617 mV" \
    [expr {[near [dict get $st sigma_lo] [expr {1e-3 * sqrt(99 / 128.422)}] 2e-7] && [near [dict get $st sigma_hi] [expr {1e-3 * sqrt(99 / 73.361)}] 2e-7]}] $st
# waveforms: a ramp's crossings, a window mean and slope, a tone's amplitude on an uneven time grid
set t {}; set v {}; set y {}
for {set i 0} {$i <= 2000} {incr i} {
    set tt [expr {$i * 1e-12 + ($i % 3) * 0.3e-12}]
    lappend t $tt; lappend v [expr {1.4 - 1.4 * $tt / 1e-9}]
    lappend y [expr {0.01 + 0.2 * sin(2 * 3.14159265358979 * 5e9 * $tt + 0.4)}]
}
check "xmeas crossings: a falling ramp crosses 0.7 V at 0.5 ns" \
    [near [lindex [xmeas::crossings $t $v 0.7 fall 0 2e-9] 0] 0.5e-9 1e-16] [xmeas::crossings $t $v 0.7 fall 0 2e-9]
check "xmeas crossings: no rising crossing on a falling ramp" [expr {[xmeas::crossings $t $v 0.7 rise 0 2e-9] eq ""}]
check "xmeas mean: ramp mean over 0.2 .. 0.6 ns is 0.84 V" [near [xmeas::mean $t $v 0.2e-9 0.6e-9] 0.84 1e-9]
check "xmeas slope: -1.4 V/ns" [near [xmeas::slope $t $v 0.2e-9 0.6e-9] -1.4e9 1e-3]
check "xmeas tone_amp: 0.2 V at 5 GHz over 9 whole cycles (uneven grid)" [near [xmeas::tone_amp $t $y 5e9 0.1e-9 1.9e-9] 0.2 1e-5]
check "xmeas window outside the record is refused" [catch {xmeas::mean $t $v 1.9e-9 2.5e-9}]
# settling: an exponential of tau_up 100 ps after the up step and tau_dn 150 ps after the down step
# (each from the track start): settled after tau ln(1 / settle_frac), the slower one the figure
set fa [dict create tf0_s 1e-9 tclk_s 5e-9 thigh_s 2.38e-9 vdd_v 1.4 up_hold 1 dn_hold 7 step_v 0.4 settle_frac 0.001]
set tu [xbench::tr $fa 1]; set td [xbench::tr $fa 7]
set t {}; set op {}; set on {}
for {set i 0} {$i <= 70000} {incr i} {
    set tt [expr {$i * 1e-12}]
    if {$tt < $tu} { set vd -0.2 } elseif {$tt < $td} { set vd [expr {0.2 - 0.4 * exp(-($tt - $tu) / 100e-12)}] } else {
        set vd [expr {-0.2 + 0.4 * exp(-($tt - $td) / 150e-12)}] }
    lappend t $tt; lappend op [expr {0.3 + $vd / 2}]; lappend on [expr {0.3 - $vd / 2}]
}
set blk [dict create time $t v(outp) $op v(outn) $on emitter_p [lrepeat [llength $t] 0.2] emitter_n [lrepeat [llength $t] 0.2] \
             v(inp) [lrepeat [llength $t] 1.0] v(inn) [lrepeat [llength $t] 1.0]]
set r [xmeas::settle $fa $blk]
foreach {tag tau sgn} {up 100e-12 1 dn 150e-12 -1} {
    check "xmeas settle: $tag = tau ln 1000 ([format %.1f [expr {$tau * log(1000) * 1e12}]] ps)" \
        [near [dict get $r settle_${tag}_s] [expr {$tau * log(1000)}] 1e-12] [dict get $r settle_${tag}_s]
    check "xmeas settle: $tag final [expr {$sgn * 0.2}] V, step [expr {$sgn * 0.4}] V" \
        [expr {[near [dict get $r final_${tag}_v] [expr {$sgn * 0.2}] 1e-9] && [near [dict get $r step_${tag}_v] [expr {$sgn * 0.4}] 1e-9]}] $r
}
check "xmeas settle: settle_s is the slower (down) step" [near [dict get $r settle_s] [expr {150e-12 * log(1000)}] 1e-12] $r
# ringing: the up step's error 0.4 e^(-x/100ps) |cos(2 pi x / 200ps)| crosses the 0.4 mV band at
# every half period: settled is its LAST crossing (found here by a dense search of the envelope's
# last lobe), not its first; the down step an exponential of 50 ps; and the settling figure the
# larger of the two in both orders (up slower here, down slower above)
proc ring_err {x} { return [expr {0.4 * exp(-$x / 100e-12) * abs(cos(2 * 3.14159265358979 * $x / 200e-12))}] }
set last 0.0
for {set i 0} {$i < 200000} {incr i} {
    set x [expr {$i * 0.01e-12}]
    if {[ring_err $x] > 0.4e-3} { set last $x }
}
set first 0.0
for {set i 0} {$i < 200000} {incr i} {
    set x [expr {$i * 0.01e-12}]
    if {[ring_err $x] <= 0.4e-3} { set first $x; break }
}
set t {}; set op {}; set on {}
for {set i 0} {$i <= 70000} {incr i} {
    set tt [expr {$i * 1e-12}]
    if {$tt < $tu} { set vd -0.2 } elseif {$tt < $td} {
        set x [expr {$tt - $tu}]
        set vd [expr {0.2 - 0.4 * exp(-$x / 100e-12) * cos(2 * 3.14159265358979 * $x / 200e-12)}]
    } else {
        set vd [expr {-0.2 + 0.4 * exp(-($tt - $td) / 50e-12)}] }
    lappend t $tt; lappend op [expr {0.3 + $vd / 2}]; lappend on [expr {0.3 - $vd / 2}]
}
set blk [dict merge $blk [dict create time $t v(outp) $op v(outn) $on]]
set r [xmeas::settle $fa $blk]
check "xmeas settle, ringing: the last crossing of the band ([format %.1f [expr {$last * 1e12}]] ps), not the first ([format %.1f [expr {$first * 1e12}]] ps)" \
    [near [dict get $r settle_up_s] $last 1.5e-12] [dict get $r settle_up_s]
check "xmeas settle: settle_s is the slower step, here the ringing up step" [near [dict get $r settle_s] [dict get $r settle_up_s] 1e-15] $r

# -- spec gate on the sfdr (>=, minimum over corners) and offset_sigma (<=, tt only) rows ----------
# results of one mode: beat records at SFDR sfdr_db(corner), Monte Carlo offsets of sigma sig_v
proc synth_results {sfdr_by_corner sig_v} {
    set res {}
    dict for {c sdb} $sfdr_by_corner {
        set d [dict create fft_n 64 fund_bin 7 fs_amp_v 0.2 fin_hz 2.21875e8]
        set i 0
        foreach v [record 64 7 0.2 [list 3 [expr {-$sdb}] 0.1]] { dict set d s$i $v; incr i }
        dict set res sfdr_beat_$c $d
    }
    # 100 offsets scaled to a sample sigma of exactly sig_v
    set z {}
    for {set i 0} {$i < 100} {incr i} { lappend z [expr {sin(1.7 * $i) + 0.3 * cos(0.37 * $i * $i)}] }
    set s [dsp::sigma $z]
    set d [dict create mc_seed 1]
    set i 0
    foreach v $z { dict set d offset_v_$i [expr {$v / $s * $sig_v}]; incr i }
    dict set res mc_tt_s0 $d
    return $res
}
proc gate_rows {sfdr_sch sfdr_pex sig_sch sig_pex} {
    global root
    set tab [lsearch -all -inline -regexp [spec::table $root] {row (sfdr|offset_sigma) }]
    set allres [dict create sch [synth_results $sfdr_sch $sig_sch] pex [synth_results $sfdr_pex $sig_pex]]
    set rows {}
    foreach r [spec::evaluate $tab $allres $::p] { dict set rows [dict get $r row] $r }
    return $rows
}
set ok3 {tt 50.05 ss_hot 50.02 ff_cold 51.0}
set rows [gate_rows $ok3 $ok3 1.99e-3 1.99e-3]
check "gate sfdr: 50.02 dB (just inside >= 50) passes" [expr {[dict get $rows sfdr status] eq "pass"}] [dict get $rows sfdr status]
check "gate sfdr: worst margin is the minimum over corners (+0.02 dB)" [near [dict get $rows sfdr worst] 0.02 1e-6] [dict get $rows sfdr worst]
check "gate offset_sigma: 1.99 mV (just inside <= 2 mV) passes" [expr {[dict get $rows offset_sigma status] eq "pass"}] [dict get $rows offset_sigma status]
check "gate offset_sigma: measured at tt only (other corners n/a)" \
    [expr {[dict get $rows offset_sigma vals sch,ss_hot] eq "n/a" && [near [dict get $rows offset_sigma vals pex,tt] 1.99e-3 1e-12]}] \
    [dict get $rows offset_sigma vals]
set rows [gate_rows $ok3 {tt 50.05 ss_hot 49.98 ff_cold 51.0} 1.99e-3 2.01e-3]
check "gate sfdr: 49.98 dB at one corner (just past >= 50) fails" [expr {[dict get $rows sfdr status] eq "FAIL"}] [dict get $rows sfdr status]
check "gate offset_sigma: 2.01 mV (just past <= 2 mV) fails" [expr {[dict get $rows offset_sigma status] eq "FAIL"}] [dict get $rows offset_sigma status]
check "gate: a failing binding row off the unmet list is an error" \
    [expr {[lsearch -glob [spec::gate $root nokit_variant [dict values $rows]] "*sfdr*not on the unmet list*"] >= 0}]

# -- devcheck: devices-only extraction vs schematic, 10 uV (volts) / 1 % (others), each side -------
proc devpair {key a b} {
    return [spec::devcheck_compare [dict create hold_tt_l0 [dict create $key $a]] [dict create hold_tt_l0 [dict create $key $b]]]
}
foreach {what key a b ok} {
    "hold step 9 uV above (just inside 10 uV)"      hs_diff_v 200e-6 209e-6 1
    "hold step 11 uV above (just past)"             hs_diff_v 200e-6 211e-6 0
    "hold step 11 uV below (just past)"             hs_p_v    200e-6 189e-6 0
    "settling 0.9 % longer (just inside 1 %)"       settle_s  1e-9   1.009e-9 1
    "settling 1.1 % shorter (just past)"            settle_s  1e-9   0.989e-9 0
    "supply current 1.1 % higher (just past)"       idd_a     1e-3   1.011e-3 0
} {
    lassign [devpair $key $a $b] lines errs
    check "devcheck: $what [expr {$ok ? "passes" : "fails"}]" [expr {$ok ? $errs eq "" : $errs ne ""}] $errs
}
lassign [spec::devcheck_compare [dict create hold_tt_l0 {hs_diff_v 0}] {}] lines errs
check "devcheck: no devices-only results fails" [expr {$errs ne ""}]

# the extraction's one-piece check (scripts/pex_connect.tcl, called by scripts/pex.sh): a net whose
# device terminal no resistor joins fails, naming the net and the piece; the same netlist joined passes
set pc [file join $root scripts pex_connect.tcl]
set rc [catch {exec tclsh $pc [file join $root tests cases pex_split.spice]} out]
check "pex_connect: a device terminal joined to nothing fails, naming it" [expr {$rc != 0 && [string match "*net B is in 2 pieces*B.t3*" $out]}] $out
set rc [catch {exec tclsh $pc [file join $root tests cases pex_joined.spice]} out]
check "pex_connect: every net in one piece passes" [expr {$rc == 0}] $out

file delete -force $tmp
finish unit
