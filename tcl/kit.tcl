# kit: what ivtrak knows of each process kit. Only kits under $PDK_ROOT are used.
# Device constants below were measured with the kit's own ngspice models (mos_tt, hbt_typ, cap_typ,
# 27 C) by the decks in kitfit/ (make kitfit re-runs them); they feed the hand sizing, never a bench.
# hbt_vce_max_v is the model header's maximum (1.6 V, BVCEO typical); hbt_bvceo_min_v the
# guaranteed minimum of the SG13G2 Process Specification, section 3 (npn13G2 BVCEO 1.4 / 1.6 V).
# drv_*: the block's two-inverter driver, 90-10 % fall / 10-90 % rise t = k C_load / Wn + t0
# (kitfit/edge.sp); metal*, *_pair, gencell_*: capacitance as Magic extracts it with the kit's tech
# (kitfit/wirecap.tcl: lines over the substrate C/L = w area + 2 fringe; two Metal3 lines at the
# layout's 0.5 um gap, per line in all; the gate node of a gencell finger, the drain node of a
# one-finger gencell per um of W, as the layout draws them); tg_cgd_*: the off-state gate-drain
# capacitance per um of W at the hold node's level, drain = source = 0.3 V, ng = 2, L 0.13 um
# (kitfit/tg_cov.sp: sg13_lv_nmos gate 0 V 0.486 fF/um; sg13_lv_pmos, bulk 1.4 V, in weak inversion,
# 0.344 / 0.400 / 0.454 fF/um at gate 1.4 / 0.7 / 0 V, their mean over the gate's swing);
# drv1_*, drv2_*: 50 % delays t50 = k C_load / Wn + d0 (kitfit/delay.sp; rise / fall: the output's
# direction) of one inverter on the clock pin (drv1) and of the block's two-inverter chain (drv2).
namespace eval kit {
    variable known {ihp-sg13g2}

    variable const
    array set const {
        ihp-sg13g2,cox_f_per_um2      12.7e-15
        ihp-sg13g2,cov_f_per_um       0.32e-15
        ihp-sg13g2,sw_kp_a_per_v2     434e-6
        ihp-sg13g2,sw_vt0_v           0.595
        ihp-sg13g2,sw_gamma_sqrtv     0.06
        ihp-sg13g2,sw_phi_v           0.8
        ihp-sg13g2,sw_rs_ohm_um       130.0
        ihp-sg13g2,kp_long_a_per_v2   295e-6
        ihp-sg13g2,drv_fall_k_ohm_um  2218
        ihp-sg13g2,drv_fall_t0_s      14.0e-12
        ihp-sg13g2,drv_rise_k_ohm_um  2685
        ihp-sg13g2,drv_rise_t0_s      13.8e-12
        ihp-sg13g2,metal1_area_f_per_um2 0.0358e-15
        ihp-sg13g2,metal1_fringe_f_per_um 0.0396e-15
        ihp-sg13g2,metal2_area_f_per_um2 0.0189e-15
        ihp-sg13g2,metal2_fringe_f_per_um 0.0348e-15
        ihp-sg13g2,metal3_area_f_per_um2 0.0126e-15
        ihp-sg13g2,metal3_fringe_f_per_um 0.0314e-15
        ihp-sg13g2,metal4_area_f_per_um2 0.0095e-15
        ihp-sg13g2,metal4_fringe_f_per_um 0.0291e-15
        ihp-sg13g2,metal3_pair_gap_um 0.5
        ihp-sg13g2,metal3_pair_f_per_um 0.1220e-15
        ihp-sg13g2,gencell_gate_f_per_finger 0.40e-15
        ihp-sg13g2,gencell_ndrain_f_per_um 0.52e-15
        ihp-sg13g2,gencell_pdrain_f_per_um 0.43e-15
        ihp-sg13g2,drv1_fall_k_ohm_um 1202
        ihp-sg13g2,drv1_fall_d0_s     14.12e-12
        ihp-sg13g2,drv1_rise_k_ohm_um 1266
        ihp-sg13g2,drv1_rise_d0_s     13.56e-12
        ihp-sg13g2,drv2_fall_k_ohm_um 1245
        ihp-sg13g2,drv2_fall_d0_s     44.75e-12
        ihp-sg13g2,drv2_rise_k_ohm_um 1287
        ihp-sg13g2,drv2_rise_d0_s     42.26e-12
        ihp-sg13g2,tg_cgd_n_f_per_um  0.486e-15
        ihp-sg13g2,tg_cgd_p_f_per_um  0.399e-15
        ihp-sg13g2,cmim_f_per_um2     1.5e-15
        ihp-sg13g2,cmim_f_per_um      0.04e-15
        ihp-sg13g2,vbe100u_cold_v     0.8534
        ihp-sg13g2,vbe100u_typ_v      0.7900
        ihp-sg13g2,vbe100u_hot_v      0.6892
        ihp-sg13g2,hbt_qarea_sigma    0.10
        ihp-sg13g2,hbt_vce_max_v      1.6
        ihp-sg13g2,hbt_bvceo_min_v    1.4
        ihp-sg13g2,hbt_vbe_max_v      1.6
        ihp-sg13g2,hbt_ic_max_a_per_nx 3.0e-3
        ihp-sg13g2,mos_vds_max_v      1.5
        ihp-sg13g2,mos_w_min_um       0.15
        ihp-sg13g2,mos_w_max_um       10.0
        ihp-sg13g2,mos_l_min_um       0.13
        ihp-sg13g2,mos_l_max_um       10.0
        ihp-sg13g2,cap_wl_min_um      2.0
        ihp-sg13g2,cap_wl_max_um      30.0
    }

    # Stop with "nokit:" unless the kit is known and installed under $PDK_ROOT.
    proc require {name} {
        variable known
        if {$name ni $known} {
            error "nokit: kit '$name' is unknown to ivtrak (known: $known)"
        }
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "nokit: PDK_ROOT is not set, so kit '$name' cannot be found"
        }
        set models [file join $::env(PDK_ROOT) $name libs.tech ngspice models]
        if {![file isdirectory $models]} {
            error "nokit: kit '$name' not found under PDK_ROOT=$::env(PDK_ROOT) (no $models)"
        }
        return [file join $::env(PDK_ROOT) $name]
    }

    proc get {name key} {
        variable const
        return $const($name,$key)
    }

    # Corners: the specification's (spec/corners.tsv); generated decks, one per corner (the kit's
    # .if selection does not work in ngspice). name -> mos hbt cap res temp_c vdd_scale extraction
    variable corner_file [file join [file dirname [file dirname [file normalize [info script]]]] spec corners.tsv]
    variable corners {}
    proc load_corners {} {
        variable corner_file; variable corners
        set corners {}
        foreach f [util::read_tsv $corner_file 8 kit] {
            lassign $f c mos hbt cap res temp scale ext
            dict set corners $c [dict create mos $mos hbt $hbt cap $cap res $res temp_c $temp vdd_scale $scale extraction $ext]
        }
        if {[dict size $corners] == 0} { error "kit: $corner_file holds no corner" }
    }
    load_corners
    proc corners {} { variable corners; return [dict keys $corners] }
    proc corner {c} { variable corners; return [dict get $corners $c] }
}
