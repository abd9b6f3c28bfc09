# sizing: the shared physics of the hand sizing (kit fits, thermal voltage, switch Ron, driver
# edges, the clock timing and the supply current) from the lecture's equations ("Sample/Holds,
# Voltage References, and Translinear Circuits"). Each cell (tcl/cells/) sizes its own devices
# with these; sizing::all runs the block's pipeline (block::size).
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

    # Test tones of the SFDR benches (lecture: "A Popular Method for Testing S/Hs"), coherent with
    # fft_n samples: beat fin = fclk (1 + k/N), the held output beats at k fclk/N (bin k);
    # nyquist fin = fclk (N/2 - 1)/N (bin N/2 - 1, no beat).
    proc sfdr_fin_hz {p kind} {
        set f [dict get $p fclk_hz]; set n [dict get $p fft_n]
        switch $kind {
            beat    { return [expr {$f * (1.0 + double([dict get $p beat_k]) / $n)}] }
            nyquist { return [expr {$f * ($n / 2 - 1) / double($n)}] }
        }
    }
    proc sfdr_bin {p kind} {
        return [expr {$kind eq "beat" ? [dict get $p beat_k] : [dict get $p fft_n] / 2 - 1}]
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
    # an inverter's own drain gencells per um of its nmos W (the pmos at twice the width)
    proc driver_self_f_per_um {p} {
        return [expr {[kc $p gencell_ndrain_f_per_um] + 2.0 * [kc $p gencell_pdrain_f_per_um]}]
    }
    proc driver_cin_f {p wn_um l_um} {
        return [expr {3.0 * $wn_um * ([kc $p cox_f_per_um2] * $l_um + 2*[kc $p cov_f_per_um])}]
    }
    proc drive_w {p edge load_f self_f_per_um t0_s} {
        # t = k (C + c_self W) / W + t0  ->  W = k C / (t - t0 - k c_self)
        set k [kc $p drv_${edge}_k_ohm_um]
        set room [expr {[dict get $p sw_gate_edge_s] - $t0_s - $k * $self_f_per_um}]
        if {$room <= 0} {
            error [format "sizing: sw_gate_edge_s %.10g s is faster than the driver can make (%.10g s with no load)" \
                       [dict get $p sw_gate_edge_s] [expr {$t0_s + $k * $self_f_per_um}]]
        }
        return [expr {max(0.3, ceil($k * $load_f / $room / 0.05 - 1e-9) * 0.05)}]
    }
    proc edge_s {p edge load_f self_f_per_um t0_s wn_um} {
        return [expr {[kc $p drv_${edge}_k_ohm_um] * ($load_f + $self_f_per_um * $wn_um) / $wn_um + $t0_s}]
    }
    # the whole sizing: the block's composition (tcl/block.tcl) calls each cell's sizing in turn
    proc all {p} {
        return [block::size $p]
    }
}
