#!/usr/bin/env tclsh
# ivtrak: generator of differential track-and-hold front ends on IHP SG13G2.
#   tclsh tcl/ivtrak.tcl gen      VARIANT [BUILD_DIR]   size, print the hand hold step, write netlists,
#                                                       benches and the Magic layout script
#   tclsh tcl/ivtrak.tcl size     VARIANT               size and print only (writes nothing)
#   tclsh tcl/ivtrak.tcl datasheet VARIANT [BUILD_DIR]  hold measured figures against spec/ (see spec.tcl)
#   tclsh tcl/ivtrak.tcl check    VARIANT BUILD_DIR MODE  gate one mode of a build (exit 2 on findings)
#   tclsh tcl/ivtrak.tcl devcheck VARIANT [BUILD_DIR]   devices-only extraction vs schematic (exit 2)
#   tclsh tcl/ivtrak.tcl xcheck   VARIANT [BUILD_DIR]   cross-check decks vs the primary benches (exit 2)
#   tclsh tcl/ivtrak.tcl unmet    [BUILD_DIR]           print the unmet list and gate it over the family (exit 2)
set ivtrak_root [file dirname [file dirname [file normalize [info script]]]]
foreach f {util kit params limits sizing netlist layout cells block bench xbench dsp xmeas plot spec xcheck} {
    source [file join $ivtrak_root tcl $f.tcl]
}

proc sized {root name} {
    set p [params::check [params::load $root $name]]
    kit::require [dict get $p kit]
    return [sizing::all $p]
}

proc report {p} {
    set e util::eng
    set lines {}
    lappend lines "ivtrak [dict get $p name]: hand sizing (lecture: Sample/Holds, MOS Sample-and-Holds Basics)"
    lappend lines "  period [$e [dict get $p t_period_s] s], track [$e [dict get $p t_track_s] s], tau budget [$e [dict get $p tau_max_s] s] ([format %.2f [dict get $p n_tau]] tau x margin [dict get $p settle_margin])"
    lappend lines "  C_H [$e [dict get $p ch_f] F] per side ([dict get $p ch_units_per_side] x cap_cmim [dict get $p ch_unit_um] um square; kT/C needs [$e [dict get $p ch_min_f] F])"
    lappend lines "  tail [$e [dict get $p itail_a] A] per side ([dict get $p tail_units] mirror units of [$e [dict get $p mirror_unit_a] A], W [dict get $p mirror_w_um] um L [dict get $p mirror_l_um] um; slew needs [$e [dict get $p itail_req_a] A])"
    lappend lines "  EF: [dict get $p ef_n_per_side] x npn13G2 Nx=[dict get $p ef_nx] per side at [$e [dict get $p ic_per_hbt_a] A]; emitter [format %.3f [dict get $p ve_min_v]]..[format %.3f [dict get $p ve_max_v]] V (typ [format %.3f [dict get $p ve_typ_v]] V)"
    lappend lines "  switch W1 [dict get $p sw_w_um] um L [dict get $p sw_l_um] um (Ron worst [format %.0f [dict get $p ron_worst_ohm]] ohm <= [format %.0f [dict get $p ron_max_ohm]] ohm), dummy W2 = W1/2 = [dict get $p dum_w_um] um"
    lappend lines "  HBT VCE max [format %.3f [expr {[dict get $p vdd_max_v] - [dict get $p ve_min_v]}]] V (limit [kit::get [dict get $p kit] hbt_vce_max_v] V; guaranteed BVCEO [kit::get [dict get $p kit] hbt_bvceo_min_v] V)"
    lappend lines "  predicted hold step, single-ended: charge injection [$e [dict get $p hs_ci_se_v] V], clock feedthrough [$e [dict get $p hs_cf_se_v] V], no dummy [$e [dict get $p hs_se_nodummy_v] V], with dummy |dv| <= 1/5 of that: [$e [dict get $p hs_se_pred_v] V]"
    lappend lines "  predicted hold step, differential at +FS: no dummy [$e [dict get $p hs_diff_nodummy_v] V], with dummy <= 1/5: [$e [dict get $p hs_diff_pred_v] V]; change over range <= [$e [dict get $p hs_change_pred_v] V]"
    lappend lines "  predicted SFDR from the curvature of tau(v) = (Ron(v) + 1/gm) C_H, HD3 = (tau(+A) - 2 tau(0) + tau(-A)) w / 8: beat test [format %.1f [dict get $p sfdr_beat_typ_pred_db]] dB typ, [format %.1f [dict get $p sfdr_beat_worst_pred_db]] dB worst (VDD min, hot emitter); near Nyquist [format %.1f [dict get $p sfdr_nyquist_typ_pred_db]] / [format %.1f [dict get $p sfdr_nyquist_worst_pred_db]] dB"
    lappend lines "  switch-gate drivers for [$e [dict get $p sw_gate_edge_s] s] edges (kit chain t = k C / Wn + t0, loads from the floorplan): SW [$e [dict get $p SW_load_f] F] (gates [$e [dict get $p sw_gate_cap_f] F], wiring and gencells [$e [dict get $p SW_par_f] F]) Wn [lindex [dict get $p drv_wn_um] 1] um, fall [$e [dict get $p sw_fall_pred_s] s]; SWD [$e [dict get $p SWD_load_f] F] (gates [$e [dict get $p swd_gate_cap_f] F], wiring and gencells [$e [dict get $p SWD_par_f] F]) Wn [lindex [dict get $p drv_wn_um] 3] um, rise [$e [dict get $p swd_rise_pred_s] s]"
    lappend lines "  predicted settling [$e [dict get $p settle_pred_s] s] (tau typ [$e [dict get $p tau_typ_s] s]); offset sigma (HBT) [$e [dict get $p offset_sigma_pred_v] V]; IDD [$e [dict get $p idd_pred_a] A]"
    return [join $lines \n]
}

# Size, check and generate everything in memory first: the parameter ranges, the kit, the sizing
# with every device limit, the layout's geometry (drawn in memory), the netlists and the decks.
# Only when all of it has passed is anything written, so a refusal leaves the build folder as it was.
proc gen {root name build} {
    set p [sized $root $name]
    set name [dict get $p name]
    set rep [report $p]
    set files [dict create sizing.txt "$rep\n" sizing.dict "$p\n"]
    dict for {f t} [netlist::files $p] { dict set files [file join netlist $f] $t }
    set files [dict merge $files [bench::files $p] [xbench::files $p]]
    dict for {f t} [lindex [layout::files $p] 0] { dict set files [file join layout $f] $t }
    puts $rep
    set dir [file join $build $name]
    util::write_files $dir $files
    puts "ivtrak: wrote $dir"
}

proc main {argv} {
    global ivtrak_root
    lassign $argv cmd name build mode
    if {$build eq ""} { set build [file join $ivtrak_root build] }
    switch -- $cmd {
        gen       { gen $ivtrak_root $name $build }
        size      { puts [report [sized $ivtrak_root $name]] }
        datasheet { spec::datasheet $ivtrak_root $name $build }
        check     {
            # check VARIANT BUILD_DIR MODE: print each row's status and the gate's findings
            set errs [spec::check $ivtrak_root $name $build $mode]
            puts "gate: [join $errs "\ngate: "]"
            if {[llength $errs]} { exit 2 }
        }
        devcheck  {
            # devcheck VARIANT [BUILD_DIR]: devices-only extraction vs schematic (spec::devcheck)
            set errs [spec::devcheck $name $build]
            if {[llength $errs]} { puts "devcheck: FAIL\n  [join $errs "\n  "]"; exit 2 }
            puts "devcheck $name: devices-only extraction within 10 uV / 1 % of the schematic at tt"
        }
        unmet     {
            # unmet [BUILD_DIR]: the whole list against the family, the faults and the release
            if {$name ne ""} { set build $name }
            set errs [spec::unmet_check $ivtrak_root $build]
            if {[llength $errs]} { puts "unmet: FAIL\n  [join $errs "\n  "]"; exit 2 }
            puts "unmet: the list holds every member, row and fault not built or met, and nothing else"
        }
        xcheck    {
            # xcheck VARIANT [BUILD_DIR]: the cross-check family against the primary benches
            if {[xcheck::run $name $build]} { puts "xcheck: FAIL"; exit 2 }
        }
        default   { error "usage: ivtrak.tcl gen|size|datasheet|check|devcheck|xcheck|unmet VARIANT|FILE.tcl \[BUILD_DIR \[MODE\]\]" }
    }
}

if {[info exists ::ivtrak_nomain]} return
if {[catch {main $argv} msg]} {
    puts stderr $msg
    exit 1
}
