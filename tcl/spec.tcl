# spec: hold the measured figures of every corner (schematic and post-layout) against the
# specification table (spec/spec.tsv), check the unmet list (spec/unmet.tsv), write the datasheet.
namespace eval spec {
    variable modes {sch pex}

    proc table {root} {
        set out {}
        foreach f [util::read_tsv [file join $root spec spec.tsv] 8 spec] {
            lassign $f row kind figure cmp limit unit corners def
            if {$kind ni {binding stretch}} { error "spec: row $row: kind '$kind'" }
            if {$cmp ni {<= >=}} { error "spec: row $row: comparison '$cmp'" }
            if {![string is double -strict $limit]} { error "spec: row $row: limit '$limit' is not a number" }
            lappend out [dict create row $row kind $kind figure $figure cmp $cmp limit $limit unit $unit \
                             corners [corner_list $row $corners] def $def]
        }
        return $out
    }

    proc corner_list {row corners} {
        if {$corners eq "all"} { return [kit::corners] }
        set corners [split $corners ,]
        foreach c $corners {
            if {$c ni [kit::corners]} { error "spec: row $row: unknown corner '$c'" }
        }
        return $corners
    }

    # Design checks beside the specification: not rows of it, their limits come from the kit's
    # documents and from the sizing's own prediction, and a FAIL fails the datasheet stage (they
    # cannot stand on the unmet list).
    #  - hbt_vce_bvceo: every npn13G2's largest VCE against the guaranteed BVCEO (SG13G2 Process
    #    Specification, section 3: 1.4 V minimum, 1.6 V typical), every corner.
    #  - gate_fall: the switch gate's (SW) 90-10 % fall at the hold start within 25 % of the edge the
    #    sizing designed the drivers for (lecture, MOS Sample-and-Holds Basics: "fast clock waveform
    #    for good cancellation"); judged at tt, where the driver fit (kitfit/edge.sp) predicts it.
    #  - sw_skew_min, sw_skew_max (a switch with complementary gates, cells::switch_tg): the skew
    #    of SWB's rise on SW's fall at the hold start (50 % crossings) at every corner within the skew
    #    budget of the hand model (the skews at which its predicted hold-step change reaches the limit)
    proc design_rows {sized} {
        set kit [dict get $sized kit]
        set te [dict get $sized sw_gate_edge_s]
        set tg {}
        if {[dict exists $sized tg_skew_lo_s]} {
            set lo [dict get $sized tg_skew_lo_s]; set hi [dict get $sized tg_skew_hi_s]
            lappend tg [dict create row sw_skew_min kind design figure sw_skew_min_s cmp >= limit $lo unit s \
                            corners [kit::corners] def "smallest skew of SWB's rise on SW's fall at the hold start (50 % crossings, negative: SWB early) against the lead side of the hand model's skew budget ([util::eng $lo s])"] \
                [dict create row sw_skew_max kind design figure sw_skew_max_s cmp <= limit $hi unit s \
                     corners [kit::corners] def "largest skew of SWB's rise on SW's fall at the hold start (50 % crossings) against the lag side of the hand model's skew budget ([util::eng $hi s])"]
        }
        return [concat [list \
            [dict create row hbt_vce_bvceo kind design figure vce_max_v cmp <= limit [kit::get $kit hbt_bvceo_min_v] unit V \
                 corners [kit::corners] def "largest VCE of any npn13G2 over every transient against the guaranteed BVCEO minimum (SG13G2 Process Specification, section 3)"] \
            [dict create row gate_fall_max kind design figure sw_fall_max_s cmp <= limit [expr {1.25 * $te}] unit s \
                 corners tt def "slowest switch-gate (SW) fall, 90-10 %, at the hold start: at most 25 % over the designed edge ([util::eng $te s])"] \
            [dict create row gate_fall_min kind design figure sw_fall_min_s cmp >= limit [expr {0.75 * $te}] unit s \
                 corners tt def "fastest switch-gate (SW) fall, 90-10 %, at the hold start: at most 25 % under the designed edge ([util::eng $te s])"]] $tg]
    }

    # -- the unmet list (spec/unmet.tsv), the family (spec/family.tsv), the faults (spec/faults.tsv)
    proc unmet_rows {root {path ""}} {
        if {$path eq ""} { set path [file join $root spec unmet.tsv] }
        set out {}
        foreach f [util::read_tsv $path 5 spec] {
            lassign $f v item best reason attempts
            lappend out [dict create variant $v item $item best $best reason $reason attempts $attempts]
        }
        return $out
    }
    # the spec rows listed for one variant: dict row -> its unmet entry
    proc unmet {root variant {rows ""}} {
        if {$rows eq ""} { set rows [unmet_rows $root] }
        set out {}
        foreach r $rows {
            if {[dict get $r variant] ne $variant} continue
            set item [dict get $r item]
            if {$item eq "built" || [string match fault:* $item] || [string match stage:* $item]} continue
            dict set out $item $r
        }
        return $out
    }
    proc family {root} {
        set out {}
        foreach f [util::read_tsv [file join $root spec family.tsv] 6 spec] {
            lassign $f m sw hold sizing vdd what
            dict set out $m [dict create switch $sw hold $hold sizing $sizing supply_v $vdd what $what]
        }
        return $out
    }
    proc faults {root} {
        set out {}
        foreach f [util::read_tsv [file join $root spec faults.tsv] 4 spec] {
            lassign $f id check what sw
            dict set out $id [dict create check $check what $what switch $sw]
        }
        return $out
    }
    # a member is built when its parameter set exists
    proc built_members {root family} {
        return [lmap m [dict keys $family] {
            expr {[file exists [file join $root variants $m.tcl]] ? $m : [continue]}
        }]
    }
    # the faults planted and caught on one built member: the fault runners' result lines
    # (build/<v>/faults/<id>/result: "id check yes|no evidence")
    proc faults_caught {build variant} {
        set out {}
        foreach f [glob -nocomplain -directory [file join $build $variant faults] */result] {
            lassign [split [string trim [util::read_file $f]]] id check res
            if {$res eq "yes"} { lappend out $id }
        }
        return [lsort $out]
    }
    # Attempts recorded for an out-of-reach row: the section "## <variant> <item>" of the docs file
    # named in its attempts column, counted by its "### Attempt N" headings.
    proc attempts_recorded {root r} {
        set f [dict get $r attempts]
        if {$f eq "-"} { return 0 }
        set path [file join $root $f]
        if {![file exists $path]} { return 0 }
        set want "## [dict get $r variant] [dict get $r item]"
        set in 0; set n 0
        foreach line [split [util::read_file $path] \n] {
            if {[string match "## *" $line]} { set in [expr {[string trim $line] eq $want}]; continue }
            if {$in && [regexp {^### Attempt [0-9]+} $line]} { incr n }
        }
        return $n
    }
    proc out_of_reach {root r} { return [expr {[attempts_recorded $root $r] >= 3}] }

    # The stages of a built member that may stand on the list (item stage:<name>) while its
    # schematic stands signed off: its layout (and the faults planted in it), its sign-off (DRC,
    # LVS, the xschem views against the layout, guard ring, centroid) and its extracted netlist's
    # columns. stamps: dict member -> the stages that ran on the build (build/<v>/stamps: layout,
    # lvs, pex), so that a listed stage that ran is taken off.
    variable unbuilt_stages {layout signoff pex}
    proc stage_stamps {build m} {
        set out {}
        foreach {st f} {layout layout signoff lvs pex pex} {
            if {[file exists [file join $build $m stamps $f]]} { lappend out $st }
        }
        return $out
    }
    # the unbuilt stages listed for a member
    proc unbuilt {root m {ulist ""}} {
        if {$ulist eq ""} { set ulist [unmet_rows $root] }
        set out {}
        foreach r $ulist {
            if {[dict get $r variant] eq $m && [string match stage:* [dict get $r item]]} {
                lappend out [string range [dict get $r item] 6 end]
            }
        }
        return $out
    }

    # The gate over the whole list: members, faults, names. built: the built members; caught: dict
    # member -> faults planted and caught; rowsets: dict member -> evaluated rows (the members whose
    # datasheet was made); released: 0/1. Returns the errors.
    proc list_gate {root ulist family faults built caught rowsets released {stamps {}}} {
        variable unbuilt_stages
        set errs {}
        set spec_rows [lmap r [table $root] {dict get $r row}]
        set listed {}
        foreach r $ulist {
            set v [dict get $r variant]; set item [dict get $r item]
            set what "unmet list: $v $item"
            if {[dict exists $listed $v,$item]} { lappend errs "$what: listed twice" }
            dict set listed $v,$item 1
            if {![dict exists $family $v]} { lappend errs "$what: unknown member '$v' (spec/family.tsv)"; continue }
            if {$item eq "built"} {
                if {$v in $built} { lappend errs "$what: variants/$v.tcl exists, the member is built: take it off" }
            } elseif {[string match stage:* $item]} {
                set st [string range $item 6 end]
                if {$st ni $unbuilt_stages} { lappend errs "$what: unknown stage '$st' (one of: $unbuilt_stages)"
                } elseif {$v ni $built} { lappend errs "$what: the member is not built"
                } elseif {[dict exists $stamps $v] && $st in [dict get $stamps $v]} {
                    lappend errs "$what: the stage ran for this member: take it off"
                }
            } elseif {[string match fault:* $item]} {
                set id [string range $item 6 end]
                if {![dict exists $faults $id]} { lappend errs "$what: unknown fault '$id' (spec/faults.tsv)"
                } elseif {$v ni $built} { lappend errs "$what: the member is not built" 
                } elseif {[dict exists $caught $v] && $id in [dict get $caught $v]} {
                    lappend errs "$what: the fault is planted and caught: take it off"
                }
            } elseif {$item ni $spec_rows} {
                lappend errs "$what: unknown row '$item' (spec/spec.tsv)"
            } elseif {$v ni $built} {
                lappend errs "$what: the member is not built"
            }
            if {$released && ![out_of_reach $root $r]} {
                lappend errs "$what: a release stands while the list holds this row (only rows with three recorded attempts may stay)"
            }
        }
        dict for {m d} $family {
            if {$m ni $built && ![dict exists $listed $m,built]} {
                lappend errs "member $m has no signed-off variant and is not on the unmet list"
            }
        }
        foreach m $built {
            if {![dict exists $caught $m]} continue
            dict for {id d} $faults {
                # a fault planted in the layout or checked on it cannot be planted while the
                # member's layout stands on the list (its stage:layout row names it)
                if {[dict get $d check] ne "spec" && [dict exists $listed $m,stage:layout]} continue
                # a fault for other switches than the member's (spec/faults.tsv switch column)
                if {[dict exists $d switch] && [dict get $d switch] ni [list all [dict get $family $m switch]]} continue
                if {$id ni [dict get $caught $m] && ![dict exists $listed $m,fault:$id]} {
                    lappend errs "fault $id is not planted and caught on $m and not on the unmet list"
                }
            }
        }
        dict for {m rows} $rowsets {
            lappend errs {*}[gate_on [unmet $root $m $ulist] 0 $rows]
        }
        return $errs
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
        # the skew of complementary switch gates (hold decks of a TG block: bench::skew_lines)
        set sk [values $res hold_${c}_l* sw_skew_s]
        if {[llength $sk]} {
            dict set f sw_skew_max_s [lmax $sk]
            dict set f sw_skew_min_s [lmin $sk]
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
        # time limits in clock periods (Tclk); a rate in single-sided spans per half clock period
        if {[dict get $r unit] eq "Tclk"} { return [expr {$l * [dict get $sized t_period_s]}] }
        if {[dict get $r unit] eq "Span/Thalf"} {
            return [expr {$l * [dict get $sized vin_fs_diff_pp_v] / 2.0 / ([dict get $sized t_period_s] / 2.0)}]
        }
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
                 sw_fall_max_s sw_fall_pred_s sw_fall_min_s sw_fall_pred_s
                 sw_skew_max_s sw_skew_pred_s sw_skew_min_s sw_skew_pred_s}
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
            Tclk  { return [util::eng $v s] }
            V/s - Span/Thalf { return [util::eng $v V/s] }
            default { return [util::eng $v $unit] }
        }
    }

    # Evaluate every row: list of dicts with per-(mode,corner) values, worst margin, status; the
    # modes are allres's (dict mode -> results), in its order.
    proc evaluate {tab allres sized} {
        # the figures of every (mode, corner) once: they hold the DFTs and the Monte Carlo statistics
        set figs {}
        foreach mode [dict keys $allres] {
            foreach c [kit::corners] { dict set figs $mode,$c [figures [dict get $allres $mode] $c] }
        }
        return [evaluate_figures $tab $figs $sized]
    }
    # the rows against figures given per "mode,corner" (dict figure -> value); a <= row's worst is
    # its largest figure over the modes and corners, a >= row's its smallest (the least margin); the
    # modes are those of figs's keys, in their order
    proc evaluate_figures {tab figs sized} {
        set modes {}
        foreach k [dict keys $figs] {
            set m [lindex [split $k ,] 0]
            if {$m ni $modes} { lappend modes $m }
        }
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

    # Gate: a binding or stretch row that fails or is unmeasured must be on the unmet list (a
    # stretch miss fails nothing else); a listed row that
    # passes everywhere must leave the list; a design check must pass; while a release stands
    # (spec/released) only out-of-reach rows (three recorded attempts) may stay on the list.
    proc gate {root variant rows} {
        set um [unmet $root $variant]
        dict for {row e} $um { dict set um $row oor [out_of_reach $root $e] }
        return [gate_on $um [expr {[release $root] ne ""}] $rows]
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
    # the gate on a given unmet list (dict row -> entry; an entry whose "oor" is 1 is out of reach)
    # and release state
    proc gate_on {um released rows} {
        set errs {}
        set kinds {}
        foreach r $rows {
            set row [dict get $r row]; set st [dict get $r status]; set kind [dict get $r kind]
            dict set kinds $row $kind
            if {$kind eq "design"} {
                if {$st ne "pass"} { lappend errs "design check $row is '$st'" }
                continue
            }
            # binding and stretch rows alike: every figure not met stands on the unmet list (a
            # stretch miss fails no stage of its own; it is written down, and holds the release)
            if {$kind ni {binding stretch}} continue
            if {$st ne "pass" && ![dict exists $um $row]} {
                lappend errs "$kind row $row is '$st' and not on the unmet list"
            }
            if {$st eq "pass" && [dict exists $um $row]} {
                lappend errs "row $row passes at every corner but stands on the unmet list: take it off"
            }
        }
        dict for {row e} $um {
            if {![dict exists $kinds $row]} {
                lappend errs "unmet list names unknown row $row"
            } elseif {[dict get $kinds $row] ni {binding stretch}} {
                lappend errs "unmet list names [dict get $kinds $row] row $row: only rows of the specification stand on it"
            }
            if {$released && !([dict exists $e oor] && [dict get $e oor])} {
                lappend errs "released: row $row stands on the unmet list without three recorded attempts"
            }
        }
        return $errs
    }

    proc corner_text {c} {
        set d [kit::corner $c]
        return "$c = [dict get $d mos]/[dict get $d hbt]/[dict get $d cap], [dict get $d temp_c] C, VDD x [dict get $d vdd_scale]"
    }

    # the beat-test and Monte Carlo figures behind the sfdr, sfdr_nyquist and offset_sigma rows
    # (the modes of allres)
    proc details {allres rows} {
        set modes [dict keys $allres]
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

    # one table of rows: limit, prediction, every mode and corner, worst margin, verdict
    proc rows_table {rows um modes} {
        set cs [kit::corners]
        set hdr "| row | kind | limit | predicted |"
        set sep "|---|---|---|---|"
        foreach mode $modes { foreach c $cs { append hdr " $mode $c |"; append sep "---|" } }
        append hdr " worst margin | status |"; append sep "---|---|"
        set t "$hdr\n$sep\n"
        foreach r $rows {
            set u [dict get $r unit]
            set limtxt "[dict get $r cmp] [show [dict get $r lim] $u]"
            if {$u in {Tclk Span/Thalf}} { append limtxt " ([dict get $r limit] $u)" }
            set line "| [dict get $r row] | [dict get $r kind] | $limtxt | [show [dict get $r pred] $u] |"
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
        return $t
    }

    proc markdown {variant rows sized um pexkind allres plots rel {xcheck ""} {design ""} {nunmet 0}} {
        set cs [kit::corners]
        set t "# Datasheet: $variant\n\n"
        if {$rel eq ""} {
            append t "Release: none (the unmet list, spec/unmet.tsv, holds $nunmet row(s) for the family; no release is cut while it holds one).\n"
        } else {
            append t "Release: [dict get $rel version] of [dict get $rel date] (datasheet of commit [string range [dict get $rel datasheet_commit] 0 11]); a binding miss fails CI.\n"
        }
        append t "Generated by `make datasheet` (tcl/spec.tcl) from the measured figures of every bench; do not edit.\n"
        append t "Corners: [join [lmap c $cs {corner_text $c}] {; }].\n"
        set modes [dict keys $allres]
        if {"pex" in $modes} {
            append t "sch = schematic netlist, pex = extracted layout (Magic, $pexkind extraction with coupling C). Margin: fraction of the limit (dB rows: dB).\n\n"
        } else {
            append t "sch = schematic netlist. Schematic columns only: the member's layout, sign-off and extracted columns stand on the unmet list (spec/unmet.tsv, stage:layout, stage:signoff, stage:pex), so the worst margin is the schematic's. Margin: fraction of the limit (dB rows: dB).\n\n"
        }
        append t [rows_table $rows $um $modes]
        if {$design ne ""} {
            append t "\nDesign checks (beside the specification, not rows of it: limits from the kit's documents and the sizing; a FAIL fails the flow):\n\n"
            append t [rows_table $design {} $modes]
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
        foreach r [concat $rows $design] { append t "- **[dict get $r row]**: [dict get $r def]\n" }
        return $t
    }

    # the whole unmet list as CI prints it, with its row count
    proc unmet_text {root {ulist ""}} {
        if {$ulist eq ""} { set ulist [unmet_rows $root] }
        set t "unmet list: [llength $ulist] row(s)\n"
        foreach r $ulist {
            set oor [expr {[dict get $r attempts] eq "-" ? "" : "  (out of reach: [attempts_recorded $root $r] attempts, [dict get $r attempts])"}]
            append t [format "  %-20s %-22s %-10s %s%s\n" [dict get $r variant] [dict get $r item] [dict get $r best] [dict get $r reason] $oor]
        }
        return $t
    }

    # The list gate of the whole family on a build (ivtrak.tcl unmet): every built member's fault
    # results must be there (the fault stages ran); prints the list; returns the errors.
    proc unmet_check {root build} {
        set fam [family $root]
        set built [built_members $root $fam]
        set caught {}
        set errs {}
        set stamps {}
        foreach m $built {
            dict set stamps $m [stage_stamps $build $m]
            if {![file isdirectory [file join $build $m faults]]} {
                lappend errs "member $m: no fault results under [file join $build $m faults] (run its fault stages)"
                continue
            }
            dict set caught $m [faults_caught $build $m]
        }
        set ulist [unmet_rows $root]
        puts -nonewline [unmet_text $root $ulist]
        set rel [release $root]
        puts "release: [expr {$rel eq "" ? "none" : "[dict get $rel version] of [dict get $rel date]"}]"
        return [concat $errs [list_gate $root $ulist $fam [faults $root] $built $caught {} [expr {$rel ne ""}] $stamps]]
    }

    # check one mode of a build without writing the datasheet; returns the gate's errors
    proc check {root variant build mode} {
        set dir [file join $build $variant]
        set sized [string trim [util::read_file [file join $dir sizing.dict]]]
        set rows [evaluate [table $root] [dict create $mode [results [file join $dir results $mode]]] $sized]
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

    # A member whose extracted netlist stands on the unmet list (stage:pex) gets the schematic
    # columns only, and without its layout (stage:layout) no xschem picture (the xschem stage checks
    # the views against the layout); the datasheet says so. Every other member: both, as before.
    proc datasheet {root variant build} {
        variable modes
        set ub [unbuilt $root $variant]
        set ms [expr {"pex" in $ub ? {sch} : $modes}]
        set dir [file join $build $variant]
        set sized [string trim [util::read_file [file join $dir sizing.dict]]]
        set tab [table $root]
        set allres {}
        foreach mode $ms {
            set rd [file join $dir results $mode]
            set res [results $rd]
            if {[dict size $res] == 0} { error "spec: no $mode results in $rd (run the sim/postsim stages)" }
            dict set allres $mode $res
        }
        set all [evaluate [concat $tab [design_rows $sized]] $allres $sized]
        set rows [lmap r $all {expr {[dict get $r kind] eq "design" ? [continue] : $r}}]
        set design [lmap r $all {expr {[dict get $r kind] eq "design" ? $r : [continue]}}]
        set kf [file join $dir pex kind.txt]
        set pexkind [expr {[file exists $kf] ? [string trim [util::read_file $kf]] : "unknown"}]
        set plots [plot::all $root $variant $build $allres $ms $rows $sized]
        # the schematic as xschem draws it (scripts/xschem.sh, the xschem stage)
        set pic [file join $dir xschem_run picture th_$variant.png]
        if {"layout" ni $ub} {
            if {![file exists $pic]} { error "spec: no schematic picture $pic (run make xschem)" }
            file copy -force $pic [file join $root datasheets ${variant}_schematic.png]
            lappend plots [list "schematic (xschem, th_$variant.sch)" ${variant}_schematic.png]
        }
        set xf [file join $dir xcheck.md]
        set xc [expr {[file exists $xf] ? [util::read_file $xf] : ""}]
        set md [markdown $variant $rows $sized [unmet $root $variant] $pexkind $allres $plots [release $root] $xc \
                    $design [llength [unmet_rows $root]]]
        util::write_file [file join $dir datasheet.md] $md
        file mkdir [file join $root datasheets]
        util::write_file [file join $root datasheets $variant.md] $md
        puts $md
        set errs [gate $root $variant $all]
        if {[llength $errs]} {
            error "spec: FAIL\n  [join $errs "\n  "]"
        }
        puts "spec $variant: every row passes or stands on the unmet list; every design check passes"
    }
}
