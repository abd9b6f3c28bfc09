# spec: hold the measured figures of every corner (schematic and post-layout) against the
# specification table (spec/spec.tsv), check the unmet list (spec/unmet.tsv), write the datasheet.
namespace eval spec {
    variable modes {sch pex}

    proc read_tsv {path ncol} {
        set rows {}
        foreach line [split [util::read_file $path] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            set f [split $line \t]
            if {[llength $f] != $ncol} { error "spec: $path: expected $ncol tab-separated fields: $line" }
            lappend rows $f
        }
        return $rows
    }

    proc table {root} {
        set out {}
        foreach f [read_tsv [file join $root spec spec.tsv] 10] {
            lassign $f row kind figure cmp limit unit brief revised corners def
            if {$kind ni {binding stretch}} { error "spec: row $row: kind '$kind'" }
            if {$cmp ni {<= >=}} { error "spec: row $row: comparison '$cmp'" }
            if {$corners eq "all"} {
                set corners [kit::corners]
            } else {
                set corners [split $corners ,]
                foreach c $corners {
                    if {$c ni [kit::corners]} { error "spec: row $row: unknown corner '$c'" }
                }
            }
            lappend out [dict create row $row kind $kind figure $figure cmp $cmp limit $limit unit $unit \
                             brief $brief revised $revised corners $corners def $def]
        }
        return $out
    }

    # A limit may differ from the brief's figure once, by a factor of 2 at most (6 dB for dB rows),
    # and only with a written reason in the 'revised' column.
    proc check_revisions {tab} {
        foreach r $tab {
            set b [dict get $r brief]; set l [dict get $r limit]
            if {$b eq "-" || $b == $l} continue
            if {[dict get $r revised] eq "-"} {
                error "spec: row [dict get $r row]: limit $l differs from the brief's $b without a written reason"
            }
            if {[dict get $r unit] eq "dB"} {
                if {abs($l - $b) > 6.0} { error "spec: row [dict get $r row]: limit moved more than 6 dB from the brief" }
            } elseif {$b == 0 || $l / $b > 2.0 || $l / $b < 0.5} {
                error "spec: row [dict get $r row]: limit moved more than a factor of 2 from the brief"
            }
        }
    }

    proc unmet {root variant} {
        set out {}
        foreach f [read_tsv [file join $root spec unmet.tsv] 3] {
            lassign $f v row reason
            if {$v eq $variant} { dict set out $row $reason }
        }
        return $out
    }

    # results/<mode>/<deck>.txt -> dict deck -> dict key -> value
    proc results {dir} {
        set out {}
        foreach f [lsort [glob -nocomplain -directory $dir *.txt]] {
            set d {}
            foreach line [split [util::read_file $f] \n] {
                if {$line eq "" || [string index $line 0] eq "#"} continue
                lassign $line k v
                if {![string is double -strict $v]} { error "spec: $f: '$k' is not a number: $v" }
                dict set d $k $v
            }
            dict set out [file rootname [file tail $f]] $d
        }
        return $out
    }

    proc values {res pattern key} {
        set out {}
        dict for {deck d} $res {
            if {[string match $pattern $deck] && [dict exists $d $key]} { lappend out [dict get $d $key] }
        }
        return $out
    }

    proc absmax {l} { set m 0.0; foreach v $l { set m [expr {max($m, abs($v))}] }; return $m }
    proc lmax {l} { return [tcl::mathfunc::max {*}$l] }
    proc lmin {l} { return [tcl::mathfunc::min {*}$l] }

    # values of every key that starts with prefix, in the decks that match pattern (deck order,
    # then key order: Monte Carlo runs of several seeds in one list)
    proc values_prefix {res pattern prefix} {
        set out {}
        dict for {deck d} $res {
            if {![string match $pattern $deck]} continue
            set keys [lsearch -all -inline -glob [dict keys $d] $prefix*]
            foreach k [lsort -dictionary $keys] { lappend out [dict get $d $k] }
        }
        return $out
    }

    # the held samples of one SFDR deck, in order, and its fundamental bin; "" without the deck
    proc sfdr_record {res deck} {
        if {![dict exists $res $deck]} { return "" }
        set d [dict get $res $deck]
        set n [expr {int([dict get $d fft_n])}]
        set x {}
        for {set i 0} {$i < $n} {incr i} {
            if {![dict exists $d s$i]} { error "spec: $deck: held sample s$i missing" }
            lappend x [dict get $d s$i]
        }
        return [list $x [expr {int([dict get $d fund_bin])}] [dict get $d fs_amp_v]]
    }

    # the spectrum of one SFDR deck (dsp::sfdr) or "" without the deck
    proc sfdr_of {res deck} {
        set r [sfdr_record $res $deck]
        if {$r eq ""} { return "" }
        lassign $r x k fs
        return [dict merge [dsp::sfdr $x $k] [dict create fs_amp_v $fs fund_bin $k]]
    }

    # Monte Carlo offsets of one corner (every seed's deck), "" without decks
    proc mc_offsets {res c} { return [values_prefix $res mc_${c}_s* offset_v_] }

    # figures of one corner from one mode's results; a figure with no decks is absent.
    # "<figure>:note" keys carry what the datasheet prints beside a value (spur order, interval).
    proc figures {res c} {
        set f {}
        set hs [values $res hold_${c}_l* hs_diff_v]
        if {[llength $hs]} {
            dict set f hold_step_v [absmax $hs]
            dict set f hold_step_change_v [expr {[lmax $hs] - [lmin $hs]}]
            dict set f hold_step_se_v [absmax [concat [values $res hold_${c}_l* hs_p_v] [values $res hold_${c}_l* hs_n_v]]]
            dict set f idd_a [lmax [values $res hold_${c}_l* idd_a]]
            dict set f droop_v_per_s [absmax [values $res hold_${c}_l* droop_v_per_s]]
        }
        # switch-gate edges: SW falling at the hold start (the same in every hold deck: the worst)
        set sf [values $res hold_${c}_l* sw_fall_s]
        if {[llength $sf]} {
            dict set f sw_fall_max_s [lmax $sf]
            dict set f sw_fall_min_s [lmin $sf]
        }
        set st [values $res settle_$c settle_s]
        if {[llength $st]} { dict set f settle_s [lindex $st 0] }
        # HBT voltages: the largest over every transient of the corner
        foreach key {vce_max_v vcb_max_v} {
            set v [concat [values $res hold_${c}_l* $key] [values $res settle_$c $key] \
                       [values $res sfdr_*_$c $key]]
            if {[llength $v]} { dict set f $key [lmax $v] }
        }
        foreach {key deck} {feedthrough_db feedthrough jitter_s jitter} {
            set v [values $res ${deck}_$c $key]
            if {[llength $v]} { dict set f $key [lindex $v 0] }
        }
        foreach {key deck} {sfdr_db sfdr_beat sfdr_nyq_db sfdr_nyquist} {
            set sp [sfdr_of $res ${deck}_$c]
            if {$sp eq ""} continue
            dict set f $key [dict get $sp sfdr_db]
            dict set f $key:note "HD[dict get $sp spur_order]"
        }
        set off [mc_offsets $res $c]
        if {[llength $off] >= 2} {
            set st [dsp::stats $off]
            dict set f offset_sigma_v [dict get $st sigma]
            dict set f offset_sigma_v:note [format "\[%s, %s\] n=%d" \
                [util::eng [dict get $st sigma_lo] V] [util::eng [dict get $st sigma_hi] V] [dict get $st n]]
        }
        return $f
    }

    proc limit_value {r sized} {
        set l [dict get $r limit]
        # time limits in clock periods (Tclk) or in the designed switch-gate edge (Tedge)
        if {[dict get $r unit] eq "Tclk"} { return [expr {$l * [dict get $sized t_period_s]}] }
        if {[dict get $r unit] eq "Tedge"} { return [expr {$l * [dict get $sized sw_gate_edge_s]}] }
        return $l
    }

    proc passes {cmp v lim} {
        if {$cmp eq "<="} { return [expr {$v <= $lim}] }
        return [expr {$v >= $lim}]
    }

    # margin: dB rows in dB, others as a fraction of the limit (positive = inside)
    proc margin {r v lim} {
        if {[dict get $r unit] eq "dB"} {
            return [expr {[dict get $r cmp] eq "<=" ? $lim - $v : $v - $lim}]
        }
        if {$lim == 0} { return 0 }
        return [expr {[dict get $r cmp] eq "<=" ? ($lim - $v) / abs($lim) : ($v - $lim) / abs($lim)}]
    }

    proc predicted {figure sized} {
        set map {hold_step_v hs_diff_pred_v hold_step_change_v hs_change_pred_v settle_s settle_pred_s
                 idd_a idd_pred_a offset_sigma_v offset_sigma_pred_v hold_step_se_v hs_se_pred_v
                 sfdr_db sfdr_beat_worst_pred_db sfdr_nyq_db sfdr_nyquist_worst_pred_db
                 sw_fall_max_s sw_fall_pred_s sw_fall_min_s sw_fall_pred_s}
        if {[dict exists $map $figure]} { return [dict get $sized [dict get $map $figure]] }
        # clock noise over the CK edge slope: sigma_t = sigma_v t_edge / VDD
        if {$figure eq "jitter_s"} {
            return [expr {[dict get $sized jitter_noise_v_rms] * $bench::clk_edge_s / [dict get $sized vdd_v]}]
        }
        if {$figure eq "vce_max_v"} { return [expr {[dict get $sized vdd_max_v] - [dict get $sized ve_min_v]}] }
        if {$figure eq "vcb_max_v"} { return [expr {[dict get $sized vdd_max_v] - [dict get $sized vin_min_v]}] }
        return ""
    }

    proc show {v unit} {
        if {$v eq ""} { return "-" }
        if {$v eq "n/a"} { return "n/a" }
        switch $unit {
            dB    { return [format "%.1f dB" $v] }
            Tclk - Tedge { return [util::eng $v s] }
            V/s   { return [util::eng $v V/s] }
            default { return [util::eng $v $unit] }
        }
    }

    # Evaluate every row: list of dicts with per-(mode,corner) values, worst margin, status.
    proc evaluate {tab allres sized} {
        variable modes
        # the figures of every (mode, corner) once: they hold the DFTs and the Monte Carlo statistics
        set figs {}
        foreach mode $modes {
            foreach c [kit::corners] { dict set figs $mode,$c [figures [dict get $allres $mode] $c] }
        }
        return [evaluate_figures $tab $figs $sized]
    }
    # the rows against figures given per "mode,corner" (dict figure -> value); a <= row's worst is
    # its largest figure over the modes and corners, a >= row's its smallest (the least margin)
    proc evaluate_figures {tab figs sized} {
        variable modes
        set out {}
        foreach r $tab {
            set lim [limit_value $r $sized]
            set vals {}; set notes {}; set worst ""; set ok 1; set missing 0
            foreach mode $modes {
                foreach c [kit::corners] {
                    if {$c ni [dict get $r corners]} { dict set vals $mode,$c "n/a"; continue }
                    set f [dict get $figs $mode,$c]
                    if {![dict exists $f [dict get $r figure]]} { set missing 1; dict set vals $mode,$c ""; continue }
                    set v [dict get $f [dict get $r figure]]
                    dict set vals $mode,$c $v
                    if {[dict exists $f [dict get $r figure]:note]} {
                        dict set notes $mode,$c [dict get $f [dict get $r figure]:note]
                    }
                    set m [margin $r $v $lim]
                    if {$worst eq "" || $m < $worst} { set worst $m }
                    if {![passes [dict get $r cmp] $v $lim]} { set ok 0 }
                }
            }
            set status [expr {$missing ? "not measured" : ($ok ? "pass" : "FAIL")}]
            if {$missing && !$ok} { set status FAIL }
            lappend out [dict merge $r [dict create lim $lim vals $vals notes $notes worst $worst status $status \
                                            pred [predicted [dict get $r figure] $sized]]]
        }
        return $out
    }

    # Gate: a binding row that fails or is unmeasured must be on the unmet list; a listed row that
    # passes everywhere must leave the list; after the first release (spec/released) the list is empty.
    proc gate {root variant rows} {
        return [gate_on [unmet $root $variant] [expr {[release $root] ne ""}] $rows]
    }

    # spec/released: "" before the first release, else a dict version, date, variants,
    # datasheet_commit; a malformed file is an error (a release must say what it released)
    proc release {root} {
        set f [file join $root spec released]
        if {![file exists $f]} { return "" }
        return [release_parse [util::read_file $f] $f]
    }
    proc release_parse {text f} {
        set d {}
        foreach line [split $text \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            set fl [split $line \t]
            if {[llength $fl] != 2} { error "spec: $f: expected 'key<TAB>value': $line" }
            dict set d {*}$fl
        }
        foreach {key re} {version {^[0-9]+\.[0-9]+$} date {^[0-9]{4}-[0-9]{2}-[0-9]{2}$}
                          variants {^[a-z0-9_ ]+$} datasheet_commit {^[0-9a-f]{40}$}} {
            if {![dict exists $d $key] || ![regexp $re [dict get $d $key]]} {
                error "spec: $f: '$key' missing or malformed (want $re)"
            }
        }
        return $d
    }
    # the gate on a given unmet list (dict row -> reason) and release state
    proc gate_on {um released rows} {
        set errs {}
        if {$released && [dict size $um]} { lappend errs "released: the unmet list must be empty" }
        foreach r $rows {
            if {[dict get $r kind] ne "binding"} continue
            set row [dict get $r row]; set st [dict get $r status]
            if {$st ne "pass" && ![dict exists $um $row]} {
                lappend errs "binding row $row is '$st' and not on the unmet list"
            }
            if {$st eq "pass" && [dict exists $um $row]} {
                lappend errs "row $row passes at every corner but stands on the unmet list: take it off"
            }
        }
        set kinds {}
        foreach r $rows { dict set kinds [dict get $r row] [dict get $r kind] }
        dict for {row reason} $um {
            if {![dict exists $kinds $row]} {
                lappend errs "unmet list names unknown row $row"
            } elseif {[dict get $kinds $row] ne "binding"} {
                lappend errs "unmet list names stretch row $row: only binding rows stand on it"
            }
        }
        return $errs
    }

    proc corner_text {c} {
        set d [kit::corner $c]
        return "$c = [dict get $d mos]/[dict get $d hbt]/[dict get $d cap], [dict get $d temp_c] C, VDD x [dict get $d vdd_scale]"
    }

    # the beat-test and Monte Carlo figures behind the sfdr, sfdr_nyquist and offset_sigma rows
    proc details {allres rows} {
        variable modes
        set t "\nSFDR records (one held sample per period, late in hold; rectangular window, coherent):\n\n"
        append t "| mode | corner | test | fin | fund. bin | fundamental | SFDR | worst spur bin | order | spur |\n"
        append t "|---|---|---|---|---|---|---|---|---|---|\n"
        foreach mode $modes {
            foreach c [kit::corners] {
                foreach kind {beat nyquist} {
                    set res [dict get $allres $mode]
                    set sp [sfdr_of $res sfdr_${kind}_$c]
                    if {$sp eq ""} continue
                    set fs [dict get $sp fs_amp_v]
                    append t [format "| %s | %s | %s | %s | %d | %.2f dBFS | %.1f dB | %d | HD%s | %.1f dBFS |\n" \
                        $mode $c $kind [util::eng [dict get $res sfdr_${kind}_$c fin_hz] Hz] [dict get $sp fund_bin] \
                        [expr {20*log10([dict get $sp fund_v] / $fs)}] [dict get $sp sfdr_db] \
                        [dict get $sp spur_bin] [dict get $sp spur_order] [expr {20*log10([dict get $sp spur_v] / $fs)}]]
                }
            }
        }
        set lim ""
        foreach r $rows { if {[dict get $r row] eq "offset_sigma"} { set lim [dict get $r lim] } }
        append t "\nMonte Carlo offset (kit local-mismatch sections, zero differential input, held output; sigma's 95 % interval from chi-square):\n\n"
        append t "| mode | corner | runs | seeds | mean | sigma | 95 % interval of sigma | limit |\n|---|---|---|---|---|---|---|---|\n"
        foreach mode $modes {
            set res [dict get $allres $mode]
            foreach c [bench::mc_corners] {
                set off [mc_offsets $res $c]
                if {[llength $off] < 2} continue
                set st [dsp::stats $off]
                set seeds [lsort -integer -unique [values $res mc_${c}_s* mc_seed]]
                set seeds [lmap x $seeds {expr {int($x)}}]
                append t "| $mode | $c | [dict get $st n] | [join $seeds {, }] | [util::eng [dict get $st mean] V] | [util::eng [dict get $st sigma] V] |"
                append t " [util::eng [dict get $st sigma_lo] V] .. [util::eng [dict get $st sigma_hi] V] | [expr {$lim eq "" ? "-" : [util::eng $lim V]}] |\n"
            }
        }
        return $t
    }

    proc markdown {variant rows sized um pexkind allres plots rel {xcheck ""}} {
        variable modes
        set cs [kit::corners]
        set t "# Datasheet: $variant\n\n"
        if {$rel eq ""} {
            append t "Release: none yet (binding rows not met stand on the unmet list, spec/unmet.tsv).\n"
        } else {
            append t "Release: [dict get $rel version] of [dict get $rel date] (datasheet of commit [string range [dict get $rel datasheet_commit] 0 11]); a binding miss fails CI.\n"
        }
        append t "Generated by `make datasheet` (tcl/spec.tcl) from the measured figures of every bench; do not edit.\n"
        append t "Corners: [join [lmap c $cs {corner_text $c}] {; }].\n"
        append t "sch = schematic netlist, pex = extracted layout (Magic, $pexkind extraction with coupling C). Margin: fraction of the limit (dB rows: dB).\n\n"
        set hdr "| row | kind | limit | brief | predicted |"
        set sep "|---|---|---|---|---|"
        foreach mode $modes { foreach c $cs { append hdr " $mode $c |"; append sep "---|" } }
        append hdr " worst margin | status |"; append sep "---|---|"
        append t "$hdr\n$sep\n"
        foreach r $rows {
            set u [dict get $r unit]
            set limtxt "[dict get $r cmp] [show [dict get $r lim] $u]"
            if {$u in {Tclk Tedge}} { append limtxt " ([dict get $r limit] $u)" }
            set br [dict get $r brief]
            set brtxt [expr {$br eq "-" ? "-" : [show [expr {$u eq "Tclk" ? $br * [dict get $sized t_period_s] : $br}] $u]}]
            set line "| [dict get $r row] | [dict get $r kind] | $limtxt | $brtxt | [show [dict get $r pred] $u] |"
            foreach mode $modes {
                foreach c $cs {
                    set cell [show [dict get $r vals $mode,$c] $u]
                    if {[dict exists $r notes $mode,$c]} { append cell " [dict get $r notes $mode,$c]" }
                    append line " $cell |"
                }
            }
            set w [dict get $r worst]
            set wt [expr {$w eq "" ? "-" : ($u eq "dB" ? [format "%+.1f dB" $w] : [format "%+.0f %%" [expr {100*$w}]])}]
            set st [dict get $r status]
            if {[dict get $r kind] eq "binding" && [dict exists $um [dict get $r row]]} { append st " (unmet list)" }
            if {[dict get $r kind] eq "stretch"} { append st " (stretch)" }
            append line " $wt | $st |"
            append t "$line\n"
        }
        append t [details $allres $rows]
        if {$xcheck ne ""} {
            append t "\nCross-check: every figure measured again by another deck family (PWL clocks, its own timing and sample instants) and another measurement path (waveforms measured by tcl/xmeas.tcl); the largest disagreement per figure over tt and ss_hot, schematic and extracted (tolerance: 10 %, or the floor near zero of tcl/xcheck.tcl):\n\n"
            append t $xcheck
        }
        if {[llength $plots]} {
            append t "\nPlots:\n\n"
            foreach pl $plots { append t "- [lindex $pl 0]: !\[[lindex $pl 0]\]([lindex $pl 1])\n" }
        }
        append t "\nDefinitions:\n\n"
        foreach r $rows { append t "- **[dict get $r row]**: [dict get $r def]\n" }
        return $t
    }

    proc unmet_text {root variant} {
        set um [unmet $root $variant]
        set t "Unmet list ($variant): [dict size $um] row(s)\n"
        dict for {row reason} $um { append t "  - $row: $reason\n" }
        return $t
    }

    # check one mode of a build without writing the datasheet; returns the gate's errors
    proc check {root variant build mode} {
        set dir [file join $build $variant]
        set sized [string trim [util::read_file [file join $dir sizing.dict]]]
        variable modes
        set saved $modes
        set modes [list $mode]
        set rows [evaluate [table $root] [dict create $mode [results [file join $dir results $mode]]] $sized]
        set modes $saved
        foreach r $rows {
            puts [format "%-18s %-8s %s" [dict get $r row] [dict get $r kind] [dict get $r status]]
        }
        return [gate $root $variant $rows]
    }

    # The devices-only extraction against the schematic (bench mode dev, tt): the two netlists give
    # the devices to the models in one form, so every figure of the hold and settle decks must agree
    # within 10 uV (volts; volts per second: 10 uV over the 1.5 ns droop window) or 1 % (others).
    # Returns {lines errors}.
    proc devcheck_tol {key ref} {
        if {[string match *_v_per_s $key]} { return [expr {10e-6 / 1.5e-9}] }
        if {[string match *_v $key]} { return 10e-6 }
        return [expr {0.01 * abs($ref)}]
    }
    proc devcheck_compare {sch dev} {
        set lines {}; set errs {}
        set keys {hs_diff_v hs_p_v hs_n_v hs_cm_v vod_track_v track_drift_v idd_a droop_v_per_s vce_max_v
                  vcb_max_v settle_s settle_up_s settle_dn_s sw_fall_s sw_rise_s swd_rise_s swd_fall_s}
        dict for {deck d} $dev {
            if {![dict exists $sch $deck]} { lappend errs "dev deck $deck has no schematic twin"; continue }
            foreach k $keys {
                if {![dict exists $d $k]} continue
                if {![dict exists $sch $deck $k]} { lappend errs "$deck: $k missing in the schematic result"; continue }
                set a [dict get $sch $deck $k]; set b [dict get $d $k]
                set tol [devcheck_tol $k $a]
                set ok [expr {abs($b - $a) <= $tol}]
                lappend lines [format "%-16s %-16s sch %-12.6g dev %-12.6g diff %-11.3g tol %-9.3g %s" \
                                   $deck $k $a $b [expr {$b - $a}] $tol [expr {$ok ? "ok" : "FAIL"}]]
                if {!$ok} { lappend errs "$deck $k: devices-only [util::eng $b {}] vs schematic [util::eng $a {}] (tolerance [util::eng $tol {}])" }
            }
        }
        if {[dict size $dev] == 0} { lappend errs "no devices-only results" }
        return [list $lines $errs]
    }
    proc devcheck {variant build} {
        set dir [file join $build $variant results]
        lassign [devcheck_compare [results [file join $dir sch]] [results [file join $dir dev]]] lines errs
        puts [join $lines \n]
        return $errs
    }

    proc datasheet {root variant build} {
        variable modes
        set dir [file join $build $variant]
        set sized [string trim [util::read_file [file join $dir sizing.dict]]]
        set tab [table $root]
        check_revisions $tab
        set allres {}
        foreach mode $modes {
            set rd [file join $dir results $mode]
            set res [results $rd]
            if {[dict size $res] == 0} { error "spec: no $mode results in $rd (run the sim/postsim stages)" }
            dict set allres $mode $res
        }
        set rows [evaluate $tab $allres $sized]
        set kf [file join $dir pex kind.txt]
        set pexkind [expr {[file exists $kf] ? [string trim [util::read_file $kf]] : "unknown"}]
        set plots [plot::all $root $variant $build $allres $modes $rows $sized]
        set xf [file join $dir xcheck.md]
        set xc [expr {[file exists $xf] ? [util::read_file $xf] : ""}]
        set md [markdown $variant $rows $sized [unmet $root $variant] $pexkind $allres $plots [release $root] $xc]
        util::write_file [file join $dir datasheet.md] $md
        file mkdir [file join $root datasheets]
        util::write_file [file join $root datasheets $variant.md] $md
        puts $md
        puts [unmet_text $root $variant]
        set errs [gate $root $variant $rows]
        if {[llength $errs]} {
            error "spec: FAIL\n  [join $errs "\n  "]"
        }
        puts "spec $variant: every binding row passes or stands on the unmet list"
    }
}
