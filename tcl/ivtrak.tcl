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
#   tclsh tcl/ivtrak.tcl unbuilt  VARIANT               the member's stages on the unmet list (layout, signoff, pex)
set ivtrak_root [file dirname [file dirname [file normalize [info script]]]]
foreach f {util kit params limits sizing netlist xschem layout cells block bench xbench dsp xmeas plot spec xcheck} {
    source [file join $ivtrak_root tcl $f.tcl]
}

proc sized {root name} { return [sized_dict [params::load $root $name]] }
# a parameter dict checked (ranges), its kit found and sized (every device limit)
proc sized_dict {p} {
    set p [params::check $p]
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
    if {[dict exists $p tg_wp_over_wn]} {
        lappend lines {*}[report_tg $p]
    } else {
        lappend lines "  predicted hold step, single-ended: charge injection [$e [dict get $p hs_ci_se_v] V], clock feedthrough [$e [dict get $p hs_cf_se_v] V], no dummy [$e [dict get $p hs_se_nodummy_v] V], with dummy |dv| <= 1/5 of that: [$e [dict get $p hs_se_pred_v] V]"
        lappend lines "  predicted hold step, differential at +FS: no dummy [$e [dict get $p hs_diff_nodummy_v] V], with dummy <= 1/5: [$e [dict get $p hs_diff_pred_v] V]; change over range <= [$e [dict get $p hs_change_pred_v] V]"
    }
    lappend lines "  predicted SFDR from the curvature of tau(v) = (Ron(v) + 1/gm) C_H, HD3 = (tau(+A) - 2 tau(0) + tau(-A)) w / 8: beat test [format %.1f [dict get $p sfdr_beat_typ_pred_db]] dB typ, [format %.1f [dict get $p sfdr_beat_worst_pred_db]] dB worst (VDD min, hot emitter); near Nyquist [format %.1f [dict get $p sfdr_nyquist_typ_pred_db]] / [format %.1f [dict get $p sfdr_nyquist_worst_pred_db]] dB"
    lappend lines "  switch-gate drivers for [$e [dict get $p sw_gate_edge_s] s] edges (kit chain t = k C / Wn + t0, loads from the floorplan): SW [$e [dict get $p SW_load_f] F] (gates [$e [dict get $p sw_gate_cap_f] F], wiring and gencells [$e [dict get $p SW_par_f] F]) Wn [lindex [dict get $p drv_wn_um] 1] um, fall [$e [dict get $p sw_fall_pred_s] s]; SWD [$e [dict get $p SWD_load_f] F] (gates [$e [dict get $p swd_gate_cap_f] F], wiring and gencells [$e [dict get $p SWD_par_f] F]) Wn [lindex [dict get $p drv_wn_um] 3] um, rise [$e [dict get $p swd_rise_pred_s] s]"
    lappend lines "  predicted settling [$e [dict get $p settle_pred_s] s] (tau typ [$e [dict get $p tau_typ_s] s]); offset sigma (HBT) [$e [dict get $p offset_sigma_pred_v] V]; IDD [$e [dict get $p idd_pred_a] A]"
    return [join $lines \n]
}

# The transmission-gate switch's hand analysis (cells::switch_tg, cells::driver_tg), printed before
# any bench: Ron of each device and of the TG over the emitter range per corner, the four devices'
# charges, how Wn and Wp are chosen, the four phases' skews and the skew budget, the predicted hold
# step and its change per corner with the pmos and without it.
proc report_tg {p} {
    set e util::eng
    set l {}
    lappend l "  TG: nmos Wn [dict get $p sw_w_um] um ([dict get $p sw_ng] fingers) = tg_wn_scale [dict get $p tg_wn_scale] x the Ron budget's [dict get $p sw_w_ron_um] um; pmos Wp [dict get $p swp_w_um] um ([dict get $p swp_ng] fingers, Wp/Wn [format %.3f [dict get $p tg_wp_over_wn]]: the hand model's zero of the hold-step change at tt, MK sized for this Wp's gates; the model's Wp there [format %.3f [expr {[dict get $p swp_w_um] + [dict get $p tg_wp_gap_um]}]] um); dummies Wn/2 [dict get $p dum_w_um] um on SWD, Wp/2 [dict get $p dump_w_um] um on SWDB"
    lappend l "  TG: the lecture's TG premise (same size, input mid-way between the rails, equal charges) does not hold: emitter [format %.3f [dict get $p ve_min_v]]..[format %.3f [dict get $p ve_max_v]] V, the lv pmos stays in weak inversion (VSG <= [format %.2f [dict get $p ve_max_v]] V, |Vtp| about 0.6 V) and brings overlap charge, no conductance"
    foreach c {tt ss_hot ff_cold} {
        set r [lmap x [dict get $p tg_ron_$c] {
            lassign $x vi rn rp rt
            format "%.3f V: n %.0f, p %s, TG %.1f ohm" $vi $rn [$e $rp ohm] $rt
        }]
        lappend l "  TG Ron at $c (corner supply, tt fits; pmos R x W from docs/tg-exploration.md): [join $r {; }]"
    }
    lappend l "  TG charges at the typical level (lecture terms): nmos channel [$e [dict get $p tg_qch_n_c] C], overlap [$e [dict get $p tg_qov_n_c] C]; nmos dummy channel [$e [dict get $p tg_qch_dn_c] C], overlaps [$e [dict get $p tg_qov_dn_c] C]; pmos channel 0 (weak inversion), overlap [$e [dict get $p tg_qov_p_c] C]; pmos dummy channel 0, overlaps [$e [dict get $p tg_qov_dp_c] C]"
    lappend l "  TG phases (driver_tg): SW chain t50 [$e [dict get $p SW_t50_pred_s] s], SWB one stage (MK Wn [lindex [dict get $p drv_kl_wn_um] 0] um) t50 [$e [dict get $p SWB_t50_pred_s] s], edge [$e [dict get $p swb_rise_pred_s] s]; predicted skew SWB - SW [$e [dict get $p sw_skew_pred_s] s], SWDB - SWD [$e [dict get $p swd_skew_pred_s] s] (ML Wn [lindex [dict get $p drv_kl_wn_um] 1] um, edge [$e [dict get $p swdb_fall_pred_s] s])"
    set lo [expr {[dict get $p tg_skew_lo_open] ? "beyond " : ""}]
    set hi [expr {[dict get $p tg_skew_hi_open] ? "beyond " : ""}]
    lappend l "  TG skew budget (hand model, the change within its limit at every corner): $lo[$e [dict get $p tg_skew_lo_s] s] .. $hi[$e [dict get $p tg_skew_hi_s] s]"
    foreach c {tt ss_hot ff_cold} {
        lappend l "  TG predicted at $c (hand model, designed skew): hold step [$e [dict get $p tg_hs_${c}_pred_v] V], change [$e [dict get $p tg_change_${c}_pred_v] V], single-ended [$e [dict get $p tg_se_${c}_pred_v] V]; without the pmos: step [$e [dict get $p tg_hs_${c}_nopmos_v] V], change [$e [dict get $p tg_change_${c}_nopmos_v] V]"
    }
    return $l
}

# Size, check and generate everything in memory first: the parameter ranges, the kit, the sizing
# with every device limit, the layout's geometry (drawn in memory), the netlists and the decks.
# Returns {p report files}: files is a dict path (under the variant folder) -> text.
proc outputs {root name} { return [outputs_of [params::load $root $name]] }
proc outputs_of {p} {
    set p [sized_dict $p]
    set rep [report $p]
    set files [dict create sizing.txt "$rep\n" sizing.dict "$p\n"]
    dict for {f t} [netlist::files $p] { dict set files [file join netlist $f] $t }
    dict for {f t} [xschem::files $p] { dict set files [file join xschem $f] $t }
    set files [dict merge $files [bench::files $p] [xbench::files $p]]
    dict for {f t} [lindex [layout::files $p] 0] { dict set files [file join layout $f] $t }
    return [list $p $rep $files]
}

# Only when all of it has passed is anything written, so a refusal leaves the build folder as it was.
proc gen {root name build} {
    lassign [outputs $root $name] p rep files
    puts $rep
    set dir [file join $build [dict get $p name]]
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
        unbuilt   {
            # unbuilt VARIANT: the member's stages on the unmet list (stage:<name>), one a line
            foreach st [spec::unbuilt $ivtrak_root $name] { puts $st }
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
