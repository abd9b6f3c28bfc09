# xcheck: every figure of the primary benches (tcl/bench.tcl, ngspice meas, tcl/dsp.tcl,
# spec::figures) held to the same figure from the cross-check family (tcl/xbench.tcl decks,
# tcl/xmeas.tcl measurement), at the corners xbench::corners, schematic and extracted.
# Each pair must agree within 10 % of the primary figure, or within an absolute floor where the
# figure is near zero (xcheck::tolerances: each floor far below the row's limit). Both the per-bench
# figures (signed: each level's hold step per side, each direction's settling and final value,
# each gate edge, each deck's HBT voltages, each jitter sample) and the datasheet's figures of
# each corner (each path's own aggregation over levels and decks) are compared, so that a factor
# of 2, a swapped edge or sense, or a min taken for a max in either path shows as a disagreement.
namespace eval xcheck {
    # tolerance by kind of figure: relative (of the primary figure) and an absolute floor where
    # the figure is near zero, each with the reason it is small enough
    variable tolerances {
        V     0.10 10e-6   {10 uV: 1 % of the hold-step limit, the figures' resolution across two decks}
        A     0.10 10e-6   {10 uA: 0.2 % of the supply-current limit}
        s     0.10 10e-12  {10 ps: 0.4 % of the 2.5 ns settling limit}
        edge  0.10 1e-12   {1 ps: 2 % of the 45 ps designed gate edge (rise and fall differ by 8 ps)}
        jit   0.10 1e-15   {1 fs: 0.1 % of the 1 ps jitter limit; the rms over a sample set takes the rms
                            of its samples' jit1 tolerances where that is larger (xcheck::pairs)}
        jit1  0.25 5e-15   {one jitter sample (10-50 fs): the held-value route divides a held difference of
                            about 10 uV by the held node's slope before the aperture and so weighs the
                            switch's own turn-off; the timing route averages the gate's crossings over
                            90..50 % of VDD. Measured apart by up to 5.4 fs at ss_hot (1.2 fs at tt); a
                            factor of 2 or a sign still shows. 5 fs is 0.5 % of the 1 ps limit.}
        V/s   0.10 6.7e3   {10 uV over the 1.5 ns droop window: 8 % of the 80 kV/s droop limit}
        ratio 0.10 5e-5    {an output tone of 10 uV on the 0.2 V input amplitude (-86 dB)}
        dB    0    0.5     {0.5 dB of SFDR: 6 % in the spur amplitude}
        order 0    0       {the spur's harmonic order must be the same}
        clk   0    0.5e-12 {0.5 ps: the jitter decks' PWL clock on the primary's XSPICE edges (the noise
                            record is sampled every 5 ps; both must meet it at the same instants)}
    }
    proc tolerance {kind p} {
        variable tolerances
        foreach {k rel abs why} $tolerances {
            if {$k eq $kind} { return [expr {max($rel * abs($p), $abs)}] }
        }
        error "xcheck: no tolerance for kind '$kind'"
    }

    # one compared pair: {group item primary cross kind ?tolerance?}; a pair's own tolerance (an
    # aggregate's, from its items' tolerances) takes the place of its kind's where it is larger
    proc pair {group item p x kind {tol ""}} { return [list $group $item $p $x $kind {*}$tol] }

    proc verdict {p x kind {own ""}} {
        set d [expr {$x - $p}]
        set tol [tolerance $kind $p]
        if {$own ne ""} { set tol [expr {max($tol, $own)}] }
        set ok [expr {abs($d) <= $tol}]
        set r [expr {$tol > 0 ? abs($d) / $tol : ($d == 0 ? 0.0 : 1e9)}]
        return [list $d $tol $ok $r]
    }

    # the primary's results restricted to the decks the cross-check mirrors at corner c
    proc primary_subset {res c} {
        set out {}
        dict for {deck d} $res {
            if {[regexp "^(hold_${c}_l\[0-9\]+|settle_$c|feedthrough_$c|jitter_$c|sfdr_(beat|nyquist)_$c|mc_${c}_s0)\$" $deck]} {
                dict set out $deck $d
            }
        }
        return $out
    }
    proc get {res deck key} {
        if {![dict exists $res $deck $key]} { error "xcheck: primary result $deck has no '$key'" }
        return [dict get $res $deck $key]
    }
    proc xget {m deck key} {
        if {![dict exists $m $deck $key]} { error "xcheck: cross-check result $deck has no '$key'" }
        return [dict get $m $deck $key]
    }

    # the largest value of key over the primary's hold decks (levels) of corner c
    proc levels_max {res c key} {
        set hv [lmap d [lsearch -all -inline -glob [dict keys $res] hold_${c}_l*] { get $res $d $key }]
        return [tcl::mathfunc::max {*}$hv]
    }

    # all pairs of one (mode, corner): res = primary results of the mode, m = xmeas::measure
    proc pairs {res m c} {
        set out {}
        # hold step bench, level by level (signed)
        set h xhold_$c
        for {set j 0} {[dict exists $res hold_${c}_l$j]} {incr j} {
            set d hold_${c}_l$j
            foreach {key group kind} {
                vd_in_v          {input level}        V
                hs_diff_v        {hold step, differential} V
                hs_p_v           {hold step, per side} V
                hs_n_v           {hold step, per side} V
                vod_track_v      {tracked output}     V
                droop_v_per_s    droop                V/s
                idd_a            {supply current}     A
                sw_fall_s        {gate edge}          edge
                sw_rise_s        {gate edge}          edge
                swd_rise_s       {gate edge}          edge
                swd_fall_s       {gate edge}          edge
            } {
                lappend out [pair $group "$d $key" [get $res $d $key] [xget $m $h l${j}_$key] $kind]
            }
        }
        foreach key {vce_max_v vcb_max_v} {
            lappend out [pair {HBT VCE/VCB} "hold_${c}_l* $key" [levels_max $res $c $key] [xget $m $h $key] V]
        }
        # settling, each direction
        foreach {key group kind} {settle_up_s settling s settle_dn_s settling s final_up_v {settled value} V
                                   final_dn_v {settled value} V vce_max_v {HBT VCE/VCB} V vcb_max_v {HBT VCE/VCB} V} {
            lappend out [pair $group "settle_$c $key" [get $res settle_$c $key] [xget $m xsettle_$c $key] $kind]
        }
        # feedthrough in hold: the output/input ratio (linear: the sch figure is far below -86 dB)
        lappend out [pair feedthrough "feedthrough_$c ratio" [expr {pow(10.0, [get $res feedthrough_$c feedthrough_db] / 20.0)}] \
                         [xget $m xfeed_$c feed_ratio] ratio]
        # SFDR, beat and near Nyquist
        foreach kind {beat nyquist} {
            set sp [spec::sfdr_of $res sfdr_${kind}_$c]
            if {$sp eq ""} { error "xcheck: no primary sfdr_${kind}_$c" }
            set x xsfdr_${kind}_$c
            lappend out [pair "SFDR $kind" "sfdr_${kind}_$c sfdr_db" [dict get $sp sfdr_db] [xget $m $x sfdr_db] dB]
            lappend out [pair "SFDR $kind" "sfdr_${kind}_$c fundamental" [dict get $sp fund_v] [xget $m $x fund_v] V]
            lappend out [pair "SFDR $kind" "sfdr_${kind}_$c spur order" [dict get $sp spur_order] [xget $m $x spur_order] order]
            lappend out [pair {HBT VCE/VCB} "sfdr_${kind}_$c vce_max_v" [get $res sfdr_${kind}_$c vce_max_v] [xget $m $x vce_max_v] V]
        }
        # aperture jitter: each of the primary's samples (CK fall i), and the rms over that set
        set js [lsort -dictionary [lsearch -all -inline -glob [dict keys [dict get $res jitter_$c]] jit_dt_*]]
        if {![llength $js]} { error "xcheck: jitter_$c has no per-sample values (jit_dt_*)" }
        # The rms's own tolerance: the rms of the samples' tolerances. Each cross sample within t_i
        # of its primary sample puts the cross rms within rms(t_i) of the primary's (Minkowski:
        # |rms(x) - rms(p)| <= rms(x - p)); 10 % of the rms alone would fail sample sets that agree
        # one by one (prec10_nmos sch tt: 15.8 vs 14.2 fs, every sample within its 5 fs).
        set s 0.0; set st 0.0
        foreach k $js {
            set x [xget $m xjit_$c dt_[string range $k 7 end]]
            set pk [get $res jitter_$c $k]
            lappend out [pair {aperture jitter, per sample} "jitter_$c $k" $pk $x jit1]
            set s [expr {$s + $x * $x}]
            set st [expr {$st + [tolerance jit1 $pk] ** 2}]
        }
        set xr [expr {sqrt($s / [llength $js])}]
        set jtol [expr {sqrt($st / [llength $js])}]
        lappend out [pair {aperture jitter} "jitter_$c jitter_s" [get $res jitter_$c jitter_s] $xr jit $jtol]
        # Monte Carlo offset: the first seed's runs, run by run, mean and sigma
        if {[dict exists $res mc_${c}_s0]} {
            set po [spec::values_prefix $res mc_${c}_s0 offset_v_]
            set n [llength $po]
            for {set i 0} {$i < $n} {incr i} {
                lappend out [pair {MC offset, per run} "mc_${c}_s0 offset_v_$i" [lindex $po $i] [xget $m xmc_$c offset_v_$i] V]
            }
            lappend out [pair {MC offset sigma} "mc_${c}_s0 sigma" [dsp::sigma $po] [xget $m xmc_$c sigma_v] V]
            lappend out [pair {MC offset sigma} "mc_${c}_s0 mean" [dsp::mean $po] [xget $m xmc_$c mean_v] V]
        }
        # the datasheet's figures of the corner: spec::figures on the mirrored decks against the
        # cross path's own aggregation (jitter: over the primary's sample set, as above)
        set pf [spec::figures [primary_subset $res $c] $c]
        set xf [xmeas::figures $m $c]
        dict set xf jitter_s $xr
        foreach {key kind} {hold_step_v V hold_step_change_v V hold_step_se_v V idd_a A droop_v_per_s V/s
                            sw_fall_max_s edge sw_fall_min_s edge settle_s s vce_max_v V vcb_max_v V
                            jitter_s jit sfdr_db dB sfdr_nyq_db dB offset_sigma_v V} {
            if {![dict exists $pf $key] && ![dict exists $xf $key]} continue
            if {![dict exists $pf $key] || ![dict exists $xf $key]} {
                error "xcheck: figure $key at $c measured by one path only"
            }
            lappend out [pair "figure $key" "figure $key" [dict get $pf $key] [dict get $xf $key] $kind \
                             [expr {$key eq "jitter_s" ? $jtol : ""}]]
        }
        if {[dict exists $pf feedthrough_db]} {
            lappend out [pair "figure feedthrough_db" "figure feedthrough (ratio)" \
                             [expr {pow(10.0, [dict get $pf feedthrough_db] / 20.0)}] [expr {pow(10.0, [dict get $xf feedthrough_db] / 20.0)}] ratio]
        }
        return $out
    }

    # the primary's CK edges, as its jitter deck measures them at each sample (the fall, and the
    # rise before it: ck_fall_late_s_<i> after (i - 1/2) periods, ck_rise_late_s_<i> after i - 1),
    # against the schedule the cross-check's jitter decks use (xbench::primary_schedule): each edge
    # against the schedule's edge of the same period
    proc schedule_pairs {res c p} {
        set s [xbench::primary_schedule $p]
        set t [dict get $s tclk_s]
        set d [dict get $res jitter_$c]
        set fs [lsort -dictionary [lsearch -all -inline -glob [dict keys $d] ck_fall_late_s_*]]
        if {![llength $fs]} { error "xcheck: jitter_$c has no measured CK edges (ck_fall_late_s_*)" }
        set out {}
        foreach kf $fs {
            set i [string range $kf 15 end]
            foreach {which v} [list tf [expr {($i - 0.5) * $t + [get $res jitter_$c $kf]}] \
                                   tr [expr {($i - 1) * $t + [get $res jitter_$c ck_rise_late_s_$i]}]] {
                set k [expr {int(round(($v - [xbench::$which $s 0]) / $t))}]
                lappend out [pair {jitter clock schedule} "jitter_$c CK [expr {$which eq "tr" ? "rise [expr {$i - 1}]" : "fall $i"}]" \
                                 $v [xbench::$which $s $k] clk]
            }
        }
        return $out
    }

    # compare every (mode, corner): rows {mode corner group item p x kind d tol ok r}
    proc compare {allres allx sized} {
        set rows {}
        foreach mode [dict keys $allx] {
            foreach c $xbench::corners {
                foreach pr [concat [pairs [dict get $allres $mode] [dict get $allx $mode] $c] \
                                [schedule_pairs [dict get $allres $mode] $c $sized]] {
                    lassign $pr group item p x kind own
                    lappend rows [list $mode $c $group $item $p $x $kind {*}[verdict $p $x $kind $own]]
                }
            }
        }
        return $rows
    }

    proc show {v kind} {
        switch $kind {
            dB { return [format "%.2f dB" $v] }
            order { return "HD[expr {int($v)}]" }
            ratio { return [format "%.3g" $v] }
            edge - jit - jit1 - s - clk { return [util::eng $v s] }
            default { return [util::eng $v $kind] }
        }
    }

    # the largest disagreement of each group (as a fraction of its tolerance)
    proc summary {rows} {
        set worst {}
        foreach r $rows {
            lassign $r mode c group item p x kind d tol ok ratio
            if {![dict exists $worst $group] || $ratio > [lindex [dict get $worst $group] end]} {
                dict set worst $group [list $mode $c $item $p $x $kind $d $tol $ratio]
            }
        }
        return $worst
    }
    proc summary_markdown {rows} {
        set t "| figure | where | primary | cross-check | difference | tolerance | of tolerance |\n|---|---|---|---|---|---|---|\n"
        set n [llength $rows]
        set nbad 0
        foreach r $rows { if {![lindex $r 9]} { incr nbad } }
        dict for {group w} [summary $rows] {
            lassign $w mode c item p x kind d tol ratio
            set dd [expr {$kind eq "dB" ? [format "%+.2f dB" $d] : ($kind eq "order" ? [expr {$d == 0 ? "same" : "differs"}] : [show $d $kind])}]
            if {$kind ni {dB order} && $p != 0} { append dd [format " (%+.1f %%)" [expr {100.0 * $d / abs($p)}]] }
            append t "| $group | $mode $c $item | [show $p $kind] | [show $x $kind] | $dd | [show $tol $kind] | [format %.0f%% [expr {100.0 * $ratio}]] |\n"
        }
        return [list $t $n $nbad]
    }

    # run: measure the cross-check results, compare, write build/V/xcheck.{txt,md}; returns the
    # number of disagreements
    proc run {variant build} {
        set dir [file join $build $variant results]
        set allres {}; set allx {}
        # a member whose extracted netlist stands on the unmet list (stage:pex): the schematic pair only
        set xmodes [expr {"pex" in [spec::unbuilt $::ivtrak_root $variant] ? {xsch} : $xbench::modes}]
        foreach xmode $xmodes {
            set mode [xbench::primary_mode $xmode]
            dict set allres $mode [spec::results [file join $dir $mode]]
            dict set allx $mode [xmeas::measure_cached [file join $dir $xmode]]
        }
        set sized [string trim [util::read_file [file join $build $variant sizing.dict]]]
        set rows [compare $allres $allx $sized]
        set lines {}
        foreach r $rows {
            lassign $r mode c group item p x kind d tol ok ratio
            lappend lines [format "%-4s %-3s %-7s %-34s primary %-12s cross %-12s diff %-12s tol %-10s" \
                               [expr {$ok ? "ok" : "FAIL"}] $mode $c $item [show $p $kind] [show $x $kind] \
                               [expr {$kind eq "dB" ? [format %+.3f $d] : [format %+.4g $d]}] [show $tol $kind]]
        }
        lassign [summary_markdown $rows] md n nbad
        util::write_file [file join $build $variant xcheck.txt] "[join $lines \n]\n"
        util::write_file [file join $build $variant xcheck.md] $md
        foreach l $lines { if {[string match FAIL* $l]} { puts $l } }
        puts "xcheck $variant: $n pairs at [join $xbench::corners {, }] ([join [lmap m $xmodes {xbench::primary_mode $m}] {, }]), $nbad outside tolerance; largest disagreement per figure:"
        puts $md
        return $nbad
    }
}
