#!/usr/bin/env tclsh
# Known answers for both measurement paths: the primary decks (tcl/bench.tcl, ngspice meas,
# tcl/dsp.tcl, spec::figures) and the cross-check decks (tcl/xbench.tcl, wrdata, tcl/xmeas.tcl)
# run on th_fake (tests/cases/th_fake.spice), a behavioural block whose every figure is known
# from its parameters: a pedestal of either sign on either side, an exponential of known tau in
# each direction, a sine with known HD2 and HD3, a known droop, feedthrough, supply current,
# gate edge, offset and aperture shift. Each configuration runs the decks of the figures it
# knows, at tt, through scripts/sim.sh; every figure must land on its known answer.
#   tclsh tests/xcheck_fake.tcl            exit 1 on any miss
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set variant fast200_nmos
set p [sized $root $variant]
dict set p mc_runs_pex 3
# The short form's decks with the long form's 5 ps maximum step: the fake's gates are ramps with
# corners (0.8 x the 30 ps CK edge), which a 10 ps step cuts across (measured: edges 2-4 ps long,
# the beat test's SFDR 0.08 dB low, the timing route's aperture 20 % late without the noise record's
# breakpoints); the block's own edges are smooth, where the 10 ps step moved each figure by under
# 1 % of its limit (docs/speed.md). Every measurement line is the short form's.
dict set bench::forms short tmax_frac [expr {5e-12 / [dict get $p t_period_s]}]
set build [file join $root build tests_fake]
file delete -force $build
set cm [dict get $p vin_cm_v]
set vdd [bench::corner_vdd $p tt]
set edge $bench::clk_edge_s
# value within max(rel x |want|, abs) of want
proc known {name got want rel abs} {
    set tol [expr {max($rel * abs($want), $abs)}]
    check $name [expr {abs($got - $want) <= $tol}] "got [format %.6g $got], known [format %.6g $want] (tolerance [format %.3g $tol])"
}

# th_fake's parameters: the base set and each configuration's changes
set ch 1e-12; set tdsw 50e-12
set base [dict create vbe 0.8 cm $cm c2p 0 c2n 0 c3 0 vos 0 tdsw $tdsw ch $ch gup [expr {$ch / 20e-12}] \
              gdn [expr {$ch / 20e-12}] p0p 0 p0n 0 p1p 0 p1n 0 gft 0 ilp 0 iln 0 idd 1e-3]
set gft [expr {pow(10, -70 / 20.0)}]
set c2 0.02; set c3 0.2004; set tau_up 100e-12; set tau_dn 150e-12; set delta 10e-3
set configs [dict create \
    A [dict create p0p 300e-6 p1p 4e-3 p0n -200e-6 p1n -3e-3 vos 1e-3 gft $gft] \
    T [dict create gup [expr {$ch / $tau_up}] gdn [expr {$ch / $tau_dn}]] \
    S [dict create c2p $c2 c2n [expr {-$c2}] c3 $c3 gup [expr {$ch / 5e-12}] gdn [expr {$ch / 5e-12}]] \
    D [dict create ilp 20e-9 iln -10e-9] \
    J [dict create gup [expr {$ch / $tdsw}] gdn [expr {$ch / $tdsw}]]]
# the decks each configuration runs (primary, cross-check)
set decks {
    A {{hold_tt_l0 hold_tt_l1 hold_tt_l2 hold_tt_l3 hold_tt_l4 feedthrough_tt mc_tt_s0} {xhold_tt xfeed_tt xmc_tt}}
    T {{settle_tt} {xsettle_tt}}
    S {{sfdr_beat_tt sfdr_nyquist_tt} {xsfdr_beat_tt xsfdr_nyquist_tt}}
    D {{hold_tt_l2} {xhold_tt}}
    J {{jitter_tt} {xjit_tt_n xjit_tt_q}}
}
# J: a DC shift of delta on the noisy CK in place of the noise record (both families write the
# record with bench::noise_pwl): every sample's aperture moves by delta x edge / VDD
rename bench::noise_pwl bench::noise_pwl_record
proc bench::noise_pwl {name np nn sigma_v args} { return "$name $np $nn DC [format %.6g $sigma_v]\n" }

set template [util::read_file [file join $root tests cases th_fake.spice]]
set cell [netlist::cell $p]
set jobs {}
dict for {cfg over} $configs {
    set dir [file join $build $cfg $variant]
    set pp $p
    if {$cfg eq "J"} { dict set pp jitter_noise_v_rms $delta }
    # the fake stands in for the extracted netlist (mode pex, xpex: no bench-side wiring load)
    file mkdir [file join $dir pex]
    set par ""
    dict for {k v} [dict merge $base $over] { append par ".param $k=[format %.10g $v]\n" }
    util::write_file [file join $dir pex $cell.pex.spice] "$par[string map [list th_fake $cell] $template]"
    # (the nominal decks read <name>.nom.spice: the fake has no parallel instances, the same text)
    util::write_file [netlist::nominal_file [file join $dir pex $cell.pex.spice]] "$par[string map [list th_fake $cell] $template]"
    lassign [dict get $decks $cfg] want_p want_x
    foreach {mode gen want} [list pex bench::decks $want_p xpex xbench::decks $want_x] {
        set bd [file join $dir benches $mode]
        file mkdir $bd [file join $dir results $mode]
        util::write_file [file join $bd .spiceinit] [bench::spiceinit_text $pp]
        set list {}
        foreach d [$gen $pp $mode] {
            lassign $d deck res text
            if {[file rootname $deck] ni $want} continue
            util::write_file [file join $bd $deck] $text
            lappend list $deck
        }
        util::write_file [file join $bd decks.txt] "[join $list \n]\n"
    }
}
rename bench::noise_pwl {}
rename bench::noise_pwl_record bench::noise_pwl
# every deck of every configuration, nproc at once (scripts/sim.sh per configuration and mode)
set t0 [clock seconds]
foreach cfg [dict keys $configs] {
    foreach mode {pex xpex} {
        set env(IVTRAK_BUILD) [file join $build $cfg]
        if {[catch {exec [file join $root scripts sim.sh] $variant $mode 2>@1} out]} {
            puts $out; check "config $cfg $mode: decks ran" 0; continue
        }
        puts "config $cfg: $out"
    }
}
puts "fake decks: [expr {[clock seconds] - $t0}] s"
proc results {cfg} {
    global build variant
    set r [file join $build $cfg $variant results]
    return [list [spec::results [file join $r pex]] [xmeas::measure [file join $r xpex]]]
}

# -- A: pedestals of either sign on either side, tracked value, supply current, gate edges, HBT
#    voltages, feedthrough, the Monte Carlo offset (every run the same known value)
lassign [results A] pr xr
set a [dict get $configs A]
set lv [bench::levels $p]
set pp {}; set pn {}
foreach vd $lv {
    lappend pp [expr {[dict get $a p0p] + [dict get $a p1p] * $vd / 2.0}]
    lappend pn [expr {[dict get $a p0n] + [dict get $a p1n] * (-$vd / 2.0 + [dict get $a vos])}]
}
check "A: the levels give pedestals of both signs on both sides (P: $pp; N: $pn)" \
    [expr {[tcl::mathfunc::min {*}$pp] < 0 && [tcl::mathfunc::max {*}$pp] > 0 && [tcl::mathfunc::min {*}$pn] < 0 && [tcl::mathfunc::max {*}$pn] > 0}]
set j 0
foreach vd $lv {
    set hsp [expr {[dict get $a p0p] + [dict get $a p1p] * $vd / 2.0}]
    set hsn [expr {[dict get $a p0n] + [dict get $a p1n] * (-$vd / 2.0 + [dict get $a vos])}]
    set trk [expr {$vd - [dict get $a vos] + $gft * $vd}]
    foreach {key want} [list hs_p_v $hsp hs_n_v $hsn hs_diff_v [expr {$hsp - $hsn}] vod_track_v $trk] {
        known "A level $vd: primary $key" [dict get $pr hold_tt_l$j $key] $want 0.01 1e-6
        known "A level $vd: cross   $key" [dict get $xr xhold_tt l${j}_$key] $want 0.01 1e-6
    }
    set iw [expr {[dict get $base idd] + [dict get $p ibias_a]}]
    known "A level $vd: primary idd_a" [dict get $pr hold_tt_l$j idd_a] $iw 0.002 0
    known "A level $vd: cross   idd_a" [dict get $xr xhold_tt l${j}_idd_a] $iw 0.002 0
    foreach key {sw_fall_s sw_rise_s swd_rise_s swd_fall_s} {
        known "A level $vd: primary $key (0.8 x the CK edge)" [dict get $pr hold_tt_l$j $key] [expr {0.8 * $edge}] 0.02 0
        known "A level $vd: cross   $key (0.8 x the CK edge)" [dict get $xr xhold_tt l${j}_$key] [expr {0.8 * $edge}] 0.02 0
    }
    incr j
}
set emin [expr {$cm - [dict get $p vin_fs_diff_pp_v] / 4.0 - [dict get $base vbe]}]
set pf [spec::figures $pr tt]; set xf [xmeas::figures $xr tt]
foreach {key want} [list vce_max_v [expr {$vdd - $emin}] vcb_max_v [expr {$vdd - ($cm - [dict get $p vin_fs_diff_pp_v] / 4.0)}]] {
    known "A: primary $key" [dict get $pf $key] $want 1e-4 1e-6
    known "A: cross   $key" [dict get $xf $key] $want 1e-4 1e-6
}
# the figures of the corner: each path's own aggregation of the same known levels
set hs {}
foreach vd $lv {
    lappend hs [expr {[dict get $a p0p] + [dict get $a p1p] * $vd / 2.0 - ([dict get $a p0n] + [dict get $a p1n] * (-$vd / 2.0 + [dict get $a vos]))}]
}
set hsmax [tcl::mathfunc::max {*}[lmap v $hs {expr {abs($v)}}]]
foreach {key want} [list hold_step_v $hsmax hold_step_change_v [expr {[tcl::mathfunc::max {*}$hs] - [tcl::mathfunc::min {*}$hs]}]] {
    known "A: primary figure $key" [dict get $pf $key] $want 0.01 1e-6
    known "A: cross   figure $key" [dict get $xf $key] $want 0.01 1e-6
}
known "A: primary feedthrough -70 dB" [dict get $pr feedthrough_tt feedthrough_db] -70.0 0 0.05
known "A: cross   feedthrough -70 dB" [dict get $xr xfeed_tt feedthrough_db] -70.0 0 0.05
set off [expr {-[dict get $a vos] + [dict get $a p0p] - ([dict get $a p0n] + [dict get $a p1n] * [dict get $a vos])}]
set po [spec::values_prefix $pr mc_tt_s0 offset_v_]
check "A: primary Monte Carlo wrote 3 runs" [expr {[llength $po] == 3}] $po
foreach v $po { known "A: primary Monte Carlo offset" $v $off 0.01 1e-6 }
foreach i {0 1 2} { known "A: cross   Monte Carlo offset run $i" [dict get $xr xmc_tt offset_v_$i] $off 0.01 1e-6 }

# -- T: settling of a known exponential, tau_up 100 ps and tau_dn 150 ps: the switch closes tdsw
#    after CK's 50 % rise, the error starts at the full 0.4 V step
lassign [results T] pr xr
set step [expr {[dict get $p vin_fs_diff_pp_v]}]
foreach {tag tau sgn} [list up $tau_up 1 dn $tau_dn -1] {
    set want [expr {$tdsw + $tau * log(1.0 / [dict get $p settle_frac])}]
    known "T: primary settle_${tag}_s = tdsw + tau ln(1000)" [dict get $pr settle_tt settle_${tag}_s] $want 0.005 0
    known "T: cross   settle_${tag}_s = tdsw + tau ln(1000)" [dict get $xr xsettle_tt settle_${tag}_s] $want 0.005 0
    known "T: primary final_${tag}_v" [dict get $pr settle_tt final_${tag}_v] [expr {$sgn * $step / 2.0}] 1e-4 0
    known "T: cross   final_${tag}_v" [dict get $xr xsettle_tt final_${tag}_v] [expr {$sgn * $step / 2.0}] 1e-4 0
}
known "T: primary settle_s is the slower direction" [dict get $pr settle_tt settle_s] [dict get $pr settle_tt settle_dn_s] 1e-9 0
known "T: cross   settle_s is the slower direction" [dict get $xr xsettle_tt settle_s] [dict get $xr xsettle_tt settle_dn_s] 1e-9 0

# -- S: a sine with known HD2 (-60 dBc) above HD3 (-66 dBc): SFDR 60 dB, spur order 2, in the
#    beat test (bin 7: HD2 in bin 14) and near Nyquist (bin 31: HD2 folds to bin 2)
lassign [results S] pr xr
set a1 [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
set fund [expr {2 * $a1 + 1.5 * $c3 * pow($a1, 3)}]
set hd2 [expr {2 * $c2 * $a1 * $a1 / 2.0}]
set hd3 [expr {$c3 * pow($a1, 3) / 2.0}]
set sfdr [expr {20 * log10($fund / max($hd2, $hd3))}]
check "S: HD2 is the larger spur (HD2 [format %.1f [expr {20*log10($hd2/$fund)}]] dBc, HD3 [format %.1f [expr {20*log10($hd3/$fund)}]] dBc)" [expr {$hd2 > $hd3}]
foreach {kind bin spurbin} {beat 7 14 nyquist 31 2} {
    set sp [spec::sfdr_of $pr sfdr_${kind}_tt]
    known "S $kind: primary SFDR" [dict get $sp sfdr_db] $sfdr 0 0.05
    known "S $kind: cross   SFDR" [dict get $xr xsfdr_${kind}_tt sfdr_db] $sfdr 0 0.05
    known "S $kind: primary fundamental" [dict get $sp fund_v] $fund 0.002 0
    known "S $kind: cross   fundamental" [dict get $xr xsfdr_${kind}_tt fund_v] $fund 0.002 0
    check "S $kind: primary spur bin $spurbin, order 2" [expr {[dict get $sp spur_bin] == $spurbin && [dict get $sp spur_order] == 2}] $sp
    check "S $kind: cross   spur bin $spurbin, order 2" \
        [expr {[dict get $xr xsfdr_${kind}_tt spur_bin] == $spurbin && [dict get $xr xsfdr_${kind}_tt spur_order] == 2}] [dict get $xr xsfdr_${kind}_tt]
}

# -- D: droop d(vod)/dt = -(ilp - iln) / ch
lassign [results D] pr xr
set dd [dict get $configs D]
set droop [expr {-([dict get $dd ilp] - [dict get $dd iln]) / $ch}]
known "D: primary droop" [dict get $pr hold_tt_l2 droop_v_per_s] $droop 0.01 0
known "D: cross   droop" [dict get $xr xhold_tt l2_droop_v_per_s] $droop 0.01 0
known "D: primary figure droop (magnitude)" [dict get [spec::figures $pr tt] droop_v_per_s] [expr {abs($droop)}] 0.01 0
known "D: cross   figure droop (magnitude)" [dict get [xmeas::figures $xr tt] droop_v_per_s] [expr {abs($droop)}] 0.01 0

# -- J: a DC shift delta on the noisy CK moves every aperture by delta x edge / VDD (later, on the
#    falling CK). The primary's held-value route divides by the held node's slope over the 20 ps
#    before SW's 90 % crossing, about 20 ps before the fake's switch turns off (at 50 %): on the
#    samples at the steepest phase (|tan| 1.7) measured -8.5 %, so its samples are held to 10 %
#    and so is their rms (the deck's 5 ps steps over the 26 ps turn-off cost about 1 %; the short
#    form's five samples all lie on one sweep of the sine's steep half, measured -8.5 .. -3 % each
#    and -5.5 % in the rms, where the long form's 12, on both sweeps, gave under 5 %); the
#    timing route (interpolated crossings of the gate) to 2 %. A factor of 2 or a sign fails either.
lassign [results J] pr xr
set dt [expr {$delta * $edge / $vdd}]
set ks [lsearch -all -inline -glob [dict keys [dict get $pr jitter_tt]] jit_dt_*]
set nj [dict get [bench::jitter_stim $p] n]
check "J: primary wrote every sample (the stimulus puts all $nj at steep phases)" [expr {[llength $ks] == $nj}] $ks
foreach k $ks {
    known "J: primary sample $k" [dict get $pr jitter_tt $k] $dt 0.10 0
    known "J: cross   sample $k" [dict get $xr xjit_tt dt_[string range $k 7 end]] $dt 0.02 0
}
known "J: primary jitter" [dict get $pr jitter_tt jitter_s] $dt 0.10 0
known "J: cross   jitter" [dict get $xr xjit_tt jitter_s] $dt 0.02 0
# the primary's CK edges, measured in its jitter deck, on the schedule the cross-check's jitter
# decks use (xcheck::schedule_pairs): every sampled fall and the rise before it, within 0.5 ps
set sp [xcheck::schedule_pairs $pr tt $p]
check "J: schedule pairs, a fall and a rise per sample" [expr {[llength $sp] == 2 * $nj}] [llength $sp]
foreach pair $sp {
    lassign $pair group item pv xv kind
    known "J: $item on the schedule" $pv $xv 0 0.5e-12
}

finish xcheck_fake
