# Parameter set: fast200_tg -- the 200 MS/s front end with a transmission-gate switch (nmos and
# pmos in parallel, each with its half-width dummy on its own delayed complementary clock): the
# cells switch_tg and driver_tg (switch_kind tg), every other choice as fast200_nmos's
# (variants/fast200_nmos.tcl gives the reason of each). Plain Tcl dict, every number with its unit
# in the key name. What differs, and why (docs/tg-switch.md):
#  - tg_wn_scale 1.0: the nmos at the width the Ron budget asks for, as fast200_nmos's. At this
#    supply and input window the pmos conducts nothing (weak inversion), so Ron, settling and SFDR
#    rest on the nmos; a wider nmos would buy SFDR (fast200_nmos's binding margins: SFDR +3.5 dB at
#    ss_hot, the hold-step change +15 %) only if the pmos took the extra charge's change back. With
#    driver_tg's one-stage complements aligned on SW's 50 % crossing (measured 2.1 ps), their ramp
#    is three times slower than SW's (130 ps against 42 ps) and the pmos's charge no longer cancels:
#    measured 2026-12-17 at tg_wn_scale 1.5 (Wn 8.20 um), tt, the change was 715 / 711 / 603 uV with
#    Wp 0 / 14.8 / 44.5 um (limit 500 uV), 758 uV at ff_cold. Until a driver gives SWB SW's edge and
#    crossing together, the nmos stays at the Ron budget's width (docs/tg-switch.md).
#  - tg_model_dt_s 0.1 ps: the hand model's integration step (the 56 ps gate ramp in 560 steps).
dict create \
    name              fast200_tg \
    kit               ihp-sg13g2 \
    switch_kind       tg \
    clocking          direct \
    fclk_hz           200e6 \
    vdd_v             1.4 \
    vdd_tol_frac      0.05 \
    vin_cm_v          1.05 \
    vin_fs_diff_pp_v  0.40 \
    noise_bits        10 \
    settle_frac       0.001 \
    nonoverlap_s      120e-12 \
    dummy_delay_s     80e-12 \
    slew_frac_of_track 0.10 \
    settle_margin     1.8 \
    ef_n_per_side     8 \
    ef_nx             1 \
    ibias_a           100e-6 \
    mirror_unit_a     50e-6 \
    mirror_l_um       0.5 \
    mirror_vov_v      0.15 \
    sw_l_um           0.13 \
    sw_finger_max_um  3.0 \
    sw_gate_edge_s    45e-12 \
    drv_l_um          0.13 \
    tg_wn_scale       1.0 \
    tg_model_dt_s     0.1e-12 \
    jitter_noise_v_rms 1e-3 \
    ch_units_per_side 2 \
    fft_n             64 \
    beat_k            7 \
    sfdr_warmup_periods 4 \
    mc_sample_rise    2 \
    mc_seed0          3001 \
    mc_decks_sch      4 \
    mc_runs_sch       25 \
    mc_decks_pex      2 \
    mc_runs_pex       16
