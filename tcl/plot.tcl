# plot: the datasheet's pictures (gnuplot, pngcairo), written beside datasheets/<variant>.md:
#   <v>_spectrum.png   beat-test spectrum per mode and corner, dBFS against bin, worst spur marked
#   <v>_offset.png     Monte Carlo offset histogram per mode, the limit's and the measured Gaussian
#   <v>_hold_step.png  differential hold step against input level, per corner and mode
#   <v>_settling.png   settling error of the worst corner, both step directions, with the limits
# Data and gnuplot scripts go to build/<v>/plots/ (never committed); the PNGs are small (< 100 kB).
namespace eval plot {
    variable colors {tt "#1f77b4" ss_hot "#d62728" ff_cold "#2ca02c"}

    proc gnuplot_exe {} {
        set g [auto_execok gnuplot]
        if {$g eq ""} {
            error "plot: gnuplot not found (scripts/deps.sh installs Debian's gnuplot-nox)"
        }
        return $g
    }

    proc run {dir script png} {
        util::write_file [file join $dir [file rootname [file tail $png]].gp] $script
        exec {*}[gnuplot_exe] [file join $dir [file rootname [file tail $png]].gp] 2>@1
        if {[file size $png] > 100000} { error "plot: $png is [file size $png] bytes (limit 100 kB)" }
        return $png
    }

    proc head {png w h} {
        return "set terminal pngcairo noenhanced size $w,$h font 'Sans,9'\nset output '$png'\nset grid\n"
    }

    # beat-test spectra: one panel per (mode, corner)
    proc spectrum {dir png allres modes} {
        set t [head $png 1050 [expr {300 * [llength $modes]}]]
        append t "set multiplot layout [llength $modes],[llength [kit::corners]]\n"
        append t "set xlabel 'bin'\nset ylabel 'dBFS'\nset yrange \[-140:5\]\n"
        foreach mode $modes {
            foreach c [kit::corners] {
                set sp [spec::sfdr_of [dict get $allres $mode] sfdr_beat_$c]
                if {$sp eq ""} { append t "set title '$mode $c: no record'\nplot NaN notitle\n"; continue }
                set fs [dict get $sp fs_amp_v]
                set f [file join $dir spectrum_${mode}_$c.dat]
                set d ""; set b 0
                foreach a [dict get $sp amp] {
                    append d "$b [format %.3f [expr {20.0 * log10(max($a, 1e-12) / $fs)}]]\n"; incr b
                }
                util::write_file $f $d
                set sb [dict get $sp spur_bin]
                set sdb [expr {20.0 * log10([dict get $sp spur_v] / $fs)}]
                set n [expr {2 * ([llength [dict get $sp amp]] - 1)}]
                append t "set xrange \[-0.5:[expr {$n / 2 + 0.5}]\]\n"
                append t [format "set title '%s %s: SFDR %.1f dB, worst spur bin %d (HD%s); bin 0 (DC) not a spur'\n" \
                              $mode $c [dict get $sp sfdr_db] $sb [dict get $sp spur_order] ]
                append t [format "set label 1 'HD%s %.1f dBFS' at %d,%.1f center offset 0,1\n" \
                              [dict get $sp spur_order] $sdb $sb $sdb]
                append t "plot '$f' u 1:(-140):(0):(\$2+140) w vectors nohead lw 2 lc rgb '[dict get $plot::colors $c]' notitle, \\\n"
                append t [format "  '-' u 1:2 w p pt 7 ps 1.2 lc rgb 'black' notitle\n%d %.3f\ne\n" $sb $sdb]
                append t "unset label 1\n"
            }
        }
        append t "unset multiplot\n"
        return [run $dir $t $png]
    }

    # Monte Carlo histogram of the held offset, per mode, with the Gaussian at the limit sigma
    proc offset {dir png allres modes limit_v} {
        set t [head $png 900 [expr {300 * [llength $modes]}]]
        append t "set multiplot layout [llength $modes],1\nset xlabel 'held differential offset (mV)'\nset ylabel 'runs'\n"
        set binw_mv 0.25
        foreach mode $modes {
            set off [spec::mc_offsets [dict get $allres $mode] tt]
            if {[llength $off] < 2} { append t "set title '$mode: no runs'\nplot NaN notitle\n"; continue }
            set st [dsp::stats $off]
            set counts {}
            foreach v $off {
                set b [expr {int(floor($v * 1e3 / $binw_mv))}]
                dict incr counts $b
            }
            set d ""
            foreach b [lsort -integer [dict keys $counts]] {
                append d "[expr {($b + 0.5) * $binw_mv}] [dict get $counts $b]\n"
            }
            set f [file join $dir offset_$mode.dat]
            util::write_file $f $d
            set n [dict get $st n]; set m [expr {[dict get $st mean] * 1e3}]; set s [expr {[dict get $st sigma] * 1e3}]
            set l [expr {$limit_v * 1e3}]
            append t [format "set title '%s, tt: %d runs, mean %.3f mV, sigma %.3f mV (95 %%: %.3f .. %.3f mV), limit sigma %.1f mV'\n" \
                          $mode $n $m $s [expr {[dict get $st sigma_lo] * 1e3}] [expr {[dict get $st sigma_hi] * 1e3}] $l]
            append t "set xrange \[[expr {-3.5 * $l}]:[expr {3.5 * $l}]\]\nset yrange \[0:*\]\n"
            append t "set style fill solid 0.5\nset boxwidth $binw_mv\n"
            append t "g(x, s) = $n * $binw_mv / (s * sqrt(2 * pi)) * exp(-(x - $m)**2 / (2 * s * s))\n"
            append t "set arrow 1 from $l, graph 0 to $l, graph 1 nohead dt 2 lc rgb 'red'\n"
            append t "set arrow 2 from -$l, graph 0 to -$l, graph 1 nohead dt 2 lc rgb 'red'\n"
            append t "plot '$f' u 1:2 w boxes lc rgb '#1f77b4' t 'runs', g(x, $s) lw 2 lc rgb 'black' t 'Gaussian, measured sigma', \\\n"
            append t "  g(x, $l) lw 2 dt 2 lc rgb 'red' t 'Gaussian at the limit sigma (+-limit dashed)'\n"
            append t "unset arrow 1\nunset arrow 2\n"
        }
        append t "unset multiplot\n"
        return [run $dir $t $png]
    }

    # differential hold step against the differential input level, every corner, both modes
    proc hold_step {dir png allres modes limit_v} {
        set t [head $png 900 480]
        append t "set xlabel 'differential input level (V)'\nset ylabel 'differential hold step (uV)'\n"
        append t "set key outside right\nset title 'hold step vs input (limit |step| <= [expr {$limit_v * 1e6}] uV, change <= 500 uV)'\n"
        set plots {}
        foreach mode $modes {
            foreach c [kit::corners] {
                set res [dict get $allres $mode]
                set pts {}
                dict for {deck d} $res {
                    if {[string match hold_${c}_l* $deck] && [dict exists $d vd_in_v]} {
                        lappend pts [list [dict get $d vd_in_v] [expr {[dict get $d hs_diff_v] * 1e6}]]
                    }
                }
                if {![llength $pts]} continue
                set f [file join $dir hold_${mode}_$c.dat]
                util::write_file $f "[join [lsort -real -index 0 $pts] \n]\n"
                set dt [expr {$mode eq "sch" ? 1 : 2}]
                lappend plots "'$f' u 1:2 w lp lw 2 dt $dt pt 7 lc rgb '[dict get $plot::colors $c]' t '$mode $c'"
            }
        }
        append t "plot [join $plots {, }]\n"
        return [run $dir $t $png]
    }

    # the settling error of the worst (mode, corner): |vod - final| / step after each track start
    # the (mode, corner) of the slowest settling: {mode corner seconds}
    proc worst_settling {allres modes} {
        set worst ""; set wv -1
        foreach mode $modes {
            foreach c [kit::corners] {
                set r [dict get $allres $mode]
                if {[dict exists $r settle_$c settle_s] && [dict get $r settle_$c settle_s] > $wv} {
                    set wv [dict get $r settle_$c settle_s]; set worst [list $mode $c]
                }
            }
        }
        if {$worst eq ""} { error "plot: no settling results" }
        return [concat $worst $wv]
    }
    proc settling {dir png allres modes build variant tclk_s settle_frac} {
        lassign [worst_settling $allres $modes] mode c wv
        set d [dict get $allres $mode settle_$c]
        set wave [file join $build $variant results $mode settle_$c.wave]
        set w [split [string trim [util::read_file $wave]] \n]
        set step [dict get $d step_v]
        set half [expr {$tclk_s / 2.0}]
        set plots {}
        foreach tag {up dn} {
            set t0 [dict get $d track_${tag}_s]; set fin [dict get $d final_${tag}_v]
            set t1 [dict get $d track_end_${tag}_s]
            set out ""
            foreach line $w {
                lassign $line tt v
                if {$tt < $t0 || $tt > $t1} continue
                set e [expr {max(abs($v - $fin) / $step, 1e-7)}]
                append out [format "%.4f %.4e\n" [expr {($tt - $t0) * 1e9}] $e]
            }
            set f [file join $dir settle_$tag.dat]
            util::write_file $f $out
            lappend plots "'$f' u 1:2 w l lw 2 t 'step [expr {$tag eq "up" ? "up" : "down"}] (settled in [util::eng [dict get $d settle_${tag}_s] s])'"
        }
        set t [head $png 900 480]
        append t "set logscale y\nset format y '%.0e'\nset yrange \[1e-6:2\]\nset xrange \[0:[expr {$half * 1e9 * 1.02}]\]\n"
        append t "set xlabel 'time from the start of track to its end (ns); limit: half a clock period'\nset ylabel '|vod - final| / step'\n"
        append t "set title 'settling, worst corner: $mode $c ([util::eng $wv s] of [util::eng $half s])'\n"
        append t "set arrow 1 from graph 0, first $settle_frac to graph 1, first $settle_frac nohead dt 2 lc rgb 'red'\n"
        append t "set arrow 2 from [expr {$half * 1e9}], graph 0 to [expr {$half * 1e9}], graph 1 nohead dt 2 lc rgb 'red'\n"
        append t "set label 1 '0.1 %' at graph 0.02, first [expr {$settle_frac * 1.6}] tc rgb 'red'\n"
        append t "plot [join $plots {, }]\n"
        return [run $dir $t $png]
    }

    # all four; returns a list of {title png-file-name}
    proc all {root variant build allres modes rows sized} {
        set dir [file join $build $variant plots]
        file mkdir $dir
        set out [file join $root datasheets]
        file mkdir $out
        set lim {}
        foreach r $rows { dict set lim [dict get $r row] [dict get $r lim] }
        set list {}
        lappend list [list "beat-test spectrum" [spectrum $dir [file join $out ${variant}_spectrum.png] $allres $modes]]
        lappend list [list "Monte Carlo offset" [offset $dir [file join $out ${variant}_offset.png] $allres $modes [dict get $lim offset_sigma]]]
        lappend list [list "hold step vs input" [hold_step $dir [file join $out ${variant}_hold_step.png] $allres $modes [dict get $lim hold_step]]]
        lappend list [list "settling, worst corner" [settling $dir [file join $out ${variant}_settling.png] $allres $modes \
                                                         $build $variant [dict get $sized t_period_s] [dict get $sized settle_frac]]]
        return [lmap e $list { list [lindex $e 0] [file tail [lindex $e 1]] }]
    }
}
