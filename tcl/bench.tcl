# bench: ngspice test benches of a variant, one deck per (bench, corner, case), for the schematic
# netlist (mode sch) and the extracted layout (mode pex). Each deck writes "key value" lines to
# results/<mode>/<bench>_<corner>_<case>.txt; spec.tcl reads them. Short forms: a few periods each.
namespace eval bench {
    # sch: the schematic netlist; pex: the extracted layout (R, C); dev: the extracted devices only
    # (no R, no C) in the schematic's benches, hold and settle at tt (the two netlists' device text
    # must give the same figures: spec::devcheck)
    variable modes {sch pex dev}
    variable clk_edge_s 30e-12   ;# rise/fall time of the logic-level clocks at the block's CK/CKDB pins

    proc fmt {v} { return [format %.6g $v] }

    # Forms of the benches: short (CI and the datasheet) or long (the benches until 2026-12-17,
    # which the short ones are held to in docs/speed.md; IVTRAK_FORM=long when the decks are
    # generated). Each form is a set of choices, measured one by one in docs/speed.md:
    #   tmax_s     the transients' maximum time step; tmax_hold_s the hold decks' (both families:
    #              the gate edges are read there, 10 ps moved the SW fall by 0.3 ps, 0.95 % of
    #              its 33.75 ps limit, against 0.1 ps at 5 ps). 20 ps elsewhere moved no figure
    #              by more than 0.31 % of its limit (settling, 7.9 ps); docs/speed.md
    #   hold_fall  the CK fall whose hold the hold decks measure (hold_deck)
    #   nominal    1: the nominal decks on the netlist's nominal form (dut_include)
    #   klu        1: ngspice's KLU sparse solver (head_text)
    #   jitter     the jitter bench's sample set and noise record (jit_forms)
    # (tmax and tmax_hold as fractions of the clock period: 20 ps and 5 ps at 200 MHz, bench::timing)
    variable forms {
        short {tmax_frac 4e-3 tmax_hold_frac 1e-3 hold_fall 2 nominal 1 klu 0 jitter short}
        long  {tmax_frac 1e-3 tmax_hold_frac 1e-3 hold_fall 4 nominal 0 klu 0 jitter long}
    }
    variable form [expr {[info exists ::env(IVTRAK_FORM)] ? $::env(IVTRAK_FORM) : "short"}]
    if {![dict exists $forms $form]} { error "bench: IVTRAK_FORM '$form': one of [dict keys $forms]" }
    proc opt {key} { variable forms; variable form; return [dict get $forms $form $key] }
    # the maximum time step of a deck (p: the variant; bench hold: the hold decks')
    proc tmax {p {bench ""}} { return [fmt [dict get [timing $p] [expr {$bench eq "hold" ? "tmax_hold_s" : "tmax_s"}]]] }

    # The benches' time scale, one dict per variant: every maximum step, window and instant of a
    # deck is a fraction of the clock period Tclk (the value at 200 MHz in parentheses) or, where it
    # belongs to the switch-gate edge rather than to the clock, a multiple of the designed edge
    # sw_gate_edge_s (45 ps): so a 10 MS/s member's decks hold about as many time points as a
    # 200 MS/s member's, and fast200_nmos's decks come out as before.
    proc timing {p} {
        # hold_ref_s (150 ps): the tracked value before the switch gate falls, before the CK edge
        # reaches the output; hold_drift_s (1 ns): the tracked value's drift before it;
        # hold_after_s (1.5 ns): the held value after the gate's fall (switch and dummy settled);
        # droop_a_s .. droop_b_s (0.7 .. 2.2 ns after the CK fall): the droop window in hold;
        # feed_*: the feedthrough deck's hold start (3 ns), its window from 10 ns over feed_periods
        # whole periods of the input tone, its print step and maximum step (5 ps, 10 ps);
        # jit_hold_s, jit_tail_s: the jitter bench's held instant (1.5 ns) and its end (2 ns).
        set tp [dict get $p t_period_s]
        set te [dict get $p sw_gate_edge_s]
        return [dict create \
            tmax_s        [expr {[opt tmax_frac] * $tp}] \
            tmax_hold_s   [expr {[opt tmax_hold_frac] * $tp}] \
            hold_ref_s    [expr {$te * 10.0 / 3.0}] \
            hold_drift_s  [expr {0.2 * $tp}] \
            hold_after_s  [expr {0.3 * $tp}] \
            droop_a_s     [expr {0.14 * $tp}] \
            droop_b_s     [expr {0.44 * $tp}] \
            feed_hold_s   [expr {0.6 * $tp}] \
            feed_t0_s     [expr {2.0 * $tp}] \
            feed_periods  3 \
            feed_tstep_s  [expr {1e-3 * $tp}] \
            feed_tmax_s   [expr {2e-3 * $tp}] \
            jit_hold_s    [expr {0.3 * $tp}] \
            jit_tail_s    [expr {0.4 * $tp}]]
    }

    # the DUT netlist of a deck: with mismatch (the Monte Carlo decks) the netlist itself, every
    # instance drawn apart; else its nominal form, parallel instances as one of m = their count
    # (netlist::merge_parallel: <name>.nom.spice, written by netlist::write and scripts/pex.sh)
    proc dut_include {p mode {mismatch 0}} {
        set cell [netlist::cell $p]
        switch $mode {
            sch { set f "../../netlist/$cell.spice" }
            pex { set f "../../pex/$cell.pex.spice" }
            dev { set f "../../pex/$cell.pex_dev.spice" }
        }
        return [expr {$mismatch || ![opt nominal] ? $f : [netlist::nominal_file $f]}]
    }

    # the bench nodes of the block's pins (netlist::instance writes them in the declared order);
    # over: dict pin -> node replacing some of them
    proc dut_nodes {{over {}}} {
        return [dict merge {INP inp INN inn OUTP outp OUTN outn CK ck CKDB ckdb IBIAS ibias VDD vdd VSS vss} $over]
    }

    proc corner_vdd {p c} {
        return [expr {[dict get $p vdd_v] * [dict get [kit::corner $c] vdd_scale]}]
    }

    # .lib lines and temperature of one corner (generated deck text, not .if blocks); with
    # mismatch 1 the kit's local-mismatch sections of the same corner (<section>_mismatch: one draw
    # per instance, cornerMOSlv mos_tt_mismatch, cornerHBT hbt_typ_mismatch, cornerCAP cap_typ_mismatch)
    proc corner_text {c {mismatch 0}} {
        set cd [kit::corner $c]
        set sfx [expr {$mismatch ? "_mismatch" : ""}]
        set t "* corner $c[expr {$mismatch ? ", local mismatch" : ""}]\n"
        append t ".lib cornerMOSlv.lib [dict get $cd mos]$sfx\n"
        append t ".lib cornerHBT.lib [dict get $cd hbt]$sfx\n"
        append t ".lib cornerCAP.lib [dict get $cd cap]$sfx\n"
        append t ".temp [dict get $cd temp_c]\n"
        return $t
    }

    # Clock phases as XSPICE digital models: d_osc, cross-coupled d_nor non-overlap with d_buffer
    # delay lines, the dummy's phase delayed by dummy_delay_s and inverted, dac_bridge to the block's
    # logic-level clock inputs CK (track when high) and CKDB.
    proc clocks_text {p vdd} {
        set f [dict get $p fclk_hz]
        set gap [expr {[dict get $p nonoverlap_s] - 10e-12}]
        set dly [dict get $p dummy_delay_s]
        return "* clocks: XSPICE digital phases
Vcntl cntl 0 0
aosc cntl clk osc
.model osc d_osc(cntl_array=\[-1 1\] freq_array=\[[fmt $f] [fmt $f]\] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)
ainv clk clkb inv0
.model inv0 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
anor1 \[clkb p2d\] p1 nor1
anor2 \[clk p1d\] p2 nor1
.model nor1 d_nor(rise_delay=10e-12 fall_delay=10e-12)
abuf1 p1 p1d gap
abuf2 p2 p2d gap
.model gap d_buffer(rise_delay=[fmt $gap] fall_delay=[fmt $gap])
abufd p1 p1late dly
.model dly d_buffer(rise_delay=[fmt $dly] fall_delay=[fmt $dly])
ainvd p1late p1lateb inv0
adac \[p1 p1lateb\] \[ck ckdb\] dac1
.model dac1 dac_bridge(out_low=0 out_high=[fmt $vdd] out_undef=[fmt [expr {$vdd/2}]] input_load=1e-15
+ t_rise=[fmt $bench::clk_edge_s] t_fall=[fmt $bench::clk_edge_s])
"
    }

    # ck0: CK's level at t = 0 (0: hold, the XSPICE clocks' start; 1: track, the PWL clocks')
    # vin0: the inputs {INP INN} at t = 0 ("" : both at the common mode)
    proc head_text {p c mode title {mismatch 0} {ck0 0} {vin0 ""}} {
        set vdd [corner_vdd $p $c]
        set t "* ivtrak [dict get $p name] bench $title, corner $c, mode $mode (generated)\n"
        append t [corner_text $c $mismatch]
        append t ".include [dut_include $p $mode $mismatch]\n"
        append t ".option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear[expr {[opt klu] ? " klu" : ""}]\n"
        # a 1 TOhm shunt on every node: the two-block jitter deck needs it for its operating point;
        # it adds 0.5 pA at most to the hold node (droop 1 V/s on 0.65 pF, far below what is measured)
        append t ".option rshunt=1e12\n"
        append t "VDD vdd 0 [fmt $vdd]\nVSS vss 0 0\n"
        append t "IB vdd ibias [fmt [dict get $p ibias_a]]\n"
        append t "[netlist::instance XDUT $p [dut_nodes]]\n"
        append t [nodesets $p $c $vdd $ck0 xdut outp outn $vin0]
        append t [par_text $p $mode xdut]
        return $t
    }

    # The clock lines' parasitic load that the device models lack (wiring and gencells, estimated
    # from the floorplan by sizing::driver) on a schematic or devices-only DUT: bench-side elements
    # on the DUT's internal nodes, never in the block's netlist. The extracted netlist has its own.
    proc par_text {p mode dut} {
        if {$mode eq "pex"} { return "" }
        set t "* estimated wiring and gencell load of the clock lines (sizing::driver; bench-side)\n"
        # (CK, CKDB: pins, driven by the ideal clock bridge; their load changes nothing); the nets
        # the driver cell drives, by their roles
        foreach role {sw_line swd_line sw_mid swd_mid swb_line swdb_line} {
            if {![block::has_role $p $role]} continue
            set n [block::role $p $role]
            append t "CPAR_${n}_$dut $dut.[string tolower $n] 0 [fmt [dict get $p ${n}_bench_f]]\n"
        }
        return $t
    }

    # control-language line that appends "key value" to the deck's result file
    proc put {key expr} { return "let _v = $expr\necho \"$key \$&_v\" >> \$resfile\n" }

    proc control_head {resfile} {
        return ".control\nset num_threads=1\nset resfile = \"$resfile\"\necho \"# [file tail $resfile]\" > \$resfile\n"
    }

    # The start of every clocked deck: models (mismatch 1: the kit's local-mismatch sections), DUT,
    # XSPICE clocks, the input sources and the control head.
    proc clocked_head {p c mode title inputs res {mismatch 0}} {
        set t [head_text $p $c $mode $title $mismatch 0 [initial_inputs $p $inputs]]
        append t [clocks_text $p [corner_vdd $p $c]]
        append t $inputs
        append t [control_head $res]
        return $t
    }

    # clocked_head, one transient to tstop_s (maximum step: tmax of the bench) and the differential
    # output vod
    proc clocked_deck {p c mode title inputs res tstop_s {bench ""}} {
        set t [clocked_head $p $c $mode $title $inputs $res]
        append t "tran 2p [fmt $tstop_s] 0 [tmax $p $bench]\n"
        append t "let vod = v(outp)-v(outn)\n"
        return $t
    }

    # the vector of an internal node of the DUT instance (default XDUT) by its role in the block's
    # cells (block::roles: aperture_gate, dummy_gate, emitter_P, emitter_N, ...)
    proc probe {p role {dut xdut}} { return "v($dut.[string tolower [block::role $p $role]])" }

    # the inputs' values at t = 0 in an input-source text: a DC value, a pwl's first value, a sine's
    # offset plus its value at the start ({INP INN}; the common mode where no source is found)
    proc initial_inputs {p text} {
        set out {}
        foreach pin {INP INN} {
            set v [dict get $p vin_cm_v]
            if {[regexp -line "^VIN[string index $pin 2] \\S+ \\S+ (\\S+)\\s*\$" $text -> dc] && [string is double -strict $dc]} {
                set v $dc
            } elseif {[regexp -line "^VIN[string index $pin 2] \\S+ \\S+ pwl\\(0 (\\S+)" $text -> v0]} {
                set v $v0
            } elseif {[regexp -line "^VIN[string index $pin 2] \\S+ \\S+ sin\\((\\S+) (\\S+) \\S+(?: (\\S+) \\S+ (\\S+))?" $text -> vo va td ph]} {
                set v [expr {$vo + ($ph ne "" && $td ne "" && $td == 0 ? $va * sin($ph * 3.14159265358979 / 180.0) : 0.0)}]
            }
            lappend out $v
        }
        return $out
    }

    # The hand operating point as a starting guess for the simulator's: the followers' emitters and the hold nodes at
    # the typical emitter level of the sizing (ve_typ_v), the driver's lines as CK's level at t = 0
    # sets them (ck0 1: track, SW high and SWD low; CKDB is CK's delayed complement).
    proc nodesets {p c vdd ck0 dut outp outn {vin0 ""}} {
        if {$vin0 eq ""} { set vin0 [lrepeat 2 [dict get $p vin_cm_v]] }
        # each side's emitter: its input less the follower's VBE at the corner's temperature
        set which [dict get {tt typ ss_hot hot ff_cold cold} $c]
        set vbe [sizing::vbe_v $p [dict get $p ic_per_hbt_a] $which]
        lassign [lmap v $vin0 {fmt [expr {$v - $vbe}]}] vep ven
        set t ".nodeset"
        append t " [probe $p emitter_P $dut]=$vep [probe $p emitter_N $dut]=$ven"
        append t " v($outp)=$vep v($outn)=$ven"
        foreach {role level} [list sw_line $ck0 sw_mid [expr {1 - $ck0}] swd_line [expr {1 - $ck0}] swd_mid $ck0 \
                                  swb_line [expr {1 - $ck0}] swdb_line $ck0] {
            if {![block::has_role $p $role]} continue
            append t " [probe $p $role $dut]=[fmt [expr {$level * $vdd}]]"
        }
        append t "\n"
        # starting in hold the hold nodes float in DC (only leakage defines them), which left about
        # half of prec10_nmos's operating points unsolved whatever the guess: held at the hand level
        # for the operating point (.ic without uic), free from t = 0 on; the first track phase then
        # takes them to the input, long before any figure is read
        if {!$ck0} { append t ".ic v($outp)=$vep v($outn)=$ven\n" }
        return $t
    }

    # max HBT VCE (collector = VDD) over the whole transient: VDD - lowest emitter
    proc vce_lines {p} {
        set t "let vce_p = v(vdd) - [probe $p emitter_P]\nlet vce_n = v(vdd) - [probe $p emitter_N]\n"
        append t "meas tran vcep max vce_p\nmeas tran vcen max vce_n\n"
        append t [put vce_max_v "max(vcep, vcen)"]
        append t "let vcb_p = v(vdd) - v(inp)\nlet vcb_n = v(vdd) - v(inn)\n"
        append t "meas tran vcbp max vcb_p\nmeas tran vcbn max vcb_n\n"
        append t [put vcb_max_v "max(vcbp, vcbn)"]
        return $t
    }

    # -- hold step, droop, supply current and HBT voltages at one DC differential input ---------
    # In period k, by the switch gate's own crossing: tsw = SW falls through 90 % of the supply
    # (the first crossing after CK falls at tf); v0 = tracked output t_ref_s before it, before the
    # CK edge reaches the output (measured: flat to 1 uV from 1.5 ns to 50 ps before CK's 50 %
    # point, moved -26 uV after extraction at it); v1 = output 1.5 ns after tsw (switch and dummy
    # settled). track_drift_v: v0 against the output 1 ns earlier (the reference is flat).
    # Droop: slope from tf + 0.7 to + 2.2 ns.
    # The hold is measured at the hold_fall-th CK fall (opt): the short form's 2nd (the tracked and
    # held values are settled two periods after the start, docs/speed.md), the long form's 4th.
    proc hold_deck {p c mode vd res} {
        set tm [timing $p]
        set vdd [corner_vdd $p $c]
        set cm [dict get $p vin_cm_v]
        set tp [dict get $p t_period_s]
        set k [opt hold_fall]
        set in "VINP inp 0 [fmt [expr {$cm + $vd/2.0}]]\nVINN inn 0 [fmt [expr {$cm - $vd/2.0}]]\n"
        set t [clocked_deck $p $c $mode "hold vd=$vd V" $in $res [expr {($k + 1.2) * $tp}] hold]
        append t "let voc = (v(outp)+v(outn))/2\n"
        append t "meas tran tf when v(ck)=[fmt [expr {$vdd/2}]] fall=$k\n"
        append t "meas tran trp when v(ck)=[fmt [expr {$vdd/2}]] rise=[expr {$k - 1}]\n"
        append t "meas tran tsw when [probe $p aperture_gate]=[fmt [expr {0.9 * $vdd}]] fall=1 td=\$&tf\n"
        append t "let t0 = tsw - [fmt [dict get $tm hold_ref_s]]\nlet tq = t0 - [fmt [dict get $tm hold_drift_s]]\nlet tb = tsw + [fmt [dict get $tm hold_after_s]]\n"
        append t "let ta = tf + [fmt [dict get $tm droop_a_s]]\nlet tc = tf + [fmt [dict get $tm droop_b_s]]\n"
        foreach {name sig} {md vod mc voc mp v(outp) mn v(outn)} {
            append t "meas tran ${name}0 find $sig at=\$&t0\nmeas tran ${name}1 find $sig at=\$&tb\n"
        }
        append t "meas tran mdq find vod at=\$&tq\n"
        append t "meas tran mda find vod at=\$&ta\nmeas tran mdc find vod at=\$&tc\n"
        append t "let tpe = trp + [fmt $tp]\nmeas tran iavg avg i(vdd) from=trp to=\$&tpe\n"
        append t [edge_lines $p $vdd]
        append t [put vd_in_v [fmt $vd]]
        append t [put vod_track_v md0]
        append t [put hs_diff_v "md1 - md0"]
        append t [put hs_cm_v "mc1 - mc0"]
        append t [put hs_p_v "mp1 - mp0"]
        append t [put hs_n_v "mn1 - mn0"]
        append t [put track_drift_v "md0 - mdq"]
        append t [put droop_v_per_s "(mdc - mda) / [fmt [expr {[dict get $tm droop_b_s] - [dict get $tm droop_a_s]}]]"]
        append t [put idd_a "-iavg"]
        foreach e {sw_fall sw_rise swd_rise swd_fall} { append t [put ${e}_s $e] }
        append t [skew_lines $p $vdd]
        append t [vce_lines $p]
        append t ".endc\n.end\n"
        return $t
    }

    # Edges of the switch-gate lines (90-10 % / 10-90 % of the supply) after the CK fall at tf: SW
    # falls and SWD rises at the hold start, SW rises and SWD falls at the next track start.
    # Vectors sw_fall, sw_rise, swd_rise, swd_fall.
    proc edge_lines {p vdd} {
        set lo [fmt [expr {0.1 * $vdd}]]; set hi [fmt [expr {0.9 * $vdd}]]
        set t ""
        foreach {net role dir a b} [list sw aperture_gate fall $hi $lo sw aperture_gate rise $lo $hi \
                                        swd dummy_gate rise $lo $hi swd dummy_gate fall $hi $lo] {
            append t "meas tran ${net}_${dir}_a when [probe $p $role]=$a $dir=1 td=\$&tf\n"
            append t "meas tran ${net}_${dir}_b when [probe $p $role]=$b $dir=1 td=\$&tf\n"
            append t "let ${net}_${dir} = ${net}_${dir}_b - ${net}_${dir}_a\n"
        }
        return $t
    }

    # The skews of a block whose switch has complementary gates (roles aperture_gate_b, dummy_gate_b:
    # cells::switch_tg) at the hold start after the CK fall at tf, 50 % crossings: sw_skew_s = SWB
    # rises - SW falls, swd_skew_s = SWDB falls - SWD rises (positive: the complement late); and at
    # the next track start, sw_skew_track_s = SWB falls - SW rises. Nothing for other blocks.
    proc skew_lines {p vdd} {
        if {![block::has_role $p aperture_gate_b]} { return "" }
        set h [fmt [expr {0.5 * $vdd}]]
        set t ""
        foreach {name role dir} {swf aperture_gate fall swbr aperture_gate_b rise swdr dummy_gate rise swdbf dummy_gate_b fall \
                                 swr aperture_gate rise swbf aperture_gate_b fall} {
            append t "meas tran t_$name when [probe $p $role]=$h $dir=1 td=\$&tf\n"
        }
        append t [put sw_skew_s "t_swbr - t_swf"]
        append t [put swd_skew_s "t_swdbf - t_swdr"]
        append t [put sw_skew_track_s "t_swbf - t_swr"]
        return $t
    }

    # time of the k-th rising edge of CK (track start) in the clock model above: k periods, plus
    # the non-overlap gap, the nor delay and half the dac_bridge rise (checked by the decks' meas)
    proc t_track_start {p k} {
        return [expr {$k * [dict get $p t_period_s] + [dict get $p nonoverlap_s] + 10e-12 + 15e-12}]
    }

    # -- settling: full-scale differential step at the start of a track phase, both directions ----
    # final value = output at the end of the track phase 6 periods later (same input);
    # settled = |vod - final| stays below settle_frac x step from that time on, within the track phase
    proc settle_deck {p c mode res} {
        set vdd [corner_vdd $p $c]
        set cm [dict get $p vin_cm_v]
        set tp [dict get $p t_period_s]
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set k1 4; set k2 11
        set t1 [t_track_start $p $k1]; set t2 [t_track_start $p $k2]
        set tr 20e-12
        set in ""
        foreach {pin sgn} {P 1 N -1} {
            set lo [expr {$cm - $sgn * $a}]; set hi [expr {$cm + $sgn * $a}]
            append in "VIN$pin in[string tolower $pin] 0 pwl(0 [fmt $lo] [fmt $t1] [fmt $lo] [fmt [expr {$t1+$tr}]] [fmt $hi]"
            append in " [fmt $t2] [fmt $hi] [fmt [expr {$t2+$tr}]] [fmt $lo])\n"
        }
        set step [expr {4.0 * $a}]
        set tol [expr {[dict get $p settle_frac] * $step}]
        set t [clocked_deck $p $c $mode "settle, full-scale step" $in $res [expr {($k2 + 7.2) * $tp}]]
        set h [fmt [expr {$vdd/2}]]
        set worst_s "0"; set worst_e "0"
        foreach {tag k} [list up $k1 dn $k2] {
            # the track phase that starts at CK rise k ends at CK fall k+1 (CK starts low... see deck)
            append t "meas tran tr_$tag when v(ck)=$h rise=$k\n"
            append t "meas tran te_$tag when v(ck)=$h fall=[expr {$k + 1}]\n"
            append t "meas tran tfin_$tag when v(ck)=$h fall=[expr {$k + 7}]\n"
            append t "meas tran fin_$tag find vod at=tfin_$tag\n"
            append t "meas tran end_$tag find vod at=te_$tag\n"
            append t "let err_$tag = abs(vod - fin_$tag)\n"
            append t "meas tran ts_$tag when err_$tag=[fmt $tol] cross=LAST from=tr_$tag to=te_$tag\n"
            append t "let res_$tag = abs(end_$tag - fin_$tag)\n"
            append t "if res_$tag < [fmt $tol]\n  let st_$tag = ts_$tag - tr_$tag\nelse\n  let st_$tag = 1\nend\n"
            append t [put settle_${tag}_s st_$tag]
            # for the datasheet's settling plot (tcl/plot.tcl)
            append t [put track_${tag}_s tr_$tag]
            append t [put track_end_${tag}_s te_$tag]
            append t [put final_${tag}_v fin_$tag]
        }
        append t [put settle_s "max(st_up, st_dn)"]
        append t [put step_v [fmt $step]]
        # the differential output waveform (build only, never committed) for the settling plot
        append t "wrdata [file rootname $res].wave vod\n"
        append t [vce_lines $p]
        append t ".endc\n.end\n"
        return $t
    }

    # -- feedthrough in hold (stretch): hold from feed_hold_s on, full-scale sine at 0.45 fclk on the
    # input, measured over feed_periods whole periods of the tone from feed_t0_s (bench::timing)
    proc feedthrough_deck {p c mode res} {
        set tm [timing $p]
        set vdd [corner_vdd $p $c]
        set cm [dict get $p vin_cm_v]
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set fin [expr {0.45 * [dict get $p fclk_hz]}]
        set th [dict get $tm feed_hold_s]
        set w0 [dict get $tm feed_t0_s]
        set w1 [expr {$w0 + [dict get $tm feed_periods] / $fin}]
        set t [head_text $p $c $mode "feedthrough in hold" 0 1]
        append t "* bench clock sources: one track phase, then hold (dummy on dummy_delay_s later)\n"
        append t "VCK ck 0 pwl(0 [fmt $vdd] [fmt $th] [fmt $vdd] [fmt [expr {$th + $bench::clk_edge_s}]] 0)\n"
        set td [expr {$th + [dict get $p dummy_delay_s]}]
        append t "VCKDB ckdb 0 pwl(0 0 [fmt $td] 0 [fmt [expr {$td + $bench::clk_edge_s}]] [fmt $vdd])\n"
        set ts [fmt [expr {2.0 * $th}]]
        append t "VINP inp 0 sin([fmt $cm] [fmt $a] [fmt $fin] $ts)\nVINN inn 0 sin([fmt $cm] [fmt [expr {-$a}]] [fmt $fin] $ts)\n"
        append t [control_head $res]
        append t "tran [fmt [dict get $tm feed_tstep_s]] [fmt $w1] 0 [fmt [dict get $tm feed_tmax_s]]\n"
        append t "let vod = v(outp)-v(outn)\nlet vid = v(inp)-v(inn)\n"
        set win "from=[fmt $w0] to=[fmt $w1]"
        append t "meas tran omax max vod $win\nmeas tran omin min vod $win\n"
        append t "meas tran imax max vid $win\nmeas tran imin min vid $win\n"
        append t [put feedthrough_db "db((omax - omin) / (imax - imin))"]
        append t ".endc\n.end\n"
        return $t
    }

    # -- the jitter bench's noise record --------------------------------------------------------
    # trnoise's own form (a Gaussian sample every dt_s, linear between), written as a PWL from a
    # fixed seed: ngspice 45's trnoise fills its Gaussian pool from a generator seeded with the
    # process id (wallace.c, initw: srand(getpid())), so neither 'setseed', '.option seed' nor
    # 'set rndseed' makes it repeat; measured: 9-19 fs from run to run of one deck. Box-Muller on
    # Tcl's own seeded rand().
    # windows: a list of {t0 t1} (s); when given, the record is written inside them only and is
    # 0 V elsewhere (one grid step of ramp at each end). Every grid point is still drawn, so the
    # draws inside the windows are those of the whole record: the same noise at the same instants.
    # shift_s: the record's draws from t = shift_s on, written from t = 0 (a multiple of dt_s)
    proc noise_pwl {name np nn sigma_v dt_s tstop_s seed {windows {}} {shift_s 0}} {
        expr {srand($seed)}
        set i0 [expr {int(round($shift_s / $dt_s))}]
        set n [expr {int(ceil($tstop_s / $dt_s)) + 1}]
        set pts {}
        set was_in 0
        for {set j 0} {$j < $i0 + $n} {incr j} {
            set u1 [expr {1.0 - rand()}]; set u2 [expr {rand()}]
            set g [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * 3.14159265358979 * $u2)}]
            set i [expr {$j - $i0}]
            if {$i < 0} continue
            set t_s [expr {$i * $dt_s}]
            set in [expr {![llength $windows] || [in_windows $t_s $windows]}]
            if {$in && !$was_in && $i > 0} { lappend pts "[fmt [expr {($i - 1) * $dt_s}]] 0" }
            if {$in} { lappend pts "[fmt $t_s] [fmt [expr {$sigma_v * $g}]]" }
            if {!$in && $was_in} { lappend pts "[fmt $t_s] 0" }
            set was_in $in
        }
        if {![llength $pts]} { set pts {"0 0"} }
        set t "$name $np $nn pwl("
        for {set i 0} {$i < [llength $pts]} {incr i 8} {
            append t "\n+ [join [lrange $pts $i [expr {$i + 7}]] { }]"
        }
        return "$t)\n"
    }
    proc in_windows {t_s windows} {
        foreach w $windows {
            lassign $w t0_s t1_s
            if {$t_s >= $t0_s && $t_s <= $t1_s} { return 1 }
        }
        return 0
    }

    # time of the k-th CK fall (50 %, k = 1, 2, ...; hold start) in the clock model above: k - 1
    # periods and a half, plus 26 ps of the digital chain and the dac_bridge ramp (the cross-check's
    # jitter decks use the same edges, xbench::primary_schedule; xcheck::schedule_pairs holds them to
    # the CK edges the jitter deck measures, within 0.5 ps)
    proc t_ck_fall {p k} {
        set tp [dict get $p t_period_s]
        return [expr {($k - 1) * $tp + $tp / 2.0 + 26e-12}]
    }

    # -- aperture jitter (stretch) from transient noise on the CK input: two identical blocks, one
    # with a noisy clock; each sample's time error = (difference of held values) / (the quiet
    # block's held-node slope just before its aperture: over the 20 ps before its switch gate SW
    # falls through 90 % of the supply); jitter = rms over the samples where that slope is at least
    # half the input's largest. (The input's slope at CK's 50 % fall, used before, is read at
    # another instant than the aperture: the cross-check's timing route measured up to 12 fs
    # apart on single samples at ss_hot.)
    # The stimulus (jitter_stim, shared with the cross-check's xbench::jitter_deck):
    #  - input: a full-scale differential sine at 15/16 fclk (successive samples sweep its phase);
    #  - samples: n CK falls from the first;
    #  - noise: 1 mV rms on CK in trnoise's form (noise_pwl, seed 1), written only inside
    #    jit_window_s around each sampled CK fall (from before the CK ramp until the switch is off,
    #    SW's 90 % crossing is 47-65 ps after CK's 50 %): elsewhere CK sits on a rail and a
    #    millivolt moves no aperture. Measured on sch tt with the long form below: every sample
    #    within 0.3 fs of the whole record's, the rms within 0.02 fs; 24,900 timepoints instead
    #    of 87,300 (docs/speed.md).
    # Forms (opt jitter): long = the bench until 2026-12-17, 16 samples at CK falls 3..18 over
    # 19.5 periods, of which the slope rule keeps 10 (falls 6..10 and 14..18 at every corner);
    # short = five of them, the long form's falls 6..10, at CK falls 2..6: the input and the noise
    # record advanced by lead = 4 periods, so that every sampled edge meets the input phase and the
    # noise draws it meets in the long form. Five samples give the rms within x0.62..x2.45 (95 %,
    # chi-square with 5 degrees of freedom): 67 fs at most at the worst corner's 27 fs, 7 % of the
    # 1 ps limit, so the row's verdict does not hang on the count.
    variable jit_window_s {60e-12 200e-12}  ;# before, after each sampled CK fall's 50 % point
    variable jit_forms {
        short {first 2 n 5 lead_periods 4 windowed 1}
        long  {first 3 n 16 lead_periods 0 windowed 0}
    }
    proc jitter_stim {p} {
        variable jit_forms; variable jit_window_s
        set f [dict get $jit_forms [opt jitter]]
        set tp [dict get $p t_period_s]
        set fin [expr {[dict get $p fclk_hz] * 15.0 / 16.0}]
        set lead_s [expr {[dict get $f lead_periods] * $tp}]
        set first [dict get $f first]; set n [dict get $f n]
        set last [expr {$first + $n - 1}]
        # the last sample is held 1.5 ns after its CK fall
        set tstop [expr {[dict get $f windowed] ? [t_ck_fall $p $last] + [dict get [timing $p] jit_tail_s] : ($n + 3.5) * $tp}]
        set windows {}
        if {[dict get $f windowed]} {
            lassign $jit_window_s before_s after_s
            for {set k $first} {$k <= $last} {incr k} {
                set tf [t_ck_fall $p $k]
                lappend windows [list [expr {$tf - $before_s}] [expr {$tf + $after_s}]]
            }
        }
        # the input's phase at t = 0 (degrees): the long form's at t = lead
        set phase_deg [expr {fmod(360.0 * $fin * $lead_s, 360.0)}]
        return [dict create fin_hz $fin phase_deg $phase_deg first $first n $n tstop_s $tstop \
                    windows $windows lead_s $lead_s]
    }
    # the stimulus's noise record (seed 1, 5 ps grid) on a source from np to nn, of sigma_v rms
    proc jitter_noise {p st name np nn sigma_v} {
        return [noise_pwl $name $np $nn $sigma_v 5e-12 [dict get $st tstop_s] 1 \
                    [dict get $st windows] [dict get $st lead_s]]
    }
    # the differential input sine of a stimulus: amplitude a per side at the common mode cm
    proc sine_lines {cm a fin phase_deg} {
        set t ""
        foreach {name pin amp} [list VINP inp $a VINN inn [expr {-$a}]] {
            append t "$name $pin 0 sin([fmt $cm] [fmt $amp] [fmt $fin] 0 0 [fmt $phase_deg])\n"
        }
        return $t
    }
    proc jitter_deck {p c mode res} {
        set vdd [corner_vdd $p $c]
        set cm [dict get $p vin_cm_v]
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set st [jitter_stim $p]
        set fin [dict get $st fin_hz]
        set nj [dict get $p jitter_noise_v_rms]
        set first [dict get $st first]; set n [dict get $st n]
        # each sample's CK rise before it (rise i - 1) must exist
        if {$first < 2} { error "bench: the jitter form's first sampled CK fall is $first, want at least 2" }
        set t [head_text $p $c $mode "aperture jitter from transient noise"]
        append t "[netlist::instance XDUT2 $p [dut_nodes {OUTP outp2 OUTN outn2 CK ckn}]]\n"
        append t [nodesets $p $c $vdd 0 xdut2 outp2 outn2]
        append t [par_text $p $mode xdut2]
        append t "* transient noise on the clock, [fmt $nj] V rms, a sample every 5 ps (fixed seed 1)[expr {[llength [dict get $st windows]] ? ", around the sampled CK falls" : ""}]\n"
        append t [jitter_noise $p $st VJ ckn ck $nj]
        append t [clocks_text $p $vdd]
        append t [sine_lines $cm $a $fin [dict get $st phase_deg]]
        append t [control_head $res]
        append t "tran 2p [fmt [dict get $st tstop_s]] 0 [tmax $p]\n"
        append t "let vq = v(outp)-v(outn)\nlet dv = (v(outp2)-v(outn2)) - vq\n"
        append t "let acc = 0\nlet cnt = 0\nlet i = $first\n"
        append t "while i < [expr {$first + $n}]\n"
        append t "  let im = i - 1\n"
        append t "  meas tran tfi when v(ck)=[fmt [expr {$vdd/2}]] fall=\$&i\n"
        # the sampled CK fall and the CK rise before it, as measured (50 %), for the cross-check's
        # clock schedule (xcheck::schedule_pairs): written as their lateness after (i - 1/2) and
        # (i - 1) periods, so that ngspice's five digits resolve 0.01 ps. The noise record's 5 ps
        # points around each fall keep the step fine there (the settling deck's 4e-3 Tclk step
        # placed a 10 MHz edge 5 ps off).
        append t "  meas tran tri when v(ck)=[fmt [expr {$vdd/2}]] rise=\$&im\n"
        append t "  let lf = tfi - (i - 0.5) * [fmt [dict get $p t_period_s]]\n  let lr = tri - im * [fmt [dict get $p t_period_s]]\n"
        append t "  echo \"ck_fall_late_s_\$&i \$&lf\" >> \$resfile\n  echo \"ck_rise_late_s_\$&i \$&lr\" >> \$resfile\n"
        append t "  let th = tfi + [fmt [dict get [timing $p] jit_hold_s]]\n"
        append t "  meas tran dvi find dv at=\$&th\n"
        append t "  meas tran t90 when [probe $p aperture_gate]=[fmt [expr {0.9 * $vdd}]] fall=1 td=\$&tfi\n"
        append t "  let t70 = t90 - 20e-12\n"
        append t "  meas tran qa find vq at=\$&t70\n  meas tran qb find vq at=\$&t90\n"
        append t "  let sli = (qb - qa) / 20e-12\n"
        append t "  if abs(sli) > [fmt [expr {0.5 * 2 * 3.14159265 * $fin * 2 * $a}]]\n"
        append t "    let acc = acc + (dvi / sli)^2\n    let cnt = cnt + 1\n"
        # each sample's time error, for the cross-check (tcl/xcheck.tcl)
        append t "    let dti = dvi / sli\n    echo \"jit_dt_\$&i \$&dti\" >> \$resfile\n  end\n"
        append t "  let i = i + 1\nend\n"
        append t [put jitter_s "sqrt(acc / cnt)"]
        append t [put jitter_samples cnt]
        append t ".endc\n.end\n"
        return $t
    }

    # Held samples of the differential output, one per clock period, late in the hold phase:
    # t_early_s before CK rises (the switch is still off: its gate rises two inverter delays after
    # CK). Writes "<prefix><i> value" for i = 0 .. n-1, starting at CK rise first.
    variable t_early_s 50e-12
    # the held instant ts: t_early_s before the rise-th CK rise (rise: a number or "\$&var")
    proc held_instant_lines {vdd rise} {
        set t "  meas tran tck when v(ck)=[fmt [expr {$vdd/2}]] rise=$rise\n"
        append t "  let ts = tck - [fmt $bench::t_early_s]\n"
        return $t
    }
    proc sample_lines {p vdd prefix first n} {
        set t "let i = 0\nwhile i < $n\n"
        append t "  let r = i + $first\n"
        append t [held_instant_lines $vdd "\$&r"]
        append t "  meas tran sv find vod at=\$&ts\n"
        append t "  echo \"$prefix\$&i \$&sv\" >> \$resfile\n"
        append t "  let i = i + 1\nend\n"
        return $t
    }

    # -- SFDR by the lecture's beat test ("A Popular Method for Testing S/Hs") on a coherent record:
    # kind beat:    fin = fclk (1 + k/N), k odd and coprime with N: the held output beats at k fclk/N
    # kind nyquist: fin = fclk (N/2 - 1)/N (no beat; stretch row)
    # Full-scale differential sine at the input common mode; after sfdr_warmup_periods, one held
    # sample per period (sample_lines) for N periods; the FFT (rectangular window) is taken in Tcl
    # (tcl/dsp.tcl) from the samples this deck writes. Tones: sizing::sfdr_fin_hz, sizing::sfdr_bin.
    proc sfdr_deck {p c mode kind res} {
        set vdd [corner_vdd $p $c]
        set cm [dict get $p vin_cm_v]
        set tp [dict get $p t_period_s]
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set fin [sizing::sfdr_fin_hz $p $kind]
        set n [dict get $p fft_n]; set w [dict get $p sfdr_warmup_periods]
        set tstop [expr {($w + $n + 1.2) * $tp}]
        set in "VINP inp 0 sin([fmt $cm] [fmt $a] [fmt $fin])\nVINN inn 0 sin([fmt $cm] [fmt [expr {-$a}]] [fmt $fin])\n"
        set t [clocked_deck $p $c $mode "SFDR $kind, fin [fmt $fin] Hz, $n samples after $w periods" $in $res $tstop]
        append t [put fin_hz [fmt $fin]]
        append t [put fft_n $n]
        append t [put fund_bin [sizing::sfdr_bin $p $kind]]
        append t [put fs_amp_v [fmt [expr {2.0 * $a}]]]
        append t [sample_lines $p $vdd s $w $n]
        append t [vce_lines $p]
        append t ".endc\n.end\n"
        return $t
    }

    # -- Monte Carlo offset: the kit's local-mismatch sections (corner_text mismatch 1), zero
    # differential input at the common mode, the held differential output (sample_lines' instant)
    # at the mc_sample_rise-th CK rise. runs iterations from one fixed seed: setseed, then reset so
    # that the first iteration draws from it too, then tran / reset per run (recipe: ngspice-sg13g2 2).
    # Writes "offset_v_<i> value" per run. mismatch 0 gives the same deck on the plain sections.
    proc mc_deck {p c mode seed runs res {mismatch 1}} {
        set vdd [corner_vdd $p $c]
        set cm [dict get $p vin_cm_v]
        set tp [dict get $p t_period_s]
        set k [dict get $p mc_sample_rise]
        set tstop [expr {($k + 0.2) * $tp}]
        set t [clocked_head $p $c $mode "Monte Carlo offset, seed $seed, $runs runs" \
                   "VINP inp 0 [fmt $cm]\nVINN inn 0 [fmt $cm]\n" $res $mismatch]
        append t "setseed $seed\nreset\n"
        append t "let run = 0\nwhile run < $runs\n"
        append t "  tran 2p [fmt $tstop] 0 [tmax $p]\n"
        append t [held_instant_lines $vdd $k]
        append t "  meas tran hp find v(outp) at=\$&ts\n  meas tran hn find v(outn) at=\$&ts\n"
        append t "  let ov = hp - hn\n"
        append t "  echo \"offset_v_\$&run \$&ov\" >> \$resfile\n"
        append t "  destroy all\n  reset\n  let run = run + 1\nend\n"
        append t [put mc_runs $runs]
        append t [put mc_seed $seed]
        append t ".endc\n.end\n"
        return $t
    }

    # input levels of the hold-step bench: -FS .. +FS differential in five steps
    proc levels {p} {
        set fs [expr {[dict get $p vin_fs_diff_pp_v] / 2.0}]
        set out {}
        foreach f {-1 -0.5 0 0.5 1} { lappend out [expr {$f * $fs}] }
        return $out
    }

    # all decks of one mode: list of {deckfile resultfile text}
    proc decks {p mode} {
        set out {}
        foreach c [expr {$mode eq "dev" ? "tt" : [kit::corners]}] {
            set i 0
            foreach vd [levels $p] {
                set base hold_${c}_l$i
                lappend out [list $base.sp ../../results/$mode/$base.txt [hold_deck $p $c $mode $vd ../../results/$mode/$base.txt]]
                incr i
            }
            foreach b [expr {$mode eq "dev" ? "settle" : "settle feedthrough jitter"}] {
                set base ${b}_$c
                set r ../../results/$mode/$base.txt
                lappend out [list $base.sp $r [${b}_deck $p $c $mode $r]]
            }
            if {$mode eq "dev"} continue
            foreach kind {beat nyquist} {
                set base sfdr_${kind}_$c
                set r ../../results/$mode/$base.txt
                lappend out [list $base.sp $r [sfdr_deck $p $c $mode $kind $r]]
            }
        }
        # Monte Carlo at tt only (mismatch is local; the kit's mismatch sections are typical ones):
        # mc_decks decks of mc_runs_<mode> runs each, each from its own fixed seed
        if {$mode eq "dev"} { return $out }
        foreach c [mc_corners] {
            set nd [dict get $p mc_decks_$mode]
            for {set j 0} {$j < $nd} {incr j} {
                set base mc_${c}_s$j
                set r ../../results/$mode/$base.txt
                lappend out [list $base.sp $r [mc_deck $p $c $mode [mc_seed $p $j] [dict get $p mc_runs_$mode] $r]]
            }
        }
        return $out
    }

    proc mc_corners {} { return {tt} }
    proc mc_seed {p j} { return [expr {[dict get $p mc_seed0] + $j}] }

    proc spiceinit_text {p} {
        set kitinit [file join [kit::require [dict get $p kit]] libs.tech ngspice .spiceinit]
        set t [util::read_file $kitinit]
        append t "\n* ivtrak: one thread per ngspice run\nset num_threads=1\n"
        return $t
    }

    # the generated files of the benches: dict path (under the variant folder) -> text
    proc files {p} {
        variable modes
        return [files_modes $p $modes bench::decks]
    }
    # the decks of each mode (gen p mode: list of {deckfile resultfile text}) into benches/<mode>,
    # with the kit's .spiceinit and the deck list scripts/sim.sh runs
    proc files_modes {p modes gen} {
        set out {}
        set init [spiceinit_text $p]
        foreach mode $modes {
            set bd [file join benches $mode]
            dict set out [file join $bd .spiceinit] $init
            set list {}
            foreach d [$gen $p $mode] {
                lassign $d deck res text
                dict set out [file join $bd $deck] $text
                lappend list $deck
            }
            dict set out [file join $bd decks.txt] "[join $list \n]\n"
        }
        return $out
    }
}
