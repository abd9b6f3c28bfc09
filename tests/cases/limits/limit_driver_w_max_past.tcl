# limits case limit_driver_w_max_past (written by tests/limits_gen.tcl): driver W above the kit's 10 um (a fast designed edge on the precision member's long clock lines): just past
# expect: refused limits: driver MI\*/MJ\*: W * above the kit maximum*
# seen: limits: driver MI*/MJ*: W 10.1 um above the kit maximum 10 um (drv_wn_um/drv_wp_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_driver_w_max_past ch_units_per_side 8 noise_bits 12 fclk_hz 10000000 sw_gate_edge_s 4.28728173511e-11
}
