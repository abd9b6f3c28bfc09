# xmeas: the cross-check's measurement path. Reads the waveforms the cross-check decks write
# (wrdata, tcl/xbench.tcl) and measures every figure with its own routines: interpolated
# crossings, window means (trapezoid), least-squares slopes, projections on a tone, a Goertzel
# spectrum, Welford's sigma, and its own aggregation over levels and decks. It shares no code
# with the primary path (ngspice 'meas' in tcl/bench.tcl; tcl/dsp.tcl; spec::figures).
# Proved on synthetic waveforms with known answers in tests/xcheck_unit.tcl.
namespace eval xmeas {
    variable pi 3.14159265358979324

    # -- waveform files -------------------------------------------------------------------------
    # wrdata with wr_singlescale and wr_vecnames: a header "time name ...", then rows; appended
    # runs (set appendwrite) each start with a header. Returns a list of blocks, each a dict
    # name -> column (list), with "time" among the names.
    proc read_wave {path} {
        if {![file exists $path]} { error "xmeas: no waveform file $path" }
        set f [open $path r]; set text [read $f]; close $f
        set blocks {}; set names {}; set cols {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq ""} continue
            set w [regexp -all -inline {\S+} $line]
            if {![string is double -strict [lindex $w 0]]} {
                if {[llength $names]} { lappend blocks [block $names $cols] }
                set names $w; set cols [lrepeat [llength $names] {}]
                continue
            }
            if {[llength $w] != [llength $names]} { error "xmeas: $path: row of [llength $w] fields under [llength $names] names" }
            set i 0
            foreach v $w { lset cols $i end+1 $v; incr i }
        }
        if {[llength $names]} { lappend blocks [block $names $cols] }
        if {![llength $blocks]} { error "xmeas: $path holds no waveform" }
        return $blocks
    }
    proc block {names cols} {
        set d {}
        foreach n $names c $cols { dict set d $n $c }
        return $d
    }
    proc col {blk name} {
        if {![dict exists $blk $name]} { error "xmeas: no vector '$name' (have: [dict keys $blk])" }
        return [dict get $blk $name]
    }
    # element-wise a - b (or a + s b)
    proc diff {a b {s -1.0}} { return [lmap x $a y $b { expr {$x + $s * $y} }] }

    # "key value" fact lines of a cross-check deck
    proc facts {path} {
        set d {}
        set f [open $path r]; set text [read $f]; close $f
        foreach line [split $text \n] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            dict set d [lindex $line 0] [lindex $line 1]
        }
        return $d
    }

    # -- routines on one waveform (t, v: lists of equal length, t increasing) -------------------
    # index of the last sample at or before x (0 if x is before the first)
    proc idx {t x} {
        set lo 0; set hi [expr {[llength $t] - 1}]
        if {$x >= [lindex $t $hi]} { return $hi }
        while {$hi - $lo > 1} {
            set m [expr {($lo + $hi) / 2}]
            if {[lindex $t $m] <= $x} { set lo $m } else { set hi $m }
        }
        return $lo
    }
    # value at x, linear between samples
    proc at {t v x} {
        set i [idx $t $x]
        set j [expr {min($i + 1, [llength $t] - 1)}]
        set ta [lindex $t $i]; set tb [lindex $t $j]
        if {$tb == $ta} { return [lindex $v $i] }
        set u [expr {($x - $ta) / ($tb - $ta)}]
        set u [expr {max(0.0, min(1.0, $u))}]
        return [expr {[lindex $v $i] + $u * ([lindex $v $j] - [lindex $v $i])}]
    }
    # the samples inside (a, b) with the interpolated end points: {ts vs}
    proc span {t v a b} {
        if {$b <= $a} { error "xmeas: empty window [list $a $b]" }
        if {$a < [lindex $t 0] || $b > [lindex $t end]} {
            error "xmeas: window [format %.4g $a] .. [format %.4g $b] s outside the record [format %.4g [lindex $t 0]] .. [format %.4g [lindex $t end]] s"
        }
        set ts [list $a]; set vs [list [at $t $v $a]]
        for {set i [expr {[idx $t $a] + 1}]} {$i < [llength $t] && [lindex $t $i] < $b} {incr i} {
            lappend ts [lindex $t $i]; lappend vs [lindex $v $i]
        }
        lappend ts $b; lappend vs [at $t $v $b]
        return [list $ts $vs]
    }
    # mean over [a, b] (trapezoid integral / (b - a))
    proc mean {t v a b} {
        lassign [span $t $v $a $b] ts vs
        set s 0.0
        for {set i 1} {$i < [llength $ts]} {incr i} {
            set s [expr {$s + 0.5 * ([lindex $vs $i] + [lindex $vs $i-1]) * ([lindex $ts $i] - [lindex $ts $i-1])}]
        }
        return [expr {$s / ($b - $a)}]
    }
    # largest and smallest value over [a, b]
    # crossings of level in [a, b], dir rise | fall | any, linear between samples
    proc crossings {t v level dir a b} {
        set out {}
        set n [llength $t]
        set i [idx $t $a]
        for {} {$i < $n - 1 && [lindex $t $i] <= $b} {incr i} {
            set va [expr {[lindex $v $i] - $level}]; set vb [expr {[lindex $v $i+1] - $level}]
            set up [expr {$va < 0 && $vb >= 0}]; set dn [expr {$va > 0 && $vb <= 0}]
            if {!(($up && $dir ne "fall") || ($dn && $dir ne "rise"))} continue
            set ta [lindex $t $i]; set tb [lindex $t $i+1]
            set tc [expr {$ta + ($tb - $ta) * $va / ($va - $vb)}]
            if {$tc >= $a && $tc <= $b} { lappend out $tc }
        }
        return $out
    }
    proc first_crossing {t v level dir a b what} {
        set c [crossings $t $v $level $dir $a $b]
        if {![llength $c]} { error "xmeas: $what: no $dir crossing of [format %.4g $level] in [format %.4g $a] .. [format %.4g $b] s" }
        return [lindex $c 0]
    }
    # least-squares slope over [a, b] on npt evenly spaced interpolated points
    proc slope {t v a b {npt 201}} {
        set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        for {set i 0} {$i < $npt} {incr i} {
            set x [expr {$a + ($b - $a) * $i / ($npt - 1.0)}]
            set y [at $t $v $x]
            set x [expr {$x - $a}]
            set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
        }
        return [expr {($npt * $sxy - $sx * $sy) / ($npt * $sxx - $sx * $sx)}]
    }
    # amplitude of the tone f in v over [a, b] (a whole number of cycles): projection on
    # cos and sin after the mean is removed (trapezoid)
    proc tone_amp {t v f a b} {
        variable pi
        set m [mean $t $v $a $b]
        lassign [span $t $v $a $b] ts vs
        set c 0.0; set s 0.0
        set pc ""; set ps ""; set pt ""
        foreach x $ts y $vs {
            set w [expr {2.0 * $pi * $f * $x}]
            set yc [expr {($y - $m) * cos($w)}]; set ys [expr {($y - $m) * sin($w)}]
            if {$pt ne ""} {
                set c [expr {$c + 0.5 * ($yc + $pc) * ($x - $pt)}]
                set s [expr {$s + 0.5 * ($ys + $ps) * ($x - $pt)}]
            }
            set pc $yc; set ps $ys; set pt $x
        }
        return [expr {2.0 * hypot($c, $s) / ($b - $a)}]
    }

    # -- spectrum of a record (Goertzel per bin) and SFDR ---------------------------------------
    # amplitude of bin k of x (peak amplitude of the sine in that bin; DC and N/2: |X|/N)
    proc goertzel {x k} {
        variable pi
        set n [llength $x]
        set w [expr {2.0 * $pi * $k / $n}]
        set cf [expr {2.0 * cos($w)}]
        set s1 0.0; set s2 0.0
        foreach v $x {
            set s0 [expr {$v + $cf * $s1 - $s2}]
            set s2 $s1; set s1 $s0
        }
        set re [expr {$s1 - $s2 * cos($w)}]; set im [expr {$s2 * sin($w)}]
        set m [expr {hypot($re, $im) / $n}]
        return [expr {($k == 0 || 2 * $k == $n) ? $m : 2.0 * $m}]
    }
    # bin of a tone at f sampled at fs with n samples (folded into 0 .. n/2)
    proc tone_bin {f fs n} {
        set b [expr {int(round($n * $f / $fs)) % $n}]
        return [expr {$b > $n / 2 ? $n - $b : $b}]
    }
    # SFDR: the fundamental bin over the largest other bin above DC; the spur's harmonic order is
    # the first h of the list of folded harmonic bins 2k, 3k, ... that lands on it
    proc sfdr {x k} {
        set n [llength $x]
        set fund [goertzel $x $k]
        set spur 0.0; set sb 0
        for {set b 1} {2 * $b <= $n} {incr b} {
            if {$b == $k} continue
            set a [goertzel $x $b]
            if {$a > $spur} { set spur $a; set sb $b }
        }
        set order 0
        for {set h 2} {$h <= $n} {incr h} {
            set hb [expr {($h * $k) % $n}]
            if {$hb > $n / 2} { set hb [expr {$n - $hb}] }
            if {$hb == $sb} { set order $h; break }
        }
        return [dict create sfdr_db [expr {20.0 * log10($fund / max($spur, 1e-30))}] fund_v $fund spur_bin $sb spur_order $order]
    }

    # mean and sample sigma (n - 1) by Welford's recurrence
    proc moments {x} {
        set n 0; set m 0.0; set s 0.0
        foreach v $x {
            incr n
            set d [expr {$v - $m}]
            set m [expr {$m + $d / $n}]
            set s [expr {$s + $d * ($v - $m)}]
        }
        if {$n < 2} { error "xmeas: sigma of $n value(s)" }
        return [list $m [expr {sqrt($s / ($n - 1))}]]
    }

    # -- the decks: one measure proc per deck kind, each returning "key value" figures ----------
    # (the phases of a deck: xbench::tf, xbench::tr on its facts tf0_s, tclk_s, thigh_s)

    # the switch gate's fall at the start of hold k: 90 % and 10 % crossings of the supply
    proc sw_fall_times {t sw fa k} {
        set vdd [dict get $fa vdd_v]
        set a [expr {[xbench::tf $fa $k] - 0.2e-9}]; set b [expr {[xbench::tf $fa $k] + 0.6e-9}]
        return [list [first_crossing $t $sw [expr {0.9 * $vdd}] fall $a $b "SW fall, hold $k"] \
                     [first_crossing $t $sw [expr {0.1 * $vdd}] fall $a $b "SW fall, hold $k"]]
    }
    # 90-10 / 10-90 time of a line's edge near time t0 (within -0.2 .. +0.6 ns)
    proc edge {t v vdd dir t0 what} {
        set a [expr {$t0 - 0.2e-9}]; set b [expr {$t0 + 0.6e-9}]
        set t90 [first_crossing $t $v [expr {0.9 * $vdd}] $dir $a $b $what]
        set t10 [first_crossing $t $v [expr {0.1 * $vdd}] $dir $a $b $what]
        return [expr {abs($t10 - $t90)}]
    }
    # the held differential value of hold k: mean over 0.16 .. 0.32 clock periods (0.8 .. 1.6 ns at
    # 200 MHz) after SW's 10 % crossing
    proc held {t vod sw fa k} {
        set t10 [lindex [sw_fall_times $t $sw $fa $k] 1]
        set tc [dict get $fa tclk_s]
        return [mean $t $vod [expr {$t10 + 0.16 * $tc}] [expr {$t10 + 0.32 * $tc}]]
    }
    # HBT VCE (collector on VDD) and VCB over the whole record
    proc hbt {blk vdd} {
        set ve [tcl::mathfunc::min {*}[col $blk emitter_p] {*}[col $blk emitter_n]]
        set vb [tcl::mathfunc::min {*}[col $blk v(inp)] {*}[col $blk v(inn)]]
        return [dict create vce_max_v [expr {$vdd - $ve}] vcb_max_v [expr {$vdd - $vb}]]
    }

    # staircase deck: per level j (measured in hold level<j>_hold): hold steps, tracked value,
    # droop, supply current, the four gate edges; HBT voltages over the deck
    proc hold {fa blk} {
        set t [col $blk time]; set vdd [dict get $fa vdd_v]
        set op [col $blk v(outp)]; set on [col $blk v(outn)]; set vod [diff $op $on]
        set sw [col $blk aperture_gate]; set swd [col $blk dummy_gate]
        set idd [lmap x [col $blk i(vdd)] { expr {-$x} }]
        set out [hbt $blk $vdd]
        for {set j 0} {[dict exists $fa level${j}_v]} {incr j} {
            set k [expr {int([dict get $fa level${j}_hold])}]
            set tf [xbench::tf $fa $k]; set tr [xbench::tr $fa $k]
            lassign [sw_fall_times $t $sw $fa $k] t90 t10
            # tracked: 0.12 .. 0.02 clock periods before the CK fall (0.6 .. 0.1 ns at 200 MHz);
            # held: 0.18 .. 0.34 periods after SW's 10 % crossing (0.9 .. 1.7 ns)
            set tc [dict get $fa tclk_s]
            set wa [expr {$tf - 0.12 * $tc}]; set wb [expr {$tf - 0.02 * $tc}]
            set ha [expr {$t10 + 0.18 * $tc}]; set hb [expr {$t10 + 0.34 * $tc}]
            set f [dict create vd_in_v [dict get $fa level${j}_v]]
            dict set f hs_p_v [expr {[mean $t $op $ha $hb] - [mean $t $op $wa $wb]}]
            dict set f hs_n_v [expr {[mean $t $on $ha $hb] - [mean $t $on $wa $wb]}]
            dict set f hs_diff_v [expr {[mean $t $vod $ha $hb] - [mean $t $vod $wa $wb]}]
            dict set f vod_track_v [mean $t $vod $wa $wb]
            dict set f droop_v_per_s [slope $t $vod [expr {$t10 + 0.1 * $tc}] [expr {$tr - 0.06 * $tc}]]
            dict set f idd_a [mean $t $idd [xbench::tr $fa [expr {$k - 2}]] $tr]
            dict set f sw_fall_s [expr {$t10 - $t90}]
            dict set f sw_rise_s [edge $t $sw $vdd rise $tr "SW rise, track after hold $k"]
            dict set f swd_rise_s [edge $t $swd $vdd rise $tf "SWD rise, hold $k"]
            dict set f swd_fall_s [edge $t $swd $vdd fall $tr "SWD fall, track after hold $k"]
            dict for {key v} $f { dict set out l${j}_$key $v }
        }
        return $out
    }

    # settling of the step up (at the track start after hold up_hold) and down: the error against
    # the tracked value five periods later (mean over the last 0.45 ns of that track phase), the
    # step from the tracked value before it; settled = the last time the error exceeds
    # settle_frac x step within the track phase, from the track start (CK 50 % rise)
    proc settle {fa blk} {
        set t [col $blk time]
        set vod [diff [col $blk v(outp)] [col $blk v(outn)]]
        set out [hbt $blk [dict get $fa vdd_v]]
        set worst 0.0
        foreach tag {up dn} {
            set k [expr {int([dict get $fa ${tag}_hold])}]
            set ts [xbench::tr $fa $k]; set te [xbench::tf $fa [expr {$k + 1}]]
            set tfin [xbench::tf $fa [expr {$k + 6}]]
            # the final and the starting value: means over 0.1 .. 0.01 clock periods (0.5 .. 0.05 ns
            # at 200 MHz) before a CK fall
            set tc [dict get $fa tclk_s]
            set fin [mean $t $vod [expr {$tfin - 0.1 * $tc}] [expr {$tfin - 0.01 * $tc}]]
            set beg [mean $t $vod [expr {[xbench::tf $fa $k] - 0.1 * $tc}] [expr {[xbench::tf $fa $k] - 0.01 * $tc}]]
            set tol [expr {[dict get $fa settle_frac] * abs($fin - $beg)}]
            set err [lmap x $vod { expr {abs($x - $fin)} }]
            set c [crossings $t $err $tol any $ts $te]
            if {[at $t $err $te] > $tol} {
                set st 1.0
            } elseif {[llength $c]} {
                set st [expr {[lindex $c end] - $ts}]
            } else {
                set st 0.0
            }
            dict set out settle_${tag}_s $st
            dict set out final_${tag}_v $fin
            dict set out step_${tag}_v [expr {$fin - $beg}]
            set worst [expr {max($worst, $st)}]
        }
        dict set out settle_s $worst
        return $out
    }

    # feedthrough in hold: the output tone over the input tone at fin, in dB
    proc feed {fa blk} {
        set t [col $blk time]
        set f [dict get $fa fin_hz]; set a [dict get $fa t0_s]; set b [dict get $fa t1_s]
        set ao [tone_amp $t [diff [col $blk v(outp)] [col $blk v(outn)]] $f $a $b]
        set ai [tone_amp $t [diff [col $blk v(inp)] [col $blk v(inn)]] $f $a $b]
        return [dict create feed_ratio [expr {$ao / $ai}] feedthrough_db [expr {20.0 * log10(max($ao, 1e-30) / $ai)}]]
    }

    # beat / near-Nyquist SFDR: the held values of holds first_hold .. + nsamp - 1
    proc sfdr_deck {fa blk} {
        set t [col $blk time]
        set vod [diff [col $blk v(outp)] [col $blk v(outn)]]; set sw [col $blk aperture_gate]
        set k0 [expr {int([dict get $fa first_hold])}]; set n [expr {int([dict get $fa nsamp])}]
        set x {}
        for {set i 0} {$i < $n} {incr i} { lappend x [held $t $vod $sw $fa [expr {$k0 + $i}]] }
        set k [tone_bin [dict get $fa fin_hz] [expr {1.0 / [dict get $fa tclk_s]}] $n]
        set out [dict merge [hbt $blk [dict get $fa vdd_v]] [sfdr $x $k]]
        dict set out fund_bin $k
        return $out
    }

    # aperture shift of holds first_hold .. + nsamp - 1: the shift of SW's fall, noisy run minus
    # quiet run, averaged over its crossings of jit_levels x VDD (the band where the switch turns
    # off: the noise moves the edge's parts apart by a few fs)
    variable jit_levels {0.9 0.8 0.7 0.6 0.5}
    # (the two decks of one corner); keys dt_<primary CK fall count> and the rms over all
    proc jitter {fan blkn faq blkq} {
        set k0 [expr {int([dict get $fan first_hold])}]; set n [expr {int([dict get $fan nsamp])}]
        variable jit_levels
        set vdd [dict get $fan vdd_v]
        set out {}; set s 0.0
        for {set k $k0} {$k < $k0 + $n} {incr k} {
            set dt 0.0
            foreach lev $jit_levels {
                set tc {}
                foreach fa [list $fan $faq] blk [list $blkn $blkq] {
                    set t [col $blk time]
                    lappend tc [first_crossing $t [col $blk aperture_gate] [expr {$lev * $vdd}] fall [xbench::tf $fa $k] [expr {[xbench::tf $fa $k] + 0.6e-9}] "SW fall, hold $k"]
                }
                set dt [expr {$dt + ([lindex $tc 0] - [lindex $tc 1]) / [llength $jit_levels]}]
            }
            # hold k starts at the primary's CK fall k + 1
            dict set out dt_[expr {$k + 1}] $dt
            set s [expr {$s + $dt * $dt}]
        }
        dict set out jitter_s [expr {sqrt($s / $n)}]
        return $out
    }

    # Monte Carlo: the held differential value of hold mc_hold in every run
    proc mc {fa blocks} {
        set k [expr {int([dict get $fa mc_hold])}]
        set out {}; set x {}
        set i 0
        foreach blk $blocks {
            set t [col $blk time]
            set v [held $t [diff [col $blk v(outp)] [col $blk v(outn)]] [col $blk aperture_gate] $fa $k]
            dict set out offset_v_$i $v; lappend x $v; incr i
        }
        if {$i != int([dict get $fa mc_runs])} { error "xmeas: Monte Carlo: [dict get $fa mc_runs] runs asked, $i written" }
        lassign [moments $x] m s
        dict set out mean_v $m
        dict set out sigma_v $s
        return $out
    }

    # every deck of one mode's results folder: dict deck -> figures
    proc measure {dir} {
        set out {}
        foreach f [lsort [glob -nocomplain -directory $dir x*.txt]] {
            set deck [file rootname [file tail $f]]
            set fa [facts $f]
            set w [file rootname $f].wave
            switch -glob $deck {
                xhold_*   { dict set out $deck [hold $fa [lindex [read_wave $w] 0]] }
                xsettle_* { dict set out $deck [settle $fa [lindex [read_wave $w] 0]] }
                xfeed_*   { dict set out $deck [feed $fa [lindex [read_wave $w] 0]] }
                xsfdr_*   { dict set out $deck [sfdr_deck $fa [lindex [read_wave $w] 0]] }
                xmc_*     { dict set out $deck [mc $fa [read_wave $w]] }
                xjit_*_n  {
                    set q [string range $f 0 end-6]_q.txt
                    dict set out [string range $deck 0 end-2] \
                        [jitter $fa [lindex [read_wave $w] 0] [facts $q] [lindex [read_wave [file rootname $q].wave] 0]]
                }
                xjit_*_q  {}
                default   { error "xmeas: unknown cross-check deck $deck" }
            }
        }
        return $out
    }

    # the measuring code: this file and tcl/xbench.tcl (the deck family's schedule it reads)
    variable code [list [file normalize [info script]] [file join [file dirname [file normalize [info script]]] xbench.tcl]]

    # the key of a results folder's measurement: SHA-256 over one "<SHA-256 of the file> <name>"
    # line per waveform and facts file (x*.txt, x*.wave, by name, without the folder) and per file
    # of the measuring code; content only, never file dates (a clone or a copy reorders dates)
    proc inputs_key {dir} {
        variable code
        set files [concat [lsort [glob -nocomplain -directory $dir x*.txt x*.wave]] $code]
        set sums [split [string trim [exec sha256sum -- {*}$files]] \n]
        set lines [lmap l $sums f $files { string cat [string range [string trimleft $l \\] 0 63] " " [file tail $f] }]
        return [lindex [exec sha256sum << "[join $lines \n]\n"] 0]
    }

    # measure, or read the figures back from dir/xmeas.dict when its first line names the key of
    # the folder's files as they are now (the planted measurement slips of tests/mutants.tcl re-read
    # them many times; tests/xmeas_cache.tcl checks that a touched file is reused, a changed one not)
    proc measure_cached {dir} {
        set cache [file join $dir xmeas.dict]
        set key [inputs_key $dir]
        if {[file exists $cache]} {
            set lines [split [util::read_file $cache] \n]
            if {[lindex $lines 0] eq "# inputs sha256 $key"} { return [string trim [join [lrange $lines 1 end] \n]] }
        }
        set m [measure $dir]
        util::write_file $cache "# inputs sha256 $key\n$m\n"
        return $m
    }

    # -- the datasheet's figures of one corner, by this path's own aggregation -----------------
    # one figure of every level of a staircase deck's figures (keys l<j>_<key>)
    proc level_values {h key} { return [lmap k [dict keys $h l*_$key] { dict get $h $k }] }
    proc absmax {l} { return [tcl::mathfunc::max {*}[lmap v $l { expr {abs($v)} }]] }
    proc figures {m c} {
        set f {}
        if {[dict exists $m xhold_$c]} {
            set h [dict get $m xhold_$c]
            set hs [level_values $h hs_diff_v]
            dict set f hold_step_v [absmax $hs]
            dict set f hold_step_change_v [expr {[tcl::mathfunc::max {*}$hs] - [tcl::mathfunc::min {*}$hs]}]
            dict set f hold_step_se_v [absmax [concat [level_values $h hs_p_v] [level_values $h hs_n_v]]]
            dict set f idd_a [tcl::mathfunc::max {*}[level_values $h idd_a]]
            dict set f droop_v_per_s [absmax [level_values $h droop_v_per_s]]
            set e [level_values $h sw_fall_s]
            dict set f sw_fall_max_s [tcl::mathfunc::max {*}$e]
            dict set f sw_fall_min_s [tcl::mathfunc::min {*}$e]
        }
        if {[dict exists $m xsettle_$c]} { dict set f settle_s [dict get $m xsettle_$c settle_s] }
        foreach key {vce_max_v vcb_max_v} {
            set v ""
            foreach d [list xhold_$c xsettle_$c xsfdr_beat_$c xsfdr_nyquist_$c] {
                if {[dict exists $m $d $key]} { set v [expr {$v eq "" ? [dict get $m $d $key] : max($v, [dict get $m $d $key])}] }
            }
            if {$v ne ""} { dict set f $key $v }
        }
        if {[dict exists $m xfeed_$c]} { dict set f feedthrough_db [dict get $m xfeed_$c feedthrough_db] }
        if {[dict exists $m xjit_$c]} { dict set f jitter_s [dict get $m xjit_$c jitter_s] }
        foreach {key d} {sfdr_db beat sfdr_nyq_db nyquist} {
            if {[dict exists $m xsfdr_${d}_$c]} { dict set f $key [dict get $m xsfdr_${d}_$c sfdr_db] }
        }
        if {[dict exists $m xmc_$c]} { dict set f offset_sigma_v [dict get $m xmc_$c sigma_v] }
        return $f
    }
}
