# sizing: device sizes of one variant from the lecture's equations (../shared/refs, "Sample/Holds ...").
# Input: a checked parameter dict. Output: the same dict with the computed keys added (suffix says unit).
namespace eval sizing {
    variable k_J_per_K 1.380649e-23
    variable q_C       1.602176634e-19

    proc kc {p key} { return [kit::get [dict get $p kit] $key] }

    proc vt_thermal_v {temp_c} {
        variable k_J_per_K; variable q_C
        return [expr {$k_J_per_K * ($temp_c + 273.15) / $q_C}]
    }

    # Switch threshold with body effect (fit to the kit's sg13_lv_nmos Ron, kitfit/ron.sp).
    proc sw_vt_v {p vs_v} {
        set vt0 [kc $p sw_vt0_v]; set g [kc $p sw_gamma_sqrtv]; set phi [kc $p sw_phi_v]
        return [expr {$vt0 + $g * (sqrt($phi + $vs_v) - sqrt($phi))}]
    }

    # Switch on-resistance (ohm) for width w_um: series part + square-law triode part.
    proc sw_ron_ohm {p w_um vg_v vs_v} {
        set veff [expr {$vg_v - $vs_v - [sw_vt_v $p $vs_v]}]
        if {$veff <= 0} { return 1e12 }
        set l_um [dict get $p sw_l_um]
        return [expr {[kc $p sw_rs_ohm_um] / $w_um + $l_um / ([kc $p sw_kp_a_per_v2] * $w_um * $veff)}]
    }

    # HBT VBE at collector current ic_a: kit value at 100 uA plus VT ln(Ic/100uA).
    proc vbe_v {p ic_a which} {
        set temp [dict get {cold -40 typ 27 hot 125} $which]
        return [expr {[kc $p vbe100u_${which}_v] + [vt_thermal_v $temp] * log($ic_a / 100e-6)}]
    }

    # Timing: track phase is half a period less the non-overlap gap.
    proc timing {p} {
        set t_period_s [expr {1.0 / [dict get $p fclk_hz]}]
        set t_track_s  [expr {$t_period_s / 2.0 - [dict get $p nonoverlap_s]}]
        # settling to settle_frac with a single pole: t = tau ln(1/settle_frac)
        set n_tau [expr {log(1.0 / [dict get $p settle_frac])}]
        set tau_max_s [expr {$t_track_s / $n_tau / [dict get $p settle_margin]}]
        dict set p t_period_s $t_period_s
        dict set p t_track_s  $t_track_s
        dict set p n_tau      $n_tau
        dict set p tau_max_s  $tau_max_s
        return $p
    }

    # Hold capacitor from kT/C: differential noise sqrt(2kT/C_H) <= quantisation noise q/sqrt(12).
    proc hold_cap {p} {
        variable k_J_per_K
        set q_v  [expr {[dict get $p vin_fs_diff_pp_v] / pow(2, [dict get $p noise_bits])}]
        set vn_v [expr {$q_v / sqrt(12.0)}]
        set ch_min_f [expr {2.0 * $k_J_per_K * 300.0 / ($vn_v * $vn_v)}]
        set n [dict get $p ch_units_per_side]
        # unit cap: square side s from C = ca s^2 + 4 cp s, rounded up to 0.05 um
        set ca [kc $p cmim_f_per_um2]; set cp [kc $p cmim_f_per_um]
        set cu [expr {$ch_min_f / $n}]
        set s [expr {(-4*$cp + sqrt(16*$cp*$cp + 4*$ca*$cu)) / (2*$ca)}]
        set s [expr {ceil($s / 0.05 - 1e-9) * 0.05}]
        dict set p ch_unit_um [format %.2f $s]
        dict set p ch_f [expr {$n * ($ca*$s*$s + 4*$cp*$s)}]
        dict set p ch_min_f $ch_min_f
        return $p
    }

    # Tail current: slew the hold cap over half the input span (one side) in a fraction of the track time.
    proc tail {p} {
        set vstep_v [expr {[dict get $p vin_fs_diff_pp_v] / 2.0}]
        set i_req [expr {[dict get $p ch_f] * $vstep_v / ([dict get $p slew_frac_of_track] * [dict get $p t_track_s])}]
        set iu [dict get $p mirror_unit_a]
        set n_tail [expr {int(ceil($i_req / $iu - 1e-9))}]
        set n_ref  [expr {int(round([dict get $p ibias_a] / $iu))}]
        if {$n_ref < 1} { error "sizing: ibias_a smaller than mirror_unit_a" }
        dict set p itail_req_a $i_req
        dict set p tail_units  $n_tail
        dict set p ref_units   $n_ref
        dict set p itail_a [expr {$n_tail * $iu}]
        # mirror unit width from the square law at the chosen overdrive: W/L = 2 I / (KP Vov^2)
        set wl [expr {2.0 * $iu / ([kc $p kp_long_a_per_v2] * pow([dict get $p mirror_vov_v], 2))}]
        dict set p mirror_w_um [format %.2f [expr {ceil($wl * [dict get $p mirror_l_um] / 0.05) * 0.05}]]
        return $p
    }

    # Emitter levels: per-side input span is half the differential span.
    proc levels {p} {
        set ic_a [expr {[dict get $p itail_a] / [dict get $p ef_n_per_side]}]
        set span [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set vin_max [expr {[dict get $p vin_cm_v] + $span}]
        set vin_min [expr {[dict get $p vin_cm_v] - $span}]
        dict set p ic_per_hbt_a $ic_a
        dict set p vin_max_v $vin_max
        dict set p vin_min_v $vin_min
        dict set p ve_typ_v  [expr {[dict get $p vin_cm_v] - [vbe_v $p $ic_a typ]}]
        dict set p ve_max_v  [expr {$vin_max - [vbe_v $p $ic_a hot]}]
        dict set p ve_min_v  [expr {max(0.0, $vin_min - [vbe_v $p $ic_a cold])}]
        dict set p vdd_max_v [expr {[dict get $p vdd_v] * (1 + [dict get $p vdd_tol_frac])}]
        dict set p vdd_min_v [expr {[dict get $p vdd_v] * (1 - [dict get $p vdd_tol_frac])}]
        return $p
    }

    # Switch width: Ron at the worst level (highest emitter, lowest supply) meets the tau budget,
    # tau = (Ron + 1/gm_EF) C_H (settling paragraph of the issue; EF output resistance VT/I).
    proc switch {p} {
        set r_ef [expr {[vt_thermal_v 27] / [dict get $p itail_a]}]
        set ron_max [expr {[dict get $p tau_max_s] / [dict get $p ch_f] - $r_ef}]
        if {$ron_max <= 0} { error "sizing: no switch can meet tau_max; EF resistance alone is too large" }
        set vg [dict get $p vdd_min_v]; set vs [dict get $p ve_max_v]
        set w 0.15
        while {[sw_ron_ohm $p $w $vg $vs] > $ron_max} {
            set w [expr {$w + 0.05}]
            if {$w > 100} { error "sizing: switch width over 100 um needed (Ron budget $ron_max ohm at Vs=$vs V)" }
        }
        # fingers: the switch has an even count so that the dummy is half of them with the same finger
        # width (matched edges and overlap per finger); finger width at most sw_finger_max_um, on 0.01 um
        set ng [expr {2 * int(ceil($w / (2.0 * [dict get $p sw_finger_max_um]) - 1e-9))}]
        set wf [expr {ceil($w / $ng / 0.01 - 1e-9) * 0.01}]
        set w  [expr {$wf * $ng}]
        dict set p r_ef_ohm $r_ef
        dict set p ron_max_ohm $ron_max
        dict set p sw_ng  $ng
        dict set p sw_w_um [format %.2f $w]
        dict set p ron_worst_ohm [sw_ron_ohm $p $w $vg $vs]
        # Dummy switch, "A track and hold with a dummy switch": W2 = W1/2, same L, half the fingers.
        dict set p dum_ng [expr {$ng / 2}]
        dict set p dum_w_um [format %.2f [expr {$w / 2.0}]]
        # single-pole settling prediction (typ): slew part + n_tau * tau
        set ron_typ [sw_ron_ohm $p $w [dict get $p vdd_v] [dict get $p ve_typ_v]]
        set tau_typ [expr {($ron_typ + $r_ef) * [dict get $p ch_f]}]
        set t_slew [expr {[dict get $p ch_f] * [dict get $p vin_fs_diff_pp_v] / 2.0 / [dict get $p itail_a]}]
        dict set p tau_typ_s $tau_typ
        dict set p settle_pred_s [expr {$t_slew + [dict get $p n_tau] * $tau_typ}]
        return $p
    }

    # Hold step, "MOS Sample-and-Holds Basics":
    #   charge injection  dv = -Cox W L (VDD - Vtn - vi) / (2 C_H)
    #   clock feedthrough dv = -Cox W Lov (VDD - VSS) / C_H      (Cox W Lov = Cov W)
    # dummy switch W2 = W1/2 cancels both to "less than about 1/5" (lecture) -> predicted bound.
    proc hold_step {p} {
        set cox [kc $p cox_f_per_um2]; set cov [kc $p cov_f_per_um]
        set w [dict get $p sw_w_um]; set l [dict get $p sw_l_um]; set ch [dict get $p ch_f]
        set vdd [dict get $p vdd_v]
        set dvs {}
        foreach lvl {-1 0 1} {
            set ve [expr {[dict get $p ve_typ_v] + $lvl * [dict get $p vin_fs_diff_pp_v] / 4.0}]
            set veff [expr {$vdd - [sw_vt_v $p $ve] - $ve}]
            set dv_ci [expr {-$cox * $w * $l * $veff / (2.0 * $ch)}]
            lappend dvs $dv_ci
        }
        set dv_cf [expr {-$cov * $w * $vdd / $ch}]
        lassign $dvs dv_lo dv_mid dv_hi
        dict set p hs_ci_se_v   $dv_mid
        dict set p hs_cf_se_v   $dv_cf
        dict set p hs_se_nodummy_v [expr {$dv_mid + $dv_cf}]
        # the dummy leaves a residual of either sign: the lecture's 1/5 bounds its magnitude
        dict set p hs_se_pred_v [expr {abs($dv_mid + $dv_cf) / 5.0}]
        # differential at +FS: side P at +span, side N at -span; CF and the common part cancel
        dict set p hs_diff_nodummy_v [expr {$dv_hi - $dv_lo}]
        dict set p hs_diff_pred_v    [expr {($dv_hi - $dv_lo) / 5.0}]
        # change over the range -FS..+FS of the differential step
        dict set p hs_change_pred_v  [expr {2.0 * abs($dv_hi - $dv_lo) / 5.0}]
        return $p
    }

    # Test tones of the SFDR benches (lecture: "A Popular Method for Testing S/Hs"), coherent with
    # fft_n samples: beat fin = fclk (1 + k/N), the held output beats at k fclk/N (bin k);
    # nyquist fin = fclk (N/2 - 1)/N (bin N/2 - 1, no beat).
    proc sfdr_fin_hz {p kind} {
        set f [dict get $p fclk_hz]; set n [dict get $p fft_n]
        # (::switch: this namespace has a proc of that name, the switch sizing step)
        ::switch $kind {
            beat    { return [expr {$f * (1.0 + double([dict get $p beat_k]) / $n)}] }
            nyquist { return [expr {$f * ($n / 2 - 1) / double($n)}] }
        }
    }
    proc sfdr_bin {p kind} {
        return [expr {$kind eq "beat" ? [dict get $p beat_k] : [dict get $p fft_n] / 2 - 1}]
    }

    # SFDR of the beat test from the tracking error of the switch + follower (settling paragraph):
    # the held sample lags the input by tau(v) dv/dt, tau(v) = (Ron(v) + 1/gm_EF) C_H. With
    # tau(v) = tau0 + tau1 (v - V0) + tau2 (v - V0)^2 per side and v = V0 + A sin(wt), the tau2 term
    # gives a third harmonic of amplitude tau2 A^3 w / 4 per side; the differential pair cancels the
    # even (tau1) term and doubles both the fundamental (2A) and HD3, so
    #   HD3 = tau2 A^2 w / 4 = (tau(V0 + A) - 2 tau(V0) + tau(V0 - A)) w / 8.
    # Typical: VDD, typical emitter; worst: lowest VDD and the hot (highest) emitter level.
    proc distortion {p} {
        set a [expr {[dict get $p vin_fs_diff_pp_v] / 4.0}]
        set w [dict get $p sw_w_um]; set ch [dict get $p ch_f]; set ref [dict get $p r_ef_ohm]
        set hot_shift [expr {[dict get $p ve_max_v] - ([dict get $p ve_typ_v] + $a)}]
        foreach {tag vg v0} [list typ [dict get $p vdd_v] [dict get $p ve_typ_v] \
                                 worst [dict get $p vdd_min_v] [expr {[dict get $p ve_typ_v] + $hot_shift}]] {
            set t {}
            foreach v [list [expr {$v0 - $a}] $v0 [expr {$v0 + $a}]] {
                lappend t [expr {([sw_ron_ohm $p $w $vg $v] + $ref) * $ch}]
            }
            lassign $t tm t0 tp
            foreach kind {beat nyquist} {
                set hd3 [expr {abs($tp - 2.0 * $t0 + $tm) * 2.0 * 3.14159265358979 * [sfdr_fin_hz $p $kind] / 8.0}]
                dict set p sfdr_${kind}_${tag}_pred_db [expr {-20.0 * log10(max($hd3, 1e-12))}]
            }
        }
        return $p
    }

    # Offset sigma from HBT Is mismatch (kit: one agauss(1,0.1) per instance, not per area):
    # sigma(dVBE) = sqrt(2) VT sigma_area / sqrt(N) for N instances per side.
    proc offset {p} {
        set s [expr {sqrt(2.0) * [vt_thermal_v 27] * [kc $p hbt_qarea_sigma] / sqrt([dict get $p ef_n_per_side])}]
        dict set p offset_sigma_pred_v $s
        return $p
    }

    # Supply current: two tails + reference + driver CV f (gate load of switches and dummies).
    proc supply {p} {
        set cg [expr {2 * 1.5 * [dict get $p sw_w_um] * ([kc $p cox_f_per_um2] * [dict get $p sw_l_um] + 2*[kc $p cov_f_per_um])}]
        set idrv [expr {2.0 * $cg * [dict get $p vdd_v] * [dict get $p fclk_hz]}]
        dict set p idd_pred_a [expr {2 * [dict get $p itail_a] + [dict get $p ibias_a] + $idrv}]
        return $p
    }

    # Gate load of a switch (or dummy) of width w_um over the 90-10 % window of its edge: the overlap
    # capacitance over the whole window, the channel only while the gate is a threshold above the
    # channel (source at the typical emitter level): its charge Cox W L (0.9 VDD - Vs - Vt) spread
    # over the window's 0.8 VDD.
    proc gate_cap_f {p w_um} {
        set vdd [dict get $p vdd_v]; set vs [dict get $p ve_typ_v]
        set vch [expr {max(0.0, 0.9 * $vdd - $vs - [sw_vt_v $p $vs])}]
        return [expr {$w_um * ([kc $p cox_f_per_um2] * [dict get $p sw_l_um] * $vch / (0.8 * $vdd) + 2*[kc $p cov_f_per_um])}]
    }
    proc driver_cin_f {p wn_um l_um} {
        return [expr {3.0 * $wn_um * ([kc $p cox_f_per_um2] * $l_um + 2*[kc $p cov_f_per_um])}]
    }
    proc drive_w {p edge load_f self_f_per_um t0_s} {
        # t = k (C + c_self W) / W + t0  ->  W = k C / (t - t0 - k c_self)
        set k [kc $p drv_${edge}_k_ohm_um]
        set room [expr {[dict get $p sw_gate_edge_s] - $t0_s - $k * $self_f_per_um}]
        if {$room <= 0} {
            error [format "sizing: sw_gate_edge_s %.4g s is faster than the driver can make (%.3g s with no load)" \
                       [dict get $p sw_gate_edge_s] [expr {$t0_s + $k * $self_f_per_um}]]
        }
        return [expr {max(0.3, ceil($k * $load_f / $room / 0.05 - 1e-9) * 0.05)}]
    }
    proc edge_s {p edge load_f self_f_per_um t0_s wn_um} {
        return [expr {[kc $p drv_${edge}_k_ohm_um] * ($load_f + $self_f_per_um * $wn_um) / $wn_um + $t0_s}]
    }
    # Switch-gate drivers. The lecture ("A track and hold with a dummy switch") asks for a fast
    # clock waveform: with slow edges the channel charge leaves through the low-impedance emitter
    # side while the half-width dummy still takes its whole charge from C_H, so the cancellation,
    # and the hold-step change over the input range, depend on the edge. The edge is a design
    # choice (sw_gate_edge_s, 90-10 %); each line's critical edge is sized to it: SW falls (switch
    # off) and SWD rises (dummy on) at the start of hold. Load of a line: the gates on it (gate_cap_f)
    # + its wiring as the floorplan draws it (layout::wire_load) +
    # the gencells' own parasitics (gate fingers; the driver's drain, which grows with it).
    # Edge t = k C / Wn + t0 (kitfit/edge.sp, the block's two-stage chain, stage 1 half of stage 2,
    # wp = 2 wn), t0 scaled by stage 1's load (stage-2 gates + its wiring) over the kit chain's.
    # The floorplan depends on the sizes: iterated until the widths repeat.
    proc driver {p} {
        set l [dict get $p drv_l_um]
        set self [expr {[kc $p gencell_ndrain_f_per_um] + 2.0 * [kc $p gencell_pdrain_f_per_um]}]
        set gf [kc $p gencell_gate_f_per_finger]
        # gates on each line (model): both switches (SW), both dummies (SWD)
        dict set p sw_gate_cap_f  [expr {2.0 * [gate_cap_f $p [dict get $p sw_w_um]]}]
        dict set p swd_gate_cap_f [expr {2.0 * [gate_cap_f $p [dict get $p dum_w_um]]}]
        set fingers [dict create SW [expr {2 * [dict get $p sw_ng]}] SWD [expr {2 * [dict get $p dum_ng]}]]
        set wn {0.3 0.3 0.3 0.3}
        for {set it 0} {$it < 10} {incr it} {
            dict set p drv_wn_um $wn
            dict set p drv_wp_um [lmap w $wn {format %.2f [expr {2 * $w}]}]
            set wl [layout::wire_load $p]
            set new {}
            foreach line {SW SWD} mid {CKB1 CKD1} edge {fall rise} pred {sw_fall_pred_s swd_rise_pred_s} {
                set w2 [lindex $wn [expr {$line eq "SW" ? 1 : 3}]]
                # parasitics outside the device models (wiring, gencell gate fingers): the benches'
                # estimated load on the schematic (bench::par_text); the driver's own drain
                # gencell goes with its width (self)
                dict set p ${line}_par_f [expr {[dict get $wl $line wire_f] + [dict get $fingers $line] * $gf}]
                dict set p ${mid}_par_f [expr {[dict get $wl $mid wire_f] + $self * $w2 / 2.0 + 2 * $gf}]
                set load [expr {[dict get $p [string tolower $line]_gate_cap_f] + [dict get $p ${line}_par_f]}]
                # stage 1's load against the kit chain's (the next stage's gates alone)
                set cin [driver_cin_f $p $w2 $l]
                set t0 [expr {[kc $p drv_${edge}_t0_s] * ($cin + [dict get $p ${mid}_par_f]) / $cin}]
                set w2n [drive_w $p $edge $load $self $t0]
                lappend new [format %.2f [expr {max(0.3, ceil($w2n / 2.0 / 0.05 - 1e-9) * 0.05)}]] [format %.2f $w2n]
                dict set p ${line}_load_f $load
                # the designed edges: SW falls, SWD rises (hold start); printed before any bench
                dict set p $pred [edge_s $p $edge $load $self $t0 $w2n]
            }
            if {$new eq $wn} break
            set wn $new
        }
        if {$new ne $wn} { error "sizing: the driver sizes do not settle with the floorplan (last: $wn, $new)" }
        dict set p drv_wn_um $wn
        dict set p drv_wp_um [lmap w $wn {format %.2f [expr {2 * $w}]}]
        # the parasitic load of each line outside the device models, with its driver's own drain
        # gencell: stands in the schematic benches as a bench-side element (bench::par_text)
        foreach line {SW SWD} k {1 3} {
            dict set p ${line}_bench_f [expr {[dict get $p ${line}_par_f] + $self * [lindex $wn $k]}]
        }
        foreach n {CKB1 CKD1} { dict set p ${n}_bench_f [dict get $p ${n}_par_f] }
        return $p
    }

    proc supported {p} {
        if {[dict get $p switch_kind] ne "nmos"} {
            error "params: switch_kind '[dict get $p switch_kind]' is not generated yet (only nmos)"
        }
        if {[dict get $p clocking] ne "direct"} {
            error "params: clocking '[dict get $p clocking]' is not generated yet (only direct)"
        }
    }

    proc all {p} {
        supported $p
        # each limit is checked as soon as its inputs exist, so the message names the first cause
        foreach step {timing hold_cap limits::cap tail levels limits::hbt limits::mos switch driver
                      hold_step distortion offset supply limits::geometry} {
            if {[string match limits::* $step]} { $step $p } else { set p [$step $p] }
        }
        return $p
    }
}
