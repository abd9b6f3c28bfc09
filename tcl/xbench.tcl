# xbench: the cross-check deck family, written apart from tcl/bench.tcl so that every figure of
# the datasheet is measured a second time by another deck and another measurement path.
#  - stimulus: PWL clock sources at the block's CK/CKDB pins (no XSPICE), with their own time
#    origin (the first hold starts at xbench::tf0_s, not where the XSPICE oscillator puts it);
#    the five DC levels of the hold step in one staircase deck; the input sines with their own
#    phase; the Monte Carlo offset and the settling step in other periods than the primary's;
#  - measurement: no ngspice 'meas'. Each deck writes its waveforms with wrdata (build only,
#    never committed) and the stimulus facts the script needs ("key value" lines); tcl/xmeas.tcl
#    reads both and measures with its own routines (window means, interpolated crossings,
#    Goertzel spectrum, its own aggregation over levels and decks).
# What is shared with the primary decks is what defines the figure, not how it is measured: the
# DUT netlist (and the schematic's bench-side wiring load), the corner's model sections,
# temperature and supply, the clock conditions (period, non-overlap, dummy delay, edge), the test
# tones, the input levels and amplitudes, the Monte Carlo seeds (the same draws: a sigma of 25
# runs can only be compared tightly on the same draws) and the jitter noise record (the same
# noise at the same clock edges, for the same reason; bench::noise_pwl writes it).
# Corners: tt and the extreme corner where most rows are worst (ss_hot), schematic and extracted.
namespace eval xbench {
    variable modes {xsch xpex}
    variable corners {tt ss_hot}
    # end of the first track phase (CK 50 % fall), the origin of this family's clock schedule, as a
    # fraction of the clock period (1 ns at 200 MHz); the primary's first CK fall is at T/2 + 26 ps
    variable tf0_frac 0.2

    proc fmt {v} { return [format %.6g $v] }
    proc primary_mode {xmode} { return [string range $xmode 1 end] }

    # Clock schedule: dict tf0_s (first CK 50 % fall), tclk_s, thigh_s (CK high, 50 % to 50 %),
    # dly_s (the dummy phase CKDB: CK inverted and delayed), edge_s (0-100 % ramp of both pins).
    # Hold phase k lasts from tf(k) = tf0 + k tclk to tr(k) = tf(k) + tclk - thigh. The decks write
    # tf0_s, tclk_s and thigh_s among their facts, so tcl/xmeas.tcl finds the phases with tf, tr.
    proc schedule {p {tf0 ""}} {
        variable tf0_frac
        set t [dict get $p t_period_s]
        return [dict create tf0_s [expr {$tf0 eq "" ? $tf0_frac * $t : $tf0}] tclk_s $t \
                    thigh_s [expr {$t / 2.0 - [dict get $p nonoverlap_s]}] \
                    dly_s [dict get $p dummy_delay_s] edge_s $bench::clk_edge_s]
    }
    # The primary's own schedule (XSPICE clocks: CK rises at k T + nonoverlap + 25 ps and falls at
    # k T + T/2 + 26 ps, 50 % points; xcheck::schedule_pairs holds it to the edges the primary's
    # settling deck measures):
    # the jitter decks use it, so that the noise record meets the clock at the same instants.
    proc primary_schedule {p} {
        set t [dict get $p t_period_s]
        set s [schedule $p [bench::t_ck_fall $p 1]]
        dict set s thigh_s [expr {$t / 2.0 + 26e-12 - ([dict get $p nonoverlap_s] + 25e-12)}]
        return $s
    }
    proc tf {s k} { return [expr {[dict get $s tf0_s] + $k * [dict get $s tclk_s]}] }
    proc tr {s k} { return [expr {[tf $s $k] + [dict get $s tclk_s] - [dict get $s thigh_s]}] }

    # PWL of a logic line at v0 from t = 0 that moves to v1 at each time of t01 and back to v0 at
    # each time of t10 (50 % points; sorted, alternating), with linear ramps of edge
    proc pwl_line {name node v0 v1 t01 t10 edge} {
        set h [expr {$edge / 2.0}]
        set pts [list 0 [fmt $v0]]
        foreach a $t01 b $t10 {
            lappend pts [fmt [expr {$a - $h}]] [fmt $v0] [fmt [expr {$a + $h}]] [fmt $v1]
            if {$b ne ""} { lappend pts [fmt [expr {$b - $h}]] [fmt $v1] [fmt [expr {$b + $h}]] [fmt $v0] }
        }
        return "$name $node 0 pwl([join $pts { }])\n"
    }
    # CK (high in track) falling at falls and rising at rises; CKDB its complement with each edge
    # delayed by the dummy delay (CKDB starts low: the dummy off at t = 0 with the block tracking)
    proc clock_lines {s vdd falls rises} {
        set d [dict get $s dly_s]; set e [dict get $s edge_s]
        set t [pwl_line VCK ck $vdd 0 $falls $rises $e]
        append t [pwl_line VCKDB ckdb 0 $vdd [lmap x $falls {expr {$x + $d}}] [lmap x $rises {expr {$x + $d}}] $e]
        return $t
    }
    # the clocks of nper periods
    proc clocks_text {s vdd nper} {
        set fall {}; set rise {}
        for {set k 0} {$k < $nper} {incr k} { lappend fall [tf $s $k]; lappend rise [tr $s $k] }
        return "* clocks: PWL sources at the block pins (cross-check family; no XSPICE)\n[clock_lines $s $vdd $fall $rise]"
    }

    # model sections, DUT (with the schematic's bench-side wiring load), supply and bias: the
    # primary's header (what defines the figure is shared)
    proc head {p c xmode title {mismatch 0}} {
        return [bench::head_text $p $c [primary_mode $xmode] "cross-check deck (tcl/xbench.tcl): $title" $mismatch 1]
    }

    # .control start: one thread, the fact lines of the stimulus into the deck's .txt
    proc control {res facts} {
        set t ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        append t "echo \"# [file tail $res] (cross-check: stimulus facts; the figures come from tcl/xmeas.tcl)\" > $res\n"
        dict for {k v} $facts { append t "echo \"$k [fmt $v]\" >> $res\n" }
        return $t
    }
    proc sched_facts {s vdd} {
        return [dict merge [dict filter $s key tf0_s tclk_s thigh_s] [dict create vdd_v $vdd]]
    }
    proc wave {res} { return "[file rootname $res].wave" }
    # the waveforms the measurement reads (tcl/xmeas.tcl): pins by name, the DUT's internal nodes
    # by their roles in the block's cells (block::roles), written under the role's name
    proc probe_lets {p} {
        set t ""
        foreach role {aperture_gate dummy_gate emitter_P emitter_N} {
            append t "let [string tolower $role] = [bench::probe $p $role]\n"
        }
        return $t
    }
    variable probes {v(outp) v(outn) aperture_gate dummy_gate emitter_p emitter_n v(inp) v(inn) i(vdd)}

    # -- hold step, droop, supply current, gate edges, HBT voltages: one deck, the five DC levels
    # -FS..+FS (level j: the j-th of bench::levels, the figure's definition) in a staircase of its
    # own order: zero first (from the operating point, like a DC deck: the zero level's tracked
    # output carries no thermal memory), then -FS/2, -FS, +FS/2, +FS; each level from a track
    # start for nlev periods, measured in its last hold. The input moves only in track (30 ps after the track start, a 20 ps ramp).
    variable nlev 3
    variable order {2 1 0 3 4}
    proc hold_deck {p c xmode res} {
        variable nlev; variable probes; variable order
        set vdd [bench::corner_vdd $p $c]; set cm [dict get $p vin_cm_v]
        set s [schedule $p]
        set lv [bench::levels $p]
        set nper [expr {[llength $order] * $nlev + 1}]
        set facts [sched_facts $s $vdd]
        set inp {}; set inn {}
        set i 0
        foreach j $order {
            set vd [lindex $lv $j]
            dict set facts level${j}_v $vd
            dict set facts level${j}_hold [expr {($i + 1) * $nlev - 1}]
            foreach {pin sg} {inp 1 inn -1} {
                set v [fmt [expr {$cm + $sg * $vd / 2.0}]]
                if {$i == 0} {
                    lappend $pin 0 $v
                } else {
                    lappend $pin [fmt [expr {[tr $s [expr {$i * $nlev - 1}]] + 50e-12}]] $v
                }
                if {$i < [llength $order] - 1} {
                    lappend $pin [fmt [expr {[tr $s [expr {($i + 1) * $nlev - 1}]] + 30e-12}]] $v
                }
            }
            incr i
        }
        set t [head $p $c $xmode "hold step staircase, [llength $lv] levels x $nlev periods"]
        append t [clocks_text $s $vdd $nper]
        append t "VINP inp 0 pwl([join $inp { }])\nVINN inn 0 pwl([join $inn { }])\n"
        append t [control $res $facts]
        append t "tran 2p [fmt [tr $s [expr {$nper - 1}]]] 0 [bench::tmax $p hold]\n"
        append t "[probe_lets $p]wrdata [wave $res] $probes\n.endc\n.end\n"
        return $t
    }

    # -- settling: the full-scale differential step at a track start (up after hold 1, down after
    # hold 7), each a 10 ps ramp from the track start on; the record runs to the track start
    # after hold 13 (the down step's settled value is read six holds after its step)
    proc settle_deck {p c xmode res} {
        variable probes
        set vdd [bench::corner_vdd $p $c]; set cm [dict get $p vin_cm_v]
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set s [schedule $p]
        set ku 1; set kd 7; set nper [expr {$kd + 7}]
        set tu [tr $s $ku]; set td [tr $s $kd]
        set t [head $p $c $xmode "settling, full-scale differential step up and down"]
        append t [clocks_text $s $vdd $nper]
        foreach {name pin sg} {VINP inp 1 VINN inn -1} {
            set lo [fmt [expr {$cm - $sg * $a}]]; set hi [fmt [expr {$cm + $sg * $a}]]
            append t "$name $pin 0 pwl(0 $lo [fmt $tu] $lo [fmt [expr {$tu + 10e-12}]] $hi [fmt $td] $hi [fmt [expr {$td + 10e-12}]] $lo)\n"
        }
        set facts [sched_facts $s $vdd]
        dict set facts up_hold $ku
        dict set facts dn_hold $kd
        dict set facts step_v [expr {4.0 * $a}]
        dict set facts settle_frac [dict get $p settle_frac]
        append t [control $res $facts]
        append t "tran 2p [fmt [tr $s [expr {$nper - 1}]]] 0 [bench::tmax $p]\n"
        append t "[probe_lets $p]wrdata [wave $res] $probes\n.endc\n.end\n"
        return $t
    }

    # -- feedthrough in hold: CK falls once and stays low; full-scale sine at 0.45 fclk
    proc feed_deck {p c xmode res} {
        set vdd [bench::corner_vdd $p $c]; set cm [dict get $p vin_cm_v]
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set s [schedule $p]
        set fin [expr {0.45 * [dict get $p fclk_hz]}]
        # 12 whole input cycles measured, from 0.8 clock periods (4 ns at 200 MHz) after the hold starts
        set t0 [expr {[tf $s 0] + 0.8 * [dict get $s tclk_s]}]
        set t1 [expr {$t0 + 12.0 / $fin}]
        set t [head $p $c $xmode "feedthrough in hold"]
        append t [clock_lines $s $vdd [list [tf $s 0]] {}]
        append t [sine_inputs $cm $a $fin 30]
        append t [control $res [dict merge [sched_facts $s $vdd] [dict create fin_hz $fin t0_s $t0 t1_s $t1]]]
        append t "tran 5p [fmt $t1] 0 10p\n"
        append t "wrdata [wave $res] v(outp) v(outn) v(inp) v(inn)\n.endc\n.end\n"
        return $t
    }

    # -- SFDR, the lecture's beat test and the near-Nyquist tone: the tone of the figure's
    # definition (sizing::sfdr_fin_hz), an input phase of its own (30 deg), xwarm periods of
    # warm-up, N held values
    variable xwarm 6
    # the differential input: a sine of amplitude a per side at the common mode, phase in degrees
    proc sine_inputs {cm a fin phase_deg} {
        set t ""
        foreach {name pin amp} [list VINP inp $a VINN inn [expr {-$a}]] {
            append t "$name $pin 0 sin([fmt $cm] [fmt $amp] [fmt $fin] 0 0 [fmt $phase_deg])\n"
        }
        return $t
    }
    proc sfdr_deck {p c xmode kind res} {
        variable xwarm
        set vdd [bench::corner_vdd $p $c]; set cm [dict get $p vin_cm_v]
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set s [schedule $p]
        set n [dict get $p fft_n]
        set fin [sizing::sfdr_fin_hz $p $kind]
        set nper [expr {$xwarm + $n + 1}]
        set t [head $p $c $xmode "SFDR $kind, fin [fmt $fin] Hz"]
        append t [clocks_text $s $vdd $nper]
        append t [sine_inputs $cm $a $fin 30]
        set facts [dict merge [sched_facts $s $vdd] [dict create fin_hz $fin first_hold $xwarm nsamp $n amp_diff_v [expr {2.0 * $a}]]]
        append t [control $res $facts]
        append t "tran 2p [fmt [tr $s [expr {$nper - 1}]]] 0 [bench::tmax $p]\n"
        append t "[probe_lets $p]wrdata [wave $res] v(outp) v(outn) aperture_gate emitter_p emitter_n v(inp) v(inn)\n.endc\n.end\n"
        return $t
    }

    # -- aperture jitter: one block, the primary's stimulus (bench::jitter_stim: its input, its
    # samples and its noise record, the same seed, grid and windows) on the primary's clock
    # schedule, run twice: noise scale 1 and scale 0 (the same PWL breakpoints, so both runs step
    # alike). The aperture shift of each sample is measured in time: the switch gate's crossings
    # (90..50 % of VDD, xmeas::jitter), noisy against quiet.
    proc jitter_deck {p c xmode scale res} {
        set vdd [bench::corner_vdd $p $c]; set cm [dict get $p vin_cm_v]
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set s [primary_schedule $p]
        set st [bench::jitter_stim $p]
        set n [dict get $st n]
        # the primary's samples are its CK falls first .. first + n - 1: holds first - 1 .. here
        set first [expr {[dict get $st first] - 1}]
        set t [head $p $c $xmode "aperture jitter, noise scale $scale"]
        append t [clocks_text $s $vdd [expr {$n + $first + 1}]]
        set nj [expr {$scale * [dict get $p jitter_noise_v_rms]}]
        append t "* the primary's noise record times $scale, in series with CK\n"
        append t [bench::jitter_noise $p $st VJN nz 0 1.0]
        append t "EJ ckx ck nz 0 [fmt $nj]\n"
        # the block's CK pin sees ck plus the noise: move XDUT's CK onto ckx
        set xdut [netlist::instance XDUT $p [bench::dut_nodes]]
        if {[string first "$xdut\n" $t] < 0} { error "xbench: no DUT line '$xdut' in the jitter deck" }
        set t [string map [list "$xdut\n" "[netlist::instance XDUT $p [bench::dut_nodes {CK ckx}]]\n"] $t]
        append t [sine_inputs $cm $a [dict get $st fin_hz] [dict get $st phase_deg]]
        set facts [dict merge [sched_facts $s $vdd] [dict create first_hold $first nsamp $n noise_scale $scale]]
        append t [control $res $facts]
        append t "tran 2p [fmt [dict get $st tstop_s]] 0 [bench::tmax $p]\n"
        append t "[probe_lets $p]wrdata [wave $res] aperture_gate\n.endc\n.end\n"
        return $t
    }

    # -- Monte Carlo offset: the primary's first seed and run count, the kit's local-mismatch
    # sections; PWL clocks of this family; the held output of every run written with wrdata
    # (appended, one block per run); the held value is read in hold mc_hold by tcl/xmeas.tcl
    variable mc_hold 3
    proc mc_deck {p c xmode res} {
        variable mc_hold
        set vdd [bench::corner_vdd $p $c]; set cm [dict get $p vin_cm_v]
        set s [schedule $p]
        set mode [primary_mode $xmode]
        set seed [bench::mc_seed $p 0]; set runs [dict get $p mc_runs_$mode]
        set t [head $p $c $xmode "Monte Carlo offset, seed $seed, $runs runs" 1]
        append t [clocks_text $s $vdd [expr {$mc_hold + 2}]]
        append t "VINP inp 0 [fmt $cm]\nVINN inn 0 [fmt $cm]\n"
        set facts [dict merge [sched_facts $s $vdd] [dict create mc_seed $seed mc_runs $runs mc_hold $mc_hold]]
        append t [control $res $facts]
        append t "setseed $seed\nreset\nset appendwrite\nlet run = 0\nwhile run < $runs\n"
        append t "  tran 2p [fmt [tr $s [expr {$mc_hold + 1}]]] 0 [bench::tmax $p]\n"
        append t "  [string map {\n "\n  "} [string trimright [probe_lets $p]]]\n  wrdata [wave $res] v(outp) v(outn) aperture_gate\n"
        append t "  destroy all\n  reset\n  let run = run + 1\nend\n.endc\n.end\n"
        return $t
    }

    # all decks of one mode: list of {deckfile resultfile text}
    proc decks {p xmode} {
        variable corners
        set out {}
        set r "../../results/$xmode"
        foreach c $corners {
            lappend out [list xhold_$c.sp $r/xhold_$c.txt [hold_deck $p $c $xmode $r/xhold_$c.txt]]
            lappend out [list xsettle_$c.sp $r/xsettle_$c.txt [settle_deck $p $c $xmode $r/xsettle_$c.txt]]
            lappend out [list xfeed_$c.sp $r/xfeed_$c.txt [feed_deck $p $c $xmode $r/xfeed_$c.txt]]
            foreach kind {beat nyquist} {
                set b xsfdr_${kind}_$c
                lappend out [list $b.sp $r/$b.txt [sfdr_deck $p $c $xmode $kind $r/$b.txt]]
            }
            foreach {tag scale} {n 1 q 0} {
                set b xjit_${c}_$tag
                lappend out [list $b.sp $r/$b.txt [jitter_deck $p $c $xmode $scale $r/$b.txt]]
            }
        }
        lappend out [list xmc_tt.sp $r/xmc_tt.txt [mc_deck $p tt $xmode $r/xmc_tt.txt]]
        return $out
    }

    proc files {p} {
        variable modes
        return [bench::files_modes $p $modes xbench::decks]
    }
}
