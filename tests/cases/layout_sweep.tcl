# Layout sweep cases (read by scripts/layout_sweep.sh): each case overrides device sizes in the sized
# dict of a variant, so that the layout generator is exercised on other sizes than the tuned ones
# (odd HBT count, Nx 2, 1/3/4 cap units per side, narrow and wide fingers, long mirror, big drivers).
dict create \
    s_odd {ef_n_per_side 5 ef_nx 2 ch_units_per_side 3 sw_ng 4 sw_w_um 10.92 dum_ng 2 dum_w_um 5.46
           tail_units 6 ref_units 1 drv_wn_um {1.0 2.0 1.0 2.0} drv_wp_um {2.0 4.0 2.0 4.0}} \
    s_small {ef_n_per_side 1 ch_units_per_side 1 sw_ng 1 sw_w_um 1.5 dum_ng 1 dum_w_um 0.75
             mirror_w_um 2.0 tail_units 3 ref_units 3 ch_unit_um 8.0} \
    s_large {ef_n_per_side 16 ch_units_per_side 4 sw_ng 6 sw_w_um 18 dum_ng 3 dum_w_um 9 tail_units 20
             ref_units 4 mirror_l_um 1.0 ch_unit_um 20 drv_wn_um {2 5 2 5} drv_wp_um {4 10 4 10}}
