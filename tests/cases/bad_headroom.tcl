# test case (written by the project): parameter set that must be refused, see tests/unit.tcl
# Parameter set: fast200_nmos -- first small form of the 200 MS/s differential front end.
# Plain Tcl dict. Every number carries its unit in the key name. Read by tcl/params.tcl.
# Values that are inputs of the hand sizing (tcl/sizing.tcl) are design choices; the device sizes
# themselves (switch W, hold cap, tail current, mirror units) are computed, not written here.
dict create \
    name              bad_headroom \
    kit               ihp-sg13g2 \
    switch_kind       nmos \
    clocking          direct \
    fclk_hz           200e6 \
    vdd_v             1.4 \
    vdd_tol_frac      0.05 \
    vin_cm_v          1.45 \
    vin_fs_diff_pp_v  0.40 \
    noise_bits        10 \
    settle_frac       0.001 \
    nonoverlap_s      120e-12 \
    dummy_delay_s     80e-12 \
    slew_frac_of_track 0.10 \
    settle_margin     1.5 \
    ef_n_per_side     8 \
    ef_nx             1 \
    ibias_a           100e-6 \
    mirror_unit_a     50e-6 \
    mirror_l_um       0.5 \
    mirror_vov_v      0.15 \
    sw_l_um           0.13 \
    sw_finger_max_um  3.0 \
    sw_gate_edge_s    160e-12 \
    drv_l_um          0.13 \
    jitter_noise_v_rms 1e-3 \
    ch_units_per_side 2
