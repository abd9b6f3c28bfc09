# Parameter set: prec10_nmos -- the precision member: a 12-bit converter's front end at 10 MS/s.
# Plain Tcl dict. Every number carries its unit in the key name. Read by tcl/params.tcl.
# The same cells and design choices as fast200_nmos (variants/fast200_nmos.tcl gives the reasons of
# each choice); what differs, and why:
#  - fclk_hz 10e6: the converter's sample rate; the settling budget (0.1 % in the track phase)
#    is twenty times longer, so the switch, sized for it from the same Ron law, stays small.
#  - noise_bits 12: the hold capacitor from kT/C for 12 bits on the 0.4 Vpp differential span
#    (lecture, MOS Sample-and-Holds Basics: the hold capacitor sets the noise): 10.4 pF per side.
#  - ch_units_per_side 8: eight cap_cmim units per side keep each unit (29.45 um) inside the
#    kit generator's 30 um range; the array stays common-centroid (an even count per row).
#  - the gate edge (sw_gate_edge_s) stays 45 ps: the dummy's cancellation asks for a fast edge
#    whatever the clock (lecture: "fast clock waveform for good cancellation").
dict create \
    name              prec10_nmos \
    kit               ihp-sg13g2 \
    switch_kind       nmos \
    clocking          direct \
    fclk_hz           10e6 \
    vdd_v             1.4 \
    vdd_tol_frac      0.05 \
    vin_cm_v          1.05 \
    vin_fs_diff_pp_v  0.40 \
    noise_bits        12 \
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
    jitter_noise_v_rms 1e-3 \
    ch_units_per_side 8 \
    fft_n             64 \
    beat_k            7 \
    sfdr_warmup_periods 4 \
    mc_sample_rise    2 \
    mc_seed0          2001 \
    mc_decks_sch      4 \
    mc_runs_sch       25 \
    mc_decks_pex      2 \
    mc_runs_pex       16
