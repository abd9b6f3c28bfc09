# Parameter set: fast200_nmos -- first small form of the 200 MS/s differential front end.
# Plain Tcl dict. Every number carries its unit in the key name. Read by tcl/params.tcl.
# Values that are inputs of the hand sizing (tcl/sizing.tcl) are design choices; the device sizes
# themselves (switch W, hold cap, tail current, mirror units) are computed, not written here.
# Choices measured on the whole flow (schematic and extracted, tt/ss_hot/ff_cold), 2026-12-16:
#  - sw_gate_edge_s 45 ps (90-10 %): the lecture's "fast clock waveform for good cancellation" (dummy
#    switch). At 160 ps the extracted layout gave a hold-step change of 657 uV at ff_cold; at 30-60 ps
#    the change no longer depends much on the edge (sch 400-460 uV). Since 2026-12-17 the drivers
#    are sized for it on the drawn load (wiring estimated from the floorplan), and the extracted
#    edge measures 46 ps at tt (docs/postlayout.md).
#  - vin_cm_v 1.05 V: 50 mV more switch overdrive at the top of the range (ss_hot sets Ron);
#    lowest emitter 0.10 V (hand, -40 C typ VBE): the tail mirror measured within 1.5 % of its
#    current at ff_cold -FS.
#  - settle_margin 1.8: the hand Ron is a tt fit; at ss_hot the extracted settling measured 2.37 ns
#    of 2.5 ns with 1.5, 2.02 ns with 1.8.
#  - mc_sample_rise 2 (bench): the Monte Carlo offset held before the 2nd CK rise; seed 1001's 25
#    offsets agree with the 3rd rise's within 0.1 uV (the results' last digit), at 0.43 x the run
#    time (2026-12-17, docs/speed.md).
dict create \
    name              fast200_nmos \
    kit               ihp-sg13g2 \
    switch_kind       nmos \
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
    jitter_noise_v_rms 1e-3 \
    ch_units_per_side 2 \
    fft_n             64 \
    beat_k            7 \
    sfdr_warmup_periods 4 \
    mc_sample_rise    2 \
    mc_seed0          1001 \
    mc_decks_sch      4 \
    mc_runs_sch       25 \
    mc_decks_pex      2 \
    mc_runs_pex       16
