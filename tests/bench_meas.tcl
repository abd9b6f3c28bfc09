#!/usr/bin/env tclsh
# The primary benches' own extremes on known waveforms, in both orders: the HBT VCE and VCB lines
# (bench::vce_lines: the largest over the whole transient of each side, then of both sides) run
# in ngspice on a stand-in block whose emitters and inputs follow PWL sources, with the lowest
# emitter (the largest VCE) on either side, early or late in the record, so that a min taken for a
# max on either side, or a side dropped, fails.
#   tclsh tests/bench_meas.tcl      exit 1 on any failed check
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set p [sized $root fast200_nmos]
set tmp [file join $root build tests_bench_meas]
file delete -force $tmp
file mkdir $tmp
util::write_file [file join $tmp .spiceinit] [bench::spiceinit_text $p]
# the stand-in block: the emitter nodes (by their roles' names) and nothing else of the cell
set ep [string tolower [block::role $p emitter_P]]; set en [string tolower [block::role $p emitter_N]]
set vdd 1.4
set n 0
# {case: P emitter PWL, N emitter PWL, INP PWL, INN PWL, want VCE, want VCB}
foreach {what pe ne pi ni} {
    "P lowest, early" {0 0.10 1n 0.30 9n 0.30} {0 0.25 9n 0.25} {0 0.90 1n 1.10 9n 1.1} {0 1.0 9n 1.0}
    "P lowest, late"  {0 0.30 8n 0.30 9n 0.10} {0 0.25 9n 0.25} {0 1.1 8n 1.1 9n 0.90} {0 1.0 9n 1.0}
    "N lowest, early" {0 0.25 9n 0.25} {0 0.10 1n 0.30 9n 0.30} {0 1.0 9n 1.0} {0 0.90 1n 1.10 9n 1.1}
    "N lowest, late"  {0 0.25 9n 0.25} {0 0.30 8n 0.30 9n 0.10} {0 1.0 9n 1.0} {0 1.1 8n 1.1 9n 0.90}
} {
    incr n
    set pins {}
    set t "* bench_meas case $n: $what\n"
    append t ".subckt standin [join $netlist::pins]\nVEP $ep 0 pwl($pe)\nVEN $en 0 pwl($ne)\nRL1 $ep 0 1k\nRL2 $en 0 1k\n.ends\n"
    append t "[netlist::instance XDUT $p [dict create INP inp INN inn OUTP outp OUTN outn CK ck CKDB ckdb IBIAS ibias VDD vdd VSS vss]]\n" 
    set t [string map [list " [netlist::cell $p]\n" " standin\n"] $t]
    append t "VDD vdd 0 $vdd\nVSS vss 0 0\nVINP inp 0 pwl($pi)\nVINN inn 0 pwl($ni)\n"
    append t "RO1 outp 0 1k\nRO2 outn 0 1k\nRC1 ck 0 1k\nRC2 ckdb 0 1k\nRB ibias 0 1k\n"
    append t [bench::control_head r$n.txt]
    append t "tran 10p 10n\n"
    append t [bench::vce_lines $p]
    append t ".endc\n.end\n"
    util::write_file [file join $tmp c$n.sp] $t
    set rc [catch {exec sh -c "cd [list $tmp] && PDK=ihp-sg13g2 ngspice -b c$n.sp" 2>@1} out]
    set r {}
    if {[file exists [file join $tmp r$n.txt]]} {
        foreach line [split [util::read_file [file join $tmp r$n.txt]] \n] {
            if {[llength $line] == 2} { dict set r {*}$line }
        }
    }
    check "vce_lines, $what: VCE max = VDD - lowest emitter = 1.3 V" \
        [expr {[dict exists $r vce_max_v] && abs([dict get $r vce_max_v] - 1.3) < 1e-4}] $r
    check "vce_lines, $what: VCB max = VDD - lowest input = 0.5 V" \
        [expr {[dict exists $r vcb_max_v] && abs([dict get $r vcb_max_v] - 0.5) < 1e-4}] $r
}

# -- settling (bench::settle_deck, its own measurement lines and clocks) on a stand-in block whose
# differential output is known: one step rings, crossing the 0.1 % band many times (settled at its
# LAST crossing), the other is a plain exponential of 50 ps; the slower one is the figure, each
# order once. The stand-in's outputs are PWL sources from the step times the deck's clocks give.
proc ring_x {tau per tol} {
    set last 0.0
    for {set i 0} {$i < 300000} {incr i} {
        set x [expr {$i * 0.01e-12}]
        if {0.4 * exp(-$x / $tau) * abs(cos(2 * 3.14159265358979 * $x / $per)) > $tol} { set last $x }
    }
    return $last
}
set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
set tol [expr {[dict get $p settle_frac] * 4.0 * $a}]
set t1 [bench::t_track_start $p 4]; set t2 [bench::t_track_start $p 11]
set xring [ring_x 100e-12 200e-12 $tol]
set xexp [expr {50e-12 * log(0.4 / $tol)}]
foreach {what ringing} {"up step ringing, down plain" up "down step ringing, up plain" dn} {
    incr n
    # vod(t): -0.2 before t1, then the up step's waveform, from t2 the down step's
    set pts {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-12}]
        set e [expr {$ringing eq "up" ? exp(-$t / 100e-12) * cos(2 * 3.14159265358979 * $t / 200e-12) : exp(-$t / 50e-12)}]
        lappend pts [expr {$t1 + $t}] [expr {0.2 - 0.4 * $e}]
    }
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-12}]
        set e [expr {$ringing eq "dn" ? exp(-$t / 100e-12) * cos(2 * 3.14159265358979 * $t / 200e-12) : exp(-$t / 50e-12)}]
        lappend pts [expr {$t2 + $t}] [expr {-0.2 + 0.4 * $e}]
    }
    set pp "0 0.2 [bench::fmt $t1] 0.2"; set pn "0 0.4 [bench::fmt $t1] 0.4"
    foreach {t v} [lrange $pts 2 end] {
        append pp " [format %.6g $t] [format %.6g [expr {0.3 + $v / 2}]]"
        append pn " [format %.6g $t] [format %.6g [expr {0.3 - $v / 2}]]"
    }
    set sub ".subckt [netlist::cell $p] [join $netlist::pins]\n"
    append sub "VOP [string tolower OUTP] 0 pwl($pp)\nVON [string tolower OUTN] 0 pwl($pn)\n"
    foreach node [list $ep $en sw swd ckb1 ckd1] { append sub "R_$node $node 0 1k\n" }
    append sub "VEP1 $ep 0 0.3\nVEN1 $en 0 0.3\n.ends\n"
    set deck [bench::settle_deck $p tt sch r$n.txt]
    regsub -line {^\.include .*$} $deck "" deck
    # the pins in the subckt are OUTP/OUTN: their nodes inside are named by the pin
    set sub [string map [list "VOP outp 0" "VOP OUTP 0" "VON outn 0" "VON OUTN 0"] $sub]
    util::write_file [file join $tmp s$n.sp] "* bench_meas settle case $n: $what\n$sub$deck"
    catch {exec sh -c "cd [list $tmp] && PDK=ihp-sg13g2 ngspice -b s$n.sp" 2>@1} out
    set r {}
    if {[file exists [file join $tmp r$n.txt]]} {
        foreach line [split [util::read_file [file join $tmp r$n.txt]] \n] { if {[llength $line] == 2} { dict set r {*}$line } }
    }
    set want_ring $xring
    set su [expr {[dict exists $r settle_up_s] ? [dict get $r settle_up_s] : "missing"}]
    set sd [expr {[dict exists $r settle_dn_s] ? [dict get $r settle_dn_s] : "missing"}]
    set wu [expr {$ringing eq "up" ? $xring : $xexp}]; set wd [expr {$ringing eq "dn" ? $xring : $xexp}]
    check "settle_deck, $what: up step settled at [format %.1f [expr {$wu * 1e12}]] ps from the track start (the last crossing)" \
        [expr {$su ne "missing" && abs($su - $wu) < 6e-12}] "got $su"
    check "settle_deck, $what: down step settled at [format %.1f [expr {$wd * 1e12}]] ps" \
        [expr {$sd ne "missing" && abs($sd - $wd) < 6e-12}] "got $sd"
    check "settle_deck, $what: the figure is the slower step ([format %.1f [expr {$xring * 1e12}]] ps)" \
        [expr {[dict exists $r settle_s] && abs([dict get $r settle_s] - $xring) < 6e-12}] $r
}

# -- feedthrough (bench::feedthrough_deck, its own lines): the stand-in's outputs carry the input
# tone at -60 dB (and a different offset on each side); the figure is the outputs' peak-to-peak
# over the inputs', so a min taken for a max on either one fails
incr n
set fin [expr {0.45 * [dict get $p fclk_hz]}]
set deck [bench::feedthrough_deck $p tt sch r$n.txt]
regsub -line {^\.include .*$} $deck "" deck
set sub ".subckt [netlist::cell $p] [join $netlist::pins]\n"
append sub "VOP OUTP 0 sin(0.31 [format %.6g [expr {1e-3 * $a}]] [format %.6g $fin])\n"
append sub "VON OUTN 0 sin(0.29 [format %.6g [expr {-1e-3 * $a}]] [format %.6g $fin])\n"
foreach node [list $ep $en sw swd ckb1 ckd1] { append sub "R_$node $node 0 1k\n" }
append sub "VEP1 $ep 0 0.3\nVEN1 $en 0 0.3\n.ends\n"
util::write_file [file join $tmp f$n.sp] "* bench_meas feedthrough case\n$sub$deck"
catch {exec sh -c "cd [list $tmp] && PDK=ihp-sg13g2 ngspice -b f$n.sp" 2>@1} out
set r {}
if {[file exists [file join $tmp r$n.txt]]} {
    foreach line [split [util::read_file [file join $tmp r$n.txt]] \n] { if {[llength $line] == 2} { dict set r {*}$line } }
}
check "feedthrough_deck: the output tone at -60 dB of the input's reads -60 dB (peak-to-peak over whole periods)" \
    [expr {[dict exists $r feedthrough_db] && abs([dict get $r feedthrough_db] + 60.0) < 0.05}] $r

if {!$failures} { file delete -force $tmp }
finish bench_meas
